* ota_pair, written by `sawless-sizer netlist` from designs/rauch_2m.toml; do not edit
* input pair as 8 fingers of 6.25 um per device in 2 rows, 4 dummy fingers
.subckt ota_pair inp inn dp dn tail vss
XM1a dp inp tail vss sg13_hv_nmos w=6.25u l=2.0u ng=1 m=8
XM1b dn inn tail vss sg13_hv_nmos w=6.25u l=2.0u ng=1 m=8
XMD vss vss vss vss sg13_hv_nmos w=6.25u l=2.0u ng=1 m=4
.ends ota_pair
