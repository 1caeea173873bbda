* rauch_lpf, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
* the filter inverts, so vgp, the input of the half of outp, drives the op-amp's inn
.subckt rauch_lpf inp inn outp outn vcm iref vdd vss
xnet inp inn vgp vgn outp outn vss rauch_net
xota vgn vgp outp outn vcm iref vdd vss ahuja_ota
.ends rauch_lpf
* rauch_net, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
* R1 and R2 as rppd strips, C1 and C2 as cap_cmim arrays, top plate first
.subckt rauch_net xp xn vgp vgn outp outn vss

* half p, C2 with its bottom plate on the output
RR1p xp vgp vss rppd w=1u l=33.05u b=0 m=1
RR2p xp outp vss rppd w=1u l=19.2u b=0 m=1
CC2p vgp outp cap_cmim w=25.77u l=25.77u m=2

* half n, C2 with its bottom plate on the output
RR1n xn vgn vss rppd w=1u l=33.05u b=0 m=1
RR2n xn outn vss rppd w=1u l=19.2u b=0 m=1
CC2n vgn outn cap_cmim w=25.77u l=25.77u m=2

* C1 between the inputs, half of its units turned each way
CC1a xp xn cap_cmim w=28.64u l=28.64u m=15
CC1b xn xp cap_cmim w=28.64u l=28.64u m=15

* dummies tied to vss, a strip at each end of the resistor row and the narrow units around C2
RRD1 vss vss vss rppd w=1u l=33.05u b=0 m=1
RRD2 vss vss vss rppd w=1u l=33.05u b=0 m=1
CCDside vss vss cap_cmim w=3u l=25.77u m=4
CCDedge vss vss cap_cmim w=25.77u l=3u m=4
CCDcorner vss vss cap_cmim w=3u l=3u m=4
.ends rauch_net
* ahuja_ota, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
.subckt ahuja_ota inp inn outp outn vcm iref vdd vss
xcore inp inn outp outn cmc vbt vbp vbpc vbatp vbn vbnc vbatn vdd vss ota_core
xcmfb outp outn vcm cmc vbt vbpc vdd vss ota_cmfb
xbias iref vbt vbp vbpc vbatp vbn vbnc vbatn vdd vss ota_bias
.ends ahuja_ota
* ota_core, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
.subckt ota_core inp inn outp outn cmc vbt vbp vbpc vbatp vbn vbnc vbatn vdd vss

* input pair into the PMOS cascode sources, and its tail
xpair inp inn bpp bpn tail vss ota_pair
MM0 tail vbt vss vss sg13_hv_nmos w=4.99u l=2.0u ng=1 m=53

* Ahuja capacitors from each output to its two cascode sources
xca outp outn bpp bnp bpn bnn vss ota_ca

* neutralising capacitors from each input to the pair drain of the other half
CCNa bpp inn cap_cmim w=25.21u l=25.21u m=1
CCNb bpn inp cap_cmim w=25.21u l=25.21u m=1

* input capacitor between the inputs, in two halves turned opposite ways
CCIa inp inn cap_cmim w=22.31u l=22.31u m=2
CCIb inn inp cap_cmim w=22.31u l=22.31u m=2

* summing circuit of outp, MP3c on cmc
MMP3a bpp vbp vdd vdd sg13_hv_pmos w=4.92u l=1.0u ng=1 m=13
MMP3ca bpp cmc vdd vdd sg13_hv_pmos w=4.92u l=1.0u ng=1 m=34
MMXpa cpp vbpc bpp vdd sg13_hv_pmos w=4.7u l=0.5u ng=1 m=12
MMXna cnp vbnc bnp vss sg13_hv_nmos w=4.78u l=0.5u ng=1 m=18
MMN5a bnp vbn vss vss sg13_hv_nmos w=4.84u l=2.0u ng=1 m=17

* floating battery and push-pull output of outp
MMBpa cnp vbatp cpp vdd sg13_hv_pmos w=4.49u l=0.5u ng=1 m=6
MMBna cpp vbatn cnp vss sg13_hv_nmos w=3.42u l=0.5u ng=1 m=2
MMOpa outp cpp vdd vdd sg13_hv_pmos w=4.74u l=0.4u ng=1 m=16
MMOna outp cnp vss vss sg13_hv_nmos w=4.79u l=0.45u ng=1 m=5

