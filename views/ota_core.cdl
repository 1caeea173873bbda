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
