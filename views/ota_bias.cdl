* ota_bias, written by `sawless-sizer netlist` from build/design/rauch_2m.json; do not edit
* iref enters MR19, stacked on the tail diode MR0, whose gate is the tail bias vbt
.subckt ota_bias iref vbt vbp vbpc vbatp vbn vbnc vbatn vdd vss
MMR0 vbt vbt vss vss sg13_hv_nmos w=4.845u l=2.0u ng=1 m=3
MMR1 nvbp vbt vss vss sg13_hv_nmos w=4.845u l=2.0u ng=1 m=3
MMR2 nvbpc vbt vss vss sg13_hv_nmos w=4.845u l=2.0u ng=1 m=3
MMR3 nbatp vbt vss vss sg13_hv_nmos w=4.845u l=2.0u ng=1 m=3
MMR4 pvbn vbp vdd vdd sg13_hv_pmos w=3.715u l=1.0u ng=1 m=3
MMR5 pvbnc vbp vdd vdd sg13_hv_pmos w=3.715u l=1.0u ng=1 m=3
MMR6 pbatn vbp vdd vdd sg13_hv_pmos w=3.715u l=1.0u ng=1 m=3
MMR7 psrc vbp vdd vdd sg13_hv_pmos w=3.715u l=1.0u ng=1 m=3
MMR8 vbp vbpc psrc vdd sg13_hv_pmos w=4.85u l=0.5u ng=1 m=1
MMR9 vbpc vbpc vdd vdd sg13_hv_pmos w=3.955u l=5.0u ng=1 m=2
MMR10 pbat pbat vdd vdd sg13_hv_pmos w=2.245u l=0.4u ng=1 m=1
MMR11 vbatp vbatp pbat vdd sg13_hv_pmos w=4.63u l=0.5u ng=1 m=1
MMR12 nsnk vbn vss vss sg13_hv_nmos w=3.535u l=2.0u ng=1 m=2
MMR13 vbn vbnc nsnk vss sg13_hv_nmos w=3.695u l=0.5u ng=1 m=2
MMR14 vbnc vbnc vss vss sg13_hv_nmos w=3.13u l=5.0u ng=1 m=1
MMR15 nbat nbat vss vss sg13_hv_nmos w=0.71u l=0.45u ng=1 m=1
MMR16 vbatn vbatn nbat vss sg13_hv_nmos w=1.175u l=0.5u ng=1 m=1
MMR17 vbn vbpc pvbn vdd sg13_hv_pmos w=4.85u l=0.5u ng=1 m=1
MMR18 vbnc vbpc pvbnc vdd sg13_hv_pmos w=4.85u l=0.5u ng=1 m=1
MMR19 iref iref vbt vss sg13_hv_nmos w=3.695u l=0.5u ng=1 m=2
MMR20 vbp iref nvbp vss sg13_hv_nmos w=3.695u l=0.5u ng=1 m=2
MMR21 vbpc iref nvbpc vss sg13_hv_nmos w=3.695u l=0.5u ng=1 m=2
MMR22 vbatp iref nbatp vss sg13_hv_nmos w=3.695u l=0.5u ng=1 m=2
MMR23 vbatn vbpc pbatn vdd sg13_hv_pmos w=4.85u l=0.5u ng=1 m=1
.ends ota_bias
