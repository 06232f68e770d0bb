Santrip model block run, sense amplifier noise in fine auto-zero
{{header}}
.include {{netlist}}
.include {{stdcells}}
{{params}}

* supplies, low phase with the coarse reset over
vdd vdd 0 {vdd}
vsa vddsa 0 {vdd} ac 1
vss vss 0 0

* column with every read wordline low and the write drivers idle
xwr vss vss wbl wblb vdd vss santrip_write
xcol vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wbl wblb vss vss vdd vss dout vdd vddsa vss santrip_column
xload dout_l dout vdd vss sg13g2_buf_1
xcwd dout vss cparasitic c=5f
.nodeset v(xcol.xb0.q)={vdd} v(xcol.xb0.qb)=0 v(xcol.xb1.q)={vdd} v(xcol.xb1.qb)=0 v(xcol.xb2.q)={vdd} v(xcol.xb2.qb)=0 v(xcol.xb3.q)={vdd} v(xcol.xb3.qb)=0 v(xcol.xb4.q)={vdd} v(xcol.xb4.qb)=0 v(xcol.xb5.q)={vdd} v(xcol.xb5.qb)=0 v(xcol.xb6.q)={vdd} v(xcol.xb6.qb)=0 v(xcol.xb7.q)={vdd} v(xcol.xb7.qb)=0 v(xcol.xb8.q)={vdd} v(xcol.xb8.qb)=0 v(xcol.xb9.q)={vdd} v(xcol.xb9.qb)=0 v(xcol.xb10.q)={vdd} v(xcol.xb10.qb)=0 v(xcol.xb11.q)={vdd} v(xcol.xb11.qb)=0 v(xcol.xb12.q)={vdd} v(xcol.xb12.qb)=0 v(xcol.xb13.q)={vdd} v(xcol.xb13.qb)=0 v(xcol.xb14.q)={vdd} v(xcol.xb14.qb)=0 v(xcol.xb15.q)={vdd} v(xcol.xb15.qb)=0

* KLU breaks .noise, so the sparse solver runs here
.option sparse

.control
set wr_singlescale
set wr_vecnames
op
print v(xcol.xsa.a) v(xcol.xsa.x) v(xcol.xsa.b) v(xcol.xsa.y) v(xcol.fine) v(xcol.coarse) v(xcol.az)
noise v(xcol.xsa.a) vsa dec 20 1k 100g
setplot noise1
wrdata {{output}} onoise_spectrum
.endc
.end
