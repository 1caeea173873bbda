* rauch_net, written by `sawless-sizer netlist` from {{ design }}; do not edit
* R1 and R2 as rppd strips, C1 and C2 as cap_cmim arrays, top plate first
.subckt rauch_net {{ ports | join(" ") }}
{%- for out, resistors in halves %}

* half {{ out }}, C2 with its bottom plate on the output
{%- for name, start, end, strip in resistors %}
{{ name }} {{ start }} {{ end }} vss rppd w={{ strip.w }}u l={{ strip.l }}u b=0 m=1
{%- endfor %}
XC2{{ out }} vg{{ out }} out{{ out }} cap_cmim w={{ c2.w }}u l={{ c2.l }}u m={{ c2.units }}
{%- endfor %}

* C1 between the inputs, half of its units turned each way
XC1a xp xn cap_cmim w={{ c1.w }}u l={{ c1.l }}u m={{ c1.units_a }}
{%- if c1.units_b %}
XC1b xn xp cap_cmim w={{ c1.w }}u l={{ c1.l }}u m={{ c1.units_b }}
{%- endif %}

* dummies tied to vss, a strip at each end of the resistor row and the narrow units around C2
{%- for index in range(dummy_strip.count) %}
XRD{{ index + 1 }} vss vss vss rppd w={{ dummy_strip.w }}u l={{ dummy_strip.l }}u b=0 m=1
{%- endfor %}
{%- for kind, w, l, count in c2_dummies %}
XCD{{ kind }} vss vss cap_cmim w={{ w }}u l={{ l }}u m={{ count }}
{%- endfor %}
.ends rauch_net
