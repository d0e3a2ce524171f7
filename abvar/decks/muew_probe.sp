* abvar kit probe, muew of the lv devices at {{ section }}, seed {{ seed }}
.option seed = {{ seed }}
.lib "{{ mos_lib }}" {{ section }}

VNMU nmu 0 {sg13g2_lv_nmos_muew}
VPMU pmu 0 {sg13g2_lv_pmos_muew}
RNMU nmu 0 1
RPMU pmu 0 1

.control
set num_threads=1
set numdgt=10
op
let nmos_muew = v(nmu)
let pmos_muew = v(pmu)
print nmos_muew pmos_muew
.endc
.end
