# Santrip

Santrip is a 16-word by 16-bit SRAM macro on IHP SG13G2 (sg13_lv devices, one supply of 1.0 to 1.32 V, -40 to 125 C) for a low-power 2.4 GHz radio. Each column reads its 8T bit cells through a single-ended, non-strobed regenerative sense amplifier with input auto-zeroing, after the NSR-SA of Verma's thesis (Ultra-Low-Power SRAM Design in High Variability Advanced CMOS, section 4.3.1). The MODE pin moves the amplifier's trip point further below the precharge level, so robust mode rejects bitline disturbance from the transmitter at a small cost in access time.

```
 CLK RST_N EN WE MODE ADDR[3:0] DIN[15:0]
   |
 +-v--------------------+  addr_q, rwl_en, wwl_en   +-----------------+
 | santrip_sequencer    |-------------------------->| santrip_rowdec  |--RWL[15:0], WWL[15:0]----+
 | (SystemVerilog)      |  clk_c sa_en mode_q       | decode replica, |                          |
 |                      |--+ wdrv_en din_q          | read window     |<--rwl_go--+              |
 +----------------------+  |  +--------------+      +-------+---------+           |              |
                           +->| santrip_ctrl |<--rd_win-----+           +---------+--------+     |
                              +------+-------+--clk, win, sa_en, mode-->| santrip_phase    |     |
                                                                        | phase order and  |     |
                                                                        | tail reference   |     |
                                                                        +---------+--------+     |
                                  az, steps, reg, open, park, pre_n, vbn, vbp     |              |
                                                  +-------------------------------v--------------v--+
                                                  | santrip_column x16: 16 bit cells, precharge,     |--> DOUT[15:0]
                                                  | NSR-SA with trip select, output latch             |
                                                  +------------------------^-------------------------+
                                                        santrip_write x16 (WBL, WBLB)
```

## Results

Every figure below is from the schematic (transistor-level SPICE) or from the model, as marked, and names the run that made it; the drawn column's own figures, extracted, are under Column layout. `signoff run` means the whole sign-off of signoff/santrip.toml in the last clean-clone `.ci/run`, of 2026-12-22 on commit bcf4819, which used the fast integration settings and ended SIGNOFF OPEN (every failure on the pending list) after SIGNOFF PASS for signoff/column.toml; `signoff sim BENCH` means that bench alone at the corners named, run on 2026-12-22 on the same circuits, or on 2026-12-23 where that date is given (the circuits have not changed since commit bcf4819; the energy bench's window has).

The macro's benches run on the schematic column, which carries no wire load on its read and write bitlines since the drawn column replaced the 8 fF estimates; the extraction gives 15.8 fF on the read bitline. Figures that depend on the bitline (the disturb step, the window droop, the trip spread at ss) moved against the previous run for that reason: the disturb step rose from 121 to 135 mV to 160 to 184 mV, and the robust trip spread at ss from 6.80 to 10.63 mV.

