Santrip sequencer smoke test
* header.spice (model lines and vdd) and dut.spice (sequencer_under_test)
* are written beside this deck by tests/test_sequencer.py.

.include header.spice
.include dut.spice

* Supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* Clock at 50 MHz, first rising edge at 10 ns
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

* Reset at start and again from 84 ns to 92 ns, released in a high phase
vrst rst_n 0 pwl(0 0 3n 0 3.1n {vdd} 84n {vdd} 84.1n 0 92n 0 92.1n {vdd})

* Write at 30 ns, read at 50 ns, standby at 70 ns, write at 110 ns
ven en 0 pwl(0 0 5n 0 5.1n {vdd} 52n {vdd} 52.1n 0 72n 0 72.1n {vdd})
vwe we 0 pwl(0 {vdd} 32n {vdd} 32.1n 0 72n 0 72.1n {vdd})
vmode mode 0 pwl(0 {vdd} 44n {vdd} 44.1n 0)

* Address 5, 10, 3 and 12, each moved 2 ns after a rising edge
vaddr0 addr0 0 pwl(0 {vdd} 32n {vdd} 32.1n 0 62n 0 62.1n {vdd} 102n {vdd} 102.1n 0)
vaddr1 addr1 0 pwl(0 0 32n 0 32.1n {vdd} 102n {vdd} 102.1n 0)
vaddr2 addr2 0 pwl(0 {vdd} 32n {vdd} 32.1n 0 102n 0 102.1n {vdd})
vaddr3 addr3 0 pwl(0 0 32n 0 32.1n {vdd} 62n {vdd} 62.1n 0 102n 0 102.1n {vdd})

* Data A5C3, 5A3C and 0FF0
vdin0 din0 0 pwl(0 {vdd} 32n {vdd} 32.1n 0)
vdin1 din1 0 pwl(0 {vdd} 32n {vdd} 32.1n 0)
vdin2 din2 0 pwl(0 0 32n 0 32.1n {vdd} 102n {vdd} 102.1n 0)
vdin3 din3 0 pwl(0 0 32n 0 32.1n {vdd} 102n {vdd} 102.1n 0)
vdin4 din4 0 pwl(0 0 32n 0 32.1n {vdd})
vdin5 din5 0 pwl(0 0 32n 0 32.1n {vdd})
vdin6 din6 0 pwl(0 {vdd} 32n {vdd} 32.1n 0 102n 0 102.1n {vdd})
vdin7 din7 0 pwl(0 {vdd} 32n {vdd} 32.1n 0 102n 0 102.1n {vdd})
vdin8 din8 0 pwl(0 {vdd} 32n {vdd} 32.1n 0 102n 0 102.1n {vdd})
vdin9 din9 0 pwl(0 0 32n 0 32.1n {vdd})
vdin10 din10 0 pwl(0 {vdd} 32n {vdd} 32.1n 0 102n 0 102.1n {vdd})
vdin11 din11 0 pwl(0 0 32n 0 32.1n {vdd})
vdin12 din12 0 pwl(0 0 32n 0 32.1n {vdd} 102n {vdd} 102.1n 0)
vdin13 din13 0 pwl(0 {vdd} 32n {vdd} 32.1n 0)
vdin14 din14 0 pwl(0 0 32n 0 32.1n {vdd} 102n {vdd} 102.1n 0)
vdin15 din15 0 pwl(0 {vdd} 32n {vdd} 32.1n 0)

* Sequencer
Xdut clk rst_n en we mode addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ rwl_en wwl_en wdrv_en sa_en mode_q clk_c addr_q0 addr_q1 addr_q2 addr_q3
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7
+ din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
+ vdd vss sequencer_under_test

* Output wire loads
XCrwl rwl_en vss cparasitic c=5f
XCwwl wwl_en vss cparasitic c=5f
XCwdrv wdrv_en vss cparasitic c=5f
XCsa sa_en vss cparasitic c=5f
XCmode mode_q vss cparasitic c=5f
XCclk clk_c vss cparasitic c=5f
XCaddr0 addr_q0 vss cparasitic c=5f
XCaddr1 addr_q1 vss cparasitic c=5f
XCaddr2 addr_q2 vss cparasitic c=5f
XCaddr3 addr_q3 vss cparasitic c=5f

.option method=gear reltol=1e-4
.tran 100p 118n

.control
set wr_singlescale
set wr_vecnames
save clk rst_n rwl_en wwl_en wdrv_en sa_en mode_q clk_c
+ addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5
+ din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
run
wrdata smoke.txt clk rst_n rwl_en wwl_en wdrv_en sa_en mode_q clk_c
+ addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5
+ din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
rusage time
.endc
.end
