* ota_ca, written by `sawless-sizer netlist` from designs/rauch_2m.toml; do not edit
* Ahuja capacitors as 4 units of 9.4 x 9.4 um each, in a ring of narrow dummy units
* top plate first, on the cascode sources
.subckt ota_ca outp outn bpp bnp bpn bnn vss
XCA1 bpp outp cap_cmim w=9.4u l=9.4u m=4
XCA2 bnp outp cap_cmim w=9.4u l=9.4u m=4
XCA3 bpn outn cap_cmim w=9.4u l=9.4u m=4
XCA4 bnn outn cap_cmim w=9.4u l=9.4u m=4
XCDside vss vss cap_cmim w=3.0u l=9.4u m=4
XCDedge vss vss cap_cmim w=9.4u l=3.0u m=16
XCDcorner vss vss cap_cmim w=3.0u l=3.0u m=4
.ends ota_ca
