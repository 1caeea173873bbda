* ota_core, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
.subckt ota_core inp inn outp outn cmc vbt vbp vbpc vbatp vbn vbnc vbatn vdd vss

* input pair into the PMOS cascode sources, and its tail
xpair inp inn bpp bpn tail vss ota_pair
XM0 tail vbt vss vss sg13_hv_nmos w=4.99u l=2.0u ng=1 m=53

* Ahuja capacitors from each output to its two cascode sources
xca outp outn bpp bnp bpn bnn vss ota_ca

* neutralising capacitors from each input to the pair drain of the other half
XCNa bpp inn cap_cmim w=25.21u l=25.21u m=1
XCNb bpn inp cap_cmim w=25.21u l=25.21u m=1

* input capacitor between the inputs, in two halves turned opposite ways
XCIa inp inn cap_cmim w=22.31u l=22.31u m=2
XCIb inn inp cap_cmim w=22.31u l=22.31u m=2

* summing circuit of outp, MP3c on cmc
XMP3a bpp vbp vdd vdd sg13_hv_pmos w=4.92u l=1.0u ng=1 m=13
XMP3ca bpp cmc vdd vdd sg13_hv_pmos w=4.92u l=1.0u ng=1 m=34
XMXpa cpp vbpc bpp vdd sg13_hv_pmos w=4.7u l=0.5u ng=1 m=12
XMXna cnp vbnc bnp vss sg13_hv_nmos w=4.78u l=0.5u ng=1 m=18
XMN5a bnp vbn vss vss sg13_hv_nmos w=4.84u l=2.0u ng=1 m=17

* floating battery and push-pull output of outp
XMBpa cnp vbatp cpp vdd sg13_hv_pmos w=4.49u l=0.5u ng=1 m=6
XMBna cpp vbatn cnp vss sg13_hv_nmos w=3.42u l=0.5u ng=1 m=2
XMOpa outp cpp vdd vdd sg13_hv_pmos w=4.74u l=0.4u ng=1 m=16
XMOna outp cnp vss vss sg13_hv_nmos w=4.79u l=0.45u ng=1 m=5

* summing circuit of outn, MP3c on cmc
XMP3b bpn vbp vdd vdd sg13_hv_pmos w=4.92u l=1.0u ng=1 m=13
XMP3cb bpn cmc vdd vdd sg13_hv_pmos w=4.92u l=1.0u ng=1 m=34
XMXpb cpn vbpc bpn vdd sg13_hv_pmos w=4.7u l=0.5u ng=1 m=12
XMXnb cnn vbnc bnn vss sg13_hv_nmos w=4.78u l=0.5u ng=1 m=18
XMN5b bnn vbn vss vss sg13_hv_nmos w=4.84u l=2.0u ng=1 m=17

* floating battery and push-pull output of outn
XMBpb cnn vbatp cpn vdd sg13_hv_pmos w=4.49u l=0.5u ng=1 m=6
XMBnb cpn vbatn cnn vss sg13_hv_nmos w=3.42u l=0.5u ng=1 m=2
XMOpb outn cpn vdd vdd sg13_hv_pmos w=4.74u l=0.4u ng=1 m=16
XMOnb outn cnn vss vss sg13_hv_nmos w=4.79u l=0.45u ng=1 m=5

* dummy fingers at the row ends, tied to their rails
XMD1 vss vss vss vss sg13_hv_nmos w=4.79u l=0.45u ng=1 m=2
XMD2 vss vss vss vss sg13_hv_nmos w=3.42u l=0.5u ng=1 m=2
XMD3 vss vss vss vss sg13_hv_nmos w=4.84u l=2.0u ng=1 m=2
XMD4 vdd vdd vdd vdd sg13_hv_pmos w=4.92u l=1.0u ng=1 m=2
XMD5 vdd vdd vdd vdd sg13_hv_pmos w=4.7u l=0.5u ng=1 m=2
XMD6 vdd vdd vdd vdd sg13_hv_pmos w=4.74u l=0.4u ng=1 m=2
.ends ota_core