* summing circuit of outn, MP3c on cmc
MMP3b bpn vbp vdd vdd sg13_hv_pmos w=4.92u l=1.0u ng=1 m=13
MMP3cb bpn cmc vdd vdd sg13_hv_pmos w=4.92u l=1.0u ng=1 m=34
MMXpb cpn vbpc bpn vdd sg13_hv_pmos w=4.7u l=0.5u ng=1 m=12
MMXnb cnn vbnc bnn vss sg13_hv_nmos w=4.78u l=0.5u ng=1 m=18
MMN5b bnn vbn vss vss sg13_hv_nmos w=4.84u l=2.0u ng=1 m=17

* floating battery and push-pull output of outn
MMBpb cnn vbatp cpn vdd sg13_hv_pmos w=4.49u l=0.5u ng=1 m=6
MMBnb cpn vbatn cnn vss sg13_hv_nmos w=3.42u l=0.5u ng=1 m=2
MMOpb outn cpn vdd vdd sg13_hv_pmos w=4.74u l=0.4u ng=1 m=16
MMOnb outn cnn vss vss sg13_hv_nmos w=4.79u l=0.45u ng=1 m=5

* dummy fingers at the row ends, tied to their rails
MMD1 vss vss vss vss sg13_hv_nmos w=4.79u l=0.45u ng=1 m=2
MMD2 vss vss vss vss sg13_hv_nmos w=3.42u l=0.5u ng=1 m=2
MMD3 vss vss vss vss sg13_hv_nmos w=4.84u l=2.0u ng=1 m=2
MMD4 vdd vdd vdd vdd sg13_hv_pmos w=4.92u l=1.0u ng=1 m=2
MMD5 vdd vdd vdd vdd sg13_hv_pmos w=4.7u l=0.5u ng=1 m=2
MMD6 vdd vdd vdd vdd sg13_hv_pmos w=4.74u l=0.4u ng=1 m=2
.ends ota_core
* ota_pair, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
* input pair as 76 fingers of 4.93 um per device in 2 rows, 4 dummy fingers
.subckt ota_pair inp inn dp dn tail vss
MM1a dp inp tail vss sg13_hv_nmos w=4.93u l=2.0u ng=1 m=76
MM1b dn inn tail vss sg13_hv_nmos w=4.93u l=2.0u ng=1 m=76
MMD vss vss vss vss sg13_hv_nmos w=4.93u l=2.0u ng=1 m=4
.ends ota_pair
* ota_ca, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
* Ahuja capacitors as 4 units of 7.64 x 7.64 um each, in a ring of narrow dummy units
* top plate first, on the cascode sources
.subckt ota_ca outp outn bpp bnp bpn bnn vss
CCA1 bpp outp cap_cmim w=7.64u l=7.64u m=4
CCA2 bnp outp cap_cmim w=7.64u l=7.64u m=4
CCA3 bpn outn cap_cmim w=7.64u l=7.64u m=4
CCA4 bnn outn cap_cmim w=7.64u l=7.64u m=4
CCDside vss vss cap_cmim w=3.0u l=7.64u m=4
CCDedge vss vss cap_cmim w=7.64u l=3.0u m=16
CCDcorner vss vss cap_cmim w=3.0u l=3.0u m=4
.ends ota_ca
* ota_cmfb, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
.subckt ota_cmfb outp outn vcm cmc vbt vbpc vdd vss

* degenerated sense pair 1, outp against vcm
MMS1o cmc outp s1o vss sg13_hv_nmos w=4.45u l=1.0u ng=1 m=10
MMS1r cmr vcm s1r vss sg13_hv_nmos w=4.45u l=1.0u ng=1 m=10
MMT1o s1o vbt vss vss sg13_hv_nmos w=4.96u l=2.0u ng=1 m=22
MMT1r s1r vbt vss vss sg13_hv_nmos w=4.96u l=2.0u ng=1 m=22
RRS1 s1o s1r vss rppd w=1u l=51.45u b=0 m=1

* degenerated sense pair 2, outn against vcm
MMS2o cmc outn s2o vss sg13_hv_nmos w=4.45u l=1.0u ng=1 m=10
MMS2r cmr vcm s2r vss sg13_hv_nmos w=4.45u l=1.0u ng=1 m=10
MMT2o s2o vbt vss vss sg13_hv_nmos w=4.96u l=2.0u ng=1 m=22
MMT2r s2r vbt vss vss sg13_hv_nmos w=4.96u l=2.0u ng=1 m=22
RRS2 s2o s2r vss rppd w=1u l=51.45u b=0 m=1

