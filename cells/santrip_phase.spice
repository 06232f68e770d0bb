* Santrip phase order and sense-amplifier bias

.subckt santrip_inv in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for even edges
XN out in vss vss sg13_lv_nmos w=0.3u l=0.13u $ small, drives one or two gates
.ends santrip_inv

.subckt santrip_nand2 a b out vdd vss
XPA out a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
XPB out b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
XNA out a mid vss sg13_lv_nmos w=0.6u l=0.13u $ stacked, twice the inverter NMOS
XNB mid b vss vss sg13_lv_nmos w=0.6u l=0.13u $ stacked, twice the inverter NMOS
.ends santrip_nand2

.subckt santrip_nand3 a b c out vdd vss
XPA out a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
XPB out b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
XPC out c vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
XNA out a mid1 vss sg13_lv_nmos w=0.9u l=0.13u $ stack of three, three times the inverter NMOS
XNB mid1 b mid2 vss sg13_lv_nmos w=0.9u l=0.13u $ stack of three
XNC mid2 c vss vss sg13_lv_nmos w=0.9u l=0.13u $ stack of three
.ends santrip_nand3

.subckt santrip_nor2 a b out vdd vss
XPA mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ stacked, twice the inverter PMOS
XPB out b mid vdd sg13_lv_pmos w=1.2u l=0.13u $ stacked, twice the inverter PMOS
XNA out a vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
XNB out b vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
.ends santrip_nor2

.subckt santrip_nor3 a b c out vdd vss
XPA mid1 a vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ stack of three, three times the inverter PMOS
XPB mid2 b mid1 vdd sg13_lv_pmos w=1.8u l=0.13u $ stack of three
XPC out c mid2 vdd sg13_lv_pmos w=1.8u l=0.13u $ stack of three
XNA out a vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
XNB out b vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
XNC out c vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
.ends santrip_nor3

.subckt santrip_line in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=2u l=0.13u $ 16 column gates and 10 fF of wire in about 100 ps at tt
XN out in vss vss sg13_lv_nmos w=1u l=0.13u $ half the PMOS width
.ends santrip_line

.subckt santrip_phase clk win sa_en mode rwl_en pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp rwl_go vdd vss
XSEN sa_en sa_en_n vdd vss santrip_inv

* low phase with the window closed
XLOW clk win low vdd vss santrip_nor2

* output stage open inside the window once regeneration is on
XO1 win reg open_i vdd vss santrip_nand2
XO2 open_i open vdd vss santrip_line
XO3 open open_n vdd vss santrip_line

* auto-zero only once the output latch holds
XAZ1 low sa_en open_n az_i vdd vss santrip_nand3
XAZ2 az_i az vdd vss santrip_line
XAZ3 az az_n vdd vss santrip_line

* precharge while parked, and with auto-zero
* Precharge starts once the window has closed, while park still holds a at
* vss, so the bitline's return to vdd never pushes a above its trip.
XPR1 low open_n pre_q vdd vss santrip_nand2
XPR2 pre_q pre_on vdd vss santrip_inv
XPR3 pre_on park_i pre_i vdd vss santrip_nor2
XPR4 pre_i pre_b vdd vss santrip_inv
XPR5 pre_b pre_n vdd vss santrip_line

* trip step once the switches are open, removed under auto-zero
* The step lines and the reset of the pair middles never overlap: each
* edge waits for the other line to have moved.
XST1 az_n sa_en step_want_n vdd vss santrip_nand2
XST2 step_want_n step_want vdd vss santrip_inv
XST3 stepf stepf_n vdd vss santrip_inv
XST4 step_want_n stepf_n stepz_i vdd vss santrip_nand2
XST5 stepz_i stepz vdd vss santrip_line
XST6 stepz stepz_n vdd vss santrip_inv
XST7 step_want stepz_n stepf_i vdd vss santrip_nand2
XST8 stepf_i stepf vdd vss santrip_line
XST9 stepf mode stepr_i vdd vss santrip_nand2
XST10 stepr_i stepr vdd vss santrip_line

* regeneration after the step settles, off at the falling edge
XRG1 stepf stepf_d1 vdd vss santrip_inv
XRG2 stepf_d1 stepf_d2 vdd vss santrip_inv
XRG3 clk stepf_d2 reg_i vdd vss santrip_nand2
XRG4 reg_i reg vdd vss santrip_line

* park once the window has opened and closed, and in standby
* The window latch is cleared by auto-zero and held clear in standby.
XDN1 az sa_en_n done_n done vdd vss santrip_nor3
XDN2 open done done_n vdd vss santrip_nor2
XWN win win_n vdd vss santrip_inv
XPK1 clk win_n done park_q vdd vss santrip_nand3
XPK2 sa_en park_q park_i vdd vss santrip_nand2
XPK3 park_i park_b vdd vss santrip_inv
XPK4 park_b park vdd vss santrip_line
XPK5 park park_n vdd vss santrip_line

* read wordline waits for the released switch line
XRW1 rwl_en az_n rwl_q vdd vss santrip_nand2
XRW2 rwl_q rwl_go vdd vss santrip_inv

* tail reference, on while the macro is enabled
XREN rtop sa_en_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ enable, small drop at 6 uA
XRREF rtop vbn vss rhigh w=0.5u l=44u $ 120 kOhm sets 6 uA at tt, 1.2 V, more than the tails, so the lines settle fast
XRDN vbn vbn vss vss sg13_lv_nmos w=1.6u l=0.4u $ diode, 2.4 times the first-stage tail at the same length
XROFFN vbn sa_en_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the tails off in standby
XRMN vbp vbn vss vss sg13_lv_nmos w=1.6u l=0.4u $ mirror into the PMOS diode, 6 uA
XRDP vbp vbp vdd vdd sg13_lv_pmos w=3.2u l=0.4u $ diode, 2.4 times the second-stage tail at the same length
XROFFP vbp sa_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holds the tails off in standby

* kick both bias lines past their levels when the macro wakes
* The reference alone would take several ns to charge the tail gates of 16
* columns. The diodes pull an overdriven line back far faster than the
* 6 uA reference charges it.
XKD1 sa_en kick_d1 vdd vss santrip_inv
XKD2 kick_d1 kick_d2 vdd vss santrip_inv
XKD3 kick_d2 kick_d3 vdd vss santrip_inv
XKD4 kick_d3 kick_d4 vdd vss santrip_inv
XKD5 kick_d4 kick_d5 vdd vss santrip_inv
XKP1 sa_en kick_d5 kick_n vdd vss santrip_nand2
XKP2 kick_n kick vdd vss santrip_inv
XKN vbn kick_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ lifts vbn toward vdd for five gate delays
XKP vbp kick vss vss sg13_lv_nmos w=2u l=0.13u $ pulls vbp toward vss for the same pulse

* line wire across 16 columns
XCW1 pre_n vss cparasitic c=10f
XCW2 az vss cparasitic c=10f
XCW3 az_n vss cparasitic c=10f
XCW4 stepf vss cparasitic c=10f
XCW5 stepr vss cparasitic c=10f
XCW13 stepz vss cparasitic c=10f
XCW6 reg vss cparasitic c=10f
XCW7 open vss cparasitic c=10f
XCW8 open_n vss cparasitic c=10f
XCW9 park vss cparasitic c=10f
XCW10 park_n vss cparasitic c=10f
XCW11 vbn vss cparasitic c=10f
XCW12 vbp vss cparasitic c=10f
.ends santrip_phase
