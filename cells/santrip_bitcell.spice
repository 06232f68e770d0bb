* Santrip 8T bit cell

.subckt santrip_bitcell wwl rwl wbl wblb rbl vdd vss
* storage latch
XMPL q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum pull-up, loses to the access device on writes
XMPR qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum pull-up, loses to the access device on writes
XMNL q qb vss vss sg13_lv_nmos w=0.45u l=0.13u $ 1.5x the access device, holds a 0 with wwl high and wbl high
XMNR qb q vss vss sg13_lv_nmos w=0.45u l=0.13u $ 1.5x the access device, holds a 0 with wwl high and wbl high

* write access
XMAL q wwl wbl vss sg13_lv_nmos w=0.3u l=0.13u $ 2x the pull-up, writes a 0 at sf, 1.0 V, -40 C
XMAR qb wwl wblb vss sg13_lv_nmos w=0.3u l=0.13u $ 2x the pull-up, writes a 0 at sf, 1.0 V, -40 C

* read buffer, discharges rbl when q is 0
XMRA rbl rwl rmid vss sg13_lv_nmos w=0.5u l=0.13u $ 39 uA stack current at ss, 1.0 V, -40 C against 15 uA needed
XMRD rmid qb vss vss sg13_lv_nmos w=0.5u l=0.13u $ same width as the access device, so the stack splits evenly
.ends santrip_bitcell
