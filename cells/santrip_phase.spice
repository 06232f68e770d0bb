* Santrip column phase order

.subckt santrip_inv in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for even edges
XN out in vss vss sg13_lv_nmos w=0.3u l=0.13u $ small, each drives a few switch gates
.ends santrip_inv

.subckt santrip_nand2 a b out vdd vss
XPA out a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
XPB out b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
XNA out a mid vss sg13_lv_nmos w=0.6u l=0.13u $ stacked, twice the inverter NMOS
XNB mid b vss vss sg13_lv_nmos w=0.6u l=0.13u $ stacked, twice the inverter NMOS
.ends santrip_nand2

.subckt santrip_nor2 a b out vdd vss
XPA mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ stacked, twice the inverter PMOS
XPB out b mid vdd sg13_lv_pmos w=1.2u l=0.13u $ stacked, twice the inverter PMOS
XNA out a vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
XNB out b vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
.ends santrip_nor2

.subckt santrip_slowinv in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=0.3u l=0.8u $ long channel, sets the coarse-reset length
XN out in vss vss sg13_lv_nmos w=0.15u l=0.8u $ long channel, sets the coarse-reset length
.ends santrip_slowinv

.subckt santrip_phase clk win sa_en mode pre_n az az_n coarse coarse_n fine fine_n stepf stepr reg open open_n park park_n vdd vss
* low phase with the window closed
XLOW clk win p vdd vss santrip_nor2
XLOW1 p p1 vdd vss santrip_inv
XLOW2 p1 p2 vdd vss santrip_inv

* precharge, two gates behind the window
XPRE1 p1 sa_en pre_on vdd vss santrip_nand2
XPRE2 pre_on pre_n vdd vss santrip_inv

* auto-zero, three gates behind the clock, so regeneration stops first
XAZ1 p2 sa_en azq_n vdd vss santrip_nand2
XAZ2 azq_n az vdd vss santrip_inv
XAZ3 az az_n vdd vss santrip_inv

* coarse reset at the start of auto-zero, then fine settling
XD1 az d1 vdd vss santrip_slowinv
XD2 d1 d2 vdd vss santrip_slowinv
XD3 d2 d3 vdd vss santrip_slowinv
XD4 d3 azd vdd vss santrip_slowinv
XF1 az azd fine_n vdd vss santrip_nand2
XF2 fine_n fine vdd vss santrip_inv
XD5 azd azd_n vdd vss santrip_inv
XC1 az azd_n coarse_n vdd vss santrip_nand2
XC2 coarse_n coarse vdd vss santrip_inv

* trip step once the switches are open
XS1 az_n sa_en step_n vdd vss santrip_nand2
XS2 step_n stepf vdd vss santrip_inv
XS3 stepf mode stepr_n vdd vss santrip_nand2
XS4 stepr_n stepr vdd vss santrip_inv

* regeneration after the step, off two gates after the falling clock
XR1 clk stepf reg_n vdd vss santrip_nand2
XR2 reg_n reg vdd vss santrip_inv

* output stage open inside the window only
XO1 win reg open_n vdd vss santrip_nand2
XO2 open_n open vdd vss santrip_inv

* standby parking
XK1 sa_en park vdd vss santrip_inv
XK2 park park_n vdd vss santrip_inv
.ends santrip_phase
