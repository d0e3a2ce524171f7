* abvar arc {{ cell }} {{ arc_label }} at {{ corner }}, input slew {{ slews | map('eng') | join(' and ') }} ns
.lib "{{ mos_lib }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.option {{ options }}

{% for dut in instances %}
VVDD{{ dut.tag }} VDD{{ dut.tag }} 0 {{ vdd }}
{% if loop.first %}
VVSS VSS 0 0
{% endif %}
{% for pin, level in dut.side %}
V{{ pin }}{{ dut.tag }} {{ pin }}{{ dut.tag }} 0 {{ level * vdd }}
{% endfor %}
V{{ dut.pin }}{{ dut.tag }} {{ dut.pin }}{{ dut.tag }} 0 PWL({{ points[0].pwl }})
XDUT{{ dut.tag }} {{ dut.nodes | join(" ") }} {{ cell }}
CL{{ dut.tag }} {{ output }}{{ dut.tag }} 0 {{ points[0].load | eng }}
{% endfor %}

.control
set num_threads=1
{% for point in points %}
{% set index = loop.index0 %}

* load {{ point.load | eng }} F
{% for dut in instances %}
alter CL{{ dut.tag }} {{ point.load | eng }}
alter @V{{ dut.pin }}{{ dut.tag }}[pwl] = [ {{ point.pwl }} ]
{% endfor %}
tran {{ step | eng }} {{ point.t_stop | eng }} 0 {{ max_step | eng }}
{% for dut in instances %}
{% set pin = dut.pin ~ dut.tag %}
{% set out = output ~ dut.tag %}
{% set supply = "VVDD" ~ dut.tag %}
{% set suffix = index ~ dut.tag %}
meas tran d_first_{{ suffix }} trig v({{ pin }}) val={{ vdd / 2 }} rise=1 targ v({{ out }}) val={{ vdd / 2 }} {{ dut.first_edge }}=1
meas tran s_first_{{ suffix }} trig v({{ out }}) val={{ slew_from[dut.first_edge] * vdd }} {{ dut.first_edge }}=1 targ v({{ out }}) val={{ slew_to[dut.first_edge] * vdd }} {{ dut.first_edge }}=1
meas tran d_second_{{ suffix }} trig v({{ pin }}) val={{ vdd / 2 }} fall=1 targ v({{ out }}) val={{ vdd / 2 }} {{ dut.second_edge }}=1
meas tran s_second_{{ suffix }} trig v({{ out }}) val={{ slew_from[dut.second_edge] * vdd }} {{ dut.second_edge }}=1 targ v({{ out }}) val={{ slew_to[dut.second_edge] * vdd }} {{ dut.second_edge }}=1
meas tran q_first_{{ suffix }} integ i({{ supply }}) from={{ point.t_rise | eng }} to={{ point.t_fall | eng }}
meas tran q_second_{{ suffix }} integ i({{ supply }}) from={{ point.t_fall | eng }} to={{ point.t_end | eng }}
meas tran qin_first_{{ suffix }} integ i(V{{ pin }}) from={{ point.t_rise | eng }} to={{ point.t_fall | eng }}
meas tran qin_second_{{ suffix }} integ i(V{{ pin }}) from={{ point.t_fall | eng }} to={{ point.t_end | eng }}
meas tran i_start_{{ suffix }} find i({{ supply }}) at={{ point.t_rise | eng }}
meas tran i_first_{{ suffix }} find i({{ supply }}) at={{ point.t_fall | eng }}
meas tran i_second_{{ suffix }} find i({{ supply }}) at={{ point.t_end | eng }}
meas tran v_first_{{ suffix }} find v({{ out }}) at={{ point.t_fall | eng }}
meas tran v_second_{{ suffix }} find v({{ out }}) at={{ point.t_end | eng }}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
