* ota_bias, written by `sawless-sizer netlist` from {{ design }}; do not edit
* iref enters MR19, stacked on the tail diode MR0, whose gate is the tail bias vbt
.subckt ota_bias {{ ports | join(" ") }}
{%- for name, device in devices %}
X{{ name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ device.device }} w={{ device.finger_w }}u l={{ device.l }}u ng=1 m={{ device.fingers }}
{%- endfor %}

* dummy fingers at the row ends, tied to their rail
{%- for dummy in dummies %}
X{{ dummy.name }} {{ dummy.rail }} {{ dummy.rail }} {{ dummy.rail }} {{ dummy.rail }} {{ dummy.device }} w={{ dummy.finger_w }}u l={{ dummy.l }}u ng=1 m={{ dummy.fingers }}
{%- endfor %}
.ends ota_bias
