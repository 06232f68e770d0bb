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
     - access bench: 2.25 to 2.39 ns fast and 2.31 to 2.52 ns robust at tt and fs, 1.0 V. The access decks save X, Y and RBL; the limiter currents are not saved yet.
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
     - Every function bench releases RST_N 2 ns into a high phase with a write pending; the sequencer smoke test checks the same in d_cosim and on the gate-level netlist. The Icarus reset test is not built yet (pending).
   * - DR-7
     - MODE sampled at the rising edge races the trip step.
     - medium
     - EN and MODE go into falling-edge flip-flops.
     - The pattern generator has the alternating-mode variant; its bench is not built yet (pending).
   * - DR-8
     - A fast trip at a 90 mV floor gives a high error rate under the 60 mV stretch disturbance, and the trip grows with VDD.
     - medium
     - Windows at 1.0 V of 125 to 170 mV fast and 210 to 350 mV robust.
     - ``make trip-corners``: fast 131 to 162 mV and robust 210 to 247 mV at 1.0 V over the five corners. The model command is not built yet.
   * - DR-9
     - Read energy of the sequencer, DOUT and ungated stages exceeds its budget.
     - medium
     - DIN bank clock-gated, output stage cut off while auto-zero runs, limited fine bias.
     - energy bench with separate supplies: sequencer 0.39 pJ, sense amplifiers 4.27 pJ, rest 1.02 pJ, total 5.69 pJ against 4 pJ. Open, listed in signoff/pending.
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
     - The sequencer smoke test compares both; the CLK-to-RWL comparison with the access bench is not built yet (pending).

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
     - The first stage keeps its limiter through the whole access and is bypassed only in the coarse reset, so the bias it settled at is the one it senses with. Trip sigma is 1.15 mV at tt and 2.97 mV (fast) and 4.84 mV (robust) at ss, 1.0 V, -40 C.
   * - 3
     - Robust mode can pass with little margin for trip spread, and the step size is printed but not bounded.
     - medium
     - Two goals in signoff/santrip.toml: trip.robust_mv at least 202 mV (120 + 10 + 15 mV plus 4.75 times the 12 mV limit) and disturb.step_mv at least 120 mV. The robust trip is 210 to 247 mV at 1.0 V, and the step 271 to 274 mV.
   * - 4
     - A read window up to a third of the leakage time allows several times the 10 mV leakage term.
     - medium
     - The check that leakage droops RBL by at most 10 mV at the end of the window at 125 C is not built yet (pending). Bitline leakage of 15 cells at ff, 125 C is about 50 nA in the block run, under 1 mV/ns on 60 fF.
