Santrip disturbance rejection, critical path, robust mode
.include $ROOT/build/disturb/stimulus.inc
.include critical_path.inc

* word 1 holds ones and every other word zeros, the most bitline leakage
.ic v(xcol.xb0.q)=0 v(xcol.xb0.qb)={vdd} v(xcol.xb1.q)={vdd} v(xcol.xb1.qb)=0 v(xcol.xb2.q)=0 v(xcol.xb2.qb)={vdd} v(xcol.xb3.q)=0 v(xcol.xb3.qb)={vdd} v(xcol.xb4.q)=0 v(xcol.xb4.qb)={vdd} v(xcol.xb5.q)=0 v(xcol.xb5.qb)={vdd} v(xcol.xb6.q)=0 v(xcol.xb6.qb)={vdd} v(xcol.xb7.q)=0 v(xcol.xb7.qb)={vdd} v(xcol.xb8.q)=0 v(xcol.xb8.qb)={vdd} v(xcol.xb9.q)=0 v(xcol.xb9.qb)={vdd} v(xcol.xb10.q)=0 v(xcol.xb10.qb)={vdd} v(xcol.xb11.q)=0 v(xcol.xb11.qb)={vdd} v(xcol.xb12.q)=0 v(xcol.xb12.qb)={vdd} v(xcol.xb13.q)=0 v(xcol.xb13.qb)={vdd} v(xcol.xb14.q)=0 v(xcol.xb14.qb)={vdd} v(xcol.xb15.q)=0 v(xcol.xb15.qb)={vdd}

* 2 ns downward steps coupled onto the bitline, early, middle and late in the window,
* and a last read with none for the leakage droop
Vdist dist 0 pwl(0 0 111.2n 0 111.3n -1 113.3n -1 113.4n 0 134n 0 134.1n -1 136.1n -1 136.2n 0 157n 0 157.1n -1 159.1n -1 159.2n 0)
XCD dist xcol.rbl cparasitic c=10f

.option method=gear reltol=1e-3 klu
.tran 0.1n {t_end} 0 0.2n
.save v(clk) v(dout) v(xcol.rbl) v(win_b)

.control
set wr_singlescale
set wr_vecnames
run
wrdata disturb.txt v(clk) v(dout) v(xcol.rbl) v(win_b)
.endc
.end
