* ota_bias, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
* iref enters MR19, stacked on the tail diode MR0, whose gate is the tail bias vbt
.subckt ota_bias iref vbt vbp vbpc vbatp vbn vbnc vbatn vdd vss
XMR0 vbt vbt vss vss sg13_hv_nmos w=4.845u l=2.0u ng=1 m=3
XMR1 nvbp vbt vss vss sg13_hv_nmos w=4.845u l=2.0u ng=1 m=3
XMR2 nvbpc vbt vss vss sg13_hv_nmos w=4.845u l=2.0u ng=1 m=3
XMR3 nbatp vbt vss vss sg13_hv_nmos w=4.845u l=2.0u ng=1 m=3
XMR4 pvbn vbp vdd vdd sg13_hv_pmos w=3.715u l=1.0u ng=1 m=3
XMR5 pvbnc vbp vdd vdd sg13_hv_pmos w=3.715u l=1.0u ng=1 m=3
XMR6 pbatn vbp vdd vdd sg13_hv_pmos w=3.715u l=1.0u ng=1 m=3
XMR7 psrc vbp vdd vdd sg13_hv_pmos w=3.715u l=1.0u ng=1 m=3
XMR8 vbp vbpc psrc vdd sg13_hv_pmos w=4.85u l=0.5u ng=1 m=1
XMR9 vbpc vbpc vdd vdd sg13_hv_pmos w=3.955u l=5.0u ng=1 m=2
XMR10 pbat pbat vdd vdd sg13_hv_pmos w=2.245u l=0.4u ng=1 m=1
XMR11 vbatp vbatp pbat vdd sg13_hv_pmos w=4.63u l=0.5u ng=1 m=1
XMR12 nsnk vbn vss vss sg13_hv_nmos w=3.535u l=2.0u ng=1 m=2
XMR13 vbn vbnc nsnk vss sg13_hv_nmos w=3.695u l=0.5u ng=1 m=2
XMR14 vbnc vbnc vss vss sg13_hv_nmos w=3.13u l=5.0u ng=1 m=1
XMR15 nbat nbat vss vss sg13_hv_nmos w=0.71u l=0.45u ng=1 m=1
XMR16 vbatn vbatn nbat vss sg13_hv_nmos w=1.175u l=0.5u ng=1 m=1
XMR17 vbn vbpc pvbn vdd sg13_hv_pmos w=4.85u l=0.5u ng=1 m=1
XMR18 vbnc vbpc pvbnc vdd sg13_hv_pmos w=4.85u l=0.5u ng=1 m=1
XMR19 iref iref vbt vss sg13_hv_nmos w=3.695u l=0.5u ng=1 m=2
XMR20 vbp iref nvbp vss sg13_hv_nmos w=3.695u l=0.5u ng=1 m=2
XMR21 vbpc iref nvbpc vss sg13_hv_nmos w=3.695u l=0.5u ng=1 m=2
XMR22 vbatp iref nbatp vss sg13_hv_nmos w=3.695u l=0.5u ng=1 m=2
XMR23 vbatn vbpc pbatn vdd sg13_hv_pmos w=4.85u l=0.5u ng=1 m=1
.ends ota_bias
