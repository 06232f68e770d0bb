Santrip auto-zero start-up, phase block and column
.include ../cells/santrip_phase.spice
.include ../cells/santrip_column.spice
.include ../cells/santrip_write.spice

* supplies and pins
VDD vdd 0 {vdd}
VSA vddsa 0 {vdd}
VSS vss 0 0
Vclk clk_s 0 pwl(0 0 32n 0 32.1n {vdd} 42n {vdd} 42.1n 0)
Vsae sa_en_s 0 pwl(0 0 2n 0 2.1n {vdd})
Vwin win_s 0 pwl(0 0 33n 0 33.1n {vdd} 40n {vdd} 40.1n 0)
Vrwl rwl_en_s 0 pwl(0 0 32n 0 32.1n {vdd} 40n {vdd} 40.1n 0)
XBclk clk clk_s vddsa vss sg13g2_buf_4
XBsae sa_en sa_en_s vddsa vss sg13g2_buf_4
XBwin win win_s vddsa vss sg13g2_buf_4
XBrwl rwl_en rwl_en_s vddsa vss sg13g2_buf_4

* phase block, and the wordline driver after its gated read enable
XPH clk win sa_en vss rwl_en pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp rwl_go vddsa vss santrip_phase
XBrwl0 rwl0 rwl_go vdd vss sg13g2_buf_4

* tail gates of the other 15 columns on the reference lines
* Drains sit at the source rail, as in a parked column, so every gate
* shows its whole channel capacitance while the reference starts.
XTN1 vss vbn vss vss sg13_lv_nmos w=0.66u l=0.4u
XTN2 vss vbn vss vss sg13_lv_nmos w=0.66u l=0.4u
XTN3 vss vbn vss vss sg13_lv_nmos w=0.66u l=0.4u
XTN4 vss vbn vss vss sg13_lv_nmos w=0.66u l=0.4u
XTN5 vss vbn vss vss sg13_lv_nmos w=0.66u l=0.4u
XTN6 vss vbn vss vss sg13_lv_nmos w=0.66u l=0.4u
XTN7 vss vbn vss vss sg13_lv_nmos w=0.66u l=0.4u
XTN8 vss vbn vss vss sg13_lv_nmos w=0.66u l=0.4u
XTN9 vss vbn vss vss sg13_lv_nmos w=0.66u l=0.4u
XTN10 vss vbn vss vss sg13_lv_nmos w=0.66u l=0.4u
XTN11 vss vbn vss vss sg13_lv_nmos w=0.66u l=0.4u
XTN12 vss vbn vss vss sg13_lv_nmos w=0.66u l=0.4u
XTN13 vss vbn vss vss sg13_lv_nmos w=0.66u l=0.4u
XTN14 vss vbn vss vss sg13_lv_nmos w=0.66u l=0.4u
XTN15 vss vbn vss vss sg13_lv_nmos w=0.66u l=0.4u
XTP1 vddsa vbp vddsa vddsa sg13_lv_pmos w=1.32u l=0.4u
XTP2 vddsa vbp vddsa vddsa sg13_lv_pmos w=1.32u l=0.4u
XTP3 vddsa vbp vddsa vddsa sg13_lv_pmos w=1.32u l=0.4u
XTP4 vddsa vbp vddsa vddsa sg13_lv_pmos w=1.32u l=0.4u
XTP5 vddsa vbp vddsa vddsa sg13_lv_pmos w=1.32u l=0.4u
XTP6 vddsa vbp vddsa vddsa sg13_lv_pmos w=1.32u l=0.4u
XTP7 vddsa vbp vddsa vddsa sg13_lv_pmos w=1.32u l=0.4u
XTP8 vddsa vbp vddsa vddsa sg13_lv_pmos w=1.32u l=0.4u
XTP9 vddsa vbp vddsa vddsa sg13_lv_pmos w=1.32u l=0.4u
XTP10 vddsa vbp vddsa vddsa sg13_lv_pmos w=1.32u l=0.4u
XTP11 vddsa vbp vddsa vddsa sg13_lv_pmos w=1.32u l=0.4u
XTP12 vddsa vbp vddsa vddsa sg13_lv_pmos w=1.32u l=0.4u
XTP13 vddsa vbp vddsa vddsa sg13_lv_pmos w=1.32u l=0.4u
XTP14 vddsa vbp vddsa vddsa sg13_lv_pmos w=1.32u l=0.4u
XTP15 vddsa vbp vddsa vddsa sg13_lv_pmos w=1.32u l=0.4u

* column, cell 0 holds a 0 for the read
XWR vss vss wbl wblb vdd vss santrip_write
XCOL vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wbl wblb pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout vdd vddsa vss santrip_column
XLD dout_l dout vdd vss sg13g2_buf_1
XCWD dout vss cparasitic c=5f

* leave standby at 2 ns, then leave a read of 0 at 42 ns
.ic v(xcol.xb0.q)=0 v(xcol.xb0.qb)={vdd} v(xcol.xb1.q)=0 v(xcol.xb1.qb)={vdd} v(xcol.xb2.q)=0 v(xcol.xb2.qb)={vdd} v(xcol.xb3.q)=0 v(xcol.xb3.qb)={vdd} v(xcol.xb4.q)=0 v(xcol.xb4.qb)={vdd} v(xcol.xb5.q)=0 v(xcol.xb5.qb)={vdd} v(xcol.xb6.q)=0 v(xcol.xb6.qb)={vdd} v(xcol.xb7.q)=0 v(xcol.xb7.qb)={vdd} v(xcol.xb8.q)=0 v(xcol.xb8.qb)={vdd} v(xcol.xb9.q)=0 v(xcol.xb9.qb)={vdd} v(xcol.xb10.q)=0 v(xcol.xb10.qb)={vdd} v(xcol.xb11.q)=0 v(xcol.xb11.qb)={vdd} v(xcol.xb12.q)=0 v(xcol.xb12.qb)={vdd} v(xcol.xb13.q)=0 v(xcol.xb13.qb)={vdd} v(xcol.xb14.q)=0 v(xcol.xb14.qb)={vdd} v(xcol.xb15.q)=0 v(xcol.xb15.qb)={vdd}
* KLU, because the default solver finds no operating point at ss
.option method=gear reltol=1e-4 klu
.tran 20p 72n
.save v(xcol.xsa.a) v(xcol.xsa.b) v(vbn) v(vbp) v(vddsa)

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(xcol.xsa.a) v(xcol.xsa.b) v(vbn) v(vbp) v(vddsa)
.endc
.end
