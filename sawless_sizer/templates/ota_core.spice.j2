* ota_core, written by `sawless-sizer netlist` from {{ design }}; do not edit
{%- macro mos(name, nodes, spec, m=None) %}
X{{ name }} {{ nodes }} {{ spec.device }} w={{ spec.finger_w }}u l={{ spec.l }}u ng=1 m={{ m or spec.fingers }}
{%- endmacro %}
.subckt ota_core {{ ports | join(" ") }}

* input pair into the PMOS cascode sources, and its tail
xpair inp inn bpp bpn tail vss ota_pair
{{- mos("M0", "tail vbt vss vss", devices.tail) }}

* Ahuja capacitors from each output to its two cascode sources
xca outp outn bpp bnp bpn bnn vss ota_ca

* neutralising capacitors from each input to the pair drain of the other half
{%- set cn = compensation.c_n %}
XCNa bpp inn cap_cmim w={{ cn.unit_w }}u l={{ cn.unit_l }}u m={{ cn.units }}
XCNb bpn inp cap_cmim w={{ cn.unit_w }}u l={{ cn.unit_l }}u m={{ cn.units }}

* input capacitor between the inputs, in two halves turned opposite ways
{%- set ci = compensation.c_in %}
XCIa inp inn cap_cmim w={{ ci.unit_w }}u l={{ ci.unit_l }}u m={{ ci.units }}
XCIb inn inp cap_cmim w={{ ci.unit_w }}u l={{ ci.unit_l }}u m={{ ci.units }}
{%- for half, out in (("a", "p"), ("b", "n")) %}

* summing circuit of out{{ out }}, MP3c on cmc
{{- mos("MP3" ~ half, "bp" ~ out ~ " vbp vdd vdd", devices.source, devices.source.fingers - devices.source.control_fingers) }}
{{- mos("MP3c" ~ half, "bp" ~ out ~ " cmc vdd vdd", devices.source, devices.source.control_fingers) }}
{{- mos("MXp" ~ half, "cp" ~ out ~ " vbpc bp" ~ out ~ " vdd", devices.cascode_p) }}
{{- mos("MXn" ~ half, "cn" ~ out ~ " vbnc bn" ~ out ~ " vss", devices.cascode_n) }}
{{- mos("MN5" ~ half, "bn" ~ out ~ " vbn vss vss", devices.sink) }}

* floating battery and push-pull output of out{{ out }}
{{- mos("MBp" ~ half, "cn" ~ out ~ " vbatp cp" ~ out ~ " vdd", devices.battery_p) }}
{{- mos("MBn" ~ half, "cp" ~ out ~ " vbatn cn" ~ out ~ " vss", devices.battery_n) }}
{{- mos("MOp" ~ half, "out" ~ out ~ " cp" ~ out ~ " vdd vdd", devices.output_p) }}
{{- mos("MOn" ~ half, "out" ~ out ~ " cn" ~ out ~ " vss vss", devices.output_n) }}
{%- endfor %}

* dummy fingers at the row ends, tied to their rails
{%- for dummy in dummies %}
X{{ dummy.name }} {{ dummy.rail }} {{ dummy.rail }} {{ dummy.rail }} {{ dummy.rail }} {{ dummy.device }} w={{ dummy.finger_w }}u l={{ dummy.l }}u ng=1 m={{ dummy.fingers }}
{%- endfor %}
.ends ota_core
