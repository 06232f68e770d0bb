* Santrip whole-macro function bench body
.include ../cells/santrip.spice
.include santrip_sequencer_cosim.spice
.include $ROOT/build/method.inc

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

* sequencer and macro
XSEQ d_clk d_rst_n d_en d_we d_mode d_addr0 d_addr1 d_addr2 d_addr3 d_din0 d_din1 d_din2 d_din3 d_din4 d_din5 d_din6 d_din7 d_din8 d_din9 d_din10 d_din11 d_din12 d_din13 d_din14 d_din15 rwl_en wwl_en wdrv_en sa_en mode_q clk_c addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 vdd vss santrip_sequencer_cosim
XMAC clk_c sa_en mode_q wdrv_en rwl_en wwl_en addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vddsa vss santrip

* DOUT loads, a buffer input and 5 fF of wire each
XL0 dout_l0 dout0 vdd vss sg13g2_buf_1
XW0 dout0 vss cparasitic c=5f
XL1 dout_l1 dout1 vdd vss sg13g2_buf_1
XW1 dout1 vss cparasitic c=5f
XL2 dout_l2 dout2 vdd vss sg13g2_buf_1
XW2 dout2 vss cparasitic c=5f
XL3 dout_l3 dout3 vdd vss sg13g2_buf_1
XW3 dout3 vss cparasitic c=5f
XL4 dout_l4 dout4 vdd vss sg13g2_buf_1
XW4 dout4 vss cparasitic c=5f
XL5 dout_l5 dout5 vdd vss sg13g2_buf_1
XW5 dout5 vss cparasitic c=5f
XL6 dout_l6 dout6 vdd vss sg13g2_buf_1
XW6 dout6 vss cparasitic c=5f
XL7 dout_l7 dout7 vdd vss sg13g2_buf_1
XW7 dout7 vss cparasitic c=5f
XL8 dout_l8 dout8 vdd vss sg13g2_buf_1
XW8 dout8 vss cparasitic c=5f
XL9 dout_l9 dout9 vdd vss sg13g2_buf_1
XW9 dout9 vss cparasitic c=5f
XL10 dout_l10 dout10 vdd vss sg13g2_buf_1
XW10 dout10 vss cparasitic c=5f
XL11 dout_l11 dout11 vdd vss sg13g2_buf_1
XW11 dout11 vss cparasitic c=5f
XL12 dout_l12 dout12 vdd vss sg13g2_buf_1
XW12 dout12 vss cparasitic c=5f
XL13 dout_l13 dout13 vdd vss sg13g2_buf_1
XW13 dout13 vss cparasitic c=5f
XL14 dout_l14 dout14 vdd vss sg13g2_buf_1
XW14 dout14 vss cparasitic c=5f
XL15 dout_l15 dout15 vdd vss sg13g2_buf_1
XW15 dout15 vss cparasitic c=5f

.tran 0.1n {t_end} 0 {tmax}
.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

.control
set wr_singlescale
set wr_vecnames
run
wrdata function.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
rusage time totiter traniter tranpoints rejected
.endc