| Row | Limit | Result | Source and run |
|---|---|---|---|
| function_fast | 0 errors | 0 at all five corners | schematic, `signoff run` |
| function_robust | 0 errors | 0 at all five corners | schematic, `signoff run` |
| access_fast | 6 ns at 1.0 V | 2.69 to 4.40 ns, worst at ss, -40 C | schematic, `signoff run`, every corner at -40 and 125 C |
| access_robust (stretch) | 9 ns at 1.0 V | 2.70 to 4.40 ns, worst at ss, -40 C | same run |
| rwl_after_release, rwl_after_precharge (own rows) | above 0 ns | 0.91 to 1.55 ns after release, 0.81 to 1.36 ns after precharge | same run |
| disturb_robust | 0 flips | 0 flips at every corner | schematic, `signoff run` |
| disturb_step, disturb_judged (own rows) | at least 120 mV, at least 3 reads | 160.1 mV (ff) to 184.4 mV (ss); 3 reads judged at every corner | same run |
| window_leakage (own row) | at most 10 mV | 51.5 mV (tt) to 116.3 mV (ff), unmet: the figure counts the first stage's kickback and the precharge device's backflow, three attempts in doc/failures.md | same run |
| trip_robust_floor (own row) | at least 202 mV at 1.0 V, with the trip bench's 0.5 uA bitline ramp | 221.1 mV (ff) to 263.2 mV (ss); a slower droop trips lower (below the trip table) | schematic, `signoff run` |
| trip_history_shift (own row) | at most 1 mV | 0.006 mV (fs) to 0.36 mV (ff) | schematic, `signoff run`, trip_history deck without mismatch |
| trip_sigma_fast | 12 mV | 3.67 mV (tt), 4.87 mV (ss) | schematic, `signoff run`, 30 fixed-seed samples at 1.0 V, -40 C |
| trip_sigma_robust | 12 mV | 3.96 mV (tt), 10.63 mV (ss) | same runs |
| read_energy | 4 pJ | fast mode 4.72 pJ (sequencer 0.40, sense amplifiers and phase block 3.70, rest 0.62), robust mode 4.91 pJ (0.40, 3.89, 0.61), unmet in both; two reads of each mode, each with its own auto-zero low phase | schematic, `signoff sim energy --corner tt` of 2026-12-23 |
| standby_current | 50 uA | 8.50 uA with EN low and CLK stopped; 17.64 uA with EN low and CLK running at 50 MHz | schematic, `signoff run` at ff; the running clock from a copy of the standby deck (below) |
| autozero_phase_margin | 45 deg | 69.6 deg (ss) to 96.3 deg (ff) | schematic, `signoff run` |
| autozero_startup | 5 ns | 4.12 ns (ff) to 13.36 ns (ss), unmet at four corners | schematic, `signoff run` |
| model_access | 15% | 7.2% to 15.8%, unmet at sf (15.8%) and tt (15.3%), -40 C | model against the access bench on the schematic column, `signoff run`, every corner at -40 and 125 C; the comparison with the extracted column is not made while that column does not read in the macro (Column layout) |
| model_error_rate (stretch) | 1e-6 | at most 2.7e-57 (ff, 125 C); below the range of a double, printed as 0, at ss, -40 C | model, same runs |
| sequencer_bench | 0 failures | 0 | RTL in Icarus, `signoff run` |
| sequencer_reset | 0 unknown | 0 | RTL in Icarus, `signoff run` |
| sequencer setup and hold slack | 0 ns | 3.56 ns and 0.094 ns | routed sequencer, `signoff run` |
| sequencer_route | 0 violations | 0 | same run |
| robust_step_on_vss (planted fault) | caught | caught by trip_robust_floor | `signoff run` |
| mode_on_rising_edge (planted fault) | caught | caught by sequencer_bench | `signoff run` |

The trip point without mismatch, from `make trip-corners` on 2026-12-22 on commit bcf4819 (schematic, each corner at its own temperature), with the trip bench's bitline ramp of 0.5 uA on the read bitline (about 11 mV/ns):

| Corner | Fast at 1.0 V | Robust at 1.0 V | Fast at 1.32 V | Robust at 1.32 V |
|---|---|---|---|---|
| tt, 27 C | 144.4 mV | 243.5 mV | 160.1 mV | 290.7 mV |
| ss, -40 C | 166.5 mV | 263.2 mV | 170.9 mV | 301.8 mV |
| ff, 125 C | 130.2 mV | 221.1 mV | 151.7 mV | 268.5 mV |
| sf, -40 C | 152.0 mV | 250.9 mV | 167.0 mV | 297.7 mV |
| fs, 125 C | 136.2 mV | 232.6 mV | 153.4 mV | 279.4 mV |

At 1.0 V and with this ramp the fast trip lies inside the plan's window of 125 to 170 mV at every corner and the robust trip is at least 202 mV everywhere. The fast window is the plan's, not a row of the specification.

The table and trip_robust_floor hold at this ramp only: a slower droop trips lower. At ff, 1.0 V, 125 C the same column trips at 130.2 / 221.2 mV (fast / robust) with 0.5 uA, 117.2 / 203.8 mV with 0.3 uA and 104.6 / 183.8 mV with 0.15 uA, under the 202 mV floor (`signoff sim trip --corner ff --samples 0 --at vdd=1.0` on copies of the trip deck with the ramp changed and both high phases stretched from 20 to 80 ns so that the slow ramps reach the trips; 2026-12-23, schematic; the copies were not kept). The disturbance rows, whose step falls in 2 ns, are not affected.

