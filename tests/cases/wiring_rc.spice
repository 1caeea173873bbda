* ahuja_ota, written for tests/test_wiring.py in the form of Magic's extraction with parasitics = "rc"
* The same capacitors as the "c" case, with bpp, bpn and inp split into pieces NET__k.
.subckt ahuja_ota inp inn outp outn vcm iref vdd vss
X0 xcore_bpp__1 inp__1 xcore_tail vss sg13_hv_nmos ad=1.2p pd=8u as=1.2p ps=8u w=4.93u l=2u pre_layout=0
X1 xcore_bpn__2 inn xcore_tail vss sg13_hv_nmos ad=1.2p pd=8u as=1.2p ps=8u w=4.93u l=2u pre_layout=0
X2 xcore_bpp__label3xt0 outp cap_cmim l=7.29u w=7.29u
X3 xcore_bnp outp cap_cmim l=7.29u w=7.29u
X4 xcore_bpn__1 outn cap_cmim l=7.29u w=7.29u
X5 xcore_bnn outn cap_cmim l=7.29u w=7.29u
X6 xcore_bpp__2 inn cap_cmim l=23.86u w=23.86u
X7 xcore_bpn inp cap_cmim l=23.86u w=23.86u
X8 xcore_cpp xcore_vbpc xcore_bpp__1 vdd sg13_hv_pmos w=4.95u l=0.5u
X9 xcore_cnp xcore_vbnc xcore_bnp vss sg13_hv_nmos w=4.64u l=0.5u
X10 xcore_cpn xcore_vbpc xcore_bpn__2 vdd sg13_hv_pmos w=4.95u l=0.5u
X11 xcore_cnn xcore_vbnc xcore_bnn vss sg13_hv_nmos w=4.64u l=0.5u
X12 outp xcore_cpp vdd vdd sg13_hv_pmos w=4.86u l=0.4u
X13 outp xcore_cnp vss vss sg13_hv_nmos w=4.61u l=0.45u
X14 outn xcore_cpn vdd vdd sg13_hv_pmos w=4.86u l=0.4u
X15 outn xcore_cnn vss vss sg13_hv_nmos w=4.61u l=0.45u
Rw0 xcore_bpp xcore_bpp__1 1.25307
Rw1 xcore_bpp__1 xcore_bpp__2 0.0294724
Rw2 xcore_bpp xcore_bpp__label3xt0 2.5
Rw3 xcore_bpn xcore_bpn__1 1.12533
Rw4 xcore_bpn__1 xcore_bpn__2 0.0294724
Rw5 inp inp__1 3.40683
Cw0 inn xcore_bpp__2 1.5f
Cw1 xcore_bpp__1 vss 12e-15
Cw2 xcore_bpp__2 vss 8e-15
Cw3 xcore_bpp xcore_bnp 2.25006e-15
Cw4 outp xcore_bpp__label3xt0 12.5F
Cw5 xcore_bpp__1 xcore_cpp 3.1e-15
Cw6 xcore_bpp 0 0.85f
Cw7 xcore_bpp__1 xcore_bpn__2 .4f
Cw8 inp__1 xcore_bpp__1 5.2f
Cw9 inp xcore_bpp__2 3f
Cw10 xcore_bpp__1 xcore_bpp__2 0.7f
Cw11 xcore_bpp xcore_bpp__label3xt0 0.35f
Cw12 inp__1 xcore_bpn__2 0.5f
Cw13 inp xcore_bpn 0.7f
Cw14 xcore_bpn__1 vss 0.0195p
Cw15 xcore_bpn__2 xcore_bnn 2.3E-15
Cw16 outn xcore_bpn__1 12f
Cw17 xcore_bpn__2 xcore_cpn 3.0f
Cw18 inn xcore_bpn 8f
Cw19 xcore_bpn xcore_bpn__1 1.1f
Cw20 xcore_bnp vss 15f
Cw21 xcore_bnp xcore_cnp 2.5f
Cw22 xcore_bnn vss 16.25f
Cw23 xcore_bnn xcore_cnn 2.5f
Cw24 xcore_cpp vdd 9f
Cw25 xcore_cpp xcore_cnp 1.75f
Cw26 xcore_cnp vss 10.5f
Cw27 xcore_cpn vdd 8.75f
Cw28 xcore_cpn xcore_cnn 1.8f
Cw29 xcore_cnn vss 11f
Cw30 inp__1 vss 5f
Cw31 inp inn 0.6f
Cw32 inn vss 5.2f
Cw33 inp inp__1 0.9f
.ends ahuja_ota
