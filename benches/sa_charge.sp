* Santrip sense-amplifier charge per phase, one column, read of 1
.include ../../cells/santrip_column.spice
.include ../../cells/santrip_phase.spice
.include ../../cells/santrip_write.spice

* supplies: sense amplifier, phase block, array
vdd vdd 0 {vdd}
vsa vddsa 0 {vdd}
vph vddph 0 {vdd}
vss vss 0 0

* 50 MHz clock, window open 0.5 to 6 ns after each rising edge
vclk clk_s 0 pulse(0 {vdd} 20n 0.1n 0.1n 9.9n 20n)
vwin win_s 0 pulse(0 {vdd} 20.5n 0.1n 0.1n 5.4n 20n)
vsae sa_en_s 0 pwl(0 0 2n 0 2.1n {vdd})
xbclk clk clk_s vdd vss sg13g2_buf_4
xbsae sa_en sa_en_s vdd vss sg13g2_buf_4
xbwin win win_s vdd vss sg13g2_buf_4

* column with every word holding 1 and the wordlines low
xwr vss vss wbl wblb vdd vss santrip_write
xph clk win sa_en vss vss pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp rwl_go vddph vss santrip_phase
xcol vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wbl wblb pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout vdd vddsa vss santrip_column
xload dout_l dout vdd vss sg13g2_buf_1
cwire dout vss 5f
.ic v(xcol.xb0.q)={vdd} v(xcol.xb0.qb)=0 v(xcol.xb1.q)={vdd} v(xcol.xb1.qb)=0 v(xcol.xb2.q)={vdd} v(xcol.xb2.qb)=0 v(xcol.xb3.q)={vdd} v(xcol.xb3.qb)=0 v(xcol.xb4.q)={vdd} v(xcol.xb4.qb)=0 v(xcol.xb5.q)={vdd} v(xcol.xb5.qb)=0 v(xcol.xb6.q)={vdd} v(xcol.xb6.qb)=0 v(xcol.xb7.q)={vdd} v(xcol.xb7.qb)=0 v(xcol.xb8.q)={vdd} v(xcol.xb8.qb)=0 v(xcol.xb9.q)={vdd} v(xcol.xb9.qb)=0 v(xcol.xb10.q)={vdd} v(xcol.xb10.qb)=0 v(xcol.xb11.q)={vdd} v(xcol.xb11.qb)=0 v(xcol.xb12.q)={vdd} v(xcol.xb12.qb)=0 v(xcol.xb13.q)={vdd} v(xcol.xb13.qb)=0 v(xcol.xb14.q)={vdd} v(xcol.xb14.qb)=0 v(xcol.xb15.q)={vdd} v(xcol.xb15.qb)=0 

.option method=gear reltol=1e-4
.tran 20p 80n
.save v(clk) i(vsa) i(vph)

.control
run
* the cycle that rises at 60 ns: its low phase runs from 50 to 60 ns
meas tran q_fall integ i(vsa) from=50n to=51.5n
meas tran q_settle integ i(vsa) from=51.5n to=60n
meas tran q_high3 integ i(vsa) from=60n to=63n
meas tran q_highrest integ i(vsa) from=63n to=70n
meas tran q_phase integ i(vph) from=50n to=70n
let fall_fc = -1e15*q_fall
let settle_fc = -1e15*q_settle
let high3_fc = -1e15*q_high3
let highrest_fc = -1e15*q_highrest
let phase_fc = -1e15*q_phase
echo "fall_fc = $&fall_fc"
echo "settle_fc = $&settle_fc"
echo "high3_fc = $&high3_fc"
echo "highrest_fc = $&highrest_fc"
echo "phase_block_fc = $&phase_fc"
.endc
.end
