* Santrip sequencer in d_cosim

.subckt santrip_sequencer_cosim
+ clk rst_n en we mode addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ rwl_en wwl_en wdrv_en sa_en mode_q clk_c addr_q0 addr_q1 addr_q2 addr_q3
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7
+ din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
+ vdd vss

* Pin loads of the gate netlist
* Sums of slow Liberty input capacitances: dfrbpq_1 CLK 2.6 fF, D 1.3 fF and
* RESET_B 4.7 fF, lgcp_1 CLK 4.6 fF, inv_1 A 2.7 fF, and2_1 B 2.4 fF.
XCclk clk vss cparasitic c=25f
XCrst rst_n vss cparasitic c=114f
XCen en vss cparasitic c=1.3f
XCwe we vss cparasitic c=3.7f
XCmode mode vss cparasitic c=1.3f
XCaddr0 addr0 vss cparasitic c=1.3f
XCaddr1 addr1 vss cparasitic c=1.3f
XCaddr2 addr2 vss cparasitic c=1.3f
XCaddr3 addr3 vss cparasitic c=1.3f
XCdin0 din0 vss cparasitic c=1.3f
XCdin1 din1 vss cparasitic c=1.3f
XCdin2 din2 vss cparasitic c=1.3f
XCdin3 din3 vss cparasitic c=1.3f
XCdin4 din4 vss cparasitic c=1.3f
XCdin5 din5 vss cparasitic c=1.3f
XCdin6 din6 vss cparasitic c=1.3f
XCdin7 din7 vss cparasitic c=1.3f
XCdin8 din8 vss cparasitic c=1.3f
XCdin9 din9 vss cparasitic c=1.3f
XCdin10 din10 vss cparasitic c=1.3f
XCdin11 din11 vss cparasitic c=1.3f
XCdin12 din12 vss cparasitic c=1.3f
XCdin13 din13 vss cparasitic c=1.3f
XCdin14 din14 vss cparasitic c=1.3f
XCdin15 din15 vss cparasitic c=1.3f

* Sample the pins at half supply
* The whole sequencer delay sits in d_cosim, so the sampler adds 1 ps.
Apins
+ [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(we vss) %vd(mode vss)
+ %vd(addr0 vss) %vd(addr1 vss) %vd(addr2 vss) %vd(addr3 vss)
+ %vd(din0 vss) %vd(din1 vss) %vd(din2 vss) %vd(din3 vss)
+ %vd(din4 vss) %vd(din5 vss) %vd(din6 vss) %vd(din7 vss)
+ %vd(din8 vss) %vd(din9 vss) %vd(din10 vss) %vd(din11 vss)
+ %vd(din12 vss) %vd(din13 vss) %vd(din14 vss) %vd(din15 vss)]
+ [d_clk d_rst_n d_en d_we d_mode d_addr0 d_addr1 d_addr2 d_addr3
+ d_din0 d_din1 d_din2 d_din3 d_din4 d_din5 d_din6 d_din7
+ d_din8 d_din9 d_din10 d_din11 d_din12 d_din13 d_din14 d_din15]
+ pin_sampler
.model pin_sampler adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* Run the sequencer in Icarus
* delay is dfrbpq_1 CLK to Q (0.33 ns) plus and2_1 B to X (0.19 ns) in the
* slow Liberty at 100 ps edges and 10 fF, plus 15% because 1.0 V lies below
* its 1.08 V. The Verilog wrapper adds 0.45 ns to din_q for the clock gate.
* d_cosim maps the first node of a list to the most significant bit of the
* vector, so both lists run from din15 down to clk and din_q15 to rwl_en.
Asequencer
+ [d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8
+ d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0
+ d_addr3 d_addr2 d_addr1 d_addr0 d_mode d_we d_en d_rst_n d_clk]
+ [q_din_q15 q_din_q14 q_din_q13 q_din_q12 q_din_q11 q_din_q10 q_din_q9 q_din_q8
+ q_din_q7 q_din_q6 q_din_q5 q_din_q4 q_din_q3 q_din_q2 q_din_q1 q_din_q0
+ q_addr_q3 q_addr_q2 q_addr_q1 q_addr_q0
+ q_clk_c q_mode_q q_sa_en q_wdrv_en q_wwl_en q_rwl_en]
+ sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/santrip_sequencer_cosim.vvp"] delay=0.6n

* Drive the outputs
* The ramps are the 20-80% output transitions of and2_1 and dfrbpq_1 in
* the slow Liberty (0.09 ns and 0.07 ns) taken over the full swing.
* input_load is the buf_1 A capacitance and does not change the d_cosim
* delay.
Aoutputs
+ [q_rwl_en q_wwl_en q_wdrv_en q_sa_en q_mode_q q_clk_c
+ q_addr_q0 q_addr_q1 q_addr_q2 q_addr_q3
+ q_din_q0 q_din_q1 q_din_q2 q_din_q3 q_din_q4 q_din_q5 q_din_q6 q_din_q7
+ q_din_q8 q_din_q9 q_din_q10 q_din_q11 q_din_q12 q_din_q13 q_din_q14 q_din_q15]
+ [%vd(rwl_en vss) %vd(wwl_en vss) %vd(wdrv_en vss) %vd(sa_en vss)
+ %vd(mode_q vss) %vd(clk_c vss)
+ %vd(addr_q0 vss) %vd(addr_q1 vss) %vd(addr_q2 vss) %vd(addr_q3 vss)
+ %vd(din_q0 vss) %vd(din_q1 vss) %vd(din_q2 vss) %vd(din_q3 vss)
+ %vd(din_q4 vss) %vd(din_q5 vss) %vd(din_q6 vss) %vd(din_q7 vss)
+ %vd(din_q8 vss) %vd(din_q9 vss) %vd(din_q10 vss) %vd(din_q11 vss)
+ %vd(din_q12 vss) %vd(din_q13 vss) %vd(din_q14 vss) %vd(din_q15 vss)]
+ pin_driver
.model pin_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=2.1f t_rise=150p t_fall=120p

.ends
