* ota_core, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
.subckt ota_core inp inn outp outn cmc vbt vbp vbpc vbatp vbn vbnc vbatn vdd vss

* input pair into the PMOS cascode sources, and its tail
xpair inp inn bpp bpn tail vss ota_pair
MM0 tail vbt vss vss sg13_hv_nmos w=4.93u l=2.0u ng=1 m=52

* Ahuja capacitors from each output to its two cascode sources
xca outp outn bpp bnp bpn bnn vss ota_ca

* neutralising capacitors from each input to the pair drain of the other half
CCNa bpp inn cap_cmim w=24.8u l=24.8u m=1
CCNb bpn inp cap_cmim w=24.8u l=24.8u m=1

* input capacitor between the inputs, in two halves turned opposite ways
CCIa inp inn cap_cmim w=22.31u l=22.31u m=2
CCIb inn inp cap_cmim w=22.31u l=22.31u m=2

* summing circuit of outp, MP3c on cmc
MMP3a bpp vbp vdd vdd sg13_hv_pmos w=4.99u l=1.0u ng=1 m=11
MMP3ca bpp cmc vdd vdd sg13_hv_pmos w=4.99u l=1.0u ng=1 m=32
MMXpa cpp vbpc bpp vdd sg13_hv_pmos w=4.61u l=0.5u ng=1 m=11
MMXna cnp vbnc bnp vss sg13_hv_nmos w=4.83u l=0.5u ng=1 m=16
MMN5a bnp vbn vss vss sg13_hv_nmos w=4.93u l=2.0u ng=1 m=15

* floating battery and push-pull output of outp
MMBpa cnp vbatp cpp vdd sg13_hv_pmos w=4.84u l=0.5u ng=1 m=5
MMBna cpp vbatn cnp vss sg13_hv_nmos w=3.07u l=0.5u ng=1 m=2
MMOpa outp cpp vdd vdd sg13_hv_pmos w=4.74u l=0.4u ng=1 m=16
MMOna outp cnp vss vss sg13_hv_nmos w=4.79u l=0.45u ng=1 m=5

* summing circuit of outn, MP3c on cmc
MMP3b bpn vbp vdd vdd sg13_hv_pmos w=4.99u l=1.0u ng=1 m=11
MMP3cb bpn cmc vdd vdd sg13_hv_pmos w=4.99u l=1.0u ng=1 m=32
MMXpb cpn vbpc bpn vdd sg13_hv_pmos w=4.61u l=0.5u ng=1 m=11
MMXnb cnn vbnc bnn vss sg13_hv_nmos w=4.83u l=0.5u ng=1 m=16
MMN5b bnn vbn vss vss sg13_hv_nmos w=4.93u l=2.0u ng=1 m=15

* floating battery and push-pull output of outn
MMBpb cnn vbatp cpn vdd sg13_hv_pmos w=4.84u l=0.5u ng=1 m=5
MMBnb cpn vbatn cnn vss sg13_hv_nmos w=3.07u l=0.5u ng=1 m=2
MMOpb outn cpn vdd vdd sg13_hv_pmos w=4.74u l=0.4u ng=1 m=16
MMOnb outn cnn vss vss sg13_hv_nmos w=4.79u l=0.45u ng=1 m=5
.ends ota_core
