* santrip_column as Magic extracts it, cut down to one device per bit cell
.subckt santrip_column rwl0 wbl wblb pre_n az az_n vbn vbp dout vdd vddsa vss
X0 xb0_q xb0_qb vss vss sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u
X1 xb1_q xb1_qb vss vss sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u
X2 xb2_q xb2_qb vss vss sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u
X3 xb3_q xb3_qb vss vss sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u
X4 xb4_q xb4_qb vss vss sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u
X5 xb5_q xb5_qb vss vss sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u
X6 xb6_q xb6_qb vss vss sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u
X7 xb7_q xb7_qb vss vss sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u
X8 xb8_q xb8_qb vss vss sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u
X9 xb9_q xb9_qb vss vss sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u
X10 xb10_q xb10_qb vss vss sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u
X11 xb11_q xb11_qb vss vss sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u
X12 xb12_q xb12_qb vss vss sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u
X13 xb13_q xb13_qb vss vss sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u
X14 xb14_q xb14_qb vss vss sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u
X15 xb15_q xb15_qb vss vss sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u
X16 xb0_rmid rwl0 rbl vss sg13_lv_nmos w=0.5u l=0.13u
X17 rbl pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u
X18 xsa_a rbl cap_cmim l=2u w=2u
X19 vddsa xsa_a xsa_x vddsa sg13_lv_pmos w=4u l=0.13u
X20 xsa_x xsa_a xsa_t1 vss sg13_lv_nmos w=2u l=0.13u
X21 vss vbn xsa_t1 vss sg13_lv_nmos ad=0.2244p pd=2u as=0.2244p ps=2u w=0.66u l=0.4u
X22 xsa_x az_n xsa_a vddsa sg13_lv_pmos w=1.5u l=0.13u
X23 xsa_a az xsa_x vss sg13_lv_nmos w=0.45u l=0.13u
X24 xsa_a xsa_x xsa_r5 vss sg13_lv_nmos w=0.5u l=0.13u
X25 xsa_b xsa_x cap_cmim l=2u w=2u
X26 xsa_t2 vbp vddsa vddsa sg13_lv_pmos w=1.32u l=0.4u
X27 xsa_y xsa_b xsa_t2 vddsa sg13_lv_pmos w=2u l=0.13u
X28 vss xsa_b xsa_y vss sg13_lv_nmos w=1u l=0.13u
X29 xsa_y az xsa_b vss sg13_lv_nmos w=0.5u l=0.13u
X30 xsa_b az_n xsa_y vddsa sg13_lv_pmos w=0.15u l=0.13u
X31 xsa_o xsa_y vss vss sg13_lv_nmos w=0.3u l=0.13u
X32 dout xsa_o vss vss sg13_lv_nmos w=0.6u l=0.13u
Cw0 az vbn 2.1e-16
Cw1 xsa_a xsa_x 4.9e-16
Cw2 rbl vss 6.3e-15
.ends santrip_column
