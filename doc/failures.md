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
