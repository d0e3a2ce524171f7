* abvar chain {{ chain_name }} at {{ corner }}, {{ stages | length }} stages, input slew {{ slew_ns | eng }} ns
.lib "{{ mos_lib }}" {{ section }}
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.temp {{ temp }}
.option {{ options }}

VVDD VDD 0 {{ vdd }}
VVSS VSS 0 0
VHI HI 0 {{ vdd }}
VLO LO 0 0
VIN n0 0 PWL({{ pwl }})

{% for stage in stages %}
X{{ stage.instance }} {{ stage.nodes | join(" ") }} {{ stage.cell }}
{% for dummy in stage.dummies %}
X{{ dummy.instance }} {{ dummy.nodes | join(" ") }} {{ dummy.cell }}
{% endfor %}
CW{{ stage.depth }} {{ stage.output }} 0 {{ wire | eng }}
{% endfor %}

.control
set num_threads=1
{% if startup_only %}
* start-up alone: reading, drawing and the operating point, with a transient of one step
tran {{ step | eng }} {{ (2 * step) | eng }} 0 {{ max_step | eng }}
meas tran start find v(n0) at={{ step | eng }}
{% else %}
save {% for stage in stages %}v({{ stage.input }}) {% endfor %}v({{ stages[-1].output }})
tran {{ step | eng }} {{ t_stop | eng }} 0 {{ max_step | eng }}
{% for stage in stages %}
{% set out = stage.output %}
* stage {{ stage.depth }}: settled after the first wave when the second one reaches its input
meas tran leave_{{ stage.depth }} when v({{ stage.input }})={{ stage.leave_level }} {{ stage.input_second }}=1
meas tran hold_{{ stage.depth }} find v({{ out }}) at=$&leave_{{ stage.depth }}
meas tran end_{{ stage.depth }} find v({{ out }}) at={{ (t_stop - 1e-11) | eng }}
meas tran d_rise_{{ stage.depth }} trig v(n0) val={{ vdd / 2 }} rise=1 targ v({{ out }}) val={{ vdd / 2 }} {{ stage.edge_rise }}=1
meas tran d_fall_{{ stage.depth }} trig v(n0) val={{ vdd / 2 }} fall=1 targ v({{ out }}) val={{ vdd / 2 }} {{ stage.edge_fall }}=1
{% endfor %}
{% if repeat_stop %}

* the first point again, on a transient cut short after it, to show the draws held
tran {{ step | eng }} {{ repeat_stop | eng }} 0 {{ max_step | eng }}
meas tran again_rise_1 trig v(n0) val={{ vdd / 2 }} rise=1 targ v({{ stages[0].output }}) val={{ vdd / 2 }} {{ stages[0].edge_rise }}=1
{% endif %}
{% endif %}
.endc
.end
