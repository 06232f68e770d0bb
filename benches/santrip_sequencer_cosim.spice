* Santrip sequencer in d_cosim

* The pins are digital nodes, driven by the d_source of the bench stimulus,
* because they reach nothing but the sequencer's registers. The outputs
* reach the macro through kit buffers.
.subckt santrip_sequencer_cosim
+ clk rst_n en we mode addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ rwl_en wwl_en wdrv_en sa_en mode_q clk_c addr_q0 addr_q1 addr_q2 addr_q3
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7
+ din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
+ vdd vss

* Run the sequencer in Icarus
* CLK to output is dfrbpq_1 CLK to Q (0.33 ns) plus and2_1 B to X (0.19 ns)
* in the slow Liberty at 100 ps edges and 10 fF, plus 15% because 1.0 V lies
* below its 1.08 V, so 0.60 ns. The buf_1 at each output takes 0.135 ns of
* that in the same Liberty at 100 ps and 5 fF, 0.155 ns with the 15%, so
* d_cosim adds the other 0.445 ns.
* d_cosim maps the first node of a list to the most significant bit of the
* vector, so both lists run from din15 down to clk and din_q15 to rwl_en.
Asequencer
+ [din15 din14 din13 din12 din11 din10 din9 din8
+ din7 din6 din5 din4 din3 din2 din1 din0
+ addr3 addr2 addr1 addr0 mode we en rst_n clk]
+ [q_din_q15 q_din_q14 q_din_q13 q_din_q12 q_din_q11 q_din_q10 q_din_q9 q_din_q8
+ q_din_q7 q_din_q6 q_din_q5 q_din_q4 q_din_q3 q_din_q2 q_din_q1 q_din_q0
+ q_addr_q3 q_addr_q2 q_addr_q1 q_addr_q0
+ q_clk_c q_mode_q q_sa_en q_wdrv_en q_wwl_en q_rwl_en]
+ sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/santrip_sequencer_cosim.vvp"] delay=0.445n

* Add the clock-gate delay to the data bank
* The gated clock that loads din_q adds 0.21 ns in the slow Liberty (lgcp_1
* into 16 clock pins) and 0.43 ns in the gate netlist at ss, 1.0 V, -40 C.
* The delay lives here rather than in Icarus, because an output that Icarus
* schedules on its own makes d_cosim cut the SPICE step back to it.
Adin_delay0 q_din_q0 q_din_d0 din_delay
Adin_delay1 q_din_q1 q_din_d1 din_delay
Adin_delay2 q_din_q2 q_din_d2 din_delay
Adin_delay3 q_din_q3 q_din_d3 din_delay
Adin_delay4 q_din_q4 q_din_d4 din_delay
Adin_delay5 q_din_q5 q_din_d5 din_delay
Adin_delay6 q_din_q6 q_din_d6 din_delay
Adin_delay7 q_din_q7 q_din_d7 din_delay
Adin_delay8 q_din_q8 q_din_d8 din_delay
Adin_delay9 q_din_q9 q_din_d9 din_delay
Adin_delay10 q_din_q10 q_din_d10 din_delay
Adin_delay11 q_din_q11 q_din_d11 din_delay
Adin_delay12 q_din_q12 q_din_d12 din_delay
Adin_delay13 q_din_q13 q_din_d13 din_delay
Adin_delay14 q_din_q14 q_din_d14 din_delay
Adin_delay15 q_din_q15 q_din_d15 din_delay
.model din_delay d_buffer(rise_delay=0.45n fall_delay=0.45n)

