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
The first cut left this unfixed: its function benches carried a 90-minute limit, and the whole sign-off took 589 CPU minutes. The redesign below attacks it with fewer devices per deck and fewer time points (see the README for the current times).

## Auto-zero start-up misses 5 ns away from tt
The startup bench settles node a to 2 mV in 4.85 ns at tt and 4.05 ns at sf, but takes 5.88 ns at ff and 8.86 ns at fs, and at ss the transient finds no operating point. In fine settling the limiters degenerate the inverters, so the loop's transconductance falls to about the limiter conductance and its time constant grows to about 4 ns. The first stage's trip also moves by 10 to 70 mV when the coarse reset hands over to the limiters, and that step has to settle at the slow rate.
Three changes were tried outside the sign-off, each run at all five corners with the startup deck:
1. Switches twice as wide: 5.2 ns tt, 22.3 ns ss, 6.3 ns ff, 5.7 ns sf, 9.4 ns fs. The extra capacitance on a and b outweighs the lower switch resistance.
2. Limiters of 0.8 um and 2.6 um, which keep the limited trip within 12 mV of the full-strength one, and a smaller coarse bypass: 3.3 ns tt, 18.2 ns ss, 8.7 ns ff, 9.2 ns sf, 6.1 ns fs. It also cut the sense-amplifier charge per column by 17%.
3. Change 2 with 10 fF MIM decoupling on each limiter node: 4.5 ns tt, 13.8 ns ss, 11.1 ns ff, 3.6 ns sf, 3.6 ns fs. The decoupling restores the fast loop, but the limited trip still drifts on a slow tail at ff.
None of them meets 5 ns at every corner, so the first cut stays and the row stays in signoff/pending with its best figure. A bias that keeps the limited and full-strength trips equal by construction, such as a replica-biased tail, is the next step.

## Read energy over the limit
The first cut gave 5.60 pJ per checkerboard read at tt against 4 pJ, 4.23 pJ of it in the sense amplifiers. The redesign takes the bias only through the tails (2.5 uA per stage at tt), parks the amplifier once the read window closes, and shares the phase logic of the 16 columns in one block. The energy bench at tt then gave 4.05 pJ with 3 uA tails and a 3 uA reference, 4.01 pJ with a 6 uA reference, 3.93 pJ back at 3 uA, 3.78 pJ with 3 uA and 2.5 uA tails, and 3.88 pJ with the 6 uA reference and 2.5 uA tails that were kept (sequencer 0.37 pJ, sense amplifiers and phase block 2.55 pJ, rest 0.95 pJ; energy deck run on a copy of the cells, outside the sign-off; those runs were not kept).

