Design review
=============

The plan was reviewed before the circuits were built (DR-1 to DR-12), a second reading of the plan and the specification found four more cases, the review of the first cut found DR-13 to DR-28, and the review of the drawn column in its place found DR-29 to DR-45. Each finding is listed with its severity, the fix and the test or run that covers it, with the result seen so far. Results come from the schematic unless said otherwise. The column is drawn and signed off extracted in signoff/column.toml; the macro's benches still run on the schematic column, because with the extracted column in its place the whole macro fails function in both modes and fast access at 1.0 V (README, Column layout; signoff/pending, extracted-column). A run named `signoff run` is the whole sign-off of signoff/santrip.toml in CI; `signoff sim BENCH --corner C` is that bench alone, run while working. Where a result belongs to the first cut (the design before the redesign of the sense amplifier and the shared phase block), it says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-1
     - Sense-amplifier nodes float toward a rail in standby, and a current-limited inverter slews too slowly to start up in 5 ns.
     - high
     - Every node is parked at a rail in standby and after each read (a at VSS, b at VDD). The redesign has one tail-limited bias state from the end of auto-zero through detection (DR-13).
     - startup bench (benches/startup.sp) from standby and from the state a read of 0 leaves, at every corner: 13.3 ns at ss, over 5 ns at four corners (`signoff sim startup` at every corner); unmet, in signoff/pending with six attempts in doc/failures.md. The trip after a read of 0 and after a read of 1 in both modes is the trip_history bench (DR-18).
   * - DR-2
     - A fast read of 0 at ss slews X and Y through 2 uA limiters and misses 6 ns.
     - high
     - Stage devices sized for ss, tails mirrored from one reference; the access bench saves X, Y and RBL.
     - access bench at ss, 1.0 V: 4.40 ns fast and 4.40 ns robust at -40 C (`signoff run`, clean-clone run of commit bcf4819), against 6 ns; every corner in the README. On the extracted column of the landed layout the fast access at ss, -40 C is 8.60 ns, and at every other corner and temperature a read of 1 after a read of 0 does not reach DOUT (README, Column layout). The model's ramp deck times the amplifier alone from the bitline trip to the DOUT driver. The tail currents are not saved.
   * - DR-3
     - The falling edge after a read of 0 pushes current through the coupling capacitor and can flip the output before hold closes.
     - high
     - The phase block orders the column from one reference: the window closes and park holds node a at VSS before precharge starts; the switches open before the step and the step before regeneration.
     - The function pattern reads 0 then 1 on every column in the march and reads after a standby cycle, at every corner in both modes (`signoff run`). The gate-level pass and the pre_n sweep are not built yet (pending, dr3-gate-level).
   * - DR-4
     - ADDR and DIN move during the high phase and corrupt a write.
     - high
     - WE, ADDR and DIN go into rising-edge flip-flops; the write drivers hold data until the next rising edge.
     - Every function bench moves ADDR and DIN 0.5 ns after each rising edge (d_cosim). The gate-level pass is not built yet (pending, dr4-gate-level).
   * - DR-5
     - CLK held high lets leakage reach the trip and flip DOUT.
     - high
     - The row decoder's self-timed read window closes the output latch, and the amplifier parks once the latch holds.
     - The make target that holds CLK high for 200 ns is not built yet (pending, dr5-hold-high). No document claims the hold-high behaviour until it runs.
   * - DR-6
     - RST_N released in a high phase starts an access on an amplifier that was never auto-zeroed.
     - medium
     - RST_N clears every register asynchronously and EN is sampled at the falling edge.
     - Every function bench releases RST_N 2 ns into a high phase with a write pending. The Icarus reset test (sequencer_reset) releases RST_N in each clock phase with X on every pin and finds no unknown output.
   * - DR-7
     - MODE sampled at the rising edge races the trip step.
     - medium
     - EN and MODE go into falling-edge flip-flops.
     - The self-checking sequencer bench moves MODE and EN in every position relative to both edges and finds no failure; the planted fault mode_on_rising_edge fails it. The whole-macro function bench alternating MODE word by word is not built yet (pending, dr7-alternate).
   * - DR-8
     - A fast trip at a 90 mV floor gives a high error rate under the 60 mV stretch disturbance, and the trip grows with VDD.
     - medium
     - Windows at 1.0 V of 125 to 170 mV fast and 202 mV and up robust; the model carries leakage and charge-sharing terms.
     - trip bench without mismatch at 1.0 V at every corner, with its 0.5 uA bitline ramp (trip_robust_floor in `signoff run`); `make trip-corners` at 1.0 and 1.32 V (README). A slower droop trips lower, under the floor at 0.15 uA at ff (README). The model prints the error rate under 60 mV at every corner and temperature. The disturb case at the falling edge on a freshly written cell is not built yet (pending, dr8-written-cell).
   * - DR-9
     - Read energy of the sequencer, DOUT and ungated stages exceeds its budget.
     - medium
     - DIN bank clock-gated, output stage cut off while auto-zero runs, tails of 2.5 uA, no bias outside reset and detection.
     - energy bench with separate supplies for the sequencer, the sense amplifiers with the phase block, and the rest, over two reads of each mode, each with its own auto-zero low phase: 4.72 pJ fast and 4.91 pJ robust at tt, unmet (README).
   * - DR-10
     - Whole-macro transients are too slow for CI.
     - high
     - Whole macro only for function, energy and standby; KLU, reltol=1e-3 and TMAX 0.2 ns in the whole-macro decks; critical-path deck for access and disturb. Two decks do not keep reltol=1e-3: the energy deck runs at reltol=1e-4, because at 1e-3 the gate-level sequencer stopped with "timestep too small" (doc/failures.md), and the trip and trip-history decks run at 1e-4 for the millivolt figures they print.
     - A 4-cycle whole-macro transient at ss took 123 s of CPU (first cut). Every bench's CPU time and the whole run's are in the README.
   * - DR-11
     - A falling neighbour RBL couples into a victim RBL.
     - medium
     - RBL runs in metal 4 between a vdd and a vss shield over the whole array in the drawn column (layout/santrip_column.tcl).
     - `make coupling` on the extraction of the drawn column: 15.8 fF of wiring on rbl, 40.0% of it to vss and 9.9% to vdd, 16.4% to node a of the amplifier (the coupling units' own net, in parallel with them), every other net under 1.6%. Node a is over 5%, so the item stays in signoff/pending (dr11-extraction).
   * - DR-12
     - d_cosim shows no gate delay in the sequencer.
     - medium
     - d_cosim's output delay (0.445 ns) plus a kit buf_1 on each output, set from the slow Liberty with 15% for 1.0 V, 0.60 ns in all (benches/santrip_sequencer_cosim.spice).
     - The sequencer smoke tests run both the d_cosim wrapper and the gate-level netlist and check their levels. The OpenROAD flow of the sequencer closes setup and hold at its slow and fast corners with a 5% derate. The gate-level CLK-to-RWL delay against the access bench is not built yet (pending, dr12-clk-to-rwl).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 35 8 49

   * - Case
     - Failing case
     - Severity
     - Fix, test and result
   * - 1
     - A checkerboard cannot see a row decoder that aliases addresses of equal parity.
     - high
     - The function pattern writes the checkerboard, then marches up the addresses reading each word before writing its inverse, then reads the inverse. tests/test_function.py plants a decoder that ignores ADDR[3] and sees 128 errors.
   * - 2
     - Auto-zero stores the trip of a limited inverter but sensing uses the unlimited one.
     - high
     - The redesign has one bias state from the end of auto-zero through detection in both stages (DR-13, DR-19). Trip spread: trip_sigma_fast and trip_sigma_robust, 30 fixed-seed samples at tt and ss (`signoff run`, README). The first sign-off of the redesign showed false trips and one weak sample at ss; both were mended (doc/failures.md).
   * - 3
     - Robust mode can pass with little margin for trip spread, and the step size is printed but not bounded.
     - medium
     - Rows of the project's own configuration: trip_robust_floor (at least 202 mV at 1.0 V at every corner, with the trip bench's 0.5 uA bitline ramp), disturb_step (at least 120 mV) and disturb_judged (at least 3 reads judged).
   * - 4
     - A read window up to a third of the leakage time allows several times the 10 mV leakage term.
     - medium
     - The disturb bench stores zeros in the 15 other words and reads ones; window_leakage bounds the bitline's droop from its level after the trip step to the window close at 10 mV. It reads 51.5 mV (tt) to 116.3 mV (ff) in the clean-clone run of commit bcf4819 (schematic). Taken apart at ff, the cells leak about 1 mV, the precharge device conducts about 30 mV back into vdd once the trip step lifts the bitline above vdd, and the first stage's kickback takes about 75 mV. Three attempts (precharge held through the step, one and two cascodes) gave at best 82.4 mV at ff (doc/failures.md); unmet, in signoff/pending.

