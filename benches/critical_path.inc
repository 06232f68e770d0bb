* Santrip critical read path, shared by the access and disturb benches
.include ../cells/santrip_rowdec.spice
.include ../cells/santrip_ctrl.spice
.include ../cells/santrip_write.spice
.include ../cells/santrip_column.spice
.include santrip_sequencer_cosim.spice

* supplies
VDD vdd 0 {vdd}
VSA vddsa 0 {vdd}
VSS vss 0 0

* pins through kit buffers
XPclk clk clk_s vdd vss sg13g2_buf_4
XPrst_n rst_n rst_n_s vdd vss sg13g2_buf_4
XPen en en_s vdd vss sg13g2_buf_4
XPwe we we_s vdd vss sg13g2_buf_4
XPmode mode mode_s vdd vss sg13g2_buf_4
XPaddr0 addr0 addr0_s vdd vss sg13g2_buf_4
XPaddr1 addr1 addr1_s vdd vss sg13g2_buf_4
XPaddr2 addr2 addr2_s vdd vss sg13g2_buf_4
XPaddr3 addr3 addr3_s vdd vss sg13g2_buf_4
XPdin0 din0 din0_s vdd vss sg13g2_buf_4
XPdin1 din1 din1_s vdd vss sg13g2_buf_4
XPdin2 din2 din2_s vdd vss sg13g2_buf_4
XPdin3 din3 din3_s vdd vss sg13g2_buf_4
XPdin4 din4 din4_s vdd vss sg13g2_buf_4
XPdin5 din5 din5_s vdd vss sg13g2_buf_4
XPdin6 din6 din6_s vdd vss sg13g2_buf_4
XPdin7 din7 din7_s vdd vss sg13g2_buf_4
XPdin8 din8 din8_s vdd vss sg13g2_buf_4
XPdin9 din9 din9_s vdd vss sg13g2_buf_4
XPdin10 din10 din10_s vdd vss sg13g2_buf_4
XPdin11 din11 din11_s vdd vss sg13g2_buf_4
XPdin12 din12 din12_s vdd vss sg13g2_buf_4
XPdin13 din13 din13_s vdd vss sg13g2_buf_4
XPdin14 din14 din14_s vdd vss sg13g2_buf_4
XPdin15 din15 din15_s vdd vss sg13g2_buf_4

* sequencer, decoder, control buffers and one column
XSEQ clk rst_n en we mode addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 rwl_en wwl_en wdrv_en sa_en mode_q clk_c addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 vdd vss santrip_sequencer_cosim
XDEC addr_q0 addr_q1 addr_q2 addr_q3 rwl_en wwl_en rd_win rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd vss santrip_rowdec
XCTL clk_c sa_en mode_q wdrv_en rd_win clk_b sa_en_b mode_b wdrv_b win_b vdd vss santrip_ctrl
XWR din_q0 wdrv_b wbl wblb vdd vss santrip_write
XCOL wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl wblb clk_b win_b sa_en_b mode_b dout vdd vddsa vss santrip_column
XLD dout_l dout vdd vss sg13g2_buf_1
XCWD dout vss cparasitic c=5f

