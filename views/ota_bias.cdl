* ota_bias, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
* iref enters MR19, stacked on the tail diode MR0, whose gate is the tail bias vbt
.subckt ota_bias iref vbt vbp vbpc vbatp vbn vbnc vbatn vdd vss
MMR0 vbt vbt vss vss sg13_hv_nmos w=3.63u l=2.0u ng=1 m=4
MMR1 nvbp vbt vss vss sg13_hv_nmos w=3.63u l=2.0u ng=1 m=4
MMR2 nvbpc vbt vss vss sg13_hv_nmos w=3.63u l=2.0u ng=1 m=4
MMR3 nbatp vbt vss vss sg13_hv_nmos w=3.63u l=2.0u ng=1 m=4
MMR4 pvbn vbp vdd vdd sg13_hv_pmos w=2.79u l=1.0u ng=1 m=4
MMR5 pvbnc vbp vdd vdd sg13_hv_pmos w=2.79u l=1.0u ng=1 m=4
MMR6 pbatn vbp vdd vdd sg13_hv_pmos w=2.79u l=1.0u ng=1 m=4
MMR7 psrc vbp vdd vdd sg13_hv_pmos w=2.79u l=1.0u ng=1 m=4
MMR8 vbp vbpc psrc vdd sg13_hv_pmos w=2.42u l=0.5u ng=1 m=2
MMR9 vbpc vbpc vdd vdd sg13_hv_pmos w=3.95u l=5.0u ng=1 m=2
MMR10 pbat pbat vdd vdd sg13_hv_pmos w=1.12u l=0.4u ng=1 m=2
MMR11 vbatp vbatp pbat vdd sg13_hv_pmos w=2.32u l=0.5u ng=1 m=2
MMR12 nsnk vbn vss vss sg13_hv_nmos w=3.54u l=2.0u ng=1 m=2
MMR13 vbn vbnc nsnk vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
MMR14 vbnc vbnc vss vss sg13_hv_nmos w=1.56u l=5.0u ng=1 m=2
MMR15 nbat nbat vss vss sg13_hv_nmos w=0.35u l=0.45u ng=1 m=2
MMR16 vbatn vbatn nbat vss sg13_hv_nmos w=0.59u l=0.5u ng=1 m=2
MMR17 vbn vbpc pvbn vdd sg13_hv_pmos w=2.42u l=0.5u ng=1 m=2
MMR18 vbnc vbpc pvbnc vdd sg13_hv_pmos w=2.42u l=0.5u ng=1 m=2
MMR19 iref iref vbt vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
MMR20 vbp iref nvbp vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
MMR21 vbpc iref nvbpc vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
MMR22 vbatp iref nbatp vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
MMR23 vbatn vbpc pbatn vdd sg13_hv_pmos w=2.42u l=0.5u ng=1 m=2

* dummy fingers at the row ends, tied to their rail
MMD1 vss vss vss vss sg13_hv_nmos w=3.63u l=2.0u ng=1 m=2
MMD2 vss vss vss vss sg13_hv_nmos w=3.7u l=0.5u ng=1 m=2
MMD3 vss vss vss vss sg13_hv_nmos w=1.56u l=5.0u ng=1 m=2
MMD4 vss vss vss vss sg13_hv_nmos w=0.35u l=0.45u ng=1 m=2
MMD5 vdd vdd vdd vdd sg13_hv_pmos w=2.79u l=1.0u ng=1 m=2
MMD6 vdd vdd vdd vdd sg13_hv_pmos w=2.42u l=0.5u ng=1 m=2
MMD7 vdd vdd vdd vdd sg13_hv_pmos w=3.95u l=5.0u ng=1 m=2
MMD8 vdd vdd vdd vdd sg13_hv_pmos w=1.12u l=0.4u ng=1 m=2
.ends ota_bias
