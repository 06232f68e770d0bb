Santrip read access, critical path
.include $ROOT/build/access/stimulus.inc
.include critical_path.inc
.include $ROOT/build/method.inc

* word 0 holds 0 and every other word 1, the slowest read of 0
.ic v(xcol.xb0.q)=0 v(xcol.xb0.qb)={vdd} v(xcol.xb1.q)={vdd} v(xcol.xb1.qb)=0 v(xcol.xb2.q)={vdd} v(xcol.xb2.qb)=0 v(xcol.xb3.q)={vdd} v(xcol.xb3.qb)=0 v(xcol.xb4.q)={vdd} v(xcol.xb4.qb)=0 v(xcol.xb5.q)={vdd} v(xcol.xb5.qb)=0 v(xcol.xb6.q)={vdd} v(xcol.xb6.qb)=0 v(xcol.xb7.q)={vdd} v(xcol.xb7.qb)=0 v(xcol.xb8.q)={vdd} v(xcol.xb8.qb)=0 v(xcol.xb9.q)={vdd} v(xcol.xb9.qb)=0 v(xcol.xb10.q)={vdd} v(xcol.xb10.qb)=0 v(xcol.xb11.q)={vdd} v(xcol.xb11.qb)=0 v(xcol.xb12.q)={vdd} v(xcol.xb12.qb)=0 v(xcol.xb13.q)={vdd} v(xcol.xb13.qb)=0 v(xcol.xb14.q)={vdd} v(xcol.xb14.qb)=0 v(xcol.xb15.q)={vdd} v(xcol.xb15.qb)=0

.tran 0.1n {t_end} 0 {tmax}
.save v(clk) v(dout) v(xcol.rbl) v(xcol.xsa.x) v(xcol.xsa.y) v(rwl0) v(rwl1) v(az) v(pre_n)

.control
set wr_singlescale
set wr_vecnames
run
wrdata access.txt v(clk) v(dout) v(xcol.rbl) v(xcol.xsa.x) v(xcol.xsa.y) v(az) v(pre_n) v(rwl0) v(rwl1)
rusage time totiter traniter tranpoints rejected
.endc
.end
