Santrip model block run, cell read current and bitline leakage
{{header}}
.include {{netlist}}
{{params}}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* word 0 reads 0 past 15 cells holding 1, bitline held at each trip level
vread rbl_read 0 pwl(0 {vdd} 1n {vdd} 1.1n {rbl_fast} 2n {rbl_fast} 2.1n {rbl_robust})
xread0 vss vdd vdd vdd rbl_read vdd vss santrip_bitcell
xread1 vss vss vdd vdd rbl_read vdd vss santrip_bitcell
xread2 vss vss vdd vdd rbl_read vdd vss santrip_bitcell
xread3 vss vss vdd vdd rbl_read vdd vss santrip_bitcell
xread4 vss vss vdd vdd rbl_read vdd vss santrip_bitcell
xread5 vss vss vdd vdd rbl_read vdd vss santrip_bitcell
xread6 vss vss vdd vdd rbl_read vdd vss santrip_bitcell
xread7 vss vss vdd vdd rbl_read vdd vss santrip_bitcell
xread8 vss vss vdd vdd rbl_read vdd vss santrip_bitcell
xread9 vss vss vdd vdd rbl_read vdd vss santrip_bitcell
xread10 vss vss vdd vdd rbl_read vdd vss santrip_bitcell
xread11 vss vss vdd vdd rbl_read vdd vss santrip_bitcell
xread12 vss vss vdd vdd rbl_read vdd vss santrip_bitcell
xread13 vss vss vdd vdd rbl_read vdd vss santrip_bitcell
xread14 vss vss vdd vdd rbl_read vdd vss santrip_bitcell
xread15 vss vss vdd vdd rbl_read vdd vss santrip_bitcell
xpreread vdd rbl_read vdd santrip_precharge
.ic v(xread0.q)=0 v(xread0.qb)={vdd} v(xread1.q)={vdd} v(xread1.qb)=0 v(xread2.q)={vdd} v(xread2.qb)=0 v(xread3.q)={vdd} v(xread3.qb)=0 v(xread4.q)={vdd} v(xread4.qb)=0 v(xread5.q)={vdd} v(xread5.qb)=0 v(xread6.q)={vdd} v(xread6.qb)=0 v(xread7.q)={vdd} v(xread7.qb)=0 v(xread8.q)={vdd} v(xread8.qb)=0 v(xread9.q)={vdd} v(xread9.qb)=0 v(xread10.q)={vdd} v(xread10.qb)=0 v(xread11.q)={vdd} v(xread11.qb)=0 v(xread12.q)={vdd} v(xread12.qb)=0 v(xread13.q)={vdd} v(xread13.qb)=0 v(xread14.q)={vdd} v(xread14.qb)=0 v(xread15.q)={vdd} v(xread15.qb)=0

* word 0 reads 1 past 15 cells holding 0, the worst leakage, bitline at the precharge level
vleak rbl_leak 0 {vdd}
xleak0 vss vdd vdd vdd rbl_leak vdd vss santrip_bitcell
xleak1 vss vss vdd vdd rbl_leak vdd vss santrip_bitcell
xleak2 vss vss vdd vdd rbl_leak vdd vss santrip_bitcell
xleak3 vss vss vdd vdd rbl_leak vdd vss santrip_bitcell
xleak4 vss vss vdd vdd rbl_leak vdd vss santrip_bitcell
xleak5 vss vss vdd vdd rbl_leak vdd vss santrip_bitcell
xleak6 vss vss vdd vdd rbl_leak vdd vss santrip_bitcell
xleak7 vss vss vdd vdd rbl_leak vdd vss santrip_bitcell
xleak8 vss vss vdd vdd rbl_leak vdd vss santrip_bitcell
xleak9 vss vss vdd vdd rbl_leak vdd vss santrip_bitcell
xleak10 vss vss vdd vdd rbl_leak vdd vss santrip_bitcell
xleak11 vss vss vdd vdd rbl_leak vdd vss santrip_bitcell
xleak12 vss vss vdd vdd rbl_leak vdd vss santrip_bitcell
xleak13 vss vss vdd vdd rbl_leak vdd vss santrip_bitcell
xleak14 vss vss vdd vdd rbl_leak vdd vss santrip_bitcell
xleak15 vss vss vdd vdd rbl_leak vdd vss santrip_bitcell
xpreleak vdd rbl_leak vdd santrip_precharge
.ic v(xleak0.q)={vdd} v(xleak0.qb)=0 v(xleak1.q)=0 v(xleak1.qb)={vdd} v(xleak2.q)=0 v(xleak2.qb)={vdd} v(xleak3.q)=0 v(xleak3.qb)={vdd} v(xleak4.q)=0 v(xleak4.qb)={vdd} v(xleak5.q)=0 v(xleak5.qb)={vdd} v(xleak6.q)=0 v(xleak6.qb)={vdd} v(xleak7.q)=0 v(xleak7.qb)={vdd} v(xleak8.q)=0 v(xleak8.qb)={vdd} v(xleak9.q)=0 v(xleak9.qb)={vdd} v(xleak10.q)=0 v(xleak10.qb)={vdd} v(xleak11.q)=0 v(xleak11.qb)={vdd} v(xleak12.q)=0 v(xleak12.qb)={vdd} v(xleak13.q)=0 v(xleak13.qb)={vdd} v(xleak14.q)=0 v(xleak14.qb)={vdd} v(xleak15.q)=0 v(xleak15.qb)={vdd}

