# Santrip

Santrip is a 16-word by 16-bit SRAM macro on IHP SG13G2 (sg13_lv devices, one supply of 1.0 to 1.32 V, -40 to 125 C) for a low-power 2.4 GHz radio. Each column reads its 8T bit cells through a single-ended, non-strobed regenerative sense amplifier with input auto-zeroing, after the NSR-SA of Verma's thesis (Ultra-Low-Power SRAM Design in High Variability Advanced CMOS, section 4.3.1). The MODE pin moves the amplifier's trip point further below the precharge level, so robust mode rejects bitline disturbance from the transmitter at a small cost in access time.

```
 CLK RST_N EN WE MODE ADDR[3:0] DIN[15:0]
   |
 +-v--------------------+  addr_q, rwl_en, wwl_en   +----------------+
 | santrip_sequencer    |-------------------------->| santrip_rowdec  |--RWL[15:0], WWL[15:0]--+
 | (SystemVerilog)      |  clk_c sa_en mode_q       | decode replica, |                        |
 |                      |--+ wdrv_en din_q          | read window     |                        |
 +----------------------+  |  +--------------+      +-------+--------+                        |
                           +->| santrip_ctrl |<--rd_win-----+                                 |
                              +------+-------+    +-------------------------------------------v--+
                                     +----------->| santrip_column x16: 16 bit cells, precharge,  |--> DOUT[15:0]
                                                  | phase order, NSR-SA with trip select, latch   |
                                                  +------------------------^----------------------+
                                                        santrip_write x16 (WBL, WBLB)
```

## Results

Every figure below is from the schematic (transistor-level SPICE with estimated wire loads) or from the model, as marked, and names the run that made it. No layout has been drawn yet, so no figure is extracted. `signoff run` means the whole sign-off of signoff/santrip.toml; `signoff sim BENCH` means that bench alone at the corners named.

| Row | Limit | Result | Source and run |
|---|---|---|---|
| function_fast | 0 errors | 0 at all five corners | schematic, `signoff run` |
| function_robust | 0 errors | 0 at all five corners | schematic, `signoff run` |
| access_fast | 6 ns at 1.0 V | 1.88 to 2.79 ns, worst at ss, -40 C | schematic, `signoff run`, every corner at -40 and 125 C |
| access_robust (stretch) | 9 ns at 1.0 V | 1.91 to 2.89 ns, worst at ss | same run |
| disturb_robust | 0 flips | 0 flips under steps of 199 to 269 mV | schematic, `signoff run` |
| disturb_step, window_leakage (own rows) | at least 120 mV, at most 10 mV | 199 mV (sf), 0 mV at every corner | schematic, `signoff run` |
| trip_robust_floor (own row) | at least 202 mV at 1.0 V | 210 mV (sf) to 247 mV (ss) | schematic, `signoff sim trip` at every corner |
| trip_sigma_fast | 12 mV | 1.15 mV (tt), 2.97 mV (ss) | schematic, `signoff run`, 30 fixed-seed samples at 1.0 V, -40 C |
| trip_sigma_robust | 12 mV | 1.37 mV (tt), 4.84 mV (ss) | same runs |
| read_energy | 4 pJ | 5.60 pJ, unmet (sequencer 0.38, sense amplifiers 4.23, rest 0.99) | schematic, `signoff sim energy` at tt |
| standby_current | 50 uA | 10.9 uA | schematic, `signoff run` at ff |
| autozero_phase_margin | 45 deg | 65.6 deg (ss) to 96.5 deg (ff) | schematic, `signoff run` |
| autozero_startup | 5 ns | 4.85 ns (tt) and 4.05 ns (sf), unmet at ff (5.88 ns), fs (8.86 ns) and ss (no operating point) | schematic, `signoff run` |
| model_access | 15% | 4.2% to 6.4% | model against schematic, `signoff sim model` at every corner, -40 and 125 C |
| model_error_rate (stretch) | 1e-6 | below 1e-247 at every point | model, same runs |
| sequencer_bench | 0 failures | 0 (4,093 cycles) | RTL in Icarus, `signoff sim sequencer_bench` |
| sequencer_reset | 0 unknown | 0 | RTL in Icarus, `signoff sim sequencer_reset` |
| sequencer setup and hold slack | 0 ns | 3.56 ns and 0.094 ns | routed sequencer, `signoff sim sequencer_flow` |
| sequencer_route | 0 violations | 0 | same run |

