* Santrip row decoder

* small inverter
.subckt santrip_rowdec_inv a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ twice the NMOS for even edges
XN y a vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, drives two or three gate inputs
.ends

* predecoder gate
.subckt santrip_rowdec_nand2 a b y vdd vss
XPA y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ drives one line-driver input
XPB y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ same as XPA
XNB y b mid vss sg13_lv_nmos w=0.3u l=0.13u $ stack of two, as strong as XPA
XNA mid a vss vss sg13_lv_nmos w=0.3u l=0.13u $ same as XNB
.ends

* predecode line driver
.subckt santrip_rowdec_line a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=1.4u l=0.13u $ eight row-gate inputs and 6 fF of wire in about 150 ps at ss
XN y a vss vss sg13_lv_nmos w=0.55u l=0.13u $ releases the old row as fast as the new one is selected
.ends

* row gate
.subckt santrip_rowdec_nand3 a b c y vdd vss
XPA y a vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum, the address only changes while the enable is low
XPB y b vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ same as XPA
XPC y c vdd vdd sg13_lv_pmos w=0.35u l=0.13u $ the enable turns the driver off in about a gate delay
XNC y c mid2 vss sg13_lv_nmos w=0.7u l=0.13u $ stack of three pulls the driver input in about a gate delay
XNB mid2 b mid1 vss sg13_lv_nmos w=0.7u l=0.13u $ same as XNC
XNA mid1 a vss vss sg13_lv_nmos w=0.7u l=0.13u $ same as XNC
.ends

* wordline driver
.subckt santrip_rowdec_driver a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=3u l=0.13u $ about 30 fF of wordline under 200 ps at ss, 1.0 V
XN y a vss vss sg13_lv_nmos w=1u l=0.13u $ turns the wordline off in about 100 ps
.ends

* enable gate
.subckt santrip_rowdec_gate a b c y vdd vss
XPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the row gate, turns the line driver off
XPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ same as XPA
XPC y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ same as XPA
XNC y c mid2 vss sg13_lv_nmos w=1.5u l=0.13u $ twice the row gate for the larger line-driver input
XNB mid2 b mid1 vss sg13_lv_nmos w=1.5u l=0.13u $ same as XNC
XNA mid1 a vss vss sg13_lv_nmos w=1.5u l=0.13u $ same as XNC
.ends

* enable line driver
.subckt santrip_rowdec_go a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=4u l=0.13u $ sixteen row-gate inputs and 6 fF of wire in about 130 ps at ss
XN y a vss vss sg13_lv_nmos w=1.6u l=0.13u $ turns the enable line off in about 100 ps
.ends

* short-pulse filter
.subckt santrip_rowdec_filter a b y vdd vss
XPA y_n a vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ resets at once when the enable falls
XPB y_n b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ same as XPA, for the window end
XNA y_n a mid vss sg13_lv_nmos w=0.15u l=1.2u $ long channel holds over 200 ps and varies less than the gates
XNB mid b vss vss sg13_lv_nmos w=0.3u l=0.13u $ twice minimum, stays out of the delay
XP y y_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ skewed high to switch early on the slow edge
XN y y_n vss vss sg13_lv_nmos w=0.15u l=0.13u $ weak, the falling edge only follows the window end
.ends

* 2-to-4 predecoder
.subckt santrip_rowdec_predecoder x0 x1 y0 y1 y2 y3 vdd vss
Xinv0 x0 x0_n vdd vss santrip_rowdec_inv
Xinv1 x1 x1_n vdd vss santrip_rowdec_inv
Xnand0 x0_n x1_n y0_n vdd vss santrip_rowdec_nand2
Xnand1 x0 x1_n y1_n vdd vss santrip_rowdec_nand2
Xnand2 x0_n x1 y2_n vdd vss santrip_rowdec_nand2
Xnand3 x0 x1 y3_n vdd vss santrip_rowdec_nand2
Xline0 y0_n y0 vdd vss santrip_rowdec_line
Xline1 y1_n y1 vdd vss santrip_rowdec_line
Xline2 y2_n y2 vdd vss santrip_rowdec_line
Xline3 y3_n y3 vdd vss santrip_rowdec_line
XCW0 y0 vss cparasitic c=6f
XCW1 y1 vss cparasitic c=6f
XCW2 y2 vss cparasitic c=6f
XCW3 y3 vss cparasitic c=6f
.ends

* replica of one predecode line
* The address input inverter is left out to save its delay at ss. The
* enable gate and line driver that follow the replica cover it with margin.
.subckt santrip_rowdec_replica a y vdd vss
Xnand vdd a y_n vdd vss santrip_rowdec_nand2
Xline y_n y vdd vss santrip_rowdec_line
XCW y vss cparasitic c=6f
XMN vss y vss vss sg13_lv_nmos w=3.8u l=0.13u $ eight row-gate NMOS less the enable gate and the timer NAND
XMP vdd y vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ eight row-gate PMOS less the enable gate and the timer NAND
.ends

* one word: read and write wordlines
.subckt santrip_rowdec_row low high read_go write_go rwl wwl vdd vss
Xread low high read_go rwl_n vdd vss santrip_rowdec_nand3
Xrwl rwl_n rwl vdd vss santrip_rowdec_driver
Xwrite low high write_go wwl_n vdd vss santrip_rowdec_nand3
Xwwl wwl_n wwl vdd vss santrip_rowdec_driver
.ends

