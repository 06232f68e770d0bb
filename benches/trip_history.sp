Santrip trip point after a read of 0 and after a read of 1, column and phase block
.include ../cells/santrip_column.spice
.include ../cells/santrip_phase.spice
.include ../cells/santrip_write.spice

* supplies
vdd vdd 0 {vdd}
vsa vddsa 0 {vdd}
vss vss 0 0

* pins, 50 MHz with a stretched high phase for each trip
* Each mode runs a read of 0, a read of 1 and a trip, then a read of 1, a
* read of 0 and a trip. Cell 0 holds 0 and cell 1 holds 1.
vclk clk_s 0 pwl(0 0 11.95n 0 12.05n {vdd} 21.95n {vdd} 22.05n 0 31.95n 0
+ 32.05n {vdd} 41.95n {vdd} 42.05n 0 51.95n 0 52.05n {vdd} 76.95n {vdd}
+ 77.05n 0 86.95n 0 87.05n {vdd} 96.95n {vdd} 97.05n 0 106.95n 0
+ 107.05n {vdd} 116.95n {vdd} 117.05n 0 126.95n 0 127.05n {vdd} 151.95n {vdd}
+ 152.05n 0 161.95n 0 162.05n {vdd} 171.95n {vdd} 172.05n 0 181.95n 0
+ 182.05n {vdd} 191.95n {vdd} 192.05n 0 201.95n 0 202.05n {vdd} 236.95n {vdd}
+ 237.05n 0 246.95n 0 247.05n {vdd} 256.95n {vdd} 257.05n 0 266.95n 0
+ 267.05n {vdd} 276.95n {vdd} 277.05n 0 286.95n 0 287.05n {vdd} 321.95n {vdd}
+ 322.05n 0)
vsae sa_en_s 0 pwl(0 0 1.95n 0 2.05n {vdd})
vmode mode_s 0 pwl(0 0 156.95n 0 157.05n {vdd})
vwin win_s 0 pwl(0 0 12.45n 0 12.55n {vdd} 19.95n {vdd} 20.05n 0 32.45n 0
+ 32.55n {vdd} 39.95n {vdd} 40.05n 0 52.45n 0 52.55n {vdd} 76.45n {vdd}
+ 76.55n 0 87.45n 0 87.55n {vdd} 94.95n {vdd} 95.05n 0 107.45n 0
+ 107.55n {vdd} 114.95n {vdd} 115.05n 0 127.45n 0 127.55n {vdd} 151.45n {vdd}
+ 151.55n 0 162.45n 0 162.55n {vdd} 169.95n {vdd} 170.05n 0 182.45n 0
+ 182.55n {vdd} 189.95n {vdd} 190.05n 0 202.45n 0 202.55n {vdd} 236.45n {vdd}
+ 236.55n 0 247.45n 0 247.55n {vdd} 254.95n {vdd} 255.05n 0 267.45n 0
+ 267.55n {vdd} 274.95n {vdd} 275.05n 0 287.45n 0 287.55n {vdd} 321.45n {vdd}
+ 321.55n 0)
ven rwl_en_s 0 pwl(0 0 12.15n 0 12.25n {vdd} 19.95n {vdd} 20.05n 0 32.15n 0
+ 32.25n {vdd} 39.95n {vdd} 40.05n 0 87.15n 0 87.25n {vdd} 94.95n {vdd}
+ 95.05n 0 107.15n 0 107.25n {vdd} 114.95n {vdd} 115.05n 0 162.15n 0
+ 162.25n {vdd} 169.95n {vdd} 170.05n 0 182.15n 0 182.25n {vdd} 189.95n {vdd}
+ 190.05n 0 247.15n 0 247.25n {vdd} 254.95n {vdd} 255.05n 0 267.15n 0
+ 267.25n {vdd} 274.95n {vdd} 275.05n 0)
vsel0 sel0_s 0 pwl(0 0 6.95n 0 7.05n {vdd} 26.95n {vdd} 27.05n 0 101.95n 0
+ 102.05n {vdd} 121.95n {vdd} 122.05n 0 156.95n 0 157.05n {vdd} 176.95n {vdd}
+ 177.05n 0 261.95n 0 262.05n {vdd} 281.95n {vdd} 282.05n 0)
vsel1 sel1_s 0 pwl(0 0 26.95n 0 27.05n {vdd} 46.95n {vdd} 47.05n 0 81.95n 0
+ 82.05n {vdd} 101.95n {vdd} 102.05n 0 176.95n 0 177.05n {vdd} 196.95n {vdd}
+ 197.05n 0 241.95n 0 242.05n {vdd} 261.95n {vdd} 262.05n 0)
xbclk clk clk_s vdd vss sg13g2_buf_4
xbsae sa_en sa_en_s vdd vss sg13g2_buf_4
xbmode mode mode_s vdd vss sg13g2_buf_4
xbwin win win_s vdd vss sg13g2_buf_4
xben rwl_en rwl_en_s vdd vss sg13g2_buf_4
xbsel0 sel0 sel0_s vdd vss sg13g2_buf_4
xbsel1 sel1 sel1_s vdd vss sg13g2_buf_4

