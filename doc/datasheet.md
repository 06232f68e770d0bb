# Santrip datasheet

Santrip stores 16 words of 16 bits in 8T bit cells and reads each column through a non-strobed regenerative sense amplifier whose trip point is auto-zeroed in every low clock phase. It runs from one supply of 1.0 to 1.32 V over -40 to 125 C.

## Operation

A rising edge of CLK registers WE, ADDR and DIN. With EN registered high at the falling edge before it, the high phase reads or writes the addressed word. During the low phase the read bitlines are precharged and each sense amplifier settles its two inverters at their trip points, with each stage's current set by a tail mirrored from one shared reference in the phase block. At the rising edge the auto-zero switches open, a capacitor step lifts the amplifier input so that the bitline must droop by the trip voltage before regeneration starts, and the read wordline rises only after the auto-zero release line has fallen (rwl_go in the phase block). A self-timed window from the row decoder then closes the output latch and parks the amplifier. How long DOUT holds with CLK held high has not been run yet (DR-5).

MODE selects the trip voltage. At 1.0 V, fast mode (MODE = 0) trips 124.8 to 165.4 mV below the precharge level and robust mode (MODE = 1) 213.8 to 265.5 mV, over the five corners (`make trip-corners` of 2026-12-22, schematic).

![Read of 1 then 0](access_fs_125c.png)

The plot shows a read of 1 and then a read of 0 in fast mode at fs, 1.0 V, 125 C, from the access bench on the schematic of the first cut (`signoff sim signoff/santrip.toml access --corner fs`, before the redesign of the sense amplifier); it has not been redrawn for the redesign. The bitline rises above the supply when the trip step is applied, because the step couples back through the input capacitor while the precharge is off.

## Characteristics

All figures are from the schematic; none is extracted, because the column is not drawn yet. "CI" is the whole sign-off in the last clean-clone `.ci/run` of 2026-12-22, commit 6cc0f49 (README), which ended SIGNOFF FAIL on one function run.

| Parameter | Condition | Value | Source |
|---|---|---|---|
| Access time, fast mode | 1.0 V, every corner, -40 and 125 C | 2.70 to 4.39 ns | access bench, CI |
| Access time, robust mode | 1.0 V, every corner, -40 and 125 C | 2.72 to 4.41 ns | access bench, CI |
| Trip point, fast / robust | 1.0 V, every corner, no mismatch | 124.8 to 165.4 mV / 213.8 to 265.5 mV | `make trip-corners` |
| Trip spread (sigma), fast / robust | tt and ss, 1.0 V, -40 C, 30 samples | 3.28 / 3.49 mV at tt, 4.53 / 6.80 mV at ss | trip bench, CI |
| Disturbance rejection, robust mode | every corner | no flip under steps of 121 to 135 mV | disturb bench, CI |
| Auto-zero phase margin | every corner | 69.6 to 96.2 deg | stability bench, CI |
| Auto-zero start-up to 2 mV | every corner, from standby and after a read of 0 | 4.12 to 13.3 ns (limit 5 ns, unmet at four corners) | startup bench, CI |
| Read energy per checkerboard word | tt, 1.2 V, 27 C, 50 MHz | 4.49 pJ (limit 4 pJ, unmet) | energy bench, CI |
| Standby current | ff, 1.32 V, 125 C | 8.50 uA | standby bench, CI |
| Area | | not reported, the column is not drawn yet | |

Wake-up from standby is not specified yet: the auto-zero start-up misses 5 ns at some corners (signoff/pending). The model of access time and its agreement with the access bench are in the README (model_access, unmet at ss).
