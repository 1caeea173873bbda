* ota_bias, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
* iref enters MR19, stacked on the tail diode MR0, whose gate is the tail bias vbt
.subckt ota_bias iref vbt vbp vbpc vbatp vbn vbnc vbatn vdd vss
XMR0 vbt vbt vss vss sg13_hv_nmos w=3.63u l=2.0u ng=1 m=4
XMR1 nvbp vbt vss vss sg13_hv_nmos w=3.63u l=2.0u ng=1 m=4
XMR2 nvbpc vbt vss vss sg13_hv_nmos w=3.63u l=2.0u ng=1 m=4
XMR3 nbatp vbt vss vss sg13_hv_nmos w=3.63u l=2.0u ng=1 m=4
XMR4 pvbn vbp vdd vdd sg13_hv_pmos w=2.79u l=1.0u ng=1 m=4
XMR5 pvbnc vbp vdd vdd sg13_hv_pmos w=2.79u l=1.0u ng=1 m=4
XMR6 pbatn vbp vdd vdd sg13_hv_pmos w=2.79u l=1.0u ng=1 m=4
XMR7 psrc vbp vdd vdd sg13_hv_pmos w=2.79u l=1.0u ng=1 m=4
XMR8 vbp vbpc psrc vdd sg13_hv_pmos w=2.42u l=0.5u ng=1 m=2
XMR9 vbpc vbpc vdd vdd sg13_hv_pmos w=3.95u l=5.0u ng=1 m=2
XMR10 pbat pbat vdd vdd sg13_hv_pmos w=1.12u l=0.4u ng=1 m=2
XMR11 vbatp vbatp pbat vdd sg13_hv_pmos w=2.32u l=0.5u ng=1 m=2
XMR12 nsnk vbn vss vss sg13_hv_nmos w=3.54u l=2.0u ng=1 m=2
XMR13 vbn vbnc nsnk vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
XMR14 vbnc vbnc vss vss sg13_hv_nmos w=1.56u l=5.0u ng=1 m=2
XMR15 nbat nbat vss vss sg13_hv_nmos w=0.35u l=0.45u ng=1 m=2
XMR16 vbatn vbatn nbat vss sg13_hv_nmos w=0.59u l=0.5u ng=1 m=2
XMR17 vbn vbpc pvbn vdd sg13_hv_pmos w=2.42u l=0.5u ng=1 m=2
XMR18 vbnc vbpc pvbnc vdd sg13_hv_pmos w=2.42u l=0.5u ng=1 m=2
XMR19 iref iref vbt vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
XMR20 vbp iref nvbp vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
XMR21 vbpc iref nvbpc vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
XMR22 vbatp iref nbatp vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
XMR23 vbatn vbpc pbatn vdd sg13_hv_pmos w=2.42u l=0.5u ng=1 m=2

* dummy fingers at the row ends, tied to their rail
XMD1 vss vss vss vss sg13_hv_nmos w=3.63u l=2.0u ng=1 m=2
XMD2 vss vss vss vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
XMD3 vss vss vss vss sg13_hv_nmos w=1.56u l=5.0u ng=1 m=2
XMD4 vss vss vss vss sg13_hv_nmos w=0.35u l=0.45u ng=1 m=2
XMD5 vdd vdd vdd vdd sg13_hv_pmos w=2.79u l=1.0u ng=1 m=2
XMD6 vdd vdd vdd vdd sg13_hv_pmos w=2.42u l=0.5u ng=1 m=2
XMD7 vdd vdd vdd vdd sg13_hv_pmos w=3.95u l=5.0u ng=1 m=2
XMD8 vdd vdd vdd vdd sg13_hv_pmos w=1.12u l=0.4u ng=1 m=2
.ends ota_bias
