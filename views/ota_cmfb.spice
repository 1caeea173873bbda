* ota_cmfb, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
.subckt ota_cmfb outp outn vcm cmc vbt vdd vss

* degenerated sense pair 1, outp against vcm
XMS1o cmc outp s1o vss sg13_hv_nmos w=4.54u l=1.0u ng=1 m=8
XMS1r cmr vcm s1r vss sg13_hv_nmos w=4.54u l=1.0u ng=1 m=8
XMT1o s1o vbt vss vss sg13_hv_nmos w=4.94u l=2.0u ng=1 m=18
XMT1r s1r vbt vss vss sg13_hv_nmos w=4.94u l=2.0u ng=1 m=18
XRS1 s1o s1r vss rppd w=1u l=60.6u b=0 m=1

* degenerated sense pair 2, outn against vcm
XMS2o cmc outn s2o vss sg13_hv_nmos w=4.54u l=1.0u ng=1 m=8
XMS2r cmr vcm s2r vss sg13_hv_nmos w=4.54u l=1.0u ng=1 m=8
XMT2o s2o vbt vss vss sg13_hv_nmos w=4.94u l=2.0u ng=1 m=18
XMT2r s2r vbt vss vss sg13_hv_nmos w=4.94u l=2.0u ng=1 m=18
XRS2 s2o s2r vss rppd w=1u l=60.6u b=0 m=1

* diode loads, cmc drives MP3c in ota_core
XMLc cmc cmc vdd vdd sg13_hv_pmos w=4.875u l=1.0u ng=1 m=28
XMLr cmr cmr vdd vdd sg13_hv_pmos w=4.875u l=1.0u ng=1 m=28
.ends ota_cmfb
