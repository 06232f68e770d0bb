Santrip model block run, sense amplifier on a bitline ramped at the cell rate
{{header}}
.include {{netlist}}
.include {{stdcells}}
{{params}}

* supplies and pins, reads of 1 at tr1 and tr3 set DOUT high before
* reads of 0 at tr2 (fast) and tr4 (robust); the reads of 1 at tr3 (fast)
* and tr5 (robust) time DOUT rising behind the amplifier alone, because
* the window opens 0.5 ns after each edge
vdd vdd 0 {vdd}
vsa vddsa 0 {vdd}
vss vss 0 0
.param tr2={tr1+20n} tr3={tr1+40n} tr4={tr1+60n} tr5={tr1+80n} high=10n
vclk clk_s 0 pwl(0 0 {tr1} 0 {tr1+0.1n} {vdd} {tr1+high} {vdd} {tr1+high+0.1n} 0 {tr2} 0 {tr2+0.1n} {vdd} {tr2+high} {vdd} {tr2+high+0.1n} 0
+ {tr3} 0 {tr3+0.1n} {vdd} {tr3+high} {vdd} {tr3+high+0.1n} 0 {tr4} 0 {tr4+0.1n} {vdd} {tr4+high} {vdd} {tr4+high+0.1n} 0
+ {tr5} 0 {tr5+0.1n} {vdd})
vsae sa_en_s 0 pwl(0 0 2n 0 2.1n {vdd})
vmode mode_s 0 pwl(0 0 {tr3+high+2n} 0 {tr3+high+2.1n} {vdd})
vwin win_s 0 pwl(0 0 {tr1+0.5n} 0 {tr1+0.6n} {vdd} {tr1+high} {vdd} {tr1+high+0.1n} 0 {tr2+0.5n} 0 {tr2+0.6n} {vdd} {tr2+high} {vdd} {tr2+high+0.1n} 0
+ {tr3+0.5n} 0 {tr3+0.6n} {vdd} {tr3+high} {vdd} {tr3+high+0.1n} 0 {tr4+0.5n} 0 {tr4+0.6n} {vdd} {tr4+high} {vdd} {tr4+high+0.1n} 0
+ {tr5+0.5n} 0 {tr5+0.6n} {vdd})
xbclk clk clk_s vdd vss sg13g2_buf_4
xbsae sa_en sa_en_s vdd vss sg13g2_buf_4
xbmode mode mode_s vdd vss sg13g2_buf_4
xbwin win win_s vdd vss sg13g2_buf_4

* cell current less leakage from one wordline delay after the read-0 edges,
* fading out below 0.1 V as the read stack leaves saturation
vrmp ramp 0 pwl(0 0 {tr2+t_start} 0 {tr2+t_start+50p} {i_fast} {tr2+high} {i_fast} {tr2+high+50p} 0 {tr4+t_start} 0 {tr4+t_start+50p} {i_robust}
+ {tr4+high} {i_robust} {tr4+high+50p} 0)
brmp xcol.rbl vss i=v(ramp)*(1-exp(-max(v(xcol.rbl),0)/0.1))

* phase block, its read enable low
xph clk win sa_en mode vss pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp rwl_go vddsa vss santrip_phase

* column with every read wordline low, every cell holding 1
xwr vss vss wbl wblb vdd vss santrip_write
xcol vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wbl wblb pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout vdd vddsa vss santrip_column
xload dout_l dout vdd vss sg13g2_buf_1
xcwd dout vss cparasitic c=5f
.ic v(xcol.xb0.q)={vdd} v(xcol.xb0.qb)=0 v(xcol.xb1.q)={vdd} v(xcol.xb1.qb)=0 v(xcol.xb2.q)={vdd} v(xcol.xb2.qb)=0 v(xcol.xb3.q)={vdd} v(xcol.xb3.qb)=0 v(xcol.xb4.q)={vdd} v(xcol.xb4.qb)=0 v(xcol.xb5.q)={vdd} v(xcol.xb5.qb)=0 v(xcol.xb6.q)={vdd} v(xcol.xb6.qb)=0 v(xcol.xb7.q)={vdd} v(xcol.xb7.qb)=0 v(xcol.xb8.q)={vdd} v(xcol.xb8.qb)=0 v(xcol.xb9.q)={vdd} v(xcol.xb9.qb)=0 v(xcol.xb10.q)={vdd} v(xcol.xb10.qb)=0 v(xcol.xb11.q)={vdd} v(xcol.xb11.qb)=0 v(xcol.xb12.q)={vdd} v(xcol.xb12.qb)=0 v(xcol.xb13.q)={vdd} v(xcol.xb13.qb)=0 v(xcol.xb14.q)={vdd} v(xcol.xb14.qb)=0 v(xcol.xb15.q)={vdd} v(xcol.xb15.qb)=0

* start from the initial conditions, because the operating point of this deck
* fails at ss, -40 C. sa_en keeps the sense amplifier parked for the first 2 ns.
.option method=gear reltol=1e-4
* Edges set the step near every crossing, so a 50 ps limit between them
* moved the model's access error by up to 0.6 points at tt and ss and
* halved the CPU time.
.tran 10p {tr5+6n} 0 50p uic
.save v(clk) v(xcol.rbl) v(xcol.xsa.o) v(dout)

.control
set wr_singlescale
set wr_vecnames
run
wrdata {{output}} v(clk) v(xcol.rbl) v(xcol.xsa.o) v(dout)
.endc
.end