* wordline loads of the other 15 columns, and wire
XRL0_0 vss rwl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL0_1 vss rwl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL0_2 vss rwl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL0_3 vss rwl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL0_4 vss rwl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL0_5 vss rwl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL0_6 vss rwl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL0_7 vss rwl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL0_8 vss rwl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL0_9 vss rwl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL0_10 vss rwl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL0_11 vss rwl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL0_12 vss rwl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL0_13 vss rwl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL0_14 vss rwl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XWL0_0 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_1 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_2 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_3 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_4 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_5 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_6 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_7 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_8 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_9 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_10 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_11 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_12 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_13 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_14 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_15 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_16 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_17 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_18 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_19 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_20 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_21 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_22 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_23 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_24 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_25 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_26 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_27 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_28 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL0_29 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XCWR0 rwl0 vss cparasitic c=10f
XCWW0 wwl0 vss cparasitic c=10f
XRL1_0 vss rwl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL1_1 vss rwl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL1_2 vss rwl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL1_3 vss rwl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL1_4 vss rwl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL1_5 vss rwl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL1_6 vss rwl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL1_7 vss rwl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL1_8 vss rwl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL1_9 vss rwl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL1_10 vss rwl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL1_11 vss rwl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL1_12 vss rwl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL1_13 vss rwl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL1_14 vss rwl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XWL1_0 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_1 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_2 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_3 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_4 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_5 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_6 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_7 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_8 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_9 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_10 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_11 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_12 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_13 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_14 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_15 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_16 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_17 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_18 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_19 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_20 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_21 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_22 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_23 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_24 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_25 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_26 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_27 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_28 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL1_29 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XCWR1 rwl1 vss cparasitic c=10f
XCWW1 wwl1 vss cparasitic c=10f
XRL2_0 vss rwl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL2_1 vss rwl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL2_2 vss rwl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL2_3 vss rwl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL2_4 vss rwl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL2_5 vss rwl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL2_6 vss rwl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL2_7 vss rwl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL2_8 vss rwl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL2_9 vss rwl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL2_10 vss rwl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL2_11 vss rwl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL2_12 vss rwl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL2_13 vss rwl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL2_14 vss rwl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XWL2_0 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_1 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_2 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_3 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_4 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_5 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_6 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_7 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_8 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_9 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_10 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_11 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_12 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_13 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_14 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_15 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_16 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_17 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_18 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_19 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_20 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_21 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_22 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_23 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_24 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_25 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_26 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_27 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_28 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL2_29 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XCWR2 rwl2 vss cparasitic c=10f
XCWW2 wwl2 vss cparasitic c=10f
XRL3_0 vss rwl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL3_1 vss rwl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL3_2 vss rwl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL3_3 vss rwl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL3_4 vss rwl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL3_5 vss rwl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL3_6 vss rwl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL3_7 vss rwl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL3_8 vss rwl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL3_9 vss rwl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL3_10 vss rwl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL3_11 vss rwl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL3_12 vss rwl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL3_13 vss rwl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL3_14 vss rwl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XWL3_0 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_1 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_2 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_3 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_4 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_5 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_6 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_7 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_8 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_9 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_10 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_11 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_12 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_13 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_14 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_15 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_16 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_17 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_18 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_19 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_20 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_21 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_22 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_23 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_24 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_25 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_26 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_27 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_28 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL3_29 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XCWR3 rwl3 vss cparasitic c=10f
XCWW3 wwl3 vss cparasitic c=10f
XRL4_0 vss rwl4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL4_1 vss rwl4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL4_2 vss rwl4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL4_3 vss rwl4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL4_4 vss rwl4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL4_5 vss rwl4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL4_6 vss rwl4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL4_7 vss rwl4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL4_8 vss rwl4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL4_9 vss rwl4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL4_10 vss rwl4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL4_11 vss rwl4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL4_12 vss rwl4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL4_13 vss rwl4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL4_14 vss rwl4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XWL4_0 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_1 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_2 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_3 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_4 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_5 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_6 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_7 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_8 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_9 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_10 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_11 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_12 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_13 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_14 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_15 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_16 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_17 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_18 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_19 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_20 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_21 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_22 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_23 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_24 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_25 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_26 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_27 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_28 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL4_29 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XCWR4 rwl4 vss cparasitic c=10f
XCWW4 wwl4 vss cparasitic c=10f
XRL5_0 vss rwl5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL5_1 vss rwl5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL5_2 vss rwl5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL5_3 vss rwl5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL5_4 vss rwl5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL5_5 vss rwl5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL5_6 vss rwl5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL5_7 vss rwl5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL5_8 vss rwl5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL5_9 vss rwl5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL5_10 vss rwl5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL5_11 vss rwl5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL5_12 vss rwl5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL5_13 vss rwl5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL5_14 vss rwl5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XWL5_0 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_1 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_2 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_3 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_4 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_5 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_6 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_7 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_8 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_9 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_10 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_11 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_12 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_13 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_14 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_15 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_16 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_17 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_18 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_19 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_20 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_21 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_22 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_23 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_24 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_25 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_26 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_27 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_28 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL5_29 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XCWR5 rwl5 vss cparasitic c=10f
XCWW5 wwl5 vss cparasitic c=10f
XRL6_0 vss rwl6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL6_1 vss rwl6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL6_2 vss rwl6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL6_3 vss rwl6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL6_4 vss rwl6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL6_5 vss rwl6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL6_6 vss rwl6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL6_7 vss rwl6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL6_8 vss rwl6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL6_9 vss rwl6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL6_10 vss rwl6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL6_11 vss rwl6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL6_12 vss rwl6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL6_13 vss rwl6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL6_14 vss rwl6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XWL6_0 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_1 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_2 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_3 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_4 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_5 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_6 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_7 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_8 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_9 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_10 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_11 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_12 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_13 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_14 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_15 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_16 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_17 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_18 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_19 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_20 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_21 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_22 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_23 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_24 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_25 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_26 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_27 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_28 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL6_29 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XCWR6 rwl6 vss cparasitic c=10f
XCWW6 wwl6 vss cparasitic c=10f
XRL7_0 vss rwl7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL7_1 vss rwl7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL7_2 vss rwl7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL7_3 vss rwl7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL7_4 vss rwl7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL7_5 vss rwl7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL7_6 vss rwl7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL7_7 vss rwl7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL7_8 vss rwl7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL7_9 vss rwl7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL7_10 vss rwl7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL7_11 vss rwl7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL7_12 vss rwl7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL7_13 vss rwl7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL7_14 vss rwl7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XWL7_0 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_1 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_2 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_3 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_4 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_5 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_6 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_7 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_8 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_9 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_10 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_11 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_12 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_13 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_14 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_15 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_16 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_17 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_18 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_19 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_20 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_21 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_22 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_23 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_24 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_25 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_26 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_27 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_28 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL7_29 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XCWR7 rwl7 vss cparasitic c=10f
XCWW7 wwl7 vss cparasitic c=10f
XRL8_0 vss rwl8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL8_1 vss rwl8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL8_2 vss rwl8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL8_3 vss rwl8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL8_4 vss rwl8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL8_5 vss rwl8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL8_6 vss rwl8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL8_7 vss rwl8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL8_8 vss rwl8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL8_9 vss rwl8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL8_10 vss rwl8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL8_11 vss rwl8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL8_12 vss rwl8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL8_13 vss rwl8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL8_14 vss rwl8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XWL8_0 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_1 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_2 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_3 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_4 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_5 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_6 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_7 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_8 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_9 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_10 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_11 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_12 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_13 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_14 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_15 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_16 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_17 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_18 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_19 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_20 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_21 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_22 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_23 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_24 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_25 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_26 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_27 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_28 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL8_29 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XCWR8 rwl8 vss cparasitic c=10f
XCWW8 wwl8 vss cparasitic c=10f
XRL9_0 vss rwl9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL9_1 vss rwl9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL9_2 vss rwl9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL9_3 vss rwl9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL9_4 vss rwl9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL9_5 vss rwl9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL9_6 vss rwl9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL9_7 vss rwl9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL9_8 vss rwl9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL9_9 vss rwl9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL9_10 vss rwl9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL9_11 vss rwl9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL9_12 vss rwl9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL9_13 vss rwl9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL9_14 vss rwl9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XWL9_0 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_1 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_2 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_3 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_4 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_5 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_6 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_7 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_8 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_9 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_10 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_11 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_12 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_13 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_14 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_15 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_16 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_17 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_18 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_19 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_20 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_21 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_22 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_23 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_24 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_25 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_26 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_27 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_28 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL9_29 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XCWR9 rwl9 vss cparasitic c=10f
XCWW9 wwl9 vss cparasitic c=10f
XRL10_0 vss rwl10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL10_1 vss rwl10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL10_2 vss rwl10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL10_3 vss rwl10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL10_4 vss rwl10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL10_5 vss rwl10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL10_6 vss rwl10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL10_7 vss rwl10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL10_8 vss rwl10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL10_9 vss rwl10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL10_10 vss rwl10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL10_11 vss rwl10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL10_12 vss rwl10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL10_13 vss rwl10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL10_14 vss rwl10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XWL10_0 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_1 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_2 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_3 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_4 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_5 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_6 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_7 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_8 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_9 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_10 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_11 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_12 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_13 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_14 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_15 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_16 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_17 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_18 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_19 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_20 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_21 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_22 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_23 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_24 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_25 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_26 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_27 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_28 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL10_29 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XCWR10 rwl10 vss cparasitic c=10f
XCWW10 wwl10 vss cparasitic c=10f
XRL11_0 vss rwl11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL11_1 vss rwl11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL11_2 vss rwl11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL11_3 vss rwl11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL11_4 vss rwl11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL11_5 vss rwl11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL11_6 vss rwl11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL11_7 vss rwl11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL11_8 vss rwl11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL11_9 vss rwl11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL11_10 vss rwl11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL11_11 vss rwl11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL11_12 vss rwl11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL11_13 vss rwl11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL11_14 vss rwl11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XWL11_0 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_1 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_2 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_3 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_4 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_5 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_6 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_7 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_8 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_9 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_10 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_11 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_12 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_13 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_14 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_15 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_16 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_17 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_18 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_19 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_20 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_21 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_22 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_23 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_24 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_25 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_26 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_27 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_28 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL11_29 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XCWR11 rwl11 vss cparasitic c=10f
XCWW11 wwl11 vss cparasitic c=10f
XRL12_0 vss rwl12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL12_1 vss rwl12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL12_2 vss rwl12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL12_3 vss rwl12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL12_4 vss rwl12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL12_5 vss rwl12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL12_6 vss rwl12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL12_7 vss rwl12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL12_8 vss rwl12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL12_9 vss rwl12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL12_10 vss rwl12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL12_11 vss rwl12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL12_12 vss rwl12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL12_13 vss rwl12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL12_14 vss rwl12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XWL12_0 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_1 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_2 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_3 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_4 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_5 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_6 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_7 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_8 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_9 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_10 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_11 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_12 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_13 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_14 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_15 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_16 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_17 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_18 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_19 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_20 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_21 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_22 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_23 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_24 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_25 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_26 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_27 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_28 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL12_29 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XCWR12 rwl12 vss cparasitic c=10f
XCWW12 wwl12 vss cparasitic c=10f
XRL13_0 vss rwl13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL13_1 vss rwl13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL13_2 vss rwl13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL13_3 vss rwl13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL13_4 vss rwl13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL13_5 vss rwl13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL13_6 vss rwl13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL13_7 vss rwl13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL13_8 vss rwl13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL13_9 vss rwl13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL13_10 vss rwl13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL13_11 vss rwl13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL13_12 vss rwl13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL13_13 vss rwl13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL13_14 vss rwl13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XWL13_0 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_1 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_2 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_3 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_4 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_5 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_6 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_7 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_8 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_9 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_10 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_11 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_12 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_13 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_14 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_15 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_16 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_17 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_18 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_19 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_20 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_21 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_22 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_23 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_24 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_25 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_26 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_27 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_28 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL13_29 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XCWR13 rwl13 vss cparasitic c=10f
XCWW13 wwl13 vss cparasitic c=10f
XRL14_0 vss rwl14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL14_1 vss rwl14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL14_2 vss rwl14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL14_3 vss rwl14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL14_4 vss rwl14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL14_5 vss rwl14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL14_6 vss rwl14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL14_7 vss rwl14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL14_8 vss rwl14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL14_9 vss rwl14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL14_10 vss rwl14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL14_11 vss rwl14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL14_12 vss rwl14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL14_13 vss rwl14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL14_14 vss rwl14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XWL14_0 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_1 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_2 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_3 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_4 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_5 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_6 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_7 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_8 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_9 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_10 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_11 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_12 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_13 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_14 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_15 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_16 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_17 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_18 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_19 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_20 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_21 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_22 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_23 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_24 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_25 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_26 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_27 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_28 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL14_29 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XCWR14 rwl14 vss cparasitic c=10f
XCWW14 wwl14 vss cparasitic c=10f
XRL15_0 vss rwl15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL15_1 vss rwl15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL15_2 vss rwl15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL15_3 vss rwl15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL15_4 vss rwl15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL15_5 vss rwl15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL15_6 vss rwl15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL15_7 vss rwl15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL15_8 vss rwl15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL15_9 vss rwl15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL15_10 vss rwl15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL15_11 vss rwl15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL15_12 vss rwl15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL15_13 vss rwl15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRL15_14 vss rwl15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XWL15_0 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_1 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_2 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_3 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_4 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_5 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_6 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_7 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_8 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_9 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_10 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_11 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_12 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_13 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_14 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_15 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_16 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_17 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_18 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_19 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_20 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_21 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_22 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_23 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_24 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_25 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_26 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_27 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_28 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XWL15_29 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XCWR15 rwl15 vss cparasitic c=10f
XCWW15 wwl15 vss cparasitic c=10f
