Santrip trip point, column and sense amplifier
.include ../cells/santrip_column.spice
.include ../cells/santrip_phase.spice
.include ../cells/santrip_write.spice

* supplies and pins
vdd vdd 0 {vdd}
vsa vddsa 0 {vdd}
vss vss 0 0
.param tr1=22n tr2=62n
vclk clk_s 0 pwl(0 0 {tr1} 0 {tr1+0.1n} {vdd} {tr1+20n} {vdd} {tr1+20.1n} 0 {tr2} 0 {tr2+0.1n} {vdd})
vsae sa_en_s 0 pwl(0 0 2n 0 2.1n {vdd})
vmode mode_s 0 pwl(0 0 {tr1+25n} 0 {tr1+25.1n} {vdd})
vwin win_s 0 pwl(0 0 {tr1+0.5n} 0 {tr1+0.6n} {vdd} {tr1+20n} {vdd} {tr1+20.1n} 0 {tr2+0.5n} 0 {tr2+0.6n} {vdd})
xbclk clk clk_s vdd vss sg13g2_buf_4
xbsae sa_en sa_en_s vdd vss sg13g2_buf_4
xbmode mode mode_s vdd vss sg13g2_buf_4
xbwin win win_s vdd vss sg13g2_buf_4

* slow bitline ramp, 0.5 uA into about 45 fF
irmp xcol.rbl vss 0.5u

* phase block and column, every read wordline low and the write drivers idle
xph clk win sa_en mode vss pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp rwl_go vddsa vss santrip_phase
xwr vss vss wbl wblb vdd vss santrip_write
xcol vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wbl wblb pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout vdd vddsa vss santrip_column
xload dout_l dout vdd vss sg13g2_buf_1
xcwire dout vss cparasitic c=5f

.ic v(xcol.xb0.q)=0 v(xcol.xb0.qb)={vdd} v(xcol.xb1.q)=0 v(xcol.xb1.qb)={vdd} v(xcol.xb2.q)=0 v(xcol.xb2.qb)={vdd} v(xcol.xb3.q)=0 v(xcol.xb3.qb)={vdd} v(xcol.xb4.q)=0 v(xcol.xb4.qb)={vdd} v(xcol.xb5.q)=0 v(xcol.xb5.qb)={vdd} v(xcol.xb6.q)=0 v(xcol.xb6.qb)={vdd} v(xcol.xb7.q)=0 v(xcol.xb7.qb)={vdd} v(xcol.xb8.q)=0 v(xcol.xb8.qb)={vdd} v(xcol.xb9.q)=0 v(xcol.xb9.qb)={vdd} v(xcol.xb10.q)=0 v(xcol.xb10.qb)={vdd} v(xcol.xb11.q)=0 v(xcol.xb11.qb)={vdd} v(xcol.xb12.q)=0 v(xcol.xb12.qb)={vdd} v(xcol.xb13.q)=0 v(xcol.xb13.qb)={vdd} v(xcol.xb14.q)=0 v(xcol.xb14.qb)={vdd} v(xcol.xb15.q)=0 v(xcol.xb15.qb)={vdd}
.option method=gear reltol=1e-4 klu
.tran 20p 100n 0 0.2n
.save v(vdd) v(xcol.rbl) v(xcol.xsa.y) v(dout) v(clk)

.control
run
* trip measured on y at its last fall before the clock falls, referred to
* the precharged bitline. At ss y leaves mid-rail slowly after the step,
* and the regeneration edge can dip it through half a few ns earlier.
let half = v(vdd)[0]/2
meas tran rbl_pre_fast find v(xcol.rbl) at=22n
meas tran rbl_fire_fast find v(xcol.rbl) when v(xcol.xsa.y)=half fall=last from=22n to=42n
meas tran rbl_pre_robust find v(xcol.rbl) at=62n
meas tran rbl_fire_robust find v(xcol.rbl) when v(xcol.xsa.y)=half fall=last from=62n
* y must have fallen for good by the end of each search, or no trip is printed
meas tran y_end_fast find v(xcol.xsa.y) at=41.9n
meas tran y_end_robust find v(xcol.xsa.y) at=99.9n
let fast_mv = 1000*(rbl_pre_fast - rbl_fire_fast)
let robust_mv = 1000*(rbl_pre_robust - rbl_fire_robust)
if y_end_fast lt half
  echo "fast_mv = $&fast_mv"
else
  echo "trip: y is still high at 41.9 ns, so the fast trip was not reached"
end
if y_end_robust lt half
  echo "robust_mv = $&robust_mv"
else
  echo "trip: y is still high at 99.9 ns, so the robust trip was not reached"
end
.endc
.end
