* abvar leakage {{ cell }} at {{ corner }}
.lib "{{ mos_lib }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}

VVDD VDD 0 {{ vdd }}
VVSS VSS 0 0
{% for pin in inputs %}
V{{ pin }} {{ pin }} 0 0
{% endfor %}
XDUT {{ ports | join(" ") }} {{ cell }}

.control
set num_threads=1
{% for state in states %}

* {{ state.label }}
{% for pin, level in state.levels %}
alter V{{ pin }} dc = {{ level * vdd }}
{% endfor %}
op
let power_{{ loop.index0 }} = -{{ vdd }} * i(VVDD){% for pin, level in state.levels %}{% if level %} - {{ vdd }} * i(V{{ pin }}){% endif %}{% endfor %}

let out_{{ loop.index0 }} = v({{ output }})
print power_{{ loop.index0 }} out_{{ loop.index0 }}
destroy all
{% endfor %}
.endc
.end
