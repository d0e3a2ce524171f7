* abvar composition pair at {{ section }}, seed {{ seed }}, |Vgs| = |Vds| = {{ bias | eng }} V
.option seed = {{ seed }}
.lib "{{ library }}" {{ section }}
.temp {{ temp | eng }}

VDD vdd 0 {{ bias | eng }}
{% for index in (1, 2) %}

* pair device {{ index }}, each with its own drain source
VN{{ index }} dn{{ index }} 0 {{ bias | eng }}
XN{{ index }} dn{{ index }} vdd 0 0 {{ devices.nmos.model }} w={{ devices.nmos.width | eng }} l={{ devices.nmos.length | eng }}
VP{{ index }} dp{{ index }} 0 0
XP{{ index }} dp{{ index }} 0 vdd vdd {{ devices.pmos.model }} w={{ devices.pmos.width | eng }} l={{ devices.pmos.length | eng }}
{% endfor %}

.control
set num_threads=1
set numdgt=10
op
let nmos_1 = -i(VN1)
let nmos_2 = -i(VN2)
let pmos_1 = i(VP1)
let pmos_2 = i(VP2)
print nmos_1 nmos_2 pmos_1 pmos_2
.endc
.end
