* Santrip read-bitline precharge

.subckt santrip_precharge pre_n rbl vdd
XP rbl pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ restores 45 fF from 0 V to within 5 mV in 3 ns at ss, 1.0 V
.ends santrip_precharge
