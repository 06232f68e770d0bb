Design review
=============

The plan was reviewed before the circuits were built, and a second reading of the plan and the specification found four more cases. Each finding is listed with its severity, the fix and the test or run that covers it, with the result seen so far. Results come from the schematic unless said otherwise.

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
     - Every node is parked at a rail in standby (a at VDD, b at VSS), a full-strength coarse reset starts each low phase, and the transmission-gate switches keep the thesis polarity.
     - startup bench from the parked state and from the state a read of 0 leaves, at every corner: 4.85 ns at tt and 4.05 ns at sf, but 5.88 ns at ff, 8.86 ns at fs and no operating point at ss. Open, listed in signoff/pending.
   * - DR-2
     - A fast read of 0 at ss slews X and Y through 2 uA limiters and misses 6 ns.
     - high
     - The second stage runs at full strength outside fine auto-zero. The first stage keeps its limiter while sensing (see case 2 below), and its current grows with the input overdrive.
     - access bench at every corner, 1.0 V, -40 and 125 C: 1.88 to 2.79 ns fast and 1.91 to 2.89 ns robust, worst at ss. The access deck saves X, Y and RBL; the limiter currents are not saved yet. The model's ramp deck times the sense amplifier alone from the bitline trip (0.52 to 0.74 ns).
   * - DR-3
     - The falling edge after a read of 0 pushes current through the coupling capacitor and can flip the output before hold closes.
     - high
     - The column derives precharge and auto-zero from the closed window through at least two gates, and regeneration stops two gates after the falling clock, before auto-zero closes.
     - The function pattern reads 0 then 1 on every column in the march, and reads after a standby cycle. The gate-level pass and the pre_n sweep are not built yet (pending).
   * - DR-4
     - ADDR and DIN move during the high phase and corrupt a write.
     - high
     - WE, ADDR and DIN go into rising-edge flip-flops; the write drivers hold data until the next rising edge.
     - Every function bench moves ADDR and DIN 0.5 ns after each rising edge (d_cosim). The gate-level pass is not built yet (pending).
   * - DR-5
     - CLK held high lets leakage reach the trip and flip DOUT.
     - high
     - The row decoder's self-timed read window drops RWL and closes the output latch.
     - The make target that holds CLK high for 200 ns is not built yet (pending).
   * - DR-6
     - RST_N released in a high phase starts an access on an amplifier that was never auto-zeroed.
     - medium
     - RST_N clears every register asynchronously and EN is sampled at the falling edge.
     - Every function bench releases RST_N 2 ns into a high phase with a write pending, and passes. The Icarus reset test releases RST_N in each clock phase with X on every pin and finds no unknown output.
   * - DR-7
     - MODE sampled at the rising edge races the trip step.
     - medium
     - EN and MODE go into falling-edge flip-flops.
     - The self-checking sequencer bench moves MODE and EN in every position relative to both edges and finds no failure; the planted fault that samples them at the rising edge fails it. The whole-macro function bench alternating MODE word by word is not built yet (pending).
   * - DR-8
     - A fast trip at a 90 mV floor gives a high error rate under the 60 mV stretch disturbance, and the trip grows with VDD.
     - medium
     - Windows at 1.0 V of 125 to 170 mV fast and 210 to 350 mV robust.
     - ``make trip-corners``: fast 131 to 162 mV and robust 210 to 247 mV at 1.0 V over the five corners. The model bench carries the leakage (at most 3.1 mV) and measured charge-sharing (8 to 15.6 mV) terms and predicts a fast-mode error rate below 1e-247 under 60 mV at every corner. The disturb case at the falling edge on a freshly written cell is not built yet.
   * - DR-9
     - Read energy of the sequencer, DOUT and ungated stages exceeds its budget.
     - medium
     - DIN bank clock-gated, output stage cut off while auto-zero runs, limited fine bias.
     - energy bench with separate supplies: sequencer 0.38 pJ, sense amplifiers 4.23 pJ, rest 0.99 pJ, total 5.60 pJ against 4 pJ. Open, listed in signoff/pending.
   * - DR-10
     - Whole-macro transients are too slow for CI.
     - high
     - Whole macro only for function, energy and standby; KLU, reltol=1e-3, TMAX 0.2 ns; critical-path deck for access and disturb.
     - A 4-cycle whole-macro transient at ss took 123 s of CPU. The function pattern was cut from 102 to 70 cycles by the march. Whole-run times are in the README.
   * - DR-11
     - A falling neighbour RBL couples into a victim RBL.
     - medium
     - RBL runs between static tracks in the drawn column.
     - Needs the drawn column, not built yet (pending).
   * - DR-12
     - d_cosim shows no gate delay in the sequencer.
     - medium
     - d_cosim's output delay is set from the slow Liberty (0.6 ns), checked against the gate-level netlist (0.53 ns at ss, 1.0 V, -40 C).
     - The sequencer smoke test compares both. The OpenROAD flow of the sequencer closes with 3.56 ns of setup and 0.094 ns of hold slack at the slow and fast corners with a 5% derate. The CLK-to-RWL comparison with the access bench is not built yet (pending).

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
     - The function pattern writes the checkerboard, then marches up the addresses reading each word before writing its inverse, then reads the inverse. Equal-parity aliasing fails the march reads and unequal-parity aliasing fails the first reads. tests/test_function.py plants a decoder that ignores ADDR[3] and sees 128 errors.
   * - 2
     - Auto-zero stores the trip of a limited inverter but sensing uses the unlimited one.
     - high
     - The first stage keeps its limiter through the whole access and is bypassed only in the coarse reset, so the bias it settled at is the one it senses with. Trip sigma is 1.15 mV (fast) and 1.37 mV (robust) at tt and 2.97 mV and 4.84 mV at ss, 1.0 V, -40 C. A copy whose first stage runs at full strength while sensing, as the case describes, gave 2.40 mV and 2.51 mV at tt, so the effect is real but smaller than the case estimates here.
   * - 3
     - Robust mode can pass with little margin for trip spread, and the step size is printed but not bounded.
     - medium
     - Two rows of the project's own configuration: trip_robust_floor, the nominal robust trip at 1.0 V at every corner, at least 202 mV (120 + 10 + 15 mV plus 4.75 times the 12 mV limit), and disturb_step, the coupled step at least 120 mV. The robust trip is 210 to 247 mV, and the step 199 to 269 mV.
   * - 4
     - A read window up to a third of the leakage time allows several times the 10 mV leakage term.
     - medium
     - The disturb bench now stores zeros in the 15 other words and ends with a read of ones without a step. It prints the bitline's droop below its precharge level when the window closes, and the project's row window_leakage bounds it at 10 mV. It is 0 mV at every corner, because the trip step lifts the floating bitline above its precharge level by more than the leakage takes off within the window.