Findings of the review of the first cut
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-13
     - Auto-zero at ss does not settle, coarse and fine trips differ, start-up misses 5 ns.
     - high
     - One tail-limited bias state from the end of auto-zero through detection (cells/santrip_sense.spice), tails mirrored from one reference in the shared phase block.
     - startup bench at every corner from standby and from a read of 0: unmet at ss (13.3 ns), in signoff/pending. trip_history bench (50 MHz, a read of 0 then of 1 and the reverse, then a stretched high phase with the slow ramp): shift 0.005 mV at fs (`signoff sim trip_history --corner fs`); every corner in `signoff run` against the project's row trip_history_shift (at most 1 mV).
   * - DR-14
     - Read energy 5.60 pJ at tt, 4.23 pJ in the sense amplifiers.
     - high
     - No bias outside reset and detection, park once the latch holds, phase logic shared by the 16 columns.
     - Per-phase charge of one column before and after, in doc/failures.md (241 fC against 144 fC, benches/sa_charge.sp, `make sa-charge`). energy bench at tt: README.
   * - DR-15
     - The disturb bench's steps sit at fixed times.
     - high
     - One step a read, its falling edge at 0.1, 0.5 and 0.9 of the armed window measured in the read before, held 2 ns or until the window closes; 3.9 fF of coupling.
     - disturb_judged (own row, at least 3) and disturb_step (at least 120 mV): 3 judged at every corner and steps of 160.1 mV (ff) to 184.4 mV (ss) in the clean-clone run of commit bcf4819 (`signoff run`, schematic). The planted fault robust_step_on_vss fails trip_robust_floor in the same run.
   * - DR-16
     - window_leakage reads 0 because its reference is taken before the trip step.
     - medium
     - Reference at the bitline's highest level after auto-zero release, with zeros in the 15 other cells.
     - tests/test_disturb.py measures droops of known size on synthetic traces. The row is unmet (DR-16 and case 4 above).
   * - DR-17
     - The order at the rising edge rests on gate counts.
     - medium
     - The read wordline's enable is rwl_en AND az_n inside the phase block (rwl_go), so RWL waits for the auto-zero release line that reaches the columns.
     - The access bench prints both margins and the project's rows rwl_after_release and rwl_after_precharge hold them above 0: 0.80 to 1.55 ns at every corner (`signoff sim access` at every corner), 0.55 to 1.48 ns at the crossings before the tails grew (doc/crossings.md).
   * - DR-18
     - The trip bench misses the history term.
     - medium
     - Trip at 50 MHz after a 0 and after a 1, in a deck of its own without mismatch samples.
     - As DR-13. At the crossing ff, 1.32 V, 125 C with wcs passives the shift was 1.19 mV against 1 mV, with the smaller tails (doc/crossings.md); listed in signoff/pending.
   * - DR-19
     - The second stage is auto-zeroed through its limiter and senses at full strength.
     - low
     - Both stages take their tails from the same reference and keep them through auto-zero and detection, so each stage has one bias state.
     - With one state there is no second DC trip to compare, and the DC run of each stage was not made.
   * - DR-20
     - The function result tips with the integrator at fs in robust mode.
     - high
     - The redesign of DR-13; the fast settings keep gear.
     - At tt, function_fast gave 0 errors with trap, TMAX 1 ns and xtrtol 7 in 15.7 CPU minutes; at fs the same settings stopped with "timestep too small", and gear with TMAX 1 ns stopped the same way at ss and sf (doc/failures.md). Gear with TMAX 0.2 ns and xtrtol 7 then stopped function_robust at sf in a clean-clone run. With the data bank's clock-gate delay moved from Icarus into XSPICE, all ten function runs passed with that setting (0 errors), and CI runs it (doc/failures.md). Results of each setting in the README.
   * - DR-21
     - The whole sign-off took 589 CPU minutes.
     - high
     - Shared phase block, digital pins into d_cosim, faster integration in the whole-macro decks.
     - The clean-clone `.ci/run` of commit e07ab15 took 311 CPU minutes and 49.0 minutes on 8 cores, with both configurations, against 200 CPU minutes; every function run took 20.9 to 26.0 minutes of analysis time, one core each, against 20 CPU minutes (README, Simulation time). Open in signoff/pending (cpu-budget), with four rounds of attempts on the integration settings in doc/failures.md.
   * - DR-22
     - A fresh machine lacks pytest, pip refuses the system Python, a bench names a fixed kit path, make test starts 10 jobs.
     - medium
     - .ci/run installs the Debian and Python packages (pip with --break-system-packages) and stops with a message for each tool it cannot install; the README's first commands do the same; the row-decoder bench names $PDK_ROOT; make test takes its job count from nproc.
     - Clean-clone `.ci/run` runs with an empty HOME on this machine installed the packages and ran to the sign-off's verdicts; the last, on commit bcf4819, ended SIGNOFF PASS for the drawn column and SIGNOFF OPEN for the macro (README).
   * - DR-23
     - The CPU table was not measured.
     - high
     - Digital pins and xtrtol=7 in the access, disturb and model decks, the trip history in its own deck.
     - Each bench's time from the clean-clone `.ci/run` of commit e07ab15 in the README, from ngspice's analysis time (wall time on this build, one core a run) as far as the logs give it, and the whole run's CPU time from /usr/bin/time; the short benches were not summed one by one (about 21 CPU minutes together with pytest and the build). The energy deck prints no analysis time, so its time is from its own run under /usr/bin/time (README).
   * - DR-24
     - One bias state cannot reach 4 ns at ss with the first cut's stages.
     - high
     - First stage 4 um PMOS over 2 um NMOS with a one-sided NMOS tail, second stage with a one-sided PMOS tail, both mirrored from a 6 uA reference with a wake-up pulse; tails of 0.66/0.4 um and 1.32/0.4 um for matching at ss.
     - startup at ss is 13.3 ns, unmet (DR-13). energy at tt: README.
   * - DR-25
     - Three whole steps cannot fit in the read window at fs.
     - medium
     - One step a read, placed at a share of the armed window (DR-15).
     - disturb_judged, as DR-15.
   * - DR-26
     - The trip deck's ramp at 50 MHz never reaches the trip.
     - medium
     - 50 MHz cycles for the history, then a stretched 25 ns high phase with the slow ramp.
     - trip_history at every corner in `signoff run`.
   * - DR-27
     - CI would run at faster settings checked only at tt and ss.
     - medium
     - `make function-methods` runs both function benches at every corner, fs first, with the tight and the fast settings; every whole-macro run prints "method: ..." in its log.
     - The target was not run as one sweep. Both function benches ran at every corner with the fast setting (0 errors in all ten, runs by hand on copies of the decks) and function_fast ran with tight at tt and fs; the results are in the README.
   * - DR-28
     - The first cut's step capacitors cannot be drawn.
     - high
     - Every MIM is a 2 um by 2 um unit: five in parallel for the coupling capacitor, one for C2, and the fast and robust steps each a series pair with its middle reset.
     - The drawn column matches its schematic in LVS with the ten units in one array (`signoff run signoff/column.toml`). On the extracted column the trip bench gives 119.6 mV fast and 197.8 mV robust at ff and does not reach the fast trip at ss, because wiring on the pairs' middle nodes divides the step (doc/failures.md). A resize of the amplifier was tried and not kept (doc/failures.md); the macro's benches stay on the schematic column (pending, extracted-column).

