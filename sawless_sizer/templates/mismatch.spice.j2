* mismatch samples of {{ device }}, W = {{ w }} um, L = {{ l }} um, seed {{ seed }}
.lib cornerMOShv.lib mos_tt_mismatch
.option seed={{ seed }}
.temp 27

* linear-region bias, every sample on the same nodes
vg g 0 {{ vgate }}
vd d 0 {{ vdrain }}
vs s 0 0
vb b 0 0
{% for index in range(samples) -%}
xm{{ index }} d g s b {{ device }} w={{ w }}u l={{ l }}u ng=1
{% endfor %}
.control
op
{% for index in range(samples) -%}
print @n.xm{{ index }}.n{{ device }}[vth] @n.xm{{ index }}.n{{ device }}[ids] @n.xm{{ index }}.n{{ device }}[gm] >> samples.txt

{% endfor -%}
.endc
.end
