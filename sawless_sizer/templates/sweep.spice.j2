* gm/ID sweep of {{ device }}, mos_{{ corner }}, {{ temperature }} C, L = {{ l }} um
.lib cornerMOShv.lib mos_{{ corner }}
.temp {{ temperature }}

* bias sources, source at ground
vg g 0 dc 0 ac 1
vd d 0 0
vs s 0 0
vb b 0 0
xm d g s b {{ device }} w={{ w }}u l={{ l }}u ng=1

* drain current as a voltage for the noise analysis
hsense out 0 vd 1

.control
set wr_singlescale
set wr_vecnames
set appendwrite
save {% for name in operating %}@n.xm.n{{ device }}[{{ name }}] {% endfor %}

* operating point along VGS at every VSB and VDS
foreach vbulk {{ vbulk | join(" ") }}
  alter vb dc = $vbulk
  foreach vdrain {{ vdrain | join(" ") }}
    alter vd dc = $vdrain
    dc vg 0 {{ vgate_stop }} {{ vgate_step }}
    wrdata dc.txt {% for name in operating %}@n.xm.n{{ device }}[{{ name }}] {% endfor %}

    destroy all
  end
end

* noise at {{ frequency }} Hz on the coarse VGS grid
delete all
foreach vbulk {{ vbulk | join(" ") }}
  alter vb dc = $vbulk
  foreach vdrain {{ vdrain | join(" ") }}
    alter vd dc = $vdrain
    foreach vgate {{ noise_vgate | join(" ") }}
      alter vg dc = $vgate
      noise v(out) vg lin 1 {{ frequency }} {{ frequency }} 1
      setplot noise1
      let gain = onoise_spectrum / inoise_spectrum
      wrdata noise.txt gain onoise_n.xm.n{{ device }} {% for name in white %}onoise_n.xm.n{{ device }}_{{ name }} {% endfor %}

      destroy all
    end
  end
end
.endc
.end
