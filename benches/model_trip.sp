Santrip model block run, trip point
{{header}}
.include {{netlist}}
.include {{stdcells}}
{{params}}

* supplies and pins
vdd vdd 0 {vdd}
vsa vddsa 0 {vdd}
vss vss 0 0
.param tr2={tr1+40n}
vclk clk_s 0 pwl(0 0 {tr1} 0 {tr1+0.1n} {vdd} {tr1+20n} {vdd} {tr1+20.1n} 0 {tr2} 0 {tr2+0.1n} {vdd})
vsae sa_en_s 0 pwl(0 0 2n 0 2.1n {vdd})
vmode mode_s 0 pwl(0 0 {tr1+25n} 0 {tr1+25.1n} {vdd})
vwin win_s 0 pwl(0 0 {tr1+0.5n} 0 {tr1+0.6n} {vdd} {tr1+20n} {vdd} {tr1+20.1n} 0 {tr2+0.5n} 0 {tr2+0.6n} {vdd})
xbclk clk clk_s vdd vss sg13g2_buf_4
xbsae sa_en sa_en_s vdd vss sg13g2_buf_4
xbmode mode mode_s vdd vss sg13g2_buf_4
xbwin win win_s vdd vss sg13g2_buf_4

* slow bitline ramp
irmp xcol.rbl vss {i_trip}

* phase block, its read enable low
xph clk win sa_en mode vss pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp rwl_go vddsa vss santrip_phase

* column with every read wordline low, every cell holding 0
xwr vss vss wbl wblb vdd vss santrip_write
xcol vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wbl wblb pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout vdd vddsa vss santrip_column
xload dout_l dout vdd vss sg13g2_buf_1
xcwd dout vss cparasitic c=5f
.ic v(xcol.xb0.q)=0 v(xcol.xb0.qb)={vdd} v(xcol.xb1.q)=0 v(xcol.xb1.qb)={vdd} v(xcol.xb2.q)=0 v(xcol.xb2.qb)={vdd} v(xcol.xb3.q)=0 v(xcol.xb3.qb)={vdd} v(xcol.xb4.q)=0 v(xcol.xb4.qb)={vdd} v(xcol.xb5.q)=0 v(xcol.xb5.qb)={vdd} v(xcol.xb6.q)=0 v(xcol.xb6.qb)={vdd} v(xcol.xb7.q)=0 v(xcol.xb7.qb)={vdd} v(xcol.xb8.q)=0 v(xcol.xb8.qb)={vdd} v(xcol.xb9.q)=0 v(xcol.xb9.qb)={vdd} v(xcol.xb10.q)=0 v(xcol.xb10.qb)={vdd} v(xcol.xb11.q)=0 v(xcol.xb11.qb)={vdd} v(xcol.xb12.q)=0 v(xcol.xb12.qb)={vdd} v(xcol.xb13.q)=0 v(xcol.xb13.qb)={vdd} v(xcol.xb14.q)=0 v(xcol.xb14.qb)={vdd} v(xcol.xb15.q)=0 v(xcol.xb15.qb)={vdd}

* the robust cycle is left out of the mismatch samples, which end at t_end
* KLU, because the default solver finds no operating point for some samples
.option method=gear reltol=1e-4 klu
* A 0.1 ns step limit moved one ff trip by 0.03 mV against the 20 ps print
* step, at a third of the CPU time.
.tran 20p {t_end} 0 0.1n
.save v(clk) v(xcol.rbl) v(xcol.xsa.a) v(xcol.xsa.y)

.control
set wr_singlescale
set wr_vecnames
run
wrdata {{output}} v(clk) v(xcol.rbl) v(xcol.xsa.a) v(xcol.xsa.y)
.endc
.end
