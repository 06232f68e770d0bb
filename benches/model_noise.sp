Santrip model block run, sense amplifier noise in auto-zero
{{header}}
.include {{netlist}}
.include {{stdcells}}
{{params}}

* supplies, low phase with the macro enabled
vdd vdd 0 {vdd}
vsa vddsa 0 {vdd} ac 1
vss vss 0 0

* phase block in the low phase, its read enable low
xph vss vss vdd vss vss pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp rwl_go vddsa vss santrip_phase

* column with every read wordline low and the write drivers idle
xwr vss vss wbl wblb vdd vss santrip_write
xcol vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wbl wblb pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout vdd vddsa vss santrip_column
xload dout_l dout vdd vss sg13g2_buf_1
xcwd dout vss cparasitic c=5f
.nodeset v(xcol.xb0.q)={vdd} v(xcol.xb0.qb)=0 v(xcol.xb1.q)={vdd} v(xcol.xb1.qb)=0 v(xcol.xb2.q)={vdd} v(xcol.xb2.qb)=0 v(xcol.xb3.q)={vdd} v(xcol.xb3.qb)=0 v(xcol.xb4.q)={vdd} v(xcol.xb4.qb)=0 v(xcol.xb5.q)={vdd} v(xcol.xb5.qb)=0 v(xcol.xb6.q)={vdd} v(xcol.xb6.qb)=0 v(xcol.xb7.q)={vdd} v(xcol.xb7.qb)=0 v(xcol.xb8.q)={vdd} v(xcol.xb8.qb)=0 v(xcol.xb9.q)={vdd} v(xcol.xb9.qb)=0 v(xcol.xb10.q)={vdd} v(xcol.xb10.qb)=0 v(xcol.xb11.q)={vdd} v(xcol.xb11.qb)=0 v(xcol.xb12.q)={vdd} v(xcol.xb12.qb)=0 v(xcol.xb13.q)={vdd} v(xcol.xb13.qb)=0 v(xcol.xb14.q)={vdd} v(xcol.xb14.qb)=0 v(xcol.xb15.q)={vdd} v(xcol.xb15.qb)=0

* auto-zero state as nodesets, because the sparse solver finds no operating
* point at ss without them
.nodeset v(az)={vdd} v(az_n)=0 v(stepf)=0 v(stepr)=0 v(stepz)={vdd} v(reg)=0 v(open)=0 v(open_n)={vdd} v(park)=0 v(park_n)={vdd} v(pre_n)=0
.nodeset v(vbn)={vdd/2} v(vbp)={vdd/2} v(xcol.xsa.a)={vdd/2} v(xcol.xsa.x)={vdd/2} v(xcol.xsa.b)={vdd/2} v(xcol.xsa.y)={vdd/2}

* KLU breaks .noise, so the sparse solver runs here
.option sparse

.control
set wr_singlescale
set wr_vecnames
op
print v(xcol.xsa.a) v(xcol.xsa.x) v(xcol.xsa.b) v(xcol.xsa.y) v(az) v(stepz) v(park) v(vbn) v(vbp)
noise v(xcol.xsa.a) vsa dec 20 1k 100g
setplot noise1
wrdata {{output}} onoise_spectrum
.endc
.end
