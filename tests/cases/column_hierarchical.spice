* santrip_column as drawn in the schematic, cut down to the nodes the benches probe
.subckt santrip_column rwl0 wbl wblb pre_n az az_n vbn vbp dout vdd vddsa vss
XB0 vss rwl0 wbl wblb rbl vdd vss santrip_bitcell
XB1 vss vss wbl wblb rbl vdd vss santrip_bitcell
XB2 vss vss wbl wblb rbl vdd vss santrip_bitcell
XB3 vss vss wbl wblb rbl vdd vss santrip_bitcell
XB4 vss vss wbl wblb rbl vdd vss santrip_bitcell
XB5 vss vss wbl wblb rbl vdd vss santrip_bitcell
XB6 vss vss wbl wblb rbl vdd vss santrip_bitcell
XB7 vss vss wbl wblb rbl vdd vss santrip_bitcell
XB8 vss vss wbl wblb rbl vdd vss santrip_bitcell
XB9 vss vss wbl wblb rbl vdd vss santrip_bitcell
XB10 vss vss wbl wblb rbl vdd vss santrip_bitcell
XB11 vss vss wbl wblb rbl vdd vss santrip_bitcell
XB12 vss vss wbl wblb rbl vdd vss santrip_bitcell
XB13 vss vss wbl wblb rbl vdd vss santrip_bitcell
XB14 vss vss wbl wblb rbl vdd vss santrip_bitcell
XB15 vss vss wbl wblb rbl vdd vss santrip_bitcell
XPRE pre_n rbl vdd santrip_precharge
XSA rbl az az_n vbn vbp dout vddsa vss santrip_sense
.ends santrip_column

.subckt santrip_bitcell wwl rwl wbl wblb rbl vdd vss
XMNL q qb vss vss sg13_lv_nmos w=0.45u l=0.13u
XMNR qb q vss vss sg13_lv_nmos w=0.45u l=0.13u
XMRA rbl rwl rmid vss sg13_lv_nmos w=0.5u l=0.13u
XMRD rmid qb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends santrip_bitcell

.subckt santrip_precharge pre_n rbl vdd
XP rbl pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends santrip_precharge

.subckt santrip_sense rbl az az_n vbn vbp dout vdd vss
XCC1 a rbl cap_cmim w=2u l=2u $ coupling unit
XM1 x a vdd vdd sg13_lv_pmos w=4u l=0.13u
XM2 x a t1 vss sg13_lv_nmos w=2u l=0.13u
XT1 t1 vbn vss vss sg13_lv_nmos w=0.66u l=0.4u $ tail
XS1P a az_n x vdd sg13_lv_pmos w=1.5u l=0.13u
XS1N a az x vss sg13_lv_nmos w=0.45u l=0.13u
XC2 b x cap_cmim w=2u l=2u
XM3 y b t2 vdd sg13_lv_pmos w=2u l=0.13u
XT2 t2 vbp vdd vdd sg13_lv_pmos w=1.32u l=0.4u $ tail
XM4 y b vss vss sg13_lv_nmos w=1u l=0.13u
XS2N b az y vss sg13_lv_nmos w=0.5u l=0.13u
XS2P b az_n y vdd sg13_lv_pmos w=0.15u l=0.13u
XO4 o y vss vss sg13_lv_nmos w=0.3u l=0.13u
XD2 dout o vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends santrip_sense
