Santrip standby current, EN low and CLK stopped
.include ../cells/santrip.spice
.include $ROOT/build/rtl/santrip_sequencer.spice

* supplies: sequencer, sense amplifiers, the rest of the macro, and the pins
VSEQ vseq 0 {vdd}
VSA vsa 0 {vdd}
VREST vrest 0 {vdd}
VPIN vpin 0 {vdd}
VSS vss 0 0

* reset pulse, then EN low with CLK stopped low
Vclk clk_s 0 0
Vrst_n rst_n_s 0 pwl(0 0 5n 0 5.1n {vdd})
Ven en_s 0 0
Vwe we_s 0 0
Vmode mode_s 0 0
Vaddr0 addr0_s 0 0
Vaddr1 addr1_s 0 0
Vaddr2 addr2_s 0 0
Vaddr3 addr3_s 0 0
Vdin0 din0_s 0 0
Vdin1 din1_s 0 0
Vdin2 din2_s 0 0
Vdin3 din3_s 0 0
Vdin4 din4_s 0 0
Vdin5 din5_s 0 0
Vdin6 din6_s 0 0
Vdin7 din7_s 0 0
Vdin8 din8_s 0 0
Vdin9 din9_s 0 0
Vdin10 din10_s 0 0
Vdin11 din11_s 0 0
Vdin12 din12_s 0 0
Vdin13 din13_s 0 0
Vdin14 din14_s 0 0
Vdin15 din15_s 0 0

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

* floating nodes start at mid-rail
.ic v(xmac.xcol0.xsa.a)={vdd/2} v(xmac.xcol0.xsa.b)={vdd/2} v(xmac.xcol0.xsa.x)={vdd/2} v(xmac.xcol0.xsa.y)={vdd/2} v(xmac.xcol0.rbl)={vdd/2}
.ic v(xmac.xcol1.xsa.a)={vdd/2} v(xmac.xcol1.xsa.b)={vdd/2} v(xmac.xcol1.xsa.x)={vdd/2} v(xmac.xcol1.xsa.y)={vdd/2} v(xmac.xcol1.rbl)={vdd/2}
.ic v(xmac.xcol2.xsa.a)={vdd/2} v(xmac.xcol2.xsa.b)={vdd/2} v(xmac.xcol2.xsa.x)={vdd/2} v(xmac.xcol2.xsa.y)={vdd/2} v(xmac.xcol2.rbl)={vdd/2}
.ic v(xmac.xcol3.xsa.a)={vdd/2} v(xmac.xcol3.xsa.b)={vdd/2} v(xmac.xcol3.xsa.x)={vdd/2} v(xmac.xcol3.xsa.y)={vdd/2} v(xmac.xcol3.rbl)={vdd/2}
.ic v(xmac.xcol4.xsa.a)={vdd/2} v(xmac.xcol4.xsa.b)={vdd/2} v(xmac.xcol4.xsa.x)={vdd/2} v(xmac.xcol4.xsa.y)={vdd/2} v(xmac.xcol4.rbl)={vdd/2}
.ic v(xmac.xcol5.xsa.a)={vdd/2} v(xmac.xcol5.xsa.b)={vdd/2} v(xmac.xcol5.xsa.x)={vdd/2} v(xmac.xcol5.xsa.y)={vdd/2} v(xmac.xcol5.rbl)={vdd/2}
.ic v(xmac.xcol6.xsa.a)={vdd/2} v(xmac.xcol6.xsa.b)={vdd/2} v(xmac.xcol6.xsa.x)={vdd/2} v(xmac.xcol6.xsa.y)={vdd/2} v(xmac.xcol6.rbl)={vdd/2}
.ic v(xmac.xcol7.xsa.a)={vdd/2} v(xmac.xcol7.xsa.b)={vdd/2} v(xmac.xcol7.xsa.x)={vdd/2} v(xmac.xcol7.xsa.y)={vdd/2} v(xmac.xcol7.rbl)={vdd/2}
.ic v(xmac.xcol8.xsa.a)={vdd/2} v(xmac.xcol8.xsa.b)={vdd/2} v(xmac.xcol8.xsa.x)={vdd/2} v(xmac.xcol8.xsa.y)={vdd/2} v(xmac.xcol8.rbl)={vdd/2}
.ic v(xmac.xcol9.xsa.a)={vdd/2} v(xmac.xcol9.xsa.b)={vdd/2} v(xmac.xcol9.xsa.x)={vdd/2} v(xmac.xcol9.xsa.y)={vdd/2} v(xmac.xcol9.rbl)={vdd/2}
.ic v(xmac.xcol10.xsa.a)={vdd/2} v(xmac.xcol10.xsa.b)={vdd/2} v(xmac.xcol10.xsa.x)={vdd/2} v(xmac.xcol10.xsa.y)={vdd/2} v(xmac.xcol10.rbl)={vdd/2}
.ic v(xmac.xcol11.xsa.a)={vdd/2} v(xmac.xcol11.xsa.b)={vdd/2} v(xmac.xcol11.xsa.x)={vdd/2} v(xmac.xcol11.xsa.y)={vdd/2} v(xmac.xcol11.rbl)={vdd/2}
.ic v(xmac.xcol12.xsa.a)={vdd/2} v(xmac.xcol12.xsa.b)={vdd/2} v(xmac.xcol12.xsa.x)={vdd/2} v(xmac.xcol12.xsa.y)={vdd/2} v(xmac.xcol12.rbl)={vdd/2}
.ic v(xmac.xcol13.xsa.a)={vdd/2} v(xmac.xcol13.xsa.b)={vdd/2} v(xmac.xcol13.xsa.x)={vdd/2} v(xmac.xcol13.xsa.y)={vdd/2} v(xmac.xcol13.rbl)={vdd/2}
.ic v(xmac.xcol14.xsa.a)={vdd/2} v(xmac.xcol14.xsa.b)={vdd/2} v(xmac.xcol14.xsa.x)={vdd/2} v(xmac.xcol14.xsa.y)={vdd/2} v(xmac.xcol14.rbl)={vdd/2}
.ic v(xmac.xcol15.xsa.a)={vdd/2} v(xmac.xcol15.xsa.b)={vdd/2} v(xmac.xcol15.xsa.x)={vdd/2} v(xmac.xcol15.xsa.y)={vdd/2} v(xmac.xcol15.rbl)={vdd/2}

.option method=gear reltol=1e-3 klu
.tran 0.1n 200n 0 0.5n
.save i(vseq) i(vsa) i(vrest) v(vseq)

.control
run
meas tran i_seq avg i(vseq) from=100n to=200n
meas tran i_sa avg i(vsa) from=100n to=200n
meas tran i_rest avg i(vrest) from=100n to=200n
let current_ua = -1e6*(i_seq + i_sa + i_rest)
echo "current_ua = $&current_ua"
.endc
.end
