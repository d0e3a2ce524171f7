* abvar arc {{ cell }} {{ arc_label }} at {{ corner }}, input slew {{ slews | map('eng') | join(' and ') }} ns
.lib "{{ mos_lib }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.option {{ options }}

VVDD VDD 0 {{ vdd }}
VVSS VSS 0 0
{% for pin, level in side %}
V{{ pin }} {{ pin }} 0 {{ level * vdd }}
{% endfor %}
V{{ pin }} {{ pin }} 0 PWL({{ points[0].pwl }})
XDUT {{ ports | join(" ") }} {{ cell }}
CL {{ output }} 0 {{ points[0].load | eng }}

.control
set num_threads=1
{% for point in points %}

* load {{ point.load | eng }} F
alter CL {{ point.load | eng }}
alter @V{{ pin }}[pwl] = [ {{ point.pwl }} ]
tran {{ step | eng }} {{ point.t_stop | eng }} 0 {{ max_step | eng }}
meas tran d_first_{{ loop.index0 }} trig v({{ pin }}) val={{ vdd / 2 }} rise=1 targ v({{ output }}) val={{ vdd / 2 }} {{ first_edge }}=1
meas tran s_first_{{ loop.index0 }} trig v({{ output }}) val={{ slew_from[first_edge] * vdd }} {{ first_edge }}=1 targ v({{ output }}) val={{ slew_to[first_edge] * vdd }} {{ first_edge }}=1
meas tran d_second_{{ loop.index0 }} trig v({{ pin }}) val={{ vdd / 2 }} fall=1 targ v({{ output }}) val={{ vdd / 2 }} {{ second_edge }}=1
meas tran s_second_{{ loop.index0 }} trig v({{ output }}) val={{ slew_from[second_edge] * vdd }} {{ second_edge }}=1 targ v({{ output }}) val={{ slew_to[second_edge] * vdd }} {{ second_edge }}=1
meas tran q_first_{{ loop.index0 }} integ i(VVDD) from={{ point.t_rise | eng }} to={{ point.t_fall | eng }}
meas tran q_second_{{ loop.index0 }} integ i(VVDD) from={{ point.t_fall | eng }} to={{ point.t_end | eng }}
meas tran qin_first_{{ loop.index0 }} integ i(V{{ pin }}) from={{ point.t_rise | eng }} to={{ point.t_fall | eng }}
meas tran qin_second_{{ loop.index0 }} integ i(V{{ pin }}) from={{ point.t_fall | eng }} to={{ point.t_end | eng }}
meas tran i_start_{{ loop.index0 }} find i(VVDD) at={{ point.t_rise | eng }}
meas tran i_first_{{ loop.index0 }} find i(VVDD) at={{ point.t_fall | eng }}
meas tran i_second_{{ loop.index0 }} find i(VVDD) at={{ point.t_end | eng }}
meas tran v_first_{{ loop.index0 }} find v({{ output }}) at={{ point.t_fall | eng }}
meas tran v_second_{{ loop.index0 }} find v({{ output }}) at={{ point.t_end | eng }}
destroy all
{% endfor %}
.endc
.end