The energy bench (benches/energy.sp) reads the two checkerboard words in turn, first in fast mode and then in robust mode, and integrates each supply over two reads of each mode, one of each word, from a rising edge to the rising edge after the second read. Each counted read thus carries the low phase after it, which restores its bitlines and auto-zeroes the next read in the same mode; a lead-in read and one read after each count make every counted read follow a read of the other word. read_pj is the larger of the two modes. The earlier window counted four fast reads from 110 to 190 ns, but EN was already low at the falling edge at 180 ns, so the four reads carried only three auto-zero phases and robust mode was not run; it gave 4.35 pJ in the clean-clone run of commit bcf4819.

The standby bench holds EN low with CLK stopped. A running clock adds current: with EN low and CLK at 50 MHz the macro with the gate-level sequencer draws 17.64 uA at ff, 1.32 V, 125 C, 11.01 uA of it in the sequencer against 1.88 uA with CLK stopped, and the 50 uA limit holds (`signoff sim standby --corner ff` on a copy of the standby deck with a 50 MHz clock, 2026-12-23, schematic; the copy was not kept).

Other runs of 2026-12-22 that no row gates: the sense amplifier's charge per phase (`make sa-charge`, table in doc/failures.md), and the crossing corners (`make crossings`, doc/crossings.md).

Every row that is not met, and every part not built yet, is listed in signoff/pending, which CI prints. The design failures met so far are in doc/failures.md, and the findings of the design review with the runs that cover them in doc/design_review.rst.

## Column layout

One column (16 bit cells, the read-bitline precharge, and the sense amplifier with its output latch and DOUT driver) is drawn by layout/santrip_column.tcl in Magic from the kit's device generators; `make layout` writes build/layout/santrip_column.gds. The bit cells sit at a 3.1 um pitch with the read bitline in metal 4 between a vdd and a vss shield. The ten 2 um by 2 um MIM units of the amplifier (five coupling units, the two step pairs and the interstage capacitor) form one array beside the first stage, with the top plates on node a for the coupling units, on the middle node for both units of each step pair (whose wiring divides the step) and on b for the interstage unit, and the two inverter stages are drawn alike.

![Column layout](doc/column_layout.png)

The picture is generated by doc/column_layout.py (KLayout's Python, with the kit's layer colours) from build/layout/santrip_column.gds: `$PYTHON_EXE doc/column_layout.py` after `make layout`.

signoff/column.toml signs the drawn column off on its own. The column bench (benches/column_disturb.sp) drives the extracted column and the schematic phase block through kit cells for the clock, enable, mode, read enable, window and wordlines, holds the window open for the whole high phase, and steps the read bitline down early, midway and late in the armed window of three robust reads of ones.

| Check | Result | Run |
|---|---|---|
| DRC, kit deck | 0 errors | clean-clone `.ci/run`, commit bcf4819 |
| LVS | match, 167 devices and 51 ports | same run |
| Area (santrip_column.area_um2) | 2103 um2 (24.8 by 84.9 um) | same run |
| column_disturb_robust | 0 flips at every corner | same run, extracted |
| column_disturb_step (own row) | 131.0 mV (ff) to 152.5 mV (ss), at least 120 | same run, extracted |
| column_disturb_judged (own row) | 3 at every corner | same run, extracted |
| rbl_via_missing (planted fault) | caught by lvs | same run |

`make coupling` lists the read bitline's coupling from the extraction: 15.8 fF of wiring, 40.0% of it to vss and 9.9% to vdd, 16.4% to the amplifier's input node a (in parallel with the coupling units), and every other net under 1.6% (DR-11).

The macro's benches still run on the schematic column, which no longer carries the 8 fF wire-load estimates of rbl, wbl and wblb that the drawing replaced; the extraction gives 15.8 fF on rbl. With the drawn column extracted in its place, the macro does not work. The schematic figures are from `signoff run` (clean-clone run of commit bcf4819); the extracted ones are from `signoff sim` of each bench on a copy of signoff/santrip.toml with the column's layout added (`[[cell]]` with name "santrip_column" and layout "build/layout/santrip_column.gds"; the copy lay in build/ and was not kept), on the layout that main holds, which has not changed since commit bcf4819: the trips and the disturb bench on 2026-12-22, the others on 2026-12-23.

