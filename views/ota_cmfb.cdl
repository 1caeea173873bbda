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
