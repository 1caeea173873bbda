* ota_pair, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
* input pair as 76 fingers of 4.93 um per device in 2 rows, 4 dummy fingers
.subckt ota_pair inp inn dp dn tail vss
XM1a dp inp tail vss sg13_hv_nmos w=4.93u l=2.0u ng=1 m=76
XM1b dn inn tail vss sg13_hv_nmos w=4.93u l=2.0u ng=1 m=76
XMD vss vss vss vss sg13_hv_nmos w=4.93u l=2.0u ng=1 m=4
.ends ota_pair