Charge drawn from the sense-amplifier supply by one column in a read of 1 at tt, 1.2 V, 27 C, 50 MHz, window closing 6 ns after the rising edge (one-column deck at tt; the first cut's phase logic sat in the column and is included in its figures, the new phase block is counted apart, its 620 fC per cycle shared by 16 columns):

| Part of the cycle | First cut | Redesign |
|---|---|---|
| First 1.5 ns of the low phase (falling edge, coarse reset) | 83 fC | 28 fC |
| Rest of the low phase (settling) | 67 fC | 37 fC |
| First 3 ns of the high phase | 70 fC | 13 fC |
| Rest of the high phase (window close, parking) | 21 fC | 27 fC |
| Phase block share | in the column | 39 fC |
| Total | 241 fC | 144 fC |

The redesign's deck is benches/sa_charge.sp (`make sa-charge`). The first cut's figures come from the same stimulus on the first cut's cells (commit c96e283) with its own column ports; that run was not kept.

After the precharge change of the start-up entry below (precharge from the window close while park holds node a at vss), the energy bench at tt gave 4.28 pJ (sequencer 0.37, sense amplifiers and phase block 2.96, rest 0.94 pJ; `signoff sim energy --corner tt`, schematic), so the row is unmet again and stays in signoff/pending. The likely cause, not yet confirmed by a run, is that node a is now pulled to vss in every cycle and auto-zero must lift it back to mid-rail through the coupling capacitor. A park that cuts the tails instead of moving node a is the next step.

## Energy window gave four reads three auto-zero phases
The energy bench integrated four fast reads from the rising edge at 110 ns to the one at 190 ns. EN went low after the last read, so the sequencer saw it low at the falling edge at 180 ns and the last low phase of the window was standby: the four reads carried three auto-zero phases, and robust mode was not run. That window gave 4.35 pJ (clean-clone run of commit bcf4819), and the attempts of the entry above were all made with it.
The pattern now reads both checkerboard words in turn, in fast and then in robust mode, with a lead-in read and one read after each mode's count, and the bench integrates two reads of each mode, each with the low phase after it, which is the auto-zero of the next read in the same mode. At tt it gives 4.72 pJ in fast mode and 4.91 pJ in robust mode, so the row stays unmet (`signoff sim energy --corner tt`, 2026-12-23, schematic, 11.0 CPU minutes). The same bench counting four reads of each mode gave 4.72 and 4.91 pJ within 0.03% in 14.5 CPU minutes (ENERGY_READS = 4 in santrip/pattern.py and windows of 130 to 210 ns and 230 to 310 ns in the deck; that version was not kept), so two reads, one period of the checkerboard, are kept.

## Robust trip under its floor with a slow droop
trip_robust_floor holds at the trip bench's 0.5 uA bitline ramp only. At ff, 1.0 V, 125 C copies of the trip deck with both high phases stretched to 80 ns (2026-12-23, schematic, not kept) gave 221.2 mV robust at 0.5 uA, 203.8 mV at 0.3 uA and 183.8 mV at 0.15 uA, under the 202 mV floor; the fast trip fell from 130.2 to 104.6 mV. The cause has not been run apart: the measured trip includes the droop during the amplifier's own delay, which shrinks with a slower ramp, and the amplifier's input may drift over a longer high phase. Nothing in the circuit is changed; the trip table and the floor now name their ramp, and the disturbance rows, whose step falls in 2 ns, are not affected.

## Energy bench lost convergence after the row-decoder update
With the final row decoder the energy bench stopped at tt with "timestep too small" on the reset pin of the gate-level sequencer, 31 ns into the run, at reltol=1e-3.
The energy deck now runs at reltol=1e-4, which costs about 7 CPU minutes and gives 5.60 pJ.

## Goals could not read bench figures
Bounds on the robust trip, the coupled step and the leakage droop were first written as [[goal]] entries on bench figures, which the sign-off cannot see, so the goals check stopped with an error.
They are now rows of the project's own configuration: trip_robust_floor, disturb_step and window_leakage.

## Mid-rail switches do not conduct at ss, 1.0 V, -40 C
The redesigned amplifier first reused the first cut's transmission-gate switches (PMOS 1 um, NMOS 0.3 um). At ss, 1.0 V, -40 C both switch devices see about 0.5 V of gate drive at a mid-rail node, which is their threshold there. A DC run of the first switch with 20 mV across it (a development deck that was not kept) gave 19 nA at ss (about 1 MOhm) against 1.4 uA at tt. Node a then still moved 4 mV at the end of a 20 ns low phase, and x and a differed by 13 to 30 mV.
Switches three times as wide cut the offset but moved the fast trip to 175 to 184 mV, above its window, by charge injection. The first switch is now 1.5 um and 0.45 um, which raises the fast trip at fs above 125 mV. The slow settling at ss is not fixed (see the start-up entry below).

## Tail limiter slows ss more than the devices do
With the stage tails mirrored 1:1 from a reference of 3 uA at tt, the one-column development deck at ss (not kept) settled node a in about 16 ns after a read. The reference falls to about 1.8 uA at ss, close to the stage's own current at its trip, so the tails still shape the bias there. Replacing both tails by shorts settled a in 3.8 ns at ss with 8 um and 4 um first-stage devices. Tails four times wider settled it in 5.8 ns but would draw 12 uA per stage at tt. The tails stay 1:1 with the reference, because the read energy at tt cannot carry the wider ones.

## Operating point lost at ss
The first netlist of the redesign found no operating point at ss, 1.0 V, -40 C. Two causes were found by removing parts one at a time: the middle node of each series step pair had only capacitors on it while the step line was idle, and the latch that remembers an opened window had no reset in standby, so it had two solutions. Each pair middle is now held at vss by its own device whenever its step line is low (the stepz line, which never overlaps a step edge), and the window latch is held clear while sa_en is low. The deck then converged in 2.6 s of CPU.

## Bias lines start slowly on wake-up
The tail gates of 16 columns load the shared vbn and vbp lines. With a 3 uA reference and 0.5 um by 0.5 um tails, vbp took about 10 ns to settle at tt after sa_en rose, and node a followed it. Three changes were made: the tails shrank to 0.4 um by 0.2 um (PMOS 0.8 um), a five-gate pulse drives both lines past their levels when sa_en rises, and the reference runs at 6 uA into diodes twice the tail size. Start-up from standby at tt went from 10.5 ns to 5.1 ns (one-column development deck with the tail gates of 15 more columns, not kept).

## Auto-zero start-up still over 5 ns away from ff
The redesigned amplifier settles node a to 2 mV in 3.3 ns at ff, but from standby it takes 5.1 ns at tt, 5.8 ns at fs, 7.6 ns at sf and 7.4 ns at ss (one-column development deck with the tail loads of 15 more columns, /tmp runs not kept, numbers from its log). The remaining time at tt and fs is the bias lines settling after the wake-up pulse, and at ss and sf the near-threshold stages. Attempts on the redesign, each at the corners named:
1. Switches three times as wide (ss): no faster, fast trip out of its window.
2. First-stage devices doubled (8 um and 4 um) with wider switches (ss): no faster with the tails in place.
3. Wake-up pulse, smaller tails and a 6 uA reference (all five corners): tt 10.5 to 5.1 ns, ss 13.2 to 7.4 ns.
4. Precharge started at window close while park holds a at vss, so the bitline's return no longer lifts a above its trip during auto-zero (startup bench, `signoff sim`): leaving a read of 0 went from 9.78 to under 5.6 ns at tt and from 29.85 to 15.87 ns at ss. Leaving standby is 5.55 ns at tt and 7.9 ns at ss.
5. Second-stage switches three times as wide, and second-stage devices doubled (startup bench at ss and tt on copies of the cells, not kept): 14.4 ns and 15.0 ns at ss, 5.56 ns at tt, so they were not kept.
6. Tails and reference devices at four times the area, for matching (see the trip sigma entry below; startup bench at every corner, `signoff sim`): 13.3 ns at ss, 4.1 ns at best.
The row stays in signoff/pending with these figures. A reference whose current rises at slow corners (for example a threshold-referenced source, I = Vgs/R) would let the tails stand aside at ss without more current at tt, and is the next step.

## Window droop counts the first stage's kickback as leakage
With its reference taken after the trip step, the window_leakage row reads 55.8 mV at fs, 125 C and 31.0 mV at ss, -40 C (disturb bench, `signoff sim` at each corner, schematic), against 10 mV. At ss, -40 C the cells leak almost nothing, so most of the droop is not leakage. Saved nodes of the fs run (a copy of the signoff deck with more nodes saved, run outside the sign-off and not kept) show node a falling from 0.878 V to 0.784 V while x, the first stage's output, slews from 0.55 V to 0.07 V in a read of ones; the bitline follows a through the coupling capacitor. The swing of x reaches a through the gate-drain capacitance of M1 and M2. A DC run of one bit cell and of the precharge device at fs, 125 C with the bitline at 1.15 V (outside the sign-off, not kept) gave 1.4 nA per cell holding 0 and 17 nA through the precharge device, about 40 nA for the column, which is under 1 mV per ns on the bitline.
At ff, 1.32 V, 125 C the row reads 71.7 mV and at tt 32.6 mV (`signoff sim disturb` at tt, ss, ff and sf). The kickback moves a and the bitline together, and node a keeps its charge, so it should reverse when x comes back to its trip and leave the trip point where it was; the trip bench measures the trip with the same kickback present. No run has separated the two yet. The row still counts it, and stays unmet in signoff/pending until the bench separates the two (for example by the droop with the worst data less the droop with no leaking cell, at the same corner) or the first stage is neutralised. Nothing has been changed for it yet.

## Window droop: the parts and three attempts
The droop was taken apart at ff, 1.32 V, 125 C on copies of the disturb deck of the clean-clone run of commit 275fe35 (schematic, more nodes saved, each run by hand and not kept, the droop computed with `santrip.disturb.leakage_droop` over the quiet read). The deck gives 115.9 mV, as in the sign-off. With every cell holding 1, so that no cell leaks, it gives 114.6 mV, so the cells leak about 1 mV. With the precharge device's gate driven 30% above vdd it gives 85.4 mV: the trip step lifts the floating bitline up to 250 mV above vdd, and the precharge device then conducts backwards into vdd, about 30 mV by the window close. Without the regeneration switch it gives 114.1 mV, so regeneration plays no part. With the precharge gate driven high and the accessed row's RWL tied low it gives 77.5 mV, so the accessed cell's read-stack node and the wordline's coupling take about 8 mV, which the trip floors budget as charge sharing. The rest, about 75 mV, follows x while it slews (the first stage's kickback).
Three attempts were made on the circuit:
1. Precharge held until the trip steps have landed, and RWL held for the end of precharge (santrip_phase, `signoff sim disturb` at ff, tt and ss on a copy): 103.2 mV at ff, 65.9 mV at tt and 54.0 mV at ss, against 116.3, 51.5 and 31.0 mV, so it is worse where the cells do not leak, and it moved the armed window so that the step measurement failed. Not kept.
2. An NMOS cascode (2 um, gate at vdd) between the first stage's NMOS and x (ff, by hand as above): 98.6 mV.
3. NMOS and PMOS cascodes on both sides of the first stage (ff, by hand): 82.4 mV. At 1.0 V and ss the stack leaves the tail no headroom, so it was not taken further.
The kickback alone is about seven times the 10 mV share, and the two cascodes removed less than half of it, so the row stays out of reach with this first stage. It stays in signoff/pending at 51.5 to 116.3 mV (clean-clone run of commit bcf4819, schematic).

## Faster integration failed the function bench at ss, sf and fs
The fast settings first used trap with TMAX 1 ns and xtrtol 7. At tt, function_fast gave 0 errors in 15.7 CPU minutes against 40.8 with the tight settings (gear, TMAX 0.2 ns), but at fs it stopped at 876 ns with "timestep too small" on the inner node of a kit buffer at a sequencer output. With gear, TMAX 1 ns and xtrtol 7 it passed at fs (0 errors, 18.9 CPU minutes against 35.8 tight, every read word equal), at ff and in robust mode at fs, but stopped the same way at ss (639 ns, a kit buffer) and sf (1296 ns, the row decoder's replica). Gear with TMAX 1 ns and no xtrtol stopped at ss too (796 ns), so the long step, not xtrtol, is the cause. Gear with TMAX 0.5 ns and xtrtol 7 passed at ss and sf with 0 errors in 24.7 and 25.4 CPU minutes, but after the tails grew (trip sigma entry below) it stopped at sf in the clean-clone sign-off, at 556 ns, on the same kit buffer. Gear with TMAX 0.2 ns, as the tight setting, with xtrtol 7 added, then passed nine of the ten function runs of the next clean-clone sign-off in 21.9 to 24.7 CPU minutes each, but stopped function_robust at sf at 918 ns on the same kit buffer. Every failure is on a kit buffer's inner node at a sequencer output or on the decode replica, and only with xtrtol 7 or TMAX above 0.2 ns; the tight setting has not failed in any run. CI therefore ran the tight setting again for one landing. Each run was `signoff sim function_fast` (or function_robust) on a copy of the project with METHOD=fast, with up to eight runs sharing the machine, so the CPU times are those of a loaded machine. Not every corner and mode has been run with the final fast setting outside CI (DR-27).

Three more attempts on the fast setting were run on copies of the function decks of the clean-clone run of commit 6cc0f49 (one ngspice run each by hand, up to eleven at once on eight cores; the runs were not kept):
1. Newton iterations per time point raised from 10 to 40 (`itl4=40`). function_robust at sf with the fast setting stopped again at 917.6 ns on the same buffer node, and with TMAX 1 ns at 1376 ns. At tt with TMAX 1 ns it passed with 0 errors in 19.9 CPU minutes.
2. Looser Newton tolerances (abstol 1e-10, vntol 1e-5) with the tight setting: 37.9 CPU minutes at tt against 38.5 for tight alone, with the same 31,758 time points, so they buy nothing.
3. The 0.45 ns clock-gate delay of din_q moved out of Icarus into XSPICE d_buffer delays (benches/santrip_sequencer_cosim.spice), because an output that Icarus schedules on its own makes d_cosim cut the SPICE step back to it. With TMAX 1 ns and xtrtol 7, function_fast at ss still stopped at 639.6 ns on xseq.xorwl_en.net1, as before. With the fast setting (TMAX 0.2 ns and xtrtol 7), function_robust at sf, which had stopped at 917.6 ns, ran through, and so did both function benches at every other corner: 0 errors in all ten runs, 25 to 29 CPU minutes each with eleven runs sharing eight cores.
Every failure stopped on the inner node of the kit buffer that carries rwl_en, with the step cut to about 1e-21 s, so Newton failed there at any step size; why the clock-gate delay in Icarus set it off is not understood. With xtrtol 7 the tt run takes 11,741 time points at TMAX 1 ns and 12,612 at TMAX 0.5 ns (with abstol 1e-10 and vntol 1e-5), against 31,758 for tight, so xtrtol is the lever and TMAX hardly matters. CI now runs the fast setting with the delay in XSPICE.

A further round on copies of the function decks (schematic, `signoff sim` and shortened runs by hand at ss, sf and fs, up to four at once on a loaded machine, not kept) found why the longer steps stop. The node that ngspice names is only the first of many that fail once Newton has gone wrong. Two causes were seen. Without an initial condition, 240 of the 256 bit cells start at mid-rail at ss and regenerate together about 20 ns in; an `.ic` on every cell removed the early stops of trap at sf and of gear at TMAX 0.2 ns with xtrtol 10. The remaining stops fall 16 to 19 ns into a cycle, where the row decoder's read-window timer switches inside one long step: in the saved run that stopped at 478.6 ns (gear, TMAX 1 ns), its output rose 150 mV and its slow node fell 170 mV within the last 1 ns step, and every retry down to 1e-21 s failed. itl4 has no effect, because ngspice raises it to 100 in these decks. Looser tolerances change the read data: trap with vntol 1e-5 and abstol 1e-10 read 0x7755 where 0xFFFF was written, and trap with xtrtol 14 gave 4 errors within 700 ns at ss. The settings that ran through the whole pattern were gear at TMAX 0.5 ns with the `.ic` (ss fast and robust and sf fast, 0 errors, 56,551 to 63,209 iterations against 63,577), which stopped at sf in robust mode at 1316 ns, and the present setting with the `.ic` (ss and sf in both modes, 0 errors, 2 to 3% fewer iterations). Neither is worth the change, so the function benches keep the present setting, and cpu-budget stays in signoff/pending.

## Model misses reads of 1 at ss
The model took only the read of 0 (wordline, bitline to the trip, amplifier, output). In the redesign a read of 1 is the slower one at ss: the output stage opens 3.51 ns after CLK, and DOUT rises 0.96 ns later, at 4.46 ns, while a read of 0 completes at 4.07 ns (model bench at ss, 1.0 V, 125 C, `signoff sim model --corner ss`, schematic). model_access was 16.9 and 17.3% at ss against 15%.
Two read-of-1 terms were tried, each with the model bench at the corners named:
1. The output stage's opening, or y crossing half the supply after the trip step in the trip deck, whichever is later, plus t_out (ss): 16.2 and 17.3%, because at ss DOUT rises 0.96 ns after the output stage opens while y climbs slowly through the output stage's threshold.
2. The opening plus t_out, or the column clock plus t_one, whichever is later, with t_one timed in a fifth cycle of the ramp deck, a read of 1 after a read of 0 with the window opened early (every corner, with the larger tails of the trip sigma entry below, `signoff sim model`): 5.6 to 17.7%, within 15% at ss now, but 16.6% at tt and 17.7% at sf, both at -40 C. There DOUT rises 0.7 ns after the output stage opens in the access bench, while t_one says the amplifier is ready 0.1 ns before it opens, so the read of 1 in the access bench is slower than the ramp deck's for a reason not found yet.
The row stays in signoff/pending with the second term, which the model now uses.

## Trip sigma at ss: false trips, then tail mismatch
The first clean-clone sign-off of the redesign failed trip_sigma_fast (63.5 mV) and trip_sigma_robust (195 mV) at ss, 1.0 V, -40 C. Eight of the 30 samples printed negative trips: at ss, y leaves mid-rail slowly after the trip step, and the regeneration edge dipped it through half the supply 2 to 3 ns after the clock edge, where the trip bench started looking for y's first fall (saved nodes of sample 1 in a copy of its deck, not kept). The trip and trip-history decks now take y's last fall before the clock falls, and print no trip when y is still high at the end of the search.
That left 6.4 mV (fast) and 16.5 mV (robust) at ss (`signoff sim trip --corner ss`): sample 28 tripped at 337 mV in robust mode against about 265 mV for the others, with a first stage that barely moved after the step. Its tails, 0.33 um by 0.2 um and 0.66 um by 0.2 um, near weak inversion at ss, vary the stage current by tens of percent. Tails and reference devices of the same ratio at twice the width and twice the length (four times the area) gave 4.5 and 6.8 mV at ss, 282 mV for sample 28, and the phase margin, trip floor, history shift, disturb and access rows stayed met at every corner (`signoff sim` of trip, startup, stability, trip_history, disturb and access at every corner). Start-up at ss went from 15.9 to 13.3 ns. The read energy at tt rose from 4.28 to 4.49 pJ (`signoff sim energy --corner tt`), which is not explained yet; it stays in signoff/pending.

## Drawn column fired without a read at ff
The first drawn column (signoff/column.toml, DRC clean, LVS match) gave 4 flips in column_disturb at ff, 1.32 V, 125 C, where the schematic gave none. Saved nodes of the extracted run showed the robust trip step on node a at 118 mV against 292 mV on the schematic, so the amplifier sat near its trip and the regeneration device fired it within 4 ns. The extraction put 20.9 fF of wiring on node a, 7.3 fF on the robust pair's middle node and 4.9 fF on the fast pair's. The step charge is divided by the middle node's capacitance (about 1/(1 + Cmid/2Cunit)), and a's wiring loads the step further.
Three layout attempts followed, each checked with `signoff sim signoff/column.toml column_disturb` and the trip bench of a copy of signoff/santrip.toml with the column's layout key (extracted column, every corner, 1.0 V, no mismatch):
1. Top plates moved to the high-impedance side of each unit, the devices on a gathered under the array, the array lowered by 2.2 um: a 9.7 fF, mf 3.2 fF, mr 3.3 fF; column_disturb 0 flips at every corner. Trips (fast/robust) tt 141/224, ff 119/190, fs 131/211, sf 151/235 mV; at ss the fast trip was not reached.
2. Both units of each pair turned with the top plate on the middle node, the middle nodes dropped straight onto their discharge devices, and the rbl shields moved off the bitline: mf 2.4 fF, mr 2.6 fF, rbl 15.8 fF. Trips tt 141/231, ff 120/198, fs 131/218, sf 152/241, ss not reached/264 mV, against 130/221 at ff and 167/263 at ss on the schematic. Node a now couples 2.6 fF to rbl, in parallel with the coupling units, which lowers the ff trips.
3. At ss, edits of the extracted netlist (not kept) showed that the bitline wiring (16 to 19 fF) halves the trip ramp's slope and the extracted amplifier is slower than the schematic: removing 3.3 fF of rbl wiring brings the fast trip into the ramp at 181 mV, which is above the window. Removing single couplings around b, x and y did not.
With the second layout in the macro's critical path (`signoff sim access` at tt and ss and `signoff sim disturb` at ff and ss on a copy of signoff/santrip.toml with the column's layout key, extracted), a read of 1 after a read of 0 never reached DOUT at tt (-40 and 125 C) and at ss, 125 C: after the fast step, x and y stay within 0.2 V of mid-rail until the read window closes. At ss, -40 C fast access took 8.6 ns, and the disturb bench flipped 3 reads at ff with steps of 96 mV. The whole macro on this layout fails too: at tt, 1.2 V, after the first read no DOUT bit rises again, so a read of 1 after a read of 0 returns 0 (248 of the 512 bits of the checkerboard and inverse reads wrong in fast mode, 256 in robust mode), and the access bench at 1.0 V reads no 1 after a 0 at any corner but ss, -40 C (`signoff sim` of function_fast, function_robust and access on the copy, 2026-12-23; README, Column layout).
The drawn column stays in the column sign-off, and the macro's benches stay on the schematic column until the amplifier is resized for the drawn parasitics (a larger step charge from the unit array and a faster second stage are the next steps). The extracted trips are in signoff/pending (extracted-column).

## Column bench step too small on the drawn bitline
The column bench's coupling capacitor was first sized on the schematic column (4 fF, 119 to 135 mV). On the extracted column it gave 94.8 mV at tt and 91.5 mV at ff, because the drawn bitline carries 16 to 18 fF of wiring that the schematic no longer had, so column_disturb_step failed. The capacitor is now 5.6 fF, which gives 131.0 mV (ff) to 152.5 mV (ss) on the drawn bitline in the clean-clone run of commit bcf4819.

## Drawn column resized for its wiring, and the macro on the extracted column
A fourth attempt resized the amplifier and redrew the column for its wiring, and named the column's layout in signoff/santrip.toml, so that the macro's benches ran on the extracted column. It was not kept: it stood on a branch (column-resize, commit 0670b1a) that the repository no longer holds, so neither its cells, its layout script nor its runs can be rebuilt, and main keeps the second layout above with the amplifier sizes before the resize. The figures below are those recorded from it. The channel was reordered so that the output nets sit at the bottom and a, b, x and y at the top with an empty slot between the stages, the devices of o were gathered, and the y gates went up in metal 2: the wiring on o fell from 24.7 to 7.8 fF and on y from 13.0 to 11.3 fF, while a (11.2 fF), x (7.8 fF) and b (8.0 fF) hardly moved. Both tails were doubled (5 uA each at tt), XO3 and XO4 went to 0.9 um and S1P to 2.5 um, the trip bench's ramp to 0.52 uA (11 mV/ns on the drawn bitline) and the disturb bench's capacitor to 5.6 fF, as in the column bench. signoff/column.toml still ended SIGNOFF PASS.
`signoff run signoff/santrip.toml` on that commit (2026-12-23, not a clean clone, stopped before the last two function runs, extracted column) gave:

| Bench | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Trip at 1.0 V, fast / robust (mV) | 137.4 / 224.9 | 170.4 / 247.8 | 124.5 / 201.9 | 146.1 / 231.5 | 129.6 / 214.5 |
| Fast access at 1.0 V, -40 / 125 C (ns) | 5.07 / 3.99 | 5.47 / 5.10 | 3.61 / 3.25 | 5.39 / 4.01 | 4.80 / 4.02 |
| Robust access at 1.0 V, -40 / 125 C (ns) | 5.70 / 4.02 | 5.54 / 5.37 | 3.98 / 3.27 | 6.10 / 4.06 | 5.33 / 4.04 |
| disturb flips | 1 | 0 | 0 | 1 | 0 |
| function_fast errors | 264 | 272 | 264 | 264 | 264 |
| Start-up (ns) | 6.28 | 13.81 | 4.88 | 6.74 | 6.55 |
| model_access at -40 / 125 C (%) | 6.77 / 6.87 | no value / 2.83 | 8.57 / 5.78 | 5.01 / 3.98 | 8.59 / 8.21 |

Access now meets its limits at every corner, but the whole macro fails: in every function run DOUT reads 1 until the first read and 0 on every read after it, so each stored 1 is an error, while the critical-path access bench, which sets the cells by initial condition and drives the phase lines of the other columns with lumped loads, reads both values. The cause was not found in this attempt. The flips at tt and sf are the reads whose step comes 0.3 ns after the auto-zero release. The trips miss the fast window by 0.5 mV at ff and 0.4 mV at ss and the robust floor by 0.1 mV at ff, and at ss 14 of 30 mismatch samples did not reach the fast trip. The standby bench stopped on its initial conditions, because signoff renames xcol.xsa.a for the flat column but not the deeper xmac.xcol0.xsa.a, and the energy bench stopped at 3.35 ns with a time step too small on clk. Each function run took 41 to 48 minutes of CPU on a machine with up to 14 simulations on 8 cores, about twice the schematic's.
The macro's sign-off therefore stays on the schematic column; with the second layout in its place, the whole macro also fails (entry above). The next steps are the whole-macro read of 1 on the extracted column (from the function deck with the amplifier nodes of one column saved), a second interstage unit, which moved the nominal trips of an edited extracted netlist to 129.2 / 209.4 mV at ff and 168.9 / 255.8 mV at ss, and bench initial conditions that name the flat column's nodes.