| Figure | Schematic | Extracted |
|---|---|---|
| Trip at 1.0 V, fast / robust, ff | 130.2 / 221.1 mV | 119.6 / 197.8 mV |
| Trip at 1.0 V, fast / robust, ss | 166.5 / 263.2 mV | fast not reached / 264.1 mV |
| Trip at 1.0 V, fast / robust, tt | 144.4 / 243.5 mV | 141.2 / 230.8 mV |
| Fast access at 1.0 V, ss, -40 C | 4.40 ns | 8.60 ns (robust 9.45 ns) |
| Fast access at 1.0 V, tt, ff, sf and fs at -40 and 125 C, and ss at 125 C | met: 2.69 to 4.40 ns over every corner | fails: a read of 1 after a read of 0 does not reach DOUT before the next rising edge |
| disturb_robust | 0 flips under 160 to 184 mV steps | 3 flips at ff under 96 mV steps |
| function_fast, tt | 0 errors | fails: a read of 1 after a read of 0 returns 0. After the first read no DOUT bit rises again: DOUT holds that word, 0xAAAA, for five reads and then reads 0x0000 (264 of 544 bits wrong, 248 of the 512 of the checkerboard and inverse reads) |
| function_robust, tt | 0 errors | fails the same way: DOUT holds 0xAAAA for 22 reads and then reads 0x0000 (272 of 544 bits wrong, 256 of 512 in the checkerboard and inverse reads) |
| Read energy, tt, fast / robust | 4.72 / 4.91 pJ (`signoff sim energy --corner tt` of 2026-12-23, not `signoff run`) | 8.44 / 8.39 pJ (sense amplifiers and phase block 7.09 / 7.03 pJ), over reads that return wrong data |

These misses keep the extracted column out of the macro's sign-off; the four attempts are in doc/failures.md, where the fourth, a resize of the amplifier and a redraw of the column, is recorded as an attempt that was not kept, and the item is in signoff/pending (extracted-column).

The model and stability benches read either form of the column, the schematic's or the flat one that Magic extracts (santrip/netlist.py names its inner nodes, xsa_a for xsa.a), and stop before any simulation if a node or switch they need is missing.

## Pins and timing

| Pin | Direction | Sampled | Function |
|---|---|---|---|
| CLK | input | | Low phase precharges and auto-zeroes, high phase reads or writes. 50 MHz nominal, or any lower rate. |
| RST_N | input | asynchronous | Active low, clears every sequencer register, which means standby. |
| EN | input | falling edge | 1 prepares the sense amplifiers in the low phase and enables the access in the following high phase. |
| MODE | input | falling edge | 0 fast, 1 robust, for the access in the following high phase. |
| WE | input | rising edge | 1 writes DIN, 0 reads. |
| ADDR[3:0] | input | rising edge | Word address. |
| DIN[15:0] | input | rising edge | Write data. |
| DOUT[15:0] | output | | Read data, valid from the access time until the next read. |
| VDD | supply | | 1.0 to 1.32 V: bit cells, row decoder, control, write drivers, output drivers. |
| VDDSA | supply | | Same level as VDD: the sense amplifiers and the phase block, apart so that their charge can be measured; tie it to VDD. |
| VSS | supply | | Ground. |

A read is valid at DOUT from the access time after the rising edge, and the output latch holds it once the self-timed read window closes; how long it holds with CLK high has no run yet (DR-5, pending). Wake-up from standby is not yet within one low phase at every corner: the auto-zero start-up is over 5 ns at ss (autozero_startup, pending).

## Use

On Debian 13, as root, these commands install what the tests need and run them:

    apt-get update
    apt-get install -y make iverilog python3-pip
    python3 -m pip install --break-system-packages -r requirements.txt
    make all
    python3 -m pytest

`--break-system-packages` lets pip install numpy and pytest for Debian's own python3, which is the one that signoff starts the measurement scripts with. Use the same python3 for both commands. The benches and the sign-off also need tools that no package provides: ngspice 45 built with XSPICE, OSDI and KLU (its ivlng library beside the code models), the IHP SG13G2 kit with its compiled OSDI models under `$PDK_ROOT` (default /opt/pdk), Magic, Yosys with read_slang built in, OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), and signoff. `.ci/run` installs the packages above and stops with a message that names any of these tools that is missing.

The main job runs the whole-macro function bench at the typical corner (sequencer in d_cosim, checkerboard written, read in a march that writes the inverse, then the inverse read):

    make function

At tt it checks 34 reads of 16 bits; with the fast settings it reported `errors = 0` after 25.9 minutes of ngspice analysis time (wall time on this build, one core) in the clean-clone run of commit bcf4819 (schematic, eight such runs sharing the machine).

The tests and the whole sign-off:

    make test