* Convert the outputs
* The ramps are the 20-80% output transitions of and2_1 and dfrbpq_1 in
* the slow Liberty (0.09 ns and 0.07 ns) taken over the full swing.
* input_load is the buf_1 A capacitance and does not change the d_cosim
* delay.
Aoutputs
+ [q_rwl_en q_wwl_en q_wdrv_en q_sa_en q_mode_q q_clk_c
+ q_addr_q0 q_addr_q1 q_addr_q2 q_addr_q3
+ q_din_d0 q_din_d1 q_din_d2 q_din_d3 q_din_d4 q_din_d5 q_din_d6 q_din_d7
+ q_din_d8 q_din_d9 q_din_d10 q_din_d11 q_din_d12 q_din_d13 q_din_d14 q_din_d15]
+ [%vd(r_rwl_en vss) %vd(r_wwl_en vss) %vd(r_wdrv_en vss) %vd(r_sa_en vss)
+ %vd(r_mode_q vss) %vd(r_clk_c vss)
+ %vd(r_addr_q0 vss) %vd(r_addr_q1 vss) %vd(r_addr_q2 vss) %vd(r_addr_q3 vss)
+ %vd(r_din_q0 vss) %vd(r_din_q1 vss) %vd(r_din_q2 vss) %vd(r_din_q3 vss)
+ %vd(r_din_q4 vss) %vd(r_din_q5 vss) %vd(r_din_q6 vss) %vd(r_din_q7 vss)
+ %vd(r_din_q8 vss) %vd(r_din_q9 vss) %vd(r_din_q10 vss) %vd(r_din_q11 vss)
+ %vd(r_din_q12 vss) %vd(r_din_q13 vss) %vd(r_din_q14 vss) %vd(r_din_q15 vss)]
+ pin_driver
.model pin_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=2.1f t_rise=150p t_fall=120p

* Drive the macro through kit output cells
XOrwl_en rwl_en r_rwl_en vdd vss sg13g2_buf_1
XOwwl_en wwl_en r_wwl_en vdd vss sg13g2_buf_1
XOwdrv_en wdrv_en r_wdrv_en vdd vss sg13g2_buf_1
XOsa_en sa_en r_sa_en vdd vss sg13g2_buf_1
XOmode_q mode_q r_mode_q vdd vss sg13g2_buf_1
XOclk_c clk_c r_clk_c vdd vss sg13g2_buf_1
XOaddr_q0 addr_q0 r_addr_q0 vdd vss sg13g2_buf_1
XOaddr_q1 addr_q1 r_addr_q1 vdd vss sg13g2_buf_1
XOaddr_q2 addr_q2 r_addr_q2 vdd vss sg13g2_buf_1
XOaddr_q3 addr_q3 r_addr_q3 vdd vss sg13g2_buf_1
XOdin_q0 din_q0 r_din_q0 vdd vss sg13g2_buf_1
XOdin_q1 din_q1 r_din_q1 vdd vss sg13g2_buf_1
XOdin_q2 din_q2 r_din_q2 vdd vss sg13g2_buf_1
XOdin_q3 din_q3 r_din_q3 vdd vss sg13g2_buf_1
XOdin_q4 din_q4 r_din_q4 vdd vss sg13g2_buf_1
XOdin_q5 din_q5 r_din_q5 vdd vss sg13g2_buf_1
XOdin_q6 din_q6 r_din_q6 vdd vss sg13g2_buf_1
XOdin_q7 din_q7 r_din_q7 vdd vss sg13g2_buf_1
XOdin_q8 din_q8 r_din_q8 vdd vss sg13g2_buf_1
XOdin_q9 din_q9 r_din_q9 vdd vss sg13g2_buf_1
XOdin_q10 din_q10 r_din_q10 vdd vss sg13g2_buf_1
XOdin_q11 din_q11 r_din_q11 vdd vss sg13g2_buf_1
XOdin_q12 din_q12 r_din_q12 vdd vss sg13g2_buf_1
XOdin_q13 din_q13 r_din_q13 vdd vss sg13g2_buf_1
XOdin_q14 din_q14 r_din_q14 vdd vss sg13g2_buf_1
XOdin_q15 din_q15 r_din_q15 vdd vss sg13g2_buf_1

.ends
