* Santrip 16x16 macro

.include santrip_rowdec.spice
.include santrip_ctrl.spice
.include santrip_write.spice
.include santrip_phase.spice
.include santrip_column.spice

.subckt santrip clk_c sa_en mode_q wdrv_en rwl_en wwl_en addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vddsa vss
* row decoder and control lines
XDEC addr_q0 addr_q1 addr_q2 addr_q3 rwl_go wwl_en rd_win rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd vss santrip_rowdec
XCTL clk_c sa_en mode_q wdrv_en rd_win clk_b sa_en_b mode_b wdrv_b win_b vdd vss santrip_ctrl

* wordline wires across 16 columns
XCWR0 rwl0 vss cparasitic c=10f
XCWW0 wwl0 vss cparasitic c=10f
XCWR1 rwl1 vss cparasitic c=10f
XCWW1 wwl1 vss cparasitic c=10f
XCWR2 rwl2 vss cparasitic c=10f
XCWW2 wwl2 vss cparasitic c=10f
XCWR3 rwl3 vss cparasitic c=10f
XCWW3 wwl3 vss cparasitic c=10f
XCWR4 rwl4 vss cparasitic c=10f
XCWW4 wwl4 vss cparasitic c=10f
XCWR5 rwl5 vss cparasitic c=10f
XCWW5 wwl5 vss cparasitic c=10f
XCWR6 rwl6 vss cparasitic c=10f
XCWW6 wwl6 vss cparasitic c=10f
XCWR7 rwl7 vss cparasitic c=10f
XCWW7 wwl7 vss cparasitic c=10f
XCWR8 rwl8 vss cparasitic c=10f
XCWW8 wwl8 vss cparasitic c=10f
XCWR9 rwl9 vss cparasitic c=10f
XCWW9 wwl9 vss cparasitic c=10f
XCWR10 rwl10 vss cparasitic c=10f
XCWW10 wwl10 vss cparasitic c=10f
XCWR11 rwl11 vss cparasitic c=10f
XCWW11 wwl11 vss cparasitic c=10f
XCWR12 rwl12 vss cparasitic c=10f
XCWW12 wwl12 vss cparasitic c=10f
XCWR13 rwl13 vss cparasitic c=10f
XCWW13 wwl13 vss cparasitic c=10f
XCWR14 rwl14 vss cparasitic c=10f
XCWW14 wwl14 vss cparasitic c=10f
XCWR15 rwl15 vss cparasitic c=10f
XCWW15 wwl15 vss cparasitic c=10f

* phase order and bias shared by the columns
XPH clk_b win_b sa_en_b mode_b rwl_en pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp rwl_go vddsa vss santrip_phase

* write drivers
XWR0 din_q0 wdrv_b wbl0 wblb0 vdd vss santrip_write
XWR1 din_q1 wdrv_b wbl1 wblb1 vdd vss santrip_write
XWR2 din_q2 wdrv_b wbl2 wblb2 vdd vss santrip_write
XWR3 din_q3 wdrv_b wbl3 wblb3 vdd vss santrip_write
XWR4 din_q4 wdrv_b wbl4 wblb4 vdd vss santrip_write
XWR5 din_q5 wdrv_b wbl5 wblb5 vdd vss santrip_write
XWR6 din_q6 wdrv_b wbl6 wblb6 vdd vss santrip_write
XWR7 din_q7 wdrv_b wbl7 wblb7 vdd vss santrip_write
XWR8 din_q8 wdrv_b wbl8 wblb8 vdd vss santrip_write
XWR9 din_q9 wdrv_b wbl9 wblb9 vdd vss santrip_write
XWR10 din_q10 wdrv_b wbl10 wblb10 vdd vss santrip_write
XWR11 din_q11 wdrv_b wbl11 wblb11 vdd vss santrip_write
XWR12 din_q12 wdrv_b wbl12 wblb12 vdd vss santrip_write
XWR13 din_q13 wdrv_b wbl13 wblb13 vdd vss santrip_write
XWR14 din_q14 wdrv_b wbl14 wblb14 vdd vss santrip_write
XWR15 din_q15 wdrv_b wbl15 wblb15 vdd vss santrip_write

* columns
XCOL0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wblb0 pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout0 vdd vddsa vss santrip_column
XCOL1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl1 wblb1 pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout1 vdd vddsa vss santrip_column
XCOL2 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl2 wblb2 pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout2 vdd vddsa vss santrip_column
XCOL3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl3 wblb3 pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout3 vdd vddsa vss santrip_column
XCOL4 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl4 wblb4 pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout4 vdd vddsa vss santrip_column
XCOL5 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl5 wblb5 pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout5 vdd vddsa vss santrip_column
XCOL6 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl6 wblb6 pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout6 vdd vddsa vss santrip_column
XCOL7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl7 wblb7 pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout7 vdd vddsa vss santrip_column
XCOL8 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl8 wblb8 pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout8 vdd vddsa vss santrip_column
XCOL9 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl9 wblb9 pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout9 vdd vddsa vss santrip_column
XCOL10 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl10 wblb10 pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout10 vdd vddsa vss santrip_column
XCOL11 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl11 wblb11 pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout11 vdd vddsa vss santrip_column
XCOL12 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl12 wblb12 pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout12 vdd vddsa vss santrip_column
XCOL13 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl13 wblb13 pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout13 vdd vddsa vss santrip_column
XCOL14 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl14 wblb14 pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout14 vdd vddsa vss santrip_column
XCOL15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl15 wblb15 pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout15 vdd vddsa vss santrip_column
.ends santrip
