* ota_ca, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
* Ahuja capacitors as 4 units of 7.64 x 7.64 um each, in a ring of narrow dummy units
* top plate first, on the cascode sources
.subckt ota_ca outp outn bpp bnp bpn bnn vss
XCA1 bpp outp cap_cmim w=7.64u l=7.64u m=4
XCA2 bnp outp cap_cmim w=7.64u l=7.64u m=4
XCA3 bpn outn cap_cmim w=7.64u l=7.64u m=4
XCA4 bnn outn cap_cmim w=7.64u l=7.64u m=4
XCDside vss vss cap_cmim w=3.0u l=7.64u m=4
XCDedge vss vss cap_cmim w=7.64u l=3.0u m=16
XCDcorner vss vss cap_cmim w=3.0u l=3.0u m=4
.ends ota_ca