* word 0 reads 1 with its read-stack node left at 0 V by an earlier read of 0,
* beside the same read with nothing to share, bitlines at the precharge level
vshare rbl_share 0 {vdd}
vref rbl_ref 0 {vdd}
vrwl rwl_share 0 pwl(0 0 1n 0 1.05n {vdd})
xshare0 vss rwl_share vdd vdd rbl_share vdd vss santrip_bitcell
xshare1 vss vss vdd vdd rbl_share vdd vss santrip_bitcell
xshare2 vss vss vdd vdd rbl_share vdd vss santrip_bitcell
xshare3 vss vss vdd vdd rbl_share vdd vss santrip_bitcell
xshare4 vss vss vdd vdd rbl_share vdd vss santrip_bitcell
xshare5 vss vss vdd vdd rbl_share vdd vss santrip_bitcell
xshare6 vss vss vdd vdd rbl_share vdd vss santrip_bitcell
xshare7 vss vss vdd vdd rbl_share vdd vss santrip_bitcell
xshare8 vss vss vdd vdd rbl_share vdd vss santrip_bitcell
xshare9 vss vss vdd vdd rbl_share vdd vss santrip_bitcell
xshare10 vss vss vdd vdd rbl_share vdd vss santrip_bitcell
xshare11 vss vss vdd vdd rbl_share vdd vss santrip_bitcell
xshare12 vss vss vdd vdd rbl_share vdd vss santrip_bitcell
xshare13 vss vss vdd vdd rbl_share vdd vss santrip_bitcell
xshare14 vss vss vdd vdd rbl_share vdd vss santrip_bitcell
xshare15 vss vss vdd vdd rbl_share vdd vss santrip_bitcell
xpreshare vdd rbl_share vdd santrip_precharge
.ic v(xshare0.q)={vdd} v(xshare0.qb)=0 v(xshare0.rmid)=0 v(xshare1.q)=0 v(xshare1.qb)={vdd} v(xshare2.q)=0 v(xshare2.qb)={vdd} v(xshare3.q)=0 v(xshare3.qb)={vdd} v(xshare4.q)=0 v(xshare4.qb)={vdd} v(xshare5.q)=0 v(xshare5.qb)={vdd} v(xshare6.q)=0 v(xshare6.qb)={vdd} v(xshare7.q)=0 v(xshare7.qb)={vdd} v(xshare8.q)=0 v(xshare8.qb)={vdd} v(xshare9.q)=0 v(xshare9.qb)={vdd} v(xshare10.q)=0 v(xshare10.qb)={vdd} v(xshare11.q)=0 v(xshare11.qb)={vdd} v(xshare12.q)=0 v(xshare12.qb)={vdd} v(xshare13.q)=0 v(xshare13.qb)={vdd} v(xshare14.q)=0 v(xshare14.qb)={vdd} v(xshare15.q)=0 v(xshare15.qb)={vdd}
xref0 vss rwl_share vdd vdd rbl_ref vdd vss santrip_bitcell
xref1 vss vss vdd vdd rbl_ref vdd vss santrip_bitcell
xref2 vss vss vdd vdd rbl_ref vdd vss santrip_bitcell
xref3 vss vss vdd vdd rbl_ref vdd vss santrip_bitcell
xref4 vss vss vdd vdd rbl_ref vdd vss santrip_bitcell
xref5 vss vss vdd vdd rbl_ref vdd vss santrip_bitcell
xref6 vss vss vdd vdd rbl_ref vdd vss santrip_bitcell
xref7 vss vss vdd vdd rbl_ref vdd vss santrip_bitcell
xref8 vss vss vdd vdd rbl_ref vdd vss santrip_bitcell
xref9 vss vss vdd vdd rbl_ref vdd vss santrip_bitcell
xref10 vss vss vdd vdd rbl_ref vdd vss santrip_bitcell
xref11 vss vss vdd vdd rbl_ref vdd vss santrip_bitcell
xref12 vss vss vdd vdd rbl_ref vdd vss santrip_bitcell
xref13 vss vss vdd vdd rbl_ref vdd vss santrip_bitcell
xref14 vss vss vdd vdd rbl_ref vdd vss santrip_bitcell
xref15 vss vss vdd vdd rbl_ref vdd vss santrip_bitcell
xpreref vdd rbl_ref vdd santrip_precharge
.ic v(xref0.q)={vdd} v(xref0.qb)=0 v(xref0.rmid)={vdd} v(xref1.q)=0 v(xref1.qb)={vdd} v(xref2.q)=0 v(xref2.qb)={vdd} v(xref3.q)=0 v(xref3.qb)={vdd} v(xref4.q)=0 v(xref4.qb)={vdd} v(xref5.q)=0 v(xref5.qb)={vdd} v(xref6.q)=0 v(xref6.qb)={vdd} v(xref7.q)=0 v(xref7.qb)={vdd} v(xref8.q)=0 v(xref8.qb)={vdd} v(xref9.q)=0 v(xref9.qb)={vdd} v(xref10.q)=0 v(xref10.qb)={vdd} v(xref11.q)=0 v(xref11.qb)={vdd} v(xref12.q)=0 v(xref12.qb)={vdd} v(xref13.q)=0 v(xref13.qb)={vdd} v(xref14.q)=0 v(xref14.qb)={vdd} v(xref15.q)=0 v(xref15.qb)={vdd}

