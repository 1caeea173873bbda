* ota_ca, written by `sawless-sizer netlist` from {{ design }}; do not edit
* Ahuja capacitors as {{ ca.units }} units of {{ ca.unit_w }} x {{ ca.unit_l }} um each, in a ring of narrow dummy units
* top plate first, on the cascode sources
.subckt ota_ca {{ ports | join(" ") }}
{%- for name, (plate, top) in caps %}
X{{ name }} {{ top }} {{ plate }} {{ ca.device }} w={{ ca.unit_w }}u l={{ ca.unit_l }}u m={{ ca.units }}
{%- endfor %}
{%- for kind, w, l, count in dummies %}
XCD{{ kind }} vss vss {{ ca.device }} w={{ w }}u l={{ l }}u m={{ count }}
{%- endfor %}
.ends ota_ca
