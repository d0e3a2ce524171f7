* abvar pin capacitance {{ cell }} at {{ corner }}, input slew {{ slew_ns | eng }} ns, load {{ load | eng }} F
.lib "{{ mos_lib }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.option {{ options }}

VVDD VDD 0 {{ vdd }}
VVSS VSS 0 0
{% for pin in inputs %}
V{{ pin }} {{ pin }} 0 PWL(0 0 1 0)
{% endfor %}
XDUT {{ ports | join(" ") }} {{ cell }}
CL {{ output }} 0 {{ load | eng }}

.control
set num_threads=1
{% for case in cases %}

* {{ case.pin }} with {{ case.label }}
{% for pin, pwl in case.sources %}
alter @V{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor %}
tran {{ step | eng }} {{ t_stop | eng }} 0 {{ max_step | eng }}
meas tran qin_rise_{{ loop.index0 }} integ i(V{{ case.pin }}) from={{ t_rise | eng }} to={{ t_fall | eng }}
meas tran qin_fall_{{ loop.index0 }} integ i(V{{ case.pin }}) from={{ t_fall | eng }} to={{ t_end | eng }}
destroy all
{% endfor %}
.endc
.end
