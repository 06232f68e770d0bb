Santrip column disturbance rejection, column alone, robust mode
.include ../cells/santrip_phase.spice
.include ../cells/santrip_column.spice

* supplies
VDD vdd 0 {vdd}
VSA vddsa 0 {vdd}
VSS vss 0 0

* pins with 100 ps edges
* Word 1 is read in cycles 5 to 8 (rising edges at 110 to 170 ns), as in
* the macro's disturb pattern, so the same read list serves both checks.
Vclk clk_in 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Ven en_in 0 pwl(0 0 2n 0 2.1n {vdd})
Vread read_in 0 pwl(0 0 100n 0 100.1n {vdd})
Vmode mode_in 0 {vdd}

* kit cells for clock, enable, mode, read enable and window
XBclk clk clk_in vdd vss sg13g2_buf_2 $ drives the phase block and the clock wire, as the control buffer does
XBen sa_en en_in vdd vss sg13g2_buf_1
XBmode mode mode_in vdd vss sg13g2_buf_1
XBread read read_in vdd vss sg13g2_buf_1
XArwl rwl_en clk read vdd vss sg13g2_and2_1
XAwin win_b rwl_go read vdd vss sg13g2_and2_1
XCWclk clk vss cparasitic c=15f $ wire across 16 columns, as in santrip_ctrl
XCWwin win_b vss cparasitic c=15f $ wire across 16 columns, as in santrip_ctrl

* kit cells for the wordlines
* Word 1 is the one read, the others and every write wordline are held low.
XArwl1 rwl1 rwl_go read vdd vss sg13g2_and2_2 $ twice the drive for the wordline and its wire
XBidle idle vss vdd vss sg13g2_buf_2 $ one low driver shared by 31 idle wordlines, which carry no current
XBwbl wbl vdd vdd vss sg13g2_buf_1
XBwblb wblb vdd vdd vss sg13g2_buf_1
XCWrwl1 rwl1 vss cparasitic c=10f $ wordline wire, as in the critical path

* phase block and the column
XPH clk win_b sa_en mode rwl_en pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp rwl_go vddsa vss santrip_phase
XCOL idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle rwl1 idle idle idle idle idle idle idle idle idle idle idle idle idle idle wbl wblb pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout vdd vddsa vss santrip_column

* phase-line loads of the other 15 columns, one device per line with the summed gate width
XPLaz vss az vss vss sg13_lv_nmos w=14.25u l=0.13u
XPLazn vdd az_n vdd vdd sg13_lv_pmos w=24.75u l=0.13u
XPLstz vss stepz vss vss sg13_lv_nmos w=4.5u l=0.5u
XPLreg vss reg vss vss sg13_lv_nmos w=15u l=0.13u
XPLopn vss open vss vss sg13_lv_nmos w=4.5u l=0.13u
XPLopp vdd open vdd vdd sg13_lv_pmos w=2.25u l=0.13u
XPLonp vdd open_n vdd vdd sg13_lv_pmos w=9u l=0.13u
XPLonn vss open_n vss vss sg13_lv_nmos w=2.25u l=0.13u
XPLpk vss park vss vss sg13_lv_nmos w=7.5u l=0.13u
XPLpkn vdd park_n vdd vdd sg13_lv_pmos w=4.5u l=0.13u
XPLpre vdd pre_n vdd vdd sg13_lv_pmos w=15u l=0.13u
XPLvbn vss vbn vss vss sg13_lv_nmos w=9.9u l=0.4u
XPLvbp vdd vbp vdd vdd sg13_lv_pmos w=19.8u l=0.4u
XPLsf stepf vss cparasitic c=47f
XPLsr stepr vss cparasitic c=47f

* DOUT load, a buffer input and 5 fF of wire
XLD dout_l dout vdd vss sg13g2_buf_1
XCWD dout vss cparasitic c=5f

