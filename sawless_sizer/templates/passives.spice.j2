* rppd and cap_cmim at {{ corner }}, {{ temperature }} C
.lib cornerRES.lib res_{{ corner }}
.lib cornerCAP.lib cap_{{ corner }}
.temp {{ temperature }}

* two rppd lengths and two cap_cmim squares
{% for name, l in resistors -%}
v{{ name }} {{ name }} 0 dc {{ vres }}
x{{ name }} {{ name }} 0 0 rppd w={{ rw }}u l={{ l }}u b=0 m=1
{% endfor -%}
{% for name, side in capacitors -%}
v{{ name }} {{ name }} 0 dc 0 ac 1
x{{ name }} {{ name }} 0 cap_cmim w={{ side }}u l={{ side }}u
{% endfor %}
.control
op
{% for name, l in resistors -%}
let {{ name }} = {{ vres }} / abs(i(v{{ name }}))
{% endfor -%}
print {% for name, l in resistors %}{{ name }} {% endfor %}> resistors.txt
ac lin 1 {{ frequency }} {{ frequency }}
{% for name, side in capacitors -%}
let {{ name }} = abs(imag(i(v{{ name }}))) / (2 * pi * {{ frequency }})
{% endfor -%}
print {% for name, side in capacitors %}{{ name }} {% endfor %}> capacitors.txt
.endc
.end