The trip point without mismatch, from `make trip-corners` (schematic), lies inside the windows of the plan at 1.0 V at every corner:

| Corner | Fast at 1.0 V | Robust at 1.0 V | Fast at 1.32 V | Robust at 1.32 V |
|---|---|---|---|---|
| tt, 27 C | 136 mV | 215 mV | 149 mV | 253 mV |
| ss, -40 C | 162 mV | 247 mV | 143 mV | 247 mV |
| ff, 125 C | 149 mV | 228 mV | 167 mV | 273 mV |
| sf, -40 C | 131 mV | 210 mV | 141 mV | 246 mV |
| fs, 125 C | 150 mV | 229 mV | 162 mV | 266 mV |

Every row that is not met, and every part not built yet, is listed in signoff/pending, which CI prints. The design failures met so far are in doc/failures.md, and the findings of the design review with the runs that cover them in doc/design_review.rst.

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
| VDD, VSS | supply | | 1.0 to 1.32 V. |

Wake-up from standby takes one low phase. A read is valid at DOUT from the access time after the rising edge, and is held by the output latch once the self-timed read window closes.

## Use

The main job runs the whole-macro function bench at the typical corner (sequencer in d_cosim, checkerboard written, read in a march that writes the inverse, then the inverse read):

    make function

At tt it checks 34 reads of 16 bits and reports `errors = 0` after about 46 CPU minutes (schematic, `signoff run`).

The tests and the whole sign-off:

    make test

`make test` runs pytest, then `signoff run signoff/santrip.toml`. The `signoff` command is a tool that the project needs and does not ship; it must be on the PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other targets: `make all` builds the sequencer simulation, its gate-level netlist and the bench stimuli, and `make trip-corners` runs the trip bench without mismatch at every corner at 1.0 and 1.32 V. The sequencer's own checks run alone with `make -f rtl/rtl.mk sequencer-bench`, `sequencer-reset` and `sequencer-flow`.

Tools used: ngspice 45 with the kit's OSDI models, Icarus Verilog (d_cosim through ivlng), Yosys with read_slang, OpenROAD-flow-scripts for the sequencer, Python 3 with numpy and pytest, and signoff. `.ci/run` installs what is missing. doc/plots.py, which draws the datasheet plot, also needs matplotlib.

## Simulation time

The whole-macro decks dominate. A 4-cycle whole-macro transient at ss, 1.0 V, -40 C took 123 s of CPU on one thread, and PSP model evaluation of about 4,500 devices takes 95% of it. Each function run (70 cycles) takes about 46 CPU minutes.

| Bench | CPU time of one run at its slowest corner |
|---|---|
| function_fast, function_robust | about 46 min (fs) |
| model | about 4.5 min, of which 2 to 3 min is the transistor access path |
| access, disturb | about 3 min |
| energy | about 7 min |
| standby | about 5 min |
| trip | about 16 s for each of 30 samples |
| startup, stability, rowdec | under 1 min |
| sequencer_flow | about 1 min on 2 cores |

The last whole run, `.ci/run` in a clean clone on 8 cores with an empty HOME, took 78 minutes of wall time and 589 CPU minutes and ended SIGNOFF OPEN, with read_energy and autozero_startup open. That is well over the 240 CPU minutes that the plan budgets. `make test` starts all ten function runs at once (`-j 10`), so that none waits for a second round.
