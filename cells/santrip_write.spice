* Santrip write driver

.subckt santrip_write din wdrv_en wbl wblb vdd vss
XI1 dinb din vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ data complement, light load
XI2 dinb din vss vss sg13_lv_nmos w=0.15u l=0.13u $ data complement, light load

* wbl = din while driving, high when idle
XA1 wbl wdrv_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ idle pull-up, parallel
XA2 wbl dinb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives a 1, only restores the line
XA3 wbl dinb am vss sg13_lv_nmos w=1.2u l=0.13u $ stacked pull-down, writes a 0 through 16 cells of load at sf, 1.0 V
XA4 am wdrv_en vss vss sg13_lv_nmos w=1.2u l=0.13u $ stacked pull-down, same as its partner

* wblb = not din while driving, high when idle
XB1 wblb wdrv_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ idle pull-up, parallel
XB2 wblb din vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives a 1, only restores the line
XB3 wblb din bm vss sg13_lv_nmos w=1.2u l=0.13u $ stacked pull-down, writes a 0 through 16 cells of load at sf, 1.0 V
XB4 bm wdrv_en vss vss sg13_lv_nmos w=1.2u l=0.13u $ stacked pull-down, same as its partner
.ends santrip_write
