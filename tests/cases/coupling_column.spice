* Extracted column cut down for the coupling tests
.subckt santrip_other a b
Cw0 rbl vss 50f
.ends
.subckt santrip_column rbl dout vdd vss
X0 rbl rwl0 rmid vss sg13_lv_nmos w=0.5u l=0.13u
Cw0 rbl vss 6e-15
Cw1 vdd rbl 2e-15
Cw2 rbl xsa_a 1.2e-15
Cw3 rbl rwl0 0.4f
Cw4 rwl0 rbl 0.4f
Cw5 dout vss 3e-15
.ends
