Santrip disturbance rejection, critical path, robust mode
.include $ROOT/build/disturb/stimulus.inc
.include critical_path.inc

* word 1 holds ones and every other word zeros, the most bitline leakage
.ic v(xcol.xb0.q)=0 v(xcol.xb0.qb)={vdd} v(xcol.xb1.q)={vdd} v(xcol.xb1.qb)=0 v(xcol.xb2.q)=0 v(xcol.xb2.qb)={vdd} v(xcol.xb3.q)=0 v(xcol.xb3.qb)={vdd} v(xcol.xb4.q)=0 v(xcol.xb4.qb)={vdd} v(xcol.xb5.q)=0 v(xcol.xb5.qb)={vdd} v(xcol.xb6.q)=0 v(xcol.xb6.qb)={vdd} v(xcol.xb7.q)=0 v(xcol.xb7.qb)={vdd} v(xcol.xb8.q)=0 v(xcol.xb8.qb)={vdd} v(xcol.xb9.q)=0 v(xcol.xb9.qb)={vdd} v(xcol.xb10.q)=0 v(xcol.xb10.qb)={vdd} v(xcol.xb11.q)=0 v(xcol.xb11.qb)={vdd} v(xcol.xb12.q)=0 v(xcol.xb12.qb)={vdd} v(xcol.xb13.q)=0 v(xcol.xb13.qb)={vdd} v(xcol.xb14.q)=0 v(xcol.xb14.qb)={vdd} v(xcol.xb15.q)=0 v(xcol.xb15.qb)={vdd}

* disturbance source, a 1 V step gives 124 to 138 mV on the bitline
* It stays flat until the first read has shown the armed window.
Vdist dist 0 pwl(0 0 1n 0)
XCD dist xcol.rbl cparasitic c=3.9f

.option method=gear reltol=1e-3 klu
.tran 0.1n {t_end} 0 0.2n
.save v(vdd) v(clk) v(dout) v(xcol.rbl) v(win_b) v(az) v(dist)

.control
set wr_singlescale
set wr_vecnames

* restore TRTOL 7, which ngspice lowers to 1 beside XSPICE devices
set xtrtol=7

* run through the first read, which takes no step
* The pattern reads word 1 at 110, 130, 150 and 170 ns.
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
echo "disturb: armed window $&opened to $&closed after each rising edge"

* apply the steps and finish the run
* ngspice sets no breakpoints at corners that alter adds mid-run, so the
* check takes every edge from the traces, not from these times.
alter @vdist[pwl] = [ 129n 0 $&a2 0 $&b2 -1 $&end2 -1 $&c2 0 $&a3 0 $&b3 -1 $&end3 -1 $&c3 0 $&a4 0 $&b4 -1 $&end4 -1 $&c4 0 ]
resume
wrdata disturb.txt v(clk) v(dout) v(xcol.rbl) v(win_b) v(az) v(dist)
.endc
.end
