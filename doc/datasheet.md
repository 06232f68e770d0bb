# Santrip datasheet

Santrip stores 16 words of 16 bits in 8T bit cells and reads each column through a non-strobed regenerative sense amplifier whose trip point is auto-zeroed in every low clock phase. It runs from one supply of 1.0 to 1.32 V over -40 to 125 C.

## Operation

A rising edge of CLK registers WE, ADDR and DIN. With EN registered high at the falling edge before it, the high phase reads or writes the addressed word. During the low phase the read bitlines are precharged and each sense amplifier settles its two inverters at their trip points, first at full strength and then through a current limit. At the rising edge the auto-zero switches open, a capacitor step lifts the amplifier input so that the bitline must droop by the trip voltage before regeneration starts, and the read wordline rises after the decode replica. A self-timed window then closes the output latch, so DOUT holds its value however long CLK stays high.

MODE selects the trip voltage. Fast mode (MODE = 0) trips 131 to 162 mV below the precharge level at 1.0 V, and robust mode (MODE = 1) 210 to 247 mV, over the five corners (`make trip-corners`, schematic).

![Read of 1 then 0](access_fs_125c.png)

The plot shows a read of 1 and then a read of 0 in fast mode at fs, 1.0 V, 125 C, from the access bench on the schematic (`signoff sim signoff/santrip.toml access --corner fs`). The bitline rises above the supply when the trip step is applied, because the step couples back through the input capacitor while the precharge is off.

## Characteristics

| Parameter | Condition | Value | Source |
|---|---|---|---|
| Access time, fast mode | 1.0 V, every corner, -40 and 125 C | 1.88 to 2.79 ns | access path of the model bench, schematic |
| Access time, robust mode | 1.0 V, every corner, -40 and 125 C | 1.91 to 2.89 ns | same runs |
| Trip point, fast / robust | 1.0 V, every corner, no mismatch | 131 to 162 mV / 210 to 247 mV | `make trip-corners`, schematic |
| Trip spread (sigma), fast / robust | tt, 1.0 V, -40 C | 1.15 / 1.37 mV | trip bench, 30 samples, schematic |
| Trip spread (sigma), fast / robust | ss, 1.0 V, -40 C | 2.97 / 4.84 mV | trip bench, 30 samples, schematic |
| Disturbance rejection, robust mode | every corner | no flip under 199 to 269 mV, 2 ns steps | disturb bench, schematic |
| Auto-zero phase margin | every corner | 65.6 to 96.5 deg | stability bench, schematic |
| Auto-zero start-up to 2 mV | tt / sf | 4.85 / 4.05 ns (unmet at ff, fs and ss) | startup bench, schematic |
| Read energy per checkerboard word | tt, 1.2 V, 27 C, 50 MHz | 5.60 pJ (limit 4 pJ, unmet) | energy bench, schematic |
| Standby current | ff, 1.32 V, 125 C | 10.9 uA | standby bench, schematic |
| Area | | not reported, the column is not drawn yet | |

The model of access time agrees with the transistor access path within 4.2% to 6.4% at every corner (model bench). All runs are `signoff sim` or `signoff run` runs of signoff/santrip.toml.