* window timer stage
* The switch sits at the top of the stack so that the always-on devices
* below it discharge every internal node between runs. The delay then does
* not depend on how long the stage was idle.
.subckt santrip_rowdec_stage a y vdd vss
XP1 slow a vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ resets the stage at once when the enable falls
XN1 slow a s1 vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, in series with the stack
XN2 s1 vdd s2 vss sg13_lv_nmos w=0.15u l=0.13u $ 31 minimum devices pass under 1 uA and scale with gate speed over the corners
XN3 s2 vdd s3 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN4 s3 vdd s4 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN5 s4 vdd s5 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN6 s5 vdd s6 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN7 s6 vdd s7 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN8 s7 vdd s8 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN9 s8 vdd s9 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN10 s9 vdd s10 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN11 s10 vdd s11 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN12 s11 vdd s12 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN13 s12 vdd s13 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN14 s13 vdd s14 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN15 s14 vdd s15 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN16 s15 vdd s16 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN17 s16 vdd s17 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN18 s17 vdd s18 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN19 s18 vdd s19 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN20 s19 vdd s20 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN21 s20 vdd s21 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN22 s21 vdd s22 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN23 s22 vdd s23 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN24 s23 vdd s24 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN25 s24 vdd s25 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN26 s25 vdd s26 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN27 s26 vdd s27 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN28 s27 vdd s28 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN29 s28 vdd s29 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN30 s29 vdd s30 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN31 s30 vdd s31 vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XN32 s31 vdd vss vss sg13_lv_nmos w=0.15u l=0.13u $ same as XN2
XC slow vss cap_cmim w=1.9u l=1.9u $ about 3.5 ns per stage at ss, 1.0 V, -40 C
XP2 y slow vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum, restores the edge
XR1 y slow r1 vss sg13_lv_nmos w=0.15u l=0.13u $ stack of two limits crowbar current on the slow input
XR2 r1 slow vss vss sg13_lv_nmos w=0.15u l=0.13u $ same as XR1
.ends

.subckt santrip_rowdec a0 a1 a2 a3 rwl_en wwl_en rd_win
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd vss

* decode the address
Xlow a0 a1 low0 low1 low2 low3 vdd vss santrip_rowdec_predecoder
Xhigh a2 a3 high0 high1 high2 high3 vdd vss santrip_rowdec_predecoder

* copy the address path
Xrrep rwl_en read_replica vdd vss santrip_rowdec_replica
Xwrep wwl_en write_replica vdd vss santrip_rowdec_replica

* swallow short enable pulses
Xrfil rwl_en live read_filter vdd vss santrip_rowdec_filter
Xwfil wwl_en vdd write_filter vdd vss santrip_rowdec_filter

* drive the enable lines
Xrgate rwl_en read_replica read_filter read_go_n vdd vss santrip_rowdec_gate
Xrgo read_go_n read_go vdd vss santrip_rowdec_go
XCWRG read_go vss cparasitic c=6f
Xwgate wwl_en write_replica write_filter write_go_n vdd vss santrip_rowdec_gate
Xwgo write_go_n write_go vdd vss santrip_rowdec_go
XCWWG write_go vss cparasitic c=6f

* time the read window
* The timer starts from the enable and the replica, never from read_go,
* because read_go falls when the window ends and would restart it.
Xarm rwl_en read_replica armed_n vdd vss santrip_rowdec_nand2
Xarmi armed_n armed vdd vss santrip_rowdec_inv
Xt1 armed t1 vdd vss santrip_rowdec_stage
Xt2 t1 expired vdd vss santrip_rowdec_stage
Xlive expired live vdd vss santrip_rowdec_inv

* open rd_win after the wordline
Xwd1 read_go window_d1 vdd vss santrip_rowdec_inv
Xwd2 window_d1 window_d2 vdd vss santrip_rowdec_inv
Xwn read_go window_d2 rd_win_n vdd vss santrip_rowdec_nand2
Xwo rd_win_n rd_win vdd vss santrip_rowdec_inv

* gate and drive the wordlines
Xrow0 low0 high0 read_go write_go rwl0 wwl0 vdd vss santrip_rowdec_row
Xrow1 low1 high0 read_go write_go rwl1 wwl1 vdd vss santrip_rowdec_row
Xrow2 low2 high0 read_go write_go rwl2 wwl2 vdd vss santrip_rowdec_row
Xrow3 low3 high0 read_go write_go rwl3 wwl3 vdd vss santrip_rowdec_row
Xrow4 low0 high1 read_go write_go rwl4 wwl4 vdd vss santrip_rowdec_row
Xrow5 low1 high1 read_go write_go rwl5 wwl5 vdd vss santrip_rowdec_row
Xrow6 low2 high1 read_go write_go rwl6 wwl6 vdd vss santrip_rowdec_row
Xrow7 low3 high1 read_go write_go rwl7 wwl7 vdd vss santrip_rowdec_row
Xrow8 low0 high2 read_go write_go rwl8 wwl8 vdd vss santrip_rowdec_row
Xrow9 low1 high2 read_go write_go rwl9 wwl9 vdd vss santrip_rowdec_row
Xrow10 low2 high2 read_go write_go rwl10 wwl10 vdd vss santrip_rowdec_row
Xrow11 low3 high2 read_go write_go rwl11 wwl11 vdd vss santrip_rowdec_row
Xrow12 low0 high3 read_go write_go rwl12 wwl12 vdd vss santrip_rowdec_row
Xrow13 low1 high3 read_go write_go rwl13 wwl13 vdd vss santrip_rowdec_row
Xrow14 low2 high3 read_go write_go rwl14 wwl14 vdd vss santrip_rowdec_row
Xrow15 low3 high3 read_go write_go rwl15 wwl15 vdd vss santrip_rowdec_row
.ends