* word 1 holds ones and every other word zeros, the most bitline leakage
.ic v(xcol.xb0.q)=0 v(xcol.xb0.qb)={vdd} v(xcol.xb1.q)={vdd} v(xcol.xb1.qb)=0 v(xcol.xb2.q)=0 v(xcol.xb2.qb)={vdd} v(xcol.xb3.q)=0 v(xcol.xb3.qb)={vdd} v(xcol.xb4.q)=0 v(xcol.xb4.qb)={vdd} v(xcol.xb5.q)=0 v(xcol.xb5.qb)={vdd} v(xcol.xb6.q)=0 v(xcol.xb6.qb)={vdd} v(xcol.xb7.q)=0 v(xcol.xb7.qb)={vdd} v(xcol.xb8.q)=0 v(xcol.xb8.qb)={vdd} v(xcol.xb9.q)=0 v(xcol.xb9.qb)={vdd} v(xcol.xb10.q)=0 v(xcol.xb10.qb)={vdd} v(xcol.xb11.q)=0 v(xcol.xb11.qb)={vdd} v(xcol.xb12.q)=0 v(xcol.xb12.qb)={vdd} v(xcol.xb13.q)=0 v(xcol.xb13.qb)={vdd} v(xcol.xb14.q)=0 v(xcol.xb14.qb)={vdd} v(xcol.xb15.q)=0 v(xcol.xb15.qb)={vdd}

* disturbance source
* It stays flat until the first read has shown the armed window.
Vdist dist 0 pwl(0 0 1n 0)
XCD dist xcol.rbl cparasitic c=5.6f $ 131 to 153 mV on the drawn bitline over the corners

.option method=gear reltol=1e-3 klu
.param t_end=191n
.tran 0.1n {t_end} 0 0.2n
.save v(vdd) v(clk) v(dout) v(xcol.rbl) v(win_b) v(az) v(dist)

.control
set wr_singlescale
set wr_vecnames

* run through the first read, which takes no step
stop when time = 128n
run

* measure its armed window, auto-zero release to window close
let half = v(vdd)[0]/2
let read1 = 110n
meas tran release1 when v(az)=half fall=1 from=110n
meas tran close1 when v(win_b)=half fall=1 from=110n
let opened = release1 - read1
let closed = close1 - read1
let armed = closed - opened

* place one step in each later read, early, middle and late in its window
* Each is held 2 ns or until the window closes, since nothing after the
* close can flip DOUT.
let fall2 = 130n + opened + 0.1*armed
let fall3 = 150n + opened + 0.5*armed
let fall4 = 170n + opened + 0.9*armed
let end2 = fall2 + 1.95n
let end3 = fall3 + 1.95n
let end4 = fall4 + 1.95n
if end2 gt 130n + closed
  let end2 = 130n + closed
end
if end3 gt 150n + closed
  let end3 = 150n + closed
end
if end4 gt 170n + closed
  let end4 = 170n + closed
end
let a2 = fall2 - 0.05n
let b2 = fall2 + 0.05n
let c2 = end2 + 0.1n
let a3 = fall3 - 0.05n
let b3 = fall3 + 0.05n
let c3 = end3 + 0.1n
let a4 = fall4 - 0.05n
let b4 = fall4 + 0.05n
let c4 = end4 + 0.1n
echo "column_disturb: armed window $&opened to $&closed after each rising edge"

* apply the steps and finish the run
* ngspice sets no breakpoints at corners that alter adds mid-run, so the
* check takes every edge from the traces, not from these times.
alter @vdist[pwl] = [ 129n 0 $&a2 0 $&b2 -1 $&end2 -1 $&c2 0 $&a3 0 $&b3 -1 $&end3 -1 $&c3 0 $&a4 0 $&b4 -1 $&end4 -1 $&c4 0 ]
resume
wrdata disturb.txt v(clk) v(dout) v(xcol.rbl) v(win_b) v(az) v(dist)
.endc
.end
