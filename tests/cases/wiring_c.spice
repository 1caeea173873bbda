* ahuja_ota, written for tests/test_wiring.py in the form of Magic's extraction with parasitics = "c"
.subckt ahuja_ota inp inn outp outn vcm iref vdd vss
X0 xcore_bpp inp xcore_tail vss sg13_hv_nmos ad=1.2p pd=8u as=1.2p ps=8u w=4.93u l=2u pre_layout=0
X1 xcore_bpn inn xcore_tail vss sg13_hv_nmos ad=1.2p pd=8u as=1.2p ps=8u w=4.93u l=2u pre_layout=0
X2 xcore_bpp outp cap_cmim l=7.29u w=7.29u
X3 xcore_bnp outp cap_cmim l=7.29u w=7.29u
X4 xcore_bpn outn cap_cmim l=7.29u w=7.29u
X5 xcore_bnn outn cap_cmim l=7.29u w=7.29u
X6 xcore_bpp inn cap_cmim l=23.86u w=23.86u
X7 xcore_bpn inp cap_cmim l=23.86u w=23.86u
X8 xcore_cpp xcore_vbpc xcore_bpp vdd sg13_hv_pmos w=4.95u l=0.5u
X9 xcore_cnp xcore_vbnc xcore_bnp vss sg13_hv_nmos w=4.64u l=0.5u
X10 xcore_cpn xcore_vbpc xcore_bpn vdd sg13_hv_pmos w=4.95u l=0.5u
X11 xcore_cnn xcore_vbnc xcore_bnn vss sg13_hv_nmos w=4.64u l=0.5u
X12 outp xcore_cpp vdd vdd sg13_hv_pmos w=4.86u l=0.4u
X13 outp xcore_cnp vss vss sg13_hv_nmos w=4.61u l=0.45u
X14 outn xcore_cpn vdd vdd sg13_hv_pmos w=4.86u l=0.4u
X15 outn xcore_cnn vss vss sg13_hv_nmos w=4.61u l=0.45u
M16 xcore_bnp xcore_vbn vss vss sg13_hv_nmos w=4.81u l=2u
C17 xcore_bnn outn cap_cmim w=7.29u l=7.29u
Cw0 inn xcore_bpp 1.5f
Cw1 xcore_bpp vss 20e-15
Cw2 xcore_bpp xcore_bnp 2.25006e-15
Cw3 outp xcore_bpp 12.5F
Cw4 xcore_bpp xcore_cpp 3.1e-15
Cw5 xcore_bpp 0 0.85f
Cw6 xcore_bpp xcore_bpn .4f
Cw7 inp xcore_bpp 8.2f
Cw8 inp xcore_bpn 1.2f
Cw9 xcore_bpn vss 0.0195p
Cw10 xcore_bpn xcore_bnn 2.3E-15
Cw11 outn xcore_bpn 12f
Cw12 xcore_bpn xcore_cpn 3.0f
Cw13 inn xcore_bpn 8f
Cw14 xcore_bnp vss 15f
Cw15 xcore_bnp xcore_cnp 2.5f
Cw16 xcore_bnn vss 16.25f
Cw17 xcore_bnn xcore_cnn 2.5f
Cw18 xcore_cpp vdd 9f
Cw19 xcore_cpp xcore_cnp 1.75f
Cw20 xcore_cnp vss 10.5f
Cw21 xcore_cpn vdd 8.75f
Cw22 xcore_cpn xcore_cnn 1.8f
Cw23 xcore_cnn vss 11f
Cw24 inp vss 5f
Cw25 inp inn 0.6f
Cw26 inn vss 5.2f
.ends ahuja_ota