* read wordlines, gated by the released switch line
xrwl0 rwl0 sel0 rwl_go vdd vss sg13g2_and2_1
xrwl1 rwl1 sel1 rwl_go vdd vss sg13g2_and2_1

* slow bitline ramp in the trip cycles only, 0.5 uA as in the trip bench
irmp xcol.rbl vss pwl(0 0 51.95n 0 52.05n 0.5u 76.95n 0.5u 77.05n 0 126.95n 0
+ 127.05n 0.5u 151.95n 0.5u 152.05n 0 201.95n 0 202.05n 0.5u 236.95n 0.5u
+ 237.05n 0 286.95n 0 287.05n 0.5u 321.95n 0.5u 322.05n 0)

* phase block and column, the write drivers idle
xph clk win sa_en mode rwl_en pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp rwl_go vddsa vss santrip_phase
xwr vss vss wbl wblb vdd vss santrip_write
xcol vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl0 rwl1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss wbl wblb pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout vdd vddsa vss santrip_column
xload dout_l dout vdd vss sg13g2_buf_1
xcwire dout vss cparasitic c=5f

.ic v(xcol.xb0.q)=0 v(xcol.xb0.qb)={vdd} v(xcol.xb1.q)={vdd} v(xcol.xb1.qb)=0 v(xcol.xb2.q)=0 v(xcol.xb2.qb)={vdd} v(xcol.xb3.q)=0 v(xcol.xb3.qb)={vdd} v(xcol.xb4.q)=0 v(xcol.xb4.qb)={vdd} v(xcol.xb5.q)=0 v(xcol.xb5.qb)={vdd} v(xcol.xb6.q)=0 v(xcol.xb6.qb)={vdd} v(xcol.xb7.q)=0 v(xcol.xb7.qb)={vdd} v(xcol.xb8.q)=0 v(xcol.xb8.qb)={vdd} v(xcol.xb9.q)=0 v(xcol.xb9.qb)={vdd} v(xcol.xb10.q)=0 v(xcol.xb10.qb)={vdd} v(xcol.xb11.q)=0 v(xcol.xb11.qb)={vdd} v(xcol.xb12.q)=0 v(xcol.xb12.qb)={vdd} v(xcol.xb13.q)=0 v(xcol.xb13.qb)={vdd} v(xcol.xb14.q)=0 v(xcol.xb14.qb)={vdd} v(xcol.xb15.q)=0 v(xcol.xb15.qb)={vdd}
.option method=gear reltol=1e-4 klu
.tran 20p 323n 0 0.2n
.save v(vdd) v(xcol.rbl) v(xcol.xsa.y) v(dout)

.control
run
let half = v(vdd)[0]/2

* check the data of every read once its window has closed
meas tran read0_fast1 find v(dout) at=21n
meas tran read1_fast1 find v(dout) at=41n
meas tran read1_fast2 find v(dout) at=96n
meas tran read0_fast2 find v(dout) at=116n
meas tran read0_robust1 find v(dout) at=171n
meas tran read1_robust1 find v(dout) at=191n
meas tran read1_robust2 find v(dout) at=256n
meas tran read0_robust2 find v(dout) at=276n
let wrong = 0
if read0_fast1 gt half
  let wrong = wrong + 1
end
if read0_fast2 gt half
  let wrong = wrong + 1
end
if read0_robust1 gt half
  let wrong = wrong + 1
end
if read0_robust2 gt half
  let wrong = wrong + 1
end
if read1_fast1 lt half
  let wrong = wrong + 1
