* Rauch low-pass operating point of the op-amp devices

* supplies and reference, iref drawn from vdd
vsupply vdd 0 {vdd}
vref vcm 0 {vdd/2}
iref vdd iref 10u

* mixer model on each input, DC-blocked
rmixp inp mp {rmix}
cblkp mp 0 1
rmixn inn mn {rmix}
cblkn mn 0 1

* filter and its load
xdut inp inn outp outn vcm iref vdd 0 rauch_lpf
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
save all
+ @n.xdut.xota.xcore.xpair.xm1a.nsg13_hv_nmos[ids] @n.xdut.xota.xcore.xpair.xm1a.nsg13_hv_nmos[gm]
+ @n.xdut.xota.xcore.xpair.xm1a.nsg13_hv_nmos[gds]
+ @n.xdut.xota.xcore.xmxpa.nsg13_hv_pmos[gm] @n.xdut.xota.xcore.xmxna.nsg13_hv_nmos[gm]
+ @n.xdut.xota.xcore.xmopa.nsg13_hv_pmos[gm] @n.xdut.xota.xcore.xmona.nsg13_hv_nmos[gm]
+ @n.xdut.xota.xcore.xmopa.nsg13_hv_pmos[ids] @n.xdut.xota.xcore.xmn5a.nsg13_hv_nmos[ids]
+ @n.xdut.xota.xcore.xmp3a.nsg13_hv_pmos[ids] @n.xdut.xota.xcore.xmp3ca.nsg13_hv_pmos[ids]
+ @n.xdut.xota.xcore.xmxpa.nsg13_hv_pmos[ids]
+ @n.xdut.xota.xbias.xmr1.nsg13_hv_nmos[ids] @n.xdut.xota.xbias.xmr2.nsg13_hv_nmos[ids]
+ @n.xdut.xota.xbias.xmr3.nsg13_hv_nmos[ids] @n.xdut.xota.xbias.xmr4.nsg13_hv_pmos[ids]
+ @n.xdut.xota.xbias.xmr5.nsg13_hv_pmos[ids] @n.xdut.xota.xbias.xmr6.nsg13_hv_pmos[ids]
+ @n.xdut.xota.xbias.xmr7.nsg13_hv_pmos[ids]
+ @n.xdut.xota.xcore.xm0.nsg13_hv_nmos[ids] @n.xdut.xota.xcmfb.xmt1o.nsg13_hv_nmos[ids]
+ @n.xdut.xota.xcmfb.xmlc.nsg13_hv_pmos[ids]
op

* supply current and output common mode
let idd_ma = -i(vsupply) * 1e3
let vocm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3

* input device of outp's half, with its terminal voltages
let m1_id_ua = @n.xdut.xota.xcore.xpair.xm1a.nsg13_hv_nmos[ids] * 1e6
let m1_gm_ms = @n.xdut.xota.xcore.xpair.xm1a.nsg13_hv_nmos[gm] * 1e3
let m1_gds_us = @n.xdut.xota.xcore.xpair.xm1a.nsg13_hv_nmos[gds] * 1e6
let m1_vgs = v(xdut.vgn) - v(xdut.xota.xcore.tail)
let m1_vds = v(xdut.xota.xcore.bpp) - v(xdut.xota.xcore.tail)
let m1_vsb = v(xdut.xota.xcore.tail)

* cascodes, output devices and branch currents of the same half
let mxp_gm_ms = @n.xdut.xota.xcore.xmxpa.nsg13_hv_pmos[gm] * 1e3
let mxn_gm_ms = @n.xdut.xota.xcore.xmxna.nsg13_hv_nmos[gm] * 1e3
let mop_gm_ms = @n.xdut.xota.xcore.xmopa.nsg13_hv_pmos[gm] * 1e3
let mon_gm_ms = @n.xdut.xota.xcore.xmona.nsg13_hv_nmos[gm] * 1e3
let mop_id_ua = abs(@n.xdut.xota.xcore.xmopa.nsg13_hv_pmos[ids]) * 1e6
let mxp_id_ua = abs(@n.xdut.xota.xcore.xmxpa.nsg13_hv_pmos[ids]) * 1e6
let mn5_id_ua = @n.xdut.xota.xcore.xmn5a.nsg13_hv_nmos[ids] * 1e6
let mp3_id_ua = abs(@n.xdut.xota.xcore.xmp3a.nsg13_hv_pmos[ids] + @n.xdut.xota.xcore.xmp3ca.nsg13_hv_pmos[ids]) * 1e6
print idd_ma vocm_mv m1_id_ua m1_gm_ms m1_gds_us m1_vgs m1_vds m1_vsb
print mxp_gm_ms mxn_gm_ms mop_gm_ms mon_gm_ms mop_id_ua mxp_id_ua mn5_id_ua mp3_id_ua

* branch currents of the bias generator, each mirror of iref or of MR7
let mr1_id_ua = @n.xdut.xota.xbias.xmr1.nsg13_hv_nmos[ids] * 1e6
let mr2_id_ua = @n.xdut.xota.xbias.xmr2.nsg13_hv_nmos[ids] * 1e6
let mr3_id_ua = @n.xdut.xota.xbias.xmr3.nsg13_hv_nmos[ids] * 1e6
let mr4_id_ua = abs(@n.xdut.xota.xbias.xmr4.nsg13_hv_pmos[ids]) * 1e6
let mr5_id_ua = abs(@n.xdut.xota.xbias.xmr5.nsg13_hv_pmos[ids]) * 1e6
let mr6_id_ua = abs(@n.xdut.xota.xbias.xmr6.nsg13_hv_pmos[ids]) * 1e6
let mr7_id_ua = abs(@n.xdut.xota.xbias.xmr7.nsg13_hv_pmos[ids]) * 1e6
print mr1_id_ua mr2_id_ua mr3_id_ua mr4_id_ua mr5_id_ua mr6_id_ua mr7_id_ua

* currents that set the output common mode: the tail, MP3 and MP3c of the half of outp apart, one CMFB sink
* and the load on cmc
let m0_id_ua = @n.xdut.xota.xcore.xm0.nsg13_hv_nmos[ids] * 1e6
let mp3v_id_ua = abs(@n.xdut.xota.xcore.xmp3a.nsg13_hv_pmos[ids]) * 1e6
let mp3c_id_ua = abs(@n.xdut.xota.xcore.xmp3ca.nsg13_hv_pmos[ids]) * 1e6
let mt_id_ua = @n.xdut.xota.xcmfb.xmt1o.nsg13_hv_nmos[ids] * 1e6
let ml_id_ua = abs(@n.xdut.xota.xcmfb.xmlc.nsg13_hv_pmos[ids]) * 1e6
print m0_id_ua mp3v_id_ua mp3c_id_ua mt_id_ua ml_id_ua
.endc
.end