`make test` runs pytest, then `signoff run` on signoff/column.toml (the drawn column, kind analog) and on signoff/santrip.toml (the macro, kind models), each with one job for each core (`SIGNOFF_JOBS` overrides it). The second runs even when the first fails. The `signoff` command is a tool that the project needs and does not ship; it must be on the PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The whole-macro decks (function, access and the model's access path) take their integration settings from build/method.inc, which `make all` copies from benches/method_fast.inc or benches/method_tight.inc as `METHOD` says. CI uses the default, fast: gear, reltol 1e-3, TMAX 0.2 ns and xtrtol 7. Tight is the same without xtrtol (`make all METHOD=tight`) and takes about 1.5 times the CPU. Fast stopped function_robust at sf with "timestep too small" until the data bank's clock-gate delay moved out of Icarus into XSPICE (Integration settings below). Every run prints the settings it used on a line that starts with `method:`, and `.ci/run` prints the one it builds. `make function-methods` runs both function benches at every corner, fs first, once with each setting, and writes the errors, the reads that differ from the tight run and the CPU time of every run to build/function_methods/methods.md. It takes about ten CPU hours and is not part of CI; it has not been run as one target (the runs below were made one by one).

Other targets: `make all` builds the sequencer simulation, its gate-level netlist, the bench stimuli, build/method.inc and the column layout, `make coupling` lists the read bitline's coupling from the extracted column, and `make trip-corners` runs the trip bench without mismatch at every corner at 1.0 and 1.32 V. The sequencer's own checks run alone with `make -f rtl/rtl.mk sequencer-bench`, `sequencer-reset` and `sequencer-flow`.

Tools used: ngspice 45 with the kit's OSDI models, Icarus Verilog (d_cosim through ivlng), Magic with the kit's rc file for the column layout, Yosys with read_slang, OpenROAD-flow-scripts for the sequencer, Python 3 with numpy and pytest, and signoff. doc/plots.py, which draws the datasheet plot, also needs matplotlib.

## Integration settings

Function runs of 2026-12-22 with each setting, each `signoff sim` on a copy of the project (schematic). Up to eight ran at once on one machine, so the CPU times are those of a loaded machine. "Reads unlike tight" counts the reads whose sampled word differs from the tight run at the same corner, from santrip/methods.py.

| Bench | Corner | Setting | Errors | Reads unlike tight | CPU min |
|---|---|---|---|---|---|
| function_fast | tt | tight (gear, TMAX 0.2 ns) | 0 | reference | 40.8 |
| function_fast | tt | trap, TMAX 1 ns, xtrtol 7 | 0 | 0 | 15.7 |
| function_fast | tt | gear, reltol 2e-3, vntol 1e-5, TMAX 1 ns, xtrtol 7 | 0 | 0 | 18.9 |
| function_fast | fs | tight | 0 | reference | 35.8 |
| function_fast | fs | trap, TMAX 1 ns, xtrtol 7 | stopped at 876 ns, timestep too small | | |
| function_fast | fs | gear, TMAX 1 ns, xtrtol 7 | 0 | 0 | 18.9 |
| function_robust | fs | gear, TMAX 1 ns, xtrtol 7 | 0 | no tight run | 20.8 |
| function_fast | ff | gear, TMAX 1 ns, xtrtol 7 | 0 | no tight run | 20.7 |
| function_fast | ss | gear, TMAX 1 ns, xtrtol 7 | stopped at 639 ns, timestep too small | | |
| function_fast | ss | gear, TMAX 1 ns | stopped at 796 ns, timestep too small | | |
| function_fast | ss | gear, TMAX 0.5 ns, xtrtol 7 | 0 | no tight run finished (stopped at its 40-minute time-out) | 24.7 |
| function_fast | sf | gear, TMAX 1 ns, xtrtol 7 | stopped at 1296 ns, timestep too small | | |
| function_fast | sf | gear, TMAX 0.5 ns, xtrtol 7 | 0 | no tight run | 25.4 |
| function_fast | sf | gear, TMAX 0.5 ns, xtrtol 7, after the tails grew (clean-clone `.ci/run`) | stopped at 556 ns, timestep too small | | |
| function_fast | every corner | gear, TMAX 0.2 ns, xtrtol 7 (clean-clone `.ci/run`, eight at once) | 0 | no tight run | 21.9 to 24.7 |
| function_robust | tt, ss, ff, fs | gear, TMAX 0.2 ns, xtrtol 7 (same run) | 0 | no tight run | 23.5 to 24.2 |
| function_robust | sf | gear, TMAX 0.2 ns, xtrtol 7 (same run) | stopped at 918 ns, timestep too small | | |

Later runs of 2026-12-22 were made by hand on copies of the function decks of the clean-clone run of commit 6cc0f49 (one ngspice run each, up to eleven at once on eight cores, schematic with the column's estimated wire loads):

| Bench | Corner | Setting | Errors | CPU min |
|---|---|---|---|---|
| function_fast | tt | tight | 0 | 38.5 |
| function_fast | tt | tight with abstol 1e-10 and vntol 1e-5 | 0 | 37.9 |
| function_fast | tt | gear, TMAX 1 ns, xtrtol 7, 40 Newton iterations a step | 0 | 19.9 |
| function_fast | tt | gear, TMAX 0.5 ns, xtrtol 7, abstol 1e-10, vntol 1e-5, 40 iterations | 0 | 20.3 |
| function_robust | sf | fast, 40 iterations | stopped at 917.6 ns, timestep too small | |
| function_robust | sf | gear, TMAX 1 ns, xtrtol 7, 40 iterations | stopped at 1376 ns, timestep too small | |
| function_fast | ss | gear, TMAX 1 ns, xtrtol 7, clock-gate delay in XSPICE | stopped at 639.6 ns, timestep too small | |
| function_fast, function_robust | every corner | fast, clock-gate delay in XSPICE | 0 in all ten runs | 23.7 to 28.8 |

The read data did not change in any run that finished: every run above with 0 errors read back exactly the words written. The last row is the setting that CI now uses.

## Simulation time

Time of each bench in the last clean-clone `.ci/run` (2026-12-24, commit e07ab15, 8 cores, empty HOME, fast settings), summed from ngspice's analysis times and the model's own timing lines. On this build ngspice's analysis time is wall time, not CPU time; each run has one thread, and eight function runs shared the eight cores, so it stands close to the run's CPU time: the two extracted function runs below gave 1589 and 1634 s of analysis time against 1598 and 1643 s of user time under /usr/bin/time. Only the energy row and the whole run's total are CPU time from /usr/bin/time.

| Bench | Runs | Minutes in all (analysis time) | Slowest run |
|---|---|---|---|
| function_fast | 5 | 124.4 | 26.0 min |
| function_robust | 5 | 120.6 | 25.7 min |
| model | 10 | 24.4 | 2.6 min |
| access | 10 | 10.2 | 1.2 min |
| energy | 1 | 11.0 (CPU) | 11.0 min: the deck prints no analysis time, so this is its user time under /usr/bin/time in `signoff sim energy --corner tt` of 2026-12-23 with up to five simulations on 8 cores; in the run above it took 10.4 minutes of wall time |
| every other bench of both configurations (trip with 30 samples at tt and ss and one run at each corner, trip_history, startup, stability, disturb, standby, the sequencer checks, the column's DRC, LVS, extraction and column_disturb), the planted faults, pytest and the build | | about 21, the rest of the whole run | |

The whole `.ci/run` took 49.0 minutes of wall time and 311 CPU minutes (user and system time of the run), and printed the same verdicts as the run of commit bcf4819 that the Results table quotes. Its row figures agree with that table to the digits it gives, except read_energy, whose bench changed (4.91 pJ, the robust mode), and the phase margin at ff (96.2 against 96.3 deg); the column's figures agree with its table. The two clean-clone runs before it took 309 CPU minutes (commit 6babdac, 48.0 minutes) and 343 (commit 0c9d7a2, 53.1 minutes on a busier machine). The sign-off must fit 200 CPU minutes with no run over 20, and it does not: every function run took 20.9 to 26.0 minutes of analysis time in this run, with one core each, and on a 2-core machine the run would take about two and a half hours. The budget stays open in signoff/pending (cpu-budget), with the attempts on the integration settings in doc/failures.md. On the extracted column of the landed layout a function run took 26.6 (fast) and 27.4 (robust) CPU minutes at tt (`signoff sim` on 2026-12-23 under /usr/bin/time, up to seven simulations on 8 cores). The model bench halved (40.8 to 21.7 CPU minutes) when its trip and ramp decks got a step limit of 0.1 ns and 50 ps. `make test` starts one job for each core (`nproc`).