end
if read1_fast2 lt half
  let wrong = wrong + 1
end
if read1_robust1 lt half
  let wrong = wrong + 1
end
if read1_robust2 lt half
  let wrong = wrong + 1
end

* find each trip on y at its last fall before the clock falls, referred to
* the precharged bitline; the regeneration edge can dip y through half
* earlier while it leaves mid-rail
meas tran pre_fast1 find v(xcol.rbl) at=51.9n
meas tran fire_fast1 when v(xcol.xsa.y)=half fall=last from=52n to=76.9n
meas tran level_fast1 find v(xcol.rbl) when v(xcol.xsa.y)=half fall=last from=52n to=76.9n
meas tran pre_fast2 find v(xcol.rbl) at=126.9n
meas tran fire_fast2 when v(xcol.xsa.y)=half fall=last from=127n to=151.9n
meas tran level_fast2 find v(xcol.rbl) when v(xcol.xsa.y)=half fall=last from=127n to=151.9n
meas tran pre_robust1 find v(xcol.rbl) at=201.9n
meas tran fire_robust1 when v(xcol.xsa.y)=half fall=last from=202n to=236.9n
meas tran level_robust1 find v(xcol.rbl) when v(xcol.xsa.y)=half fall=last from=202n to=236.9n
meas tran pre_robust2 find v(xcol.rbl) at=286.9n
meas tran fire_robust2 when v(xcol.xsa.y)=half fall=last from=287n to=321.9n
meas tran level_robust2 find v(xcol.rbl) when v(xcol.xsa.y)=half fall=last from=287n to=321.9n

* refuse a trip that the window close forced
let late_fast1 = fire_fast1 gt 76.4n
let late_fast2 = fire_fast2 gt 151.4n
let late_robust1 = fire_robust1 gt 236.4n
let late_robust2 = fire_robust2 gt 321.4n
* and one that left y high at the end of its search, since the last fall
* found there was then a dip, not the trip
meas tran yend_fast1 find v(xcol.xsa.y) at=76.3n
if yend_fast1 gt half
  let late_fast1 = 1
end
meas tran yend_fast2 find v(xcol.xsa.y) at=151.3n
if yend_fast2 gt half
  let late_fast2 = 1
end
meas tran yend_robust1 find v(xcol.xsa.y) at=236.3n
if yend_robust1 gt half
  let late_robust1 = 1
end
meas tran yend_robust2 find v(xcol.xsa.y) at=321.3n
if yend_robust2 gt half
  let late_robust2 = 1
end

* print each trip found, then the shift once every read and trip is sound
let fast_after1_mv = 1000*(pre_fast1 - level_fast1)
let fast_after0_mv = 1000*(pre_fast2 - level_fast2)
let robust_after1_mv = 1000*(pre_robust1 - level_robust1)
let robust_after0_mv = 1000*(pre_robust2 - level_robust2)
if late_fast1
  echo "trip_history: no fast trip after a read of 1 before the window closed"
else
  echo "fast_after1_mv = $&fast_after1_mv"
end
if late_fast2
  echo "trip_history: no fast trip after a read of 0 before the window closed"
else
  echo "fast_after0_mv = $&fast_after0_mv"
end
if late_robust1
  echo "trip_history: no robust trip after a read of 1 before the window closed"
else
  echo "robust_after1_mv = $&robust_after1_mv"
end
if late_robust2
  echo "trip_history: no robust trip after a read of 0 before the window closed"
else
  echo "robust_after0_mv = $&robust_after0_mv"
end
let fast_shift_mv = fast_after0_mv - fast_after1_mv
let robust_shift_mv = robust_after0_mv - robust_after1_mv
if late_fast1 + late_fast2 eq 0
  echo "fast_shift_mv = $&fast_shift_mv"
end
if late_robust1 + late_robust2 eq 0
  echo "robust_shift_mv = $&robust_shift_mv"
end
let shift_mv = abs(fast_shift_mv)
if abs(robust_shift_mv) gt shift_mv
  let shift_mv = abs(robust_shift_mv)
end
if wrong + late_fast1 + late_fast2 + late_robust1 + late_robust2 eq 0
  echo "shift_mv = $&shift_mv"
else
  echo "trip_history: no shift, $&wrong reads returned the wrong data"
end
.endc
.end