* loads, each a copy of MP3 with its gate on its net and its drain under a copy of MXp on vbpc, so it runs at
* the VSD of MP3; cmc drives MP3c in ota_core
MMLc mlc cmc vdd vdd sg13_hv_pmos w=4.92u l=1.0u ng=1 m=34
MMKc cmc vbpc mlc vdd sg13_hv_pmos w=4.55u l=0.5u ng=1 m=16
MMLr mlr cmr vdd vdd sg13_hv_pmos w=4.92u l=1.0u ng=1 m=34
MMKr cmr vbpc mlr vdd sg13_hv_pmos w=4.55u l=0.5u ng=1 m=16

* dummy fingers at the row ends, tied to their rail
MMD1 vss vss vss vss sg13_hv_nmos w=4.45u l=1.0u ng=1 m=2
MMD2 vss vss vss vss sg13_hv_nmos w=4.96u l=2.0u ng=1 m=4
MMD3 vdd vdd vdd vdd sg13_hv_pmos w=4.92u l=1.0u ng=1 m=2
MMD4 vdd vdd vdd vdd sg13_hv_pmos w=4.55u l=0.5u ng=1 m=2
.ends ota_cmfb
* ota_bias, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
* iref enters MR19, stacked on the tail diode MR0, whose gate is the tail bias vbt
.subckt ota_bias iref vbt vbp vbpc vbatp vbn vbnc vbatn vdd vss
MMR0 vbt vbt vss vss sg13_hv_nmos w=3.63u l=2.0u ng=1 m=4
MMR1 nvbp vbt vss vss sg13_hv_nmos w=3.63u l=2.0u ng=1 m=4
MMR2 nvbpc vbt vss vss sg13_hv_nmos w=3.63u l=2.0u ng=1 m=4
MMR3 nbatp vbt vss vss sg13_hv_nmos w=3.63u l=2.0u ng=1 m=4
MMR4 pvbn vbp vdd vdd sg13_hv_pmos w=2.79u l=1.0u ng=1 m=4
MMR5 pvbnc vbp vdd vdd sg13_hv_pmos w=2.79u l=1.0u ng=1 m=4
MMR6 pbatn vbp vdd vdd sg13_hv_pmos w=2.79u l=1.0u ng=1 m=4
MMR7 psrc vbp vdd vdd sg13_hv_pmos w=2.79u l=1.0u ng=1 m=4
MMR8 vbp vbpc psrc vdd sg13_hv_pmos w=2.42u l=0.5u ng=1 m=2
MMR9 vbpc vbpc vdd vdd sg13_hv_pmos w=3.95u l=5.0u ng=1 m=2
MMR10 pbat pbat vdd vdd sg13_hv_pmos w=1.12u l=0.4u ng=1 m=2
MMR11 vbatp vbatp pbat vdd sg13_hv_pmos w=2.32u l=0.5u ng=1 m=2
MMR12 nsnk vbn vss vss sg13_hv_nmos w=3.54u l=2.0u ng=1 m=2
MMR13 vbn vbnc nsnk vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
MMR14 vbnc vbnc vss vss sg13_hv_nmos w=1.56u l=5.0u ng=1 m=2
MMR15 nbat nbat vss vss sg13_hv_nmos w=0.35u l=0.45u ng=1 m=2
MMR16 vbatn vbatn nbat vss sg13_hv_nmos w=0.59u l=0.5u ng=1 m=2
MMR17 vbn vbpc pvbn vdd sg13_hv_pmos w=2.42u l=0.5u ng=1 m=2
MMR18 vbnc vbpc pvbnc vdd sg13_hv_pmos w=2.42u l=0.5u ng=1 m=2
MMR19 iref iref vbt vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
MMR20 vbp iref nvbp vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
MMR21 vbpc iref nvbpc vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
MMR22 vbatp iref nbatp vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
MMR23 vbatn vbpc pbatn vdd sg13_hv_pmos w=2.42u l=0.5u ng=1 m=2

* dummy fingers at the row ends, tied to their rail
MMD1 vss vss vss vss sg13_hv_nmos w=3.63u l=2.0u ng=1 m=2
MMD2 vss vss vss vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
MMD3 vss vss vss vss sg13_hv_nmos w=1.56u l=5.0u ng=1 m=2
MMD4 vss vss vss vss sg13_hv_nmos w=0.35u l=0.45u ng=1 m=2
MMD5 vdd vdd vdd vdd sg13_hv_pmos w=2.79u l=1.0u ng=1 m=2
MMD6 vdd vdd vdd vdd sg13_hv_pmos w=2.42u l=0.5u ng=1 m=2
MMD7 vdd vdd vdd vdd sg13_hv_pmos w=3.95u l=5.0u ng=1 m=2
MMD8 vdd vdd vdd vdd sg13_hv_pmos w=1.12u l=0.4u ng=1 m=2
.ends ota_bias
