* Rauch common-mode loop gain, Tian probe in the CMFB control net

* supplies and reference
vsupply vdd 0 {vdd}
vref vcm 0 {vdd/2}
iref vdd iref 10u

* mixer model on each input, DC-blocked
rmixp xp mp {rmix}
cblkp mp 0 1
rmixn xn mn {rmix}
cblkn mn 0 1

* op-amp cells side by side, cmc split into the CMFB side and the MP3c side
xcore vgn vgp outp outn cmcl vbt vbp vbpc vbatp vbn vbnc vbatn vdd 0 ota_core
xcmfb outp outn vcm cmcd vbt vbpc vdd 0 ota_cmfb
xbias iref vbt vbp vbpc vbatp vbn vbnc vbatn vdd 0 ota_bias
xnet xp xn vgp vgn outp outn 0 rauch_net
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* probe: a series voltage and a shunt current in cmc
.param vprobe=1 iprobe=0
vprobe cmcl cmcd dc 0 ac {vprobe}
iprobe 0 cmcl dc 0 ac {iprobe}

.control
* voltage injection, then current injection
ac dec 50 1 10g
let tv = -v(cmcd) / v(cmcl)
alterparam vprobe=0
alterparam iprobe=1
reset
ac dec 50 1 10g
let ti = i(vprobe) / (1 - i(vprobe))
let tv = ac1.tv

* loop gain (Middlebrook's combination of the two return ratios) and its margins
let t = (tv * ti - 1) / (tv + ti + 2)
meas ac gain_1k_db find vdb(t) at=1e3
meas ac gain_2meg_db find vdb(t) at=2e6
source $ROOT/benches/margins.ctl
print fc_mhz pm_deg gm_db
.endc
.end
