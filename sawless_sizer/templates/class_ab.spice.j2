* class-AB output stage of one half, mos_{{ corner }}, {{ temperature }} C, VDD = {{ vdd }} V
{%- macro mos(name, nodes, spec) %}
{{ name }} {{ nodes }} {{ spec.device }} w={{ spec.w }}u l={{ spec.l }}u ng=1 m={{ spec.m }}
{%- endmacro %}
.lib cornerMOShv.lib mos_{{ corner }}
.temp {{ temperature }}

* supply and common-mode reference
vsupply vdd 0 {{ vdd }}
vref cm 0 {{ vcm }}

* output devices, drain currents through 0 V sources
{{- mos("xmop", "dp cp vdd vdd", devices.output_p) }}
{{- mos("xmon", "dn cn 0 0", devices.output_n) }}
vmop dp out 0
vmon out dn 0

* floating battery between the output gates
{{- mos("xmbp", "cn gp cp vdd", devices.battery_p) }}
{{- mos("xmbn", "cp gn cn 0", devices.battery_n) }}

* diode stacks at I_Q
* The battery copies keep the finger width of MBp and MBn and take a fractional m,
* so they run at the battery's own current density while carrying I_Q.
iqn vdd gn {{ quiescent }}
{{- mos("xsbn", "gn gn sn 0", devices.stack_battery_n) }}
{{- mos("xson", "sn sn 0 0", devices.stack_output_n) }}
{{- mos("xsop", "sp sp vdd vdd", devices.stack_output_p) }}
{{- mos("xsbp", "gp gp sp vdd", devices.stack_battery_p) }}
iqp gp 0 {{ quiescent }}

* cascode currents
* The op-amp's differential loop holds the output at the common mode by moving
* cp and cn together. A transconductance from the output error into cp stands in for it.
* It has no compensation and rings in a transient, so use the deck for operating points only.
imxp vdd cp {{ cascode }}
imxn cn 0 {{ cascode }}
gloop 0 cp out cm {{ loop_gm }}

* load, positive when the output sources current
iload out 0 0

.control
{%- for run in runs %}
alter iload dc = {{ run.load }}
op
print i(vmop) i(vmon) v(cp) v(cn) v(out) v(gp) v(gn) > {{ run.name }}.txt
destroy all
{%- endfor %}
.endc
.end
