Santrip disturbance rejection, critical path, robust mode
.include $ROOT/build/disturb/stimulus.inc
.include critical_path.inc

* 2 ns downward steps coupled onto the bitline, early, middle and late in the window
Vdist dist 0 pwl(0 0 111.2n 0 111.3n -1 113.3n -1 113.4n 0 134n 0 134.1n -1 136.1n -1 136.2n 0 157n 0 157.1n -1 159.1n -1 159.2n 0)
XCD dist xcol.rbl cparasitic c=10f

.option method=gear reltol=1e-3 klu
.tran 0.1n {t_end} 0 0.2n
.save v(clk) v(dout) v(xcol.rbl)

.control
set wr_singlescale
set wr_vecnames
run
wrdata disturb.txt v(clk) v(dout) v(xcol.rbl)
.endc
.end
