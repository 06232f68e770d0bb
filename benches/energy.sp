Santrip read energy, gate-level sequencer
.include ../cells/santrip.spice
.include $ROOT/build/rtl/santrip_sequencer.spice
.include $ROOT/build/energy/stimulus.inc

* supplies: sequencer, sense amplifiers, the rest of the macro, and the pins
VSEQ vseq 0 {vdd}
VSA vsa 0 {vdd}
VREST vrest 0 {vdd}
VPIN vpin 0 {vdd}
VSS vss 0 0

* pins through kit buffers on their own supply
XPclk clk clk_s vpin vss sg13g2_buf_4
XPrst_n rst_n rst_n_s vpin vss sg13g2_buf_4
XPen en en_s vpin vss sg13g2_buf_4
XPwe we we_s vpin vss sg13g2_buf_4
XPmode mode mode_s vpin vss sg13g2_buf_4
XPaddr0 addr0 addr0_s vpin vss sg13g2_buf_4
XPaddr1 addr1 addr1_s vpin vss sg13g2_buf_4
XPaddr2 addr2 addr2_s vpin vss sg13g2_buf_4
XPaddr3 addr3 addr3_s vpin vss sg13g2_buf_4
XPdin0 din0 din0_s vpin vss sg13g2_buf_4
XPdin1 din1 din1_s vpin vss sg13g2_buf_4
XPdin2 din2 din2_s vpin vss sg13g2_buf_4
XPdin3 din3 din3_s vpin vss sg13g2_buf_4
XPdin4 din4 din4_s vpin vss sg13g2_buf_4
XPdin5 din5 din5_s vpin vss sg13g2_buf_4
XPdin6 din6 din6_s vpin vss sg13g2_buf_4
XPdin7 din7 din7_s vpin vss sg13g2_buf_4
XPdin8 din8 din8_s vpin vss sg13g2_buf_4
XPdin9 din9 din9_s vpin vss sg13g2_buf_4
XPdin10 din10 din10_s vpin vss sg13g2_buf_4
XPdin11 din11 din11_s vpin vss sg13g2_buf_4
XPdin12 din12 din12_s vpin vss sg13g2_buf_4
XPdin13 din13 din13_s vpin vss sg13g2_buf_4
XPdin14 din14 din14_s vpin vss sg13g2_buf_4
XPdin15 din15 din15_s vpin vss sg13g2_buf_4

* gate-level sequencer and macro on separate supplies
XSEQ clk rst_n en we mode addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 rwl_en wwl_en wdrv_en sa_en mode_q clk_c addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 vseq vss santrip_sequencer
XMAC clk_c sa_en mode_q wdrv_en rwl_en wwl_en addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vrest vsa vss santrip

* DOUT loads, a buffer input and 5 fF of wire each
XL0 dout_l0 dout0 vpin vss sg13g2_buf_1
XW0 dout0 vss cparasitic c=5f
XL1 dout_l1 dout1 vpin vss sg13g2_buf_1
XW1 dout1 vss cparasitic c=5f
XL2 dout_l2 dout2 vpin vss sg13g2_buf_1
XW2 dout2 vss cparasitic c=5f
XL3 dout_l3 dout3 vpin vss sg13g2_buf_1
XW3 dout3 vss cparasitic c=5f
XL4 dout_l4 dout4 vpin vss sg13g2_buf_1
XW4 dout4 vss cparasitic c=5f
XL5 dout_l5 dout5 vpin vss sg13g2_buf_1
XW5 dout5 vss cparasitic c=5f
XL6 dout_l6 dout6 vpin vss sg13g2_buf_1
XW6 dout6 vss cparasitic c=5f
XL7 dout_l7 dout7 vpin vss sg13g2_buf_1
XW7 dout7 vss cparasitic c=5f
XL8 dout_l8 dout8 vpin vss sg13g2_buf_1
XW8 dout8 vss cparasitic c=5f
XL9 dout_l9 dout9 vpin vss sg13g2_buf_1
XW9 dout9 vss cparasitic c=5f
XL10 dout_l10 dout10 vpin vss sg13g2_buf_1
XW10 dout10 vss cparasitic c=5f
XL11 dout_l11 dout11 vpin vss sg13g2_buf_1
XW11 dout11 vss cparasitic c=5f
XL12 dout_l12 dout12 vpin vss sg13g2_buf_1
XW12 dout12 vss cparasitic c=5f
XL13 dout_l13 dout13 vpin vss sg13g2_buf_1
XW13 dout13 vss cparasitic c=5f
XL14 dout_l14 dout14 vpin vss sg13g2_buf_1
XW14 dout14 vss cparasitic c=5f
XL15 dout_l15 dout15 vpin vss sg13g2_buf_1
XW15 dout15 vss cparasitic c=5f

.option method=gear reltol=1e-4 klu
.tran 0.1n {t_end} 0 0.2n
.save i(vseq) i(vsa) i(vrest) v(vseq) v(dout0) v(dout1) v(clk)

* Two checkerboard reads in each mode, one of each word, each with the low
* phase after it, which is the auto-zero of the next read
* (santrip.pattern.energy_windows): fast from the rising edge at 130 ns to
* the one at 170 ns, robust from 190 to 230 ns. The row holds in each mode,
* so read_pj is the larger.
.control
run
let supply = v(vseq)[0]
meas tran q_seq_fast integ i(vseq) from=130n to=170n
meas tran q_sa_fast integ i(vsa) from=130n to=170n
meas tran q_rest_fast integ i(vrest) from=130n to=170n
meas tran q_seq_robust integ i(vseq) from=190n to=230n
meas tran q_sa_robust integ i(vsa) from=190n to=230n
meas tran q_rest_robust integ i(vrest) from=190n to=230n
let fast_seq_pj = -1e12*q_seq_fast*supply/2
let fast_sa_pj = -1e12*q_sa_fast*supply/2
let fast_rest_pj = -1e12*q_rest_fast*supply/2
let fast_read_pj = fast_seq_pj + fast_sa_pj + fast_rest_pj
let robust_seq_pj = -1e12*q_seq_robust*supply/2
let robust_sa_pj = -1e12*q_sa_robust*supply/2
let robust_rest_pj = -1e12*q_rest_robust*supply/2
let robust_read_pj = robust_seq_pj + robust_sa_pj + robust_rest_pj
let read_pj = fast_read_pj
if robust_read_pj gt fast_read_pj
  let read_pj = robust_read_pj
end
echo "fast_seq_pj = $&fast_seq_pj"
echo "fast_sa_pj = $&fast_sa_pj"
echo "fast_rest_pj = $&fast_rest_pj"
echo "fast_read_pj = $&fast_read_pj"
echo "robust_seq_pj = $&robust_seq_pj"
echo "robust_sa_pj = $&robust_sa_pj"
echo "robust_rest_pj = $&robust_rest_pj"
echo "robust_read_pj = $&robust_read_pj"
echo "read_pj = $&read_pj"
.endc
.end
