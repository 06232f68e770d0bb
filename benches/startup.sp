Santrip auto-zero start-up, column and sense amplifier
.include ../cells/santrip_column.spice
.include ../cells/santrip_write.spice

* supplies and pins
VDD vdd 0 {vdd}
VSA vddsa 0 {vdd}
VSS vss 0 0
Vclk clk_s 0 pwl(0 0 32n 0 32.1n {vdd} 42n {vdd} 42.1n 0)
Vsae sa_en_s 0 pwl(0 0 2n 0 2.1n {vdd})
Vwin win_s 0 pwl(0 0 33n 0 33.1n {vdd} 40n {vdd} 40.1n 0)
Vrwl rwl_s 0 pwl(0 0 33n 0 33.1n {vdd} 40n {vdd} 40.1n 0)
XBclk clk clk_s vdd vss sg13g2_buf_4
XBsae sa_en sa_en_s vdd vss sg13g2_buf_4
XBwin win win_s vdd vss sg13g2_buf_4
XBrwl rwl0 rwl_s vdd vss sg13g2_buf_4

* column, cell 0 holds a 0 for the read
XWR vss vss wbl wblb vdd vss santrip_write
XCOL vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wbl wblb clk win sa_en vss dout vdd vddsa vss santrip_column
XLD dout_l dout vdd vss sg13g2_buf_1
XCWD dout vss cparasitic c=5f

* leave standby at 2 ns, then leave a read of 0 at 42 ns
.ic v(xcol.xb0.q)=0 v(xcol.xb0.qb)={vdd} v(xcol.xb1.q)=0 v(xcol.xb1.qb)={vdd} v(xcol.xb2.q)=0 v(xcol.xb2.qb)={vdd} v(xcol.xb3.q)=0 v(xcol.xb3.qb)={vdd} v(xcol.xb4.q)=0 v(xcol.xb4.qb)={vdd} v(xcol.xb5.q)=0 v(xcol.xb5.qb)={vdd} v(xcol.xb6.q)=0 v(xcol.xb6.qb)={vdd} v(xcol.xb7.q)=0 v(xcol.xb7.qb)={vdd} v(xcol.xb8.q)=0 v(xcol.xb8.qb)={vdd} v(xcol.xb9.q)=0 v(xcol.xb9.qb)={vdd} v(xcol.xb10.q)=0 v(xcol.xb10.qb)={vdd} v(xcol.xb11.q)=0 v(xcol.xb11.qb)={vdd} v(xcol.xb12.q)=0 v(xcol.xb12.qb)={vdd} v(xcol.xb13.q)=0 v(xcol.xb13.qb)={vdd} v(xcol.xb14.q)=0 v(xcol.xb14.qb)={vdd} v(xcol.xb15.q)=0 v(xcol.xb15.qb)={vdd}
.option method=gear reltol=1e-4
.tran 20p 72n
.save v(xcol.xsa.a)

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(xcol.xsa.a)
.endc
.end
