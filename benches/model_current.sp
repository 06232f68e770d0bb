Santrip model block run, cell read current and bitline leakage
{{header}}
.include {{netlist}}
{{params}}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Each bitline is a whole column's, held by a source on its inner node,
* because the extracted column has no bit cell subcircuit to place alone.
* The precharge is off, the amplifier parked and its tails off.
* column pins: wwl0-15, rwl0-15, wbl, wblb, pre_n, az, az_n, stepf, stepr,
* stepz, reg, open, open_n, park, park_n, vbn, vbp, dout, vdd, vddsa, vss

* word 0 reads 0 past 15 cells holding 1, bitline held at each trip level
vread xread.rbl 0 pwl(0 {vdd} 1n {vdd} 1.1n {rbl_fast} 4n {rbl_fast} 4.1n {rbl_robust})
xread vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vdd vss vdd vss vss vdd vss vss vdd vdd vss vss vdd dout_read vdd vdd vss santrip_column
.ic v(xread.xb0.q)=0 v(xread.xb0.qb)={vdd} v(xread.xb1.q)={vdd} v(xread.xb1.qb)=0 v(xread.xb2.q)={vdd} v(xread.xb2.qb)=0 v(xread.xb3.q)={vdd} v(xread.xb3.qb)=0 v(xread.xb4.q)={vdd} v(xread.xb4.qb)=0 v(xread.xb5.q)={vdd} v(xread.xb5.qb)=0 v(xread.xb6.q)={vdd} v(xread.xb6.qb)=0 v(xread.xb7.q)={vdd} v(xread.xb7.qb)=0 v(xread.xb8.q)={vdd} v(xread.xb8.qb)=0 v(xread.xb9.q)={vdd} v(xread.xb9.qb)=0 v(xread.xb10.q)={vdd} v(xread.xb10.qb)=0 v(xread.xb11.q)={vdd} v(xread.xb11.qb)=0 v(xread.xb12.q)={vdd} v(xread.xb12.qb)=0 v(xread.xb13.q)={vdd} v(xread.xb13.qb)=0 v(xread.xb14.q)={vdd} v(xread.xb14.qb)=0 v(xread.xb15.q)={vdd} v(xread.xb15.qb)=0

* word 0 reads 1 past 15 cells holding 0, the worst leakage, bitline at the precharge level
vleak xleak.rbl 0 {vdd}
xleak vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vdd vss vdd vss vss vdd vss vss vdd vdd vss vss vdd dout_leak vdd vdd vss santrip_column
.ic v(xleak.xb0.q)={vdd} v(xleak.xb0.qb)=0 v(xleak.xb1.q)=0 v(xleak.xb1.qb)={vdd} v(xleak.xb2.q)=0 v(xleak.xb2.qb)={vdd} v(xleak.xb3.q)=0 v(xleak.xb3.qb)={vdd} v(xleak.xb4.q)=0 v(xleak.xb4.qb)={vdd} v(xleak.xb5.q)=0 v(xleak.xb5.qb)={vdd} v(xleak.xb6.q)=0 v(xleak.xb6.qb)={vdd} v(xleak.xb7.q)=0 v(xleak.xb7.qb)={vdd} v(xleak.xb8.q)=0 v(xleak.xb8.qb)={vdd} v(xleak.xb9.q)=0 v(xleak.xb9.qb)={vdd} v(xleak.xb10.q)=0 v(xleak.xb10.qb)={vdd} v(xleak.xb11.q)=0 v(xleak.xb11.qb)={vdd} v(xleak.xb12.q)=0 v(xleak.xb12.qb)={vdd} v(xleak.xb13.q)=0 v(xleak.xb13.qb)={vdd} v(xleak.xb14.q)=0 v(xleak.xb14.qb)={vdd} v(xleak.xb15.q)=0 v(xleak.xb15.qb)={vdd}

