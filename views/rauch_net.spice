* rauch_net, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
* R1 and R2 as rppd strips, C1 and C2 as cap_cmim arrays, top plate first
.subckt rauch_net xp xn vgp vgn outp outn vss

* half p, C2 with its bottom plate on the output
XR1p xp vgp vss rppd w=1u l=33.05u b=0 m=1
XR2p xp outp vss rppd w=1u l=19.2u b=0 m=1
XC2p vgp outp cap_cmim w=25.77u l=25.77u m=2

* half n, C2 with its bottom plate on the output
XR1n xn vgn vss rppd w=1u l=33.05u b=0 m=1
XR2n xn outn vss rppd w=1u l=19.2u b=0 m=1
XC2n vgn outn cap_cmim w=25.77u l=25.77u m=2

* C1 between the inputs, half of its units turned each way
XC1a xp xn cap_cmim w=28.64u l=28.64u m=15
XC1b xn xp cap_cmim w=28.64u l=28.64u m=15

* dummies tied to vss, a strip at each end of the resistor row and the narrow units around C2
XRD1 vss vss vss rppd w=1u l=33.05u b=0 m=1
XRD2 vss vss vss rppd w=1u l=33.05u b=0 m=1
XCDside vss vss cap_cmim w=3u l=25.77u m=4
XCDedge vss vss cap_cmim w=25.77u l=3u m=4
XCDcorner vss vss cap_cmim w=3u l=3u m=4
.ends rauch_net