* the trip run's column, 16 cells holding 0 and no wordline, bitline amid each slope window
vtrip rbl_trip 0 pwl(0 {vdd} 1n {vdd} 1.1n {slope_fast} 2n {slope_fast} 2.1n {slope_robust})
xtrip0 vss vss vdd vdd rbl_trip vdd vss santrip_bitcell
xtrip1 vss vss vdd vdd rbl_trip vdd vss santrip_bitcell
xtrip2 vss vss vdd vdd rbl_trip vdd vss santrip_bitcell
xtrip3 vss vss vdd vdd rbl_trip vdd vss santrip_bitcell
xtrip4 vss vss vdd vdd rbl_trip vdd vss santrip_bitcell
xtrip5 vss vss vdd vdd rbl_trip vdd vss santrip_bitcell
xtrip6 vss vss vdd vdd rbl_trip vdd vss santrip_bitcell
xtrip7 vss vss vdd vdd rbl_trip vdd vss santrip_bitcell
xtrip8 vss vss vdd vdd rbl_trip vdd vss santrip_bitcell
xtrip9 vss vss vdd vdd rbl_trip vdd vss santrip_bitcell
xtrip10 vss vss vdd vdd rbl_trip vdd vss santrip_bitcell
xtrip11 vss vss vdd vdd rbl_trip vdd vss santrip_bitcell
xtrip12 vss vss vdd vdd rbl_trip vdd vss santrip_bitcell
xtrip13 vss vss vdd vdd rbl_trip vdd vss santrip_bitcell
xtrip14 vss vss vdd vdd rbl_trip vdd vss santrip_bitcell
xtrip15 vss vss vdd vdd rbl_trip vdd vss santrip_bitcell
xpretrip vdd rbl_trip vdd santrip_precharge
.ic v(xtrip0.q)=0 v(xtrip0.qb)={vdd} v(xtrip1.q)=0 v(xtrip1.qb)={vdd} v(xtrip2.q)=0 v(xtrip2.qb)={vdd} v(xtrip3.q)=0 v(xtrip3.qb)={vdd} v(xtrip4.q)=0 v(xtrip4.qb)={vdd} v(xtrip5.q)=0 v(xtrip5.qb)={vdd} v(xtrip6.q)=0 v(xtrip6.qb)={vdd} v(xtrip7.q)=0 v(xtrip7.qb)={vdd} v(xtrip8.q)=0 v(xtrip8.qb)={vdd} v(xtrip9.q)=0 v(xtrip9.qb)={vdd} v(xtrip10.q)=0 v(xtrip10.qb)={vdd} v(xtrip11.q)=0 v(xtrip11.qb)={vdd} v(xtrip12.q)=0 v(xtrip12.qb)={vdd} v(xtrip13.q)=0 v(xtrip13.qb)={vdd} v(xtrip14.q)=0 v(xtrip14.qb)={vdd} v(xtrip15.q)=0 v(xtrip15.qb)={vdd}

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