* word 0 reads 1 with its read-stack node left at 0 V by an earlier read of 0,
* beside the same read with nothing to share, bitlines at the precharge level
vshare xshare.rbl 0 {vdd}
vref xref.rbl 0 {vdd}
vrwl rwl_share 0 pwl(0 0 1n 0 1.05n {vdd})
xshare vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl_share vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vdd vss vdd vss vss vdd vss vss vdd vdd vss vss vdd dout_share vdd vdd vss santrip_column
.ic v(xshare.xb0.q)={vdd} v(xshare.xb0.qb)=0 v(xshare.xb0.rmid)=0 v(xshare.xb1.q)=0 v(xshare.xb1.qb)={vdd} v(xshare.xb2.q)=0 v(xshare.xb2.qb)={vdd} v(xshare.xb3.q)=0 v(xshare.xb3.qb)={vdd} v(xshare.xb4.q)=0 v(xshare.xb4.qb)={vdd} v(xshare.xb5.q)=0 v(xshare.xb5.qb)={vdd} v(xshare.xb6.q)=0 v(xshare.xb6.qb)={vdd} v(xshare.xb7.q)=0 v(xshare.xb7.qb)={vdd} v(xshare.xb8.q)=0 v(xshare.xb8.qb)={vdd} v(xshare.xb9.q)=0 v(xshare.xb9.qb)={vdd} v(xshare.xb10.q)=0 v(xshare.xb10.qb)={vdd} v(xshare.xb11.q)=0 v(xshare.xb11.qb)={vdd} v(xshare.xb12.q)=0 v(xshare.xb12.qb)={vdd} v(xshare.xb13.q)=0 v(xshare.xb13.qb)={vdd} v(xshare.xb14.q)=0 v(xshare.xb14.qb)={vdd} v(xshare.xb15.q)=0 v(xshare.xb15.qb)={vdd}
xref vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl_share vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vdd vss vdd vss vss vdd vss vss vdd vdd vss vss vdd dout_ref vdd vdd vss santrip_column
.ic v(xref.xb0.q)={vdd} v(xref.xb0.qb)=0 v(xref.xb0.rmid)={vdd} v(xref.xb1.q)=0 v(xref.xb1.qb)={vdd} v(xref.xb2.q)=0 v(xref.xb2.qb)={vdd} v(xref.xb3.q)=0 v(xref.xb3.qb)={vdd} v(xref.xb4.q)=0 v(xref.xb4.qb)={vdd} v(xref.xb5.q)=0 v(xref.xb5.qb)={vdd} v(xref.xb6.q)=0 v(xref.xb6.qb)={vdd} v(xref.xb7.q)=0 v(xref.xb7.qb)={vdd} v(xref.xb8.q)=0 v(xref.xb8.qb)={vdd} v(xref.xb9.q)=0 v(xref.xb9.qb)={vdd} v(xref.xb10.q)=0 v(xref.xb10.qb)={vdd} v(xref.xb11.q)=0 v(xref.xb11.qb)={vdd} v(xref.xb12.q)=0 v(xref.xb12.qb)={vdd} v(xref.xb13.q)=0 v(xref.xb13.qb)={vdd} v(xref.xb14.q)=0 v(xref.xb14.qb)={vdd} v(xref.xb15.q)=0 v(xref.xb15.qb)={vdd}

* the trip run's column, 16 cells holding 0 and no wordline, bitline amid each slope window
vtrip xtrip.rbl 0 pwl(0 {vdd} 1n {vdd} 1.1n {slope_fast} 4n {slope_fast} 4.1n {slope_robust})
xtrip vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vdd vss vdd vss vss vdd vss vss vdd vdd vss vss vdd dout_trip vdd vdd vss santrip_column
.ic v(xtrip.xb0.q)=0 v(xtrip.xb0.qb)={vdd} v(xtrip.xb1.q)=0 v(xtrip.xb1.qb)={vdd} v(xtrip.xb2.q)=0 v(xtrip.xb2.qb)={vdd} v(xtrip.xb3.q)=0 v(xtrip.xb3.qb)={vdd} v(xtrip.xb4.q)=0 v(xtrip.xb4.qb)={vdd} v(xtrip.xb5.q)=0 v(xtrip.xb5.qb)={vdd} v(xtrip.xb6.q)=0 v(xtrip.xb6.qb)={vdd} v(xtrip.xb7.q)=0 v(xtrip.xb7.qb)={vdd} v(xtrip.xb8.q)=0 v(xtrip.xb8.qb)={vdd} v(xtrip.xb9.q)=0 v(xtrip.xb9.qb)={vdd} v(xtrip.xb10.q)=0 v(xtrip.xb10.qb)={vdd} v(xtrip.xb11.q)=0 v(xtrip.xb11.qb)={vdd} v(xtrip.xb12.q)=0 v(xtrip.xb12.qb)={vdd} v(xtrip.xb13.q)=0 v(xtrip.xb13.qb)={vdd} v(xtrip.xb14.q)=0 v(xtrip.xb14.qb)={vdd} v(xtrip.xb15.q)=0 v(xtrip.xb15.qb)={vdd}

.option method=gear reltol=1e-4
.tran 10p {t_end}
.save i(vread) i(vleak) i(vshare) i(vref) i(vtrip)

.control
set wr_singlescale
set wr_vecnames
run
wrdata {{output}} i(vread) i(vleak) i(vshare) i(vref) i(vtrip)
.endc
.end
