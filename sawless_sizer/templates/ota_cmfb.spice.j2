* ota_cmfb, written by `sawless-sizer netlist` from {{ design }}; do not edit
{%- macro mos(name, nodes, spec) %}
X{{ name }} {{ nodes }} {{ spec.device }} w={{ spec.finger_w }}u l={{ spec.l }}u ng=1 m={{ spec.fingers }}
{%- endmacro %}
.subckt ota_cmfb {{ ports | join(" ") }}
{%- for index, out in ((1, "outp"), (2, "outn")) %}

* degenerated sense pair {{ index }}, {{ out }} against vcm
{{- mos("MS%do" % index, "cmc " ~ out ~ " s%do vss" % index, devices.sense) }}
{{- mos("MS%dr" % index, "cmr vcm s%dr vss" % index, devices.sense) }}
{{- mos("MT%do" % index, "s%do vbt vss vss" % index, devices.cmfb_sink) }}
{{- mos("MT%dr" % index, "s%dr vbt vss vss" % index, devices.cmfb_sink) }}
XRS{{ index }} s{{ index }}o s{{ index }}r vss {{ resistor.device }} w={{ resistor.w }}u l={{ resistor.l }}u b=0 m=1
{%- endfor %}

* loads, each a copy of MP3 with its gate on its net and its drain under a copy of MXp on vbpc, so it runs at
* the VSD of MP3; cmc drives MP3c in ota_core
{{- mos("MLc", "mlc cmc vdd vdd", devices.cmfb_load) }}
{{- mos("MKc", "cmc vbpc mlc vdd", devices.cmfb_cascode) }}
{{- mos("MLr", "mlr cmr vdd vdd", devices.cmfb_load) }}
{{- mos("MKr", "cmr vbpc mlr vdd", devices.cmfb_cascode) }}

* dummy fingers at the row ends, tied to their rail
{%- for dummy in dummies %}
X{{ dummy.name }} {{ dummy.rail }} {{ dummy.rail }} {{ dummy.rail }} {{ dummy.rail }} {{ dummy.device }} w={{ dummy.finger_w }}u l={{ dummy.l }}u ng=1 m={{ dummy.fingers }}
{%- endfor %}
.ends ota_cmfb