Findings of the review of the drawn column in its place
-------------------------------------------------------

None of the fixes below is built yet, apart from the document fixes of DR-39 and DR-40. Each open finding has its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-29
     - The 16 drawn columns load each phase line with about ten times the schematic's estimate, so the lines slow and RWL can rise before the trip step.
     - high
     - Line drivers sized for the drawn load; RWL waits for the trip step at the far column; line loads from the extraction. Not built.
     - Not built (pending, dr29-phase-lines). On the landed drawn column the whole-macro function runs fail today (README, Column layout).
   * - DR-30
     - vbn and vbp run between switching lines; the trip step drags the tails off during detection, so no read of 1 resolves.
     - high
     - Static shields beside each bias line, the lines held at the phase block. Not built.
     - Not built (pending, dr30-bias-lines).
   * - DR-31
     - The critical-path deck loads the other 15 columns with gate capacitance only, so it can read where the whole macro does not.
     - high
     - Each shared line in the critical-path deck carries the other 15 columns' extracted load and couplings. Not built.
     - Not built (pending, dr31-critical-path-load).
   * - DR-32
     - A read of 1 on the drawn column slews through the drawn load of o and a weak output stage.
     - high
     - A short o net, shared diffusion of XM5 and XM6, an output stage sized for its drawn load. Not built on main; a resize was tried and not kept (doc/failures.md).
     - Not built (pending, dr32-output-stage). The access bench on the landed extracted column is in the README, Column layout.
   * - DR-33
     - The series pairs of MIM units make the trip depend on the middle nodes' wiring.
     - high
     - Whole units stepped onto a with no middle node, the a-to-rbl wiring counted in the coupling capacitance. Not built.
     - Not built (pending, dr33-trip-select).
   * - DR-34
     - At ss the stage tails sit in triode and start-up takes about 13 ns.
     - high
     - Tails that stand aside at ss and limit near 2.5 uA at tt; a park state that does not discharge a. Not built.
     - Not built (pending, dr34-tail-bias); autozero_startup stays unmet (DR-13).
   * - DR-35
     - The trip step lifts the floating bitline above vdd and the precharge device conducts back into vdd.
     - medium
     - Land the step while precharge still holds rbl. Not built; one attempt held precharge through the step and was not kept (doc/failures.md).
     - Not built (pending, dr35-step-under-precharge).
   * - DR-36
     - window_leakage counts the first stage's kickback, which reverses at the trip.
     - medium
     - A row that measures the margin lost to leakage and backflow, from trips landed early and late in the window. Not built.
     - Not built (pending, dr36-leakage-margin); window_leakage stays unmet (case 4 above).
   * - DR-37
     - The two stages auto-zero at different levels, so the regeneration device's threshold moves with corner.
     - medium
     - Stages with matched auto-zero levels, or a regeneration device that does not rest on their difference. Not built.
     - Not built (pending, dr37-autozero-levels).
   * - DR-38
     - The auto-zero switches have no overdrive at ss, and the fast trip leans on S1P's injection.
     - medium
     - Switches and injection sized together with DR-34's bias. Not built.
     - Not built (pending, dr38-switch-overdrive).
   * - DR-39
     - Documents quoted a resized column on a branch that the repository does not hold.
     - medium
     - Documents quote only what main holds; the resize stands in doc/failures.md as an attempt that was not kept.
     - Reading of the README, the datasheet, this file and signoff/pending: no figure of the resize is given as a result.
   * - DR-40
     - Documents disagreed with each other and with the runs, an empty make target passed, a comment gave the wrong reference current, and the layout picture did not name its generator.
     - low
     - One run named for each figure, stale text removed, the empty hold-high target removed, the comment corrected, the picture's generator named.
     - Reading of the README, the datasheet, this file, signoff/pending and the phase block's comments; `make hold-high` now stops with no rule.
   * - DR-41
     - Landing the trip step under precharge moves the end of precharge after the step, so RWL and the end of precharge can race at the far column.
     - high
     - Order at the rising edge: release, step, end of precharge, RWL gated on the later of the two at the far column; the disturb benches arm at the end of precharge. Not built.
     - Not built (pending, dr41-rising-edge-order).
   * - DR-42
     - The drawn phase lines switch about 100 fF a column in every read, about 2.3 pJ for 16 columns.
     - high
     - An energy budget line for the drawn phase lines from the extraction, aimed at about 60 fC a column. Not built.
     - Not built (pending, dr42-line-energy). The energy bench counts two reads in each mode, each with its own auto-zero: 4.72 / 4.91 pJ (fast / robust) on the schematic column and 8.44 / 8.39 pJ on the extracted one, over reads that return wrong data, with the line charge not given apart (README).
   * - DR-43
     - The one-column decks load the bias and phase lines with less than the macro's drawn lines.
     - high
     - One include generated from the extraction with the other 15 columns' line loads, used by every one-column deck. Not built.
     - Not built (pending, dr43-line-load-include).
   * - DR-44
     - The planted fault robust_step_on_vss patches the sense amplifier's schematic, which no simulation reaches once santrip.toml names the column's layout.
     - high
     - Plant the circuit fault where the sign-off still simulates it. Not built; santrip.toml does not yet name the column's layout, so the fault is still caught (README).
     - Not built (pending, dr44-fault-placement).
   * - DR-45
     - The wall-time limit gates nothing while the CPU budget is missed.
     - medium
     - The CPU budget stays on the pending list with its figure; each change records CPU minutes from /usr/bin/time.
     - Open (pending, cpu-budget); the README's time table is from a clean-clone run.
