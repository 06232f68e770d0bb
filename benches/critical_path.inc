* Santrip critical read path, shared by the access and disturb benches
.include ../cells/santrip_rowdec.spice
.include ../cells/santrip_ctrl.spice
.include ../cells/santrip_write.spice
.include ../cells/santrip_phase.spice
.include ../cells/santrip_column.spice
.include santrip_sequencer_cosim.spice

* supplies
VDD vdd 0 {vdd}
VSA vddsa 0 {vdd}
VSS vss 0 0

* analog copy of CLK for the checks
* The checks time every read from the digital edge in the stimulus. This
* copy only shows them that the clock ran, and lags that edge by the ramp
* and the buffer.
Aclk [d_clk] [clk_ramp] clock_ramp
.model clock_ramp dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=2.1f t_rise=20p t_fall=20p
XPclk clk clk_ramp vdd vss sg13g2_buf_1

* sequencer, decoder, control buffers, phase block and one column
XSEQ d_clk d_rst_n d_en d_we d_mode d_addr0 d_addr1 d_addr2 d_addr3 d_din0 d_din1 d_din2 d_din3 d_din4 d_din5 d_din6 d_din7 d_din8 d_din9 d_din10 d_din11 d_din12 d_din13 d_din14 d_din15 rwl_en wwl_en wdrv_en sa_en mode_q clk_c addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 vdd vss santrip_sequencer_cosim
XDEC addr_q0 addr_q1 addr_q2 addr_q3 rwl_go wwl_en rd_win rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd vss santrip_rowdec
XCTL clk_c sa_en mode_q wdrv_en rd_win clk_b sa_en_b mode_b wdrv_b win_b vdd vss santrip_ctrl
XPH clk_b win_b sa_en_b mode_b rwl_en pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp rwl_go vddsa vss santrip_phase
XWR din_q0 wdrv_b wbl wblb vdd vss santrip_write
XCOL wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl wblb pre_n az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout vdd vddsa vss santrip_column

* phase-line loads of the other 15 columns, one device per line with the summed gate width
XPLaz vss az vss vss sg13_lv_nmos w=14.25u l=0.13u
XPLazn vdd az_n vdd vdd sg13_lv_pmos w=24.75u l=0.13u
XPLstz vss stepz vss vss sg13_lv_nmos w=4.5u l=0.5u
XPLreg vss reg vss vss sg13_lv_nmos w=15u l=0.13u
XPLopn vss open vss vss sg13_lv_nmos w=4.5u l=0.13u
XPLopp vdd open vdd vdd sg13_lv_pmos w=2.25u l=0.13u
XPLonp vdd open_n vdd vdd sg13_lv_pmos w=9u l=0.13u
XPLonn vss open_n vss vss sg13_lv_nmos w=2.25u l=0.13u
XPLpk vss park vss vss sg13_lv_nmos w=7.5u l=0.13u
XPLpkn vdd park_n vdd vdd sg13_lv_pmos w=4.5u l=0.13u
XPLpre vdd pre_n vdd vdd sg13_lv_pmos w=15u l=0.13u
XPLvbn vss vbn vss vss sg13_lv_nmos w=9.9u l=0.4u
XPLvbp vdd vbp vdd vdd sg13_lv_pmos w=19.8u l=0.4u
* the step pairs of 15 columns, 3.2 fF each into their held inputs
XPLsf stepf vss cparasitic c=47f
XPLsr stepr vss cparasitic c=47f

XLD dout_l dout vdd vss sg13g2_buf_1
XCWD dout vss cparasitic c=5f

