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
{% set number = loop.index0 %}
{% for edge, start in (("rise", t_rise), ("fall", t_fall)) %}
meas tran tout_{{ edge }}_{{ number }} when v({{ output }})={{ (vdd / 2) | eng }} cross=1 td={{ start | eng }}
let qend = {{ (start + ramp) | eng }}
if tout_{{ edge }}_{{ number }} > qend
  let qend = tout_{{ edge }}_{{ number }}
end
meas tran qin_{{ edge }}_{{ number }} integ i(V{{ case.pin }}) from={{ start | eng }} to=$&qend
{% endfor %}
destroy all
{% endfor %}
.endc
.end
