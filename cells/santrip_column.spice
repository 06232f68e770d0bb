* Santrip column

.include santrip_bitcell.spice
.include santrip_precharge.spice
.include santrip_sense.spice

.subckt santrip_column wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl wblb pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout vdd vddsa vss
* bit cells on one read bitline
XB0 wwl0 rwl0 wbl wblb rbl vdd vss santrip_bitcell
XB1 wwl1 rwl1 wbl wblb rbl vdd vss santrip_bitcell
XB2 wwl2 rwl2 wbl wblb rbl vdd vss santrip_bitcell
XB3 wwl3 rwl3 wbl wblb rbl vdd vss santrip_bitcell
XB4 wwl4 rwl4 wbl wblb rbl vdd vss santrip_bitcell
XB5 wwl5 rwl5 wbl wblb rbl vdd vss santrip_bitcell
XB6 wwl6 rwl6 wbl wblb rbl vdd vss santrip_bitcell
XB7 wwl7 rwl7 wbl wblb rbl vdd vss santrip_bitcell
XB8 wwl8 rwl8 wbl wblb rbl vdd vss santrip_bitcell
XB9 wwl9 rwl9 wbl wblb rbl vdd vss santrip_bitcell
XB10 wwl10 rwl10 wbl wblb rbl vdd vss santrip_bitcell
XB11 wwl11 rwl11 wbl wblb rbl vdd vss santrip_bitcell
XB12 wwl12 rwl12 wbl wblb rbl vdd vss santrip_bitcell
XB13 wwl13 rwl13 wbl wblb rbl vdd vss santrip_bitcell
XB14 wwl14 rwl14 wbl wblb rbl vdd vss santrip_bitcell
XB15 wwl15 rwl15 wbl wblb rbl vdd vss santrip_bitcell

* precharge and sense amplifier
XPRE pre_n rbl vdd santrip_precharge
XSA rbl az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout vddsa vss santrip_sense
.ends santrip_column
