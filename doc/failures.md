# Design failures

Each entry is a failure met while the circuits were built, with its cause and the fix.

## Sense amplifier could not auto-zero at ss, 1.0 V, -40 C
The first cut used 40 fF of coupling capacitance and minimum-width inverters. At ss, 1.0 V, -40 C the self-biased inverters draw only about 40 nA, because mid-rail then sits at the threshold voltage, and node a was still 90 mV from its final value at the end of a 10 ns low phase.
The inverters were widened to 1 um and 2 um, the coupling capacitor was cut to 29 fF, and the interstage capacitor to 7.6 fF, so the auto-zero time constant fell by about four.

## Trip point far above its window
With a 4 fF step capacitor against 40 fF of coupling, the fast trip was 215 mV at ss, 1.0 V, because charge injection and the regeneration threshold add about 60 mV to the step.
The fast step is now the smallest MIM the kit allows (1.14 um square) against 29 fF, and the robust step a 1.2 um square MIM.

## Trip measurement caught the auto-zero release
The trip bench first took the fall of y through half the supply at any time after the rising edge. Node y sits at mid-rail during auto-zero, so its ripple at the switch opening counted as a trip and gave -25 mV in 27 of 30 mismatch samples.
The measurement now starts 2 ns after the rising edge, once the step has driven y to the rail.

## Whole-macro simulation time
A 4-cycle whole-macro transient at ss, 1.0 V, -40 C took 123 s of CPU, and the 102-cycle function pattern about 45 to 50 minutes at each corner. PSP model evaluation of about 4,500 devices takes 95% of it, and neither a larger TMAX nor looser tolerances cut it by more than 20%.
Not fixed yet. The function benches carry a 60-minute limit, and the plan's 240 CPU-minute budget for the whole sign-off is exceeded (see the README).

## Auto-zero start-up misses 5 ns away from tt
The startup bench settles node a to 2 mV in 4.85 ns at tt and 4.05 ns at sf, but takes 5.88 ns at ff and 8.86 ns at fs, and at ss the transient finds no operating point. In fine settling the limiters degenerate the inverters, so the loop's transconductance falls to about the limiter conductance and its time constant grows to about 4 ns. The first stage's trip also moves by 10 to 70 mV when the coarse reset hands over to the limiters, and that step has to settle at the slow rate.
Three changes were tried outside the sign-off, each run at all five corners with the startup deck:
1. Switches twice as wide: 5.2 ns tt, 22.3 ns ss, 6.3 ns ff, 5.7 ns sf, 9.4 ns fs. The extra capacitance on a and b outweighs the lower switch resistance.
2. Limiters of 0.8 um and 2.6 um, which keep the limited trip within 12 mV of the full-strength one, and a smaller coarse bypass: 3.3 ns tt, 18.2 ns ss, 8.7 ns ff, 9.2 ns sf, 6.1 ns fs. It also cut the sense-amplifier charge per column by 17%.
3. Change 2 with 10 fF MIM decoupling on each limiter node: 4.5 ns tt, 13.8 ns ss, 11.1 ns ff, 3.6 ns sf, 3.6 ns fs. The decoupling restores the fast loop, but the limited trip still drifts on a slow tail at ff.
None of them meets 5 ns at every corner, so the first cut stays and the row stays in signoff/pending with its best figure. A bias that keeps the limited and full-strength trips equal by construction, such as a replica-biased tail, is the next step.

## Read energy over the limit
The energy bench at tt gives 5.60 pJ per checkerboard read against 4 pJ. The sense amplifiers take 4.23 pJ of it. A column-level run at tt puts about a third of each amplifier's charge per cycle into the first 1.5 ns of the low phase (coarse reset at full strength and the falling-edge switching), a fifth into fine settling and two fifths into the high phase. Change 2 above cut the sense-amplifier charge by 17% but broke start-up at ff, sf and ss, so it was not kept. The row stays in signoff/pending.

## Energy bench lost convergence after the row-decoder update
With the final row decoder the energy bench stopped at tt with "timestep too small" on the reset pin of the gate-level sequencer, 31 ns into the run, at reltol=1e-3.
The energy deck now runs at reltol=1e-4, which costs about 7 CPU minutes and gives 5.60 pJ.

## Goals could not read bench figures
Bounds on the robust trip, the coupled step and the leakage droop were first written as [[goal]] entries on bench figures, which the sign-off cannot see, so the goals check stopped with an error.
They are now rows of the project's own configuration: trip_robust_floor, disturb_step and window_leakage.