* wordline loads of the other 15 columns, and wire
* One device for each line has the gate load of the 15 read ports (0.5 um)
* or the 30 write access gates (0.3 um) of the other columns.
XRL0 vss rwl0 vss vss sg13_lv_nmos w=7.5u l=0.13u
XWL0 vss wwl0 vss vss sg13_lv_nmos w=9u l=0.13u
XCWR0 rwl0 vss cparasitic c=10f
XCWW0 wwl0 vss cparasitic c=10f
XRL1 vss rwl1 vss vss sg13_lv_nmos w=7.5u l=0.13u
XWL1 vss wwl1 vss vss sg13_lv_nmos w=9u l=0.13u
XCWR1 rwl1 vss cparasitic c=10f
XCWW1 wwl1 vss cparasitic c=10f
XRL2 vss rwl2 vss vss sg13_lv_nmos w=7.5u l=0.13u
XWL2 vss wwl2 vss vss sg13_lv_nmos w=9u l=0.13u
XCWR2 rwl2 vss cparasitic c=10f
XCWW2 wwl2 vss cparasitic c=10f
XRL3 vss rwl3 vss vss sg13_lv_nmos w=7.5u l=0.13u
XWL3 vss wwl3 vss vss sg13_lv_nmos w=9u l=0.13u
XCWR3 rwl3 vss cparasitic c=10f
XCWW3 wwl3 vss cparasitic c=10f
XRL4 vss rwl4 vss vss sg13_lv_nmos w=7.5u l=0.13u
XWL4 vss wwl4 vss vss sg13_lv_nmos w=9u l=0.13u
XCWR4 rwl4 vss cparasitic c=10f
XCWW4 wwl4 vss cparasitic c=10f
XRL5 vss rwl5 vss vss sg13_lv_nmos w=7.5u l=0.13u
XWL5 vss wwl5 vss vss sg13_lv_nmos w=9u l=0.13u
XCWR5 rwl5 vss cparasitic c=10f
XCWW5 wwl5 vss cparasitic c=10f
XRL6 vss rwl6 vss vss sg13_lv_nmos w=7.5u l=0.13u
XWL6 vss wwl6 vss vss sg13_lv_nmos w=9u l=0.13u
XCWR6 rwl6 vss cparasitic c=10f
XCWW6 wwl6 vss cparasitic c=10f
XRL7 vss rwl7 vss vss sg13_lv_nmos w=7.5u l=0.13u
XWL7 vss wwl7 vss vss sg13_lv_nmos w=9u l=0.13u
XCWR7 rwl7 vss cparasitic c=10f
XCWW7 wwl7 vss cparasitic c=10f
XRL8 vss rwl8 vss vss sg13_lv_nmos w=7.5u l=0.13u
XWL8 vss wwl8 vss vss sg13_lv_nmos w=9u l=0.13u
XCWR8 rwl8 vss cparasitic c=10f
XCWW8 wwl8 vss cparasitic c=10f
XRL9 vss rwl9 vss vss sg13_lv_nmos w=7.5u l=0.13u
XWL9 vss wwl9 vss vss sg13_lv_nmos w=9u l=0.13u
XCWR9 rwl9 vss cparasitic c=10f
XCWW9 wwl9 vss cparasitic c=10f
XRL10 vss rwl10 vss vss sg13_lv_nmos w=7.5u l=0.13u
XWL10 vss wwl10 vss vss sg13_lv_nmos w=9u l=0.13u
XCWR10 rwl10 vss cparasitic c=10f
XCWW10 wwl10 vss cparasitic c=10f
XRL11 vss rwl11 vss vss sg13_lv_nmos w=7.5u l=0.13u
XWL11 vss wwl11 vss vss sg13_lv_nmos w=9u l=0.13u
XCWR11 rwl11 vss cparasitic c=10f
XCWW11 wwl11 vss cparasitic c=10f
XRL12 vss rwl12 vss vss sg13_lv_nmos w=7.5u l=0.13u
XWL12 vss wwl12 vss vss sg13_lv_nmos w=9u l=0.13u
XCWR12 rwl12 vss cparasitic c=10f
XCWW12 wwl12 vss cparasitic c=10f
XRL13 vss rwl13 vss vss sg13_lv_nmos w=7.5u l=0.13u
XWL13 vss wwl13 vss vss sg13_lv_nmos w=9u l=0.13u
XCWR13 rwl13 vss cparasitic c=10f
XCWW13 wwl13 vss cparasitic c=10f
XRL14 vss rwl14 vss vss sg13_lv_nmos w=7.5u l=0.13u
XWL14 vss wwl14 vss vss sg13_lv_nmos w=9u l=0.13u
XCWR14 rwl14 vss cparasitic c=10f
XCWW14 wwl14 vss cparasitic c=10f
XRL15 vss rwl15 vss vss sg13_lv_nmos w=7.5u l=0.13u
XWL15 vss wwl15 vss vss sg13_lv_nmos w=9u l=0.13u
XCWR15 rwl15 vss cparasitic c=10f
XCWW15 wwl15 vss cparasitic c=10f
