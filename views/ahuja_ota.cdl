* ahuja_ota, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
.subckt ahuja_ota inp inn outp outn vcm iref vdd vss
xcore inp inn outp outn cmc vbt vbp vbpc vbatp vbn vbnc vbatn vdd vss ota_core
xcmfb outp outn vcm cmc vbt vbpc vdd vss ota_cmfb
xbias iref vbt vbp vbpc vbatp vbn vbnc vbatn vdd vss ota_bias
.ends ahuja_ota
