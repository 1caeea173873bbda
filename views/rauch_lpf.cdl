* rauch_lpf, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
* the filter inverts, so vgp, the input of the half of outp, drives the op-amp's inn
.subckt rauch_lpf inp inn outp outn vcm iref vdd vss
xnet inp inn vgp vgn outp outn vss rauch_net
xota vgn vgp outp outn vcm iref vdd vss ahuja_ota
.ends rauch_lpf
