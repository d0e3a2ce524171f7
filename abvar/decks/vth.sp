* abvar vth {{ device }} at {{ section }}, |Vds| {{ vds | eng }} V
.lib "{{ mos_lib }}" {{ section }}

{% if polarity == "p" %}
* The pmos sources are turned round so that both devices sweep 0 to +{{ vgs_max | eng }} V.
VD 0 d {{ vds | eng }}
VG 0 g 0
{% else %}
VD d 0 {{ vds | eng }}
VG g 0 0
{% endif %}
X1 d g 0 0 {{ device }} w={{ width | eng }} l={{ length | eng }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% for temp in temps %}

* {{ temp | eng }} C
option temp={{ temp | eng }}
dc VG 0 {{ vgs_max | eng }} {{ vgs_step | eng }}
wrdata sweep_{{ loop.index0 }}.dat i(VD)
destroy all
{% endfor %}
.endc
.end
