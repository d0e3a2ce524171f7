* abvar path {{ label }} of {{ module }} at {{ corner }}, {{ stages }} stages, {{ start }} {{ launch }} to {{ end }} {{ edge }}
.lib "{{ mos_lib }}" {{ section }}
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.temp {{ temp }}
.option {{ options }}

VVDD VDD 0 {{ vdd }}
VVSS VSS 0 0
{% for source in sources %}
V{{ source.node }} {{ source.node }} 0 {{ source.value }}
{% endfor %}

{% for instance in instances %}
X{{ instance.name }} {{ instance.nodes | join(" ") }} {{ instance.cell }}
{% endfor %}
{% for node in outputs %}
CL{{ node }} {{ node }} 0 {{ load | eng }}
{% endfor %}

.control
set num_threads=1
save {{ saved | join(" ") }}
tran {{ step | eng }} {{ t_stop | eng }} 0 {{ max_step | eng }}
wrdata {{ waves }} {{ saved | join(" ") }}
.endc
.end
