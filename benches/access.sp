Santrip read access, critical path
.include $ROOT/build/access/stimulus.inc
.include critical_path.inc

.option method=gear reltol=1e-3 klu
.tran 0.1n {t_end} 0 0.2n
.save v(clk) v(dout) v(xcol.rbl) v(xcol.xsa.x) v(xcol.xsa.y) v(rwl0) v(rwl1)

.control
set wr_singlescale
set wr_vecnames
run
wrdata access.txt v(clk) v(dout) v(xcol.rbl) v(xcol.xsa.x) v(xcol.xsa.y)
.endc
.end
