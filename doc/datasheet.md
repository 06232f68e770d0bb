# Santrip datasheet

Santrip stores 16 words of 16 bits in 8T bit cells and reads each column through a non-strobed regenerative sense amplifier whose trip point is auto-zeroed in every low clock phase. It runs from one supply of 1.0 to 1.32 V over -40 to 125 C.

## Operation

A rising edge of CLK registers WE, ADDR and DIN. With EN registered high at the falling edge before it, the high phase reads or writes the addressed word. During the low phase the read bitlines are precharged and each sense amplifier settles its two inverters at their trip points, with each stage's current set by a tail mirrored from one shared reference in the phase block. At the rising edge the auto-zero switches open, a capacitor step lifts the amplifier input so that the bitline must droop by the trip voltage before regeneration starts, and the read wordline rises only after the auto-zero release line has fallen (rwl_go in the phase block). A self-timed window from the row decoder then closes the output latch and parks the amplifier. How long DOUT holds with CLK held high has not been run yet (DR-5).

MODE selects the trip voltage. At 1.0 V and with the bitline drooping under 0.5 uA (about 11 mV/ns), fast mode (MODE = 0) trips 130.2 to 166.5 mV below the precharge level and robust mode (MODE = 1) 221.1 to 263.2 mV, over the five corners (`make trip-corners` of 2026-12-22 on commit bcf4819, schematic). A slower droop trips lower: at ff, 1.0 V, 125 C, 104.6 / 183.8 mV with 0.15 uA (README, below the trip table).

![Read of 1 then 0](access_fs_125c.png)

The plot shows a read of 1 and then a read of 0 in fast mode at fs, 1.0 V, 125 C, from the access bench on the schematic of the first cut (`signoff sim signoff/santrip.toml access --corner fs`, before the redesign of the sense amplifier); it has not been redrawn for the redesign. The bitline rises above the supply when the trip step is applied, because the step couples back through the input capacitor while the precharge is off.

## Characteristics

Figures are from the schematic unless marked extracted. "CI" is the whole sign-off in the clean-clone `.ci/run` of 2026-12-22 on commit bcf4819 (README), which ended SIGNOFF OPEN for the macro and SIGNOFF PASS for the drawn column. The macro's benches run on the schematic column. With the drawn column extracted in its place the whole macro fails: a read of 1 after a read of 0 returns 0 in both modes, and fast access at 1.0 V fails or misses 6 ns at every corner (README, Column layout).

| Parameter | Condition | Value | Source |
|---|---|---|---|
| Access time, fast mode | 1.0 V, every corner, -40 and 125 C | 2.69 to 4.40 ns | access bench, CI |
| Access time, robust mode | 1.0 V, every corner, -40 and 125 C | 2.70 to 4.40 ns | access bench, CI |
| Trip point, fast / robust | 1.0 V, every corner, no mismatch, bitline ramp of 0.5 uA; a slower droop trips lower | 130.2 to 166.5 mV / 221.1 to 263.2 mV | `make trip-corners` |
| Trip spread (sigma), fast / robust | tt and ss, 1.0 V, -40 C, 30 samples | 3.67 / 3.96 mV at tt, 4.87 / 10.63 mV at ss | trip bench, CI |
| Disturbance rejection, robust mode | every corner | no flip under steps of 160 to 184 mV | disturb bench, CI |
| Disturbance rejection, robust mode, column alone | every corner | no flip under steps of 131 to 153 mV | column_disturb bench, CI, extracted |
| Auto-zero phase margin | every corner | 69.6 to 96.3 deg | stability bench, CI |
| Auto-zero start-up to 2 mV | every corner, from standby and after a read of 0 | 4.12 to 13.36 ns (limit 5 ns, unmet at four corners) | startup bench, CI |
| Read energy per checkerboard word, fast / robust | tt, 1.2 V, 27 C, 50 MHz, each read with its own auto-zero low phase | 4.72 / 4.91 pJ (limit 4 pJ, unmet in both modes) | energy bench, `signoff sim energy --corner tt` of 2026-12-23 |
| Standby current | ff, 1.32 V, 125 C, EN low, CLK stopped; a running clock adds current (17.64 uA at 50 MHz) | 8.50 uA | standby bench, CI; the running clock from a copy of the standby deck (README) |
| Column area | one column of 16 cells with precharge and sense amplifier | 2103 um2 (24.8 by 84.9 um) | santrip_column.area_um2, column sign-off, CI |

![Column layout](column_layout.png)

The column as drawn by layout/santrip_column.tcl, pictured by doc/column_layout.py from the GDS that `make layout` builds: the 16 bit cells at the top, the precharge device, the array of ten MIM units and the sense amplifier with its latch and DOUT driver at the bottom.

Wake-up from standby is not specified yet: the auto-zero start-up misses 5 ns at some corners (signoff/pending). The model of access time and its agreement with the access bench are in the README (model_access, unmet at sf and tt, -40 C).
