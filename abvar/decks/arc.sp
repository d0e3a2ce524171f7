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
V{{ dut.pin }}{{ dut.tag }} {{ dut.pin }}{{ dut.tag }} 0 PWL({{ points[runs[0][0]].pwl }})
XDUT{{ dut.tag }} {{ dut.nodes | join(" ") }} {{ cell }}
CL{{ dut.tag }} {{ output }}{{ dut.tag }} 0 {{ points[0].load | eng }}
{% endfor %}

.control
set num_threads=1
* only what the measures read (about a tenth off a nand3_1 local sample deck)
save {% for dut in instances %}v({{ dut.pin }}{{ dut.tag }}) v({{ output }}{{ dut.tag }}) i(VVDD{{ dut.tag }}) i(V{{ dut.pin }}{{ dut.tag }}){{ " " if not loop.last }}{% endfor %}

{% for run in runs %}
{% set first = points[run[0]] %}

* load {{ first.load | eng }} F{% if run | length > 1 %}, {{ run | length }} pulses{% endif %}

{% for dut in instances %}
alter CL{{ dut.tag }} {{ first.load | eng }}
alter @V{{ dut.pin }}{{ dut.tag }}[pwl] = [ {{ first.pwl }} ]
{% endfor %}
tran {{ step | eng }} {{ first.t_stop | eng }} 0 {{ max_step | eng }}
{% for index in run %}
{% set point = points[index] %}
{% set after_rise = (" td=" ~ (point.t_rise | eng)) if run | length > 1 else "" %}
{% set after_fall = (" td=" ~ (point.t_fall | eng)) if run | length > 1 else "" %}
{% for dut in instances %}
{% set pin = dut.pin ~ dut.tag %}
{% set out = output ~ dut.tag %}
{% set supply = "VVDD" ~ dut.tag %}
{% set suffix = index ~ dut.tag %}
meas tran d_first_{{ suffix }} trig v({{ pin }}) val={{ vdd / 2 }}{{ after_rise }} rise=1 targ v({{ out }}) val={{ vdd / 2 }}{{ after_rise }} {{ dut.first_edge }}=1
meas tran s_first_{{ suffix }} trig v({{ out }}) val={{ slew_from[dut.first_edge] * vdd }}{{ after_rise }} {{ dut.first_edge }}=1 targ v({{ out }}) val={{ slew_to[dut.first_edge] * vdd }}{{ after_rise }} {{ dut.first_edge }}=1
meas tran d_second_{{ suffix }} trig v({{ pin }}) val={{ vdd / 2 }}{{ after_fall }} fall=1 targ v({{ out }}) val={{ vdd / 2 }}{{ after_fall }} {{ dut.second_edge }}=1
meas tran s_second_{{ suffix }} trig v({{ out }}) val={{ slew_from[dut.second_edge] * vdd }}{{ after_fall }} {{ dut.second_edge }}=1 targ v({{ out }}) val={{ slew_to[dut.second_edge] * vdd }}{{ after_fall }} {{ dut.second_edge }}=1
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
{% endfor %}
destroy all
{% endfor %}
.endc
.end
