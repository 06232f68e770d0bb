* Santrip non-strobed regenerative sense amplifier

.subckt santrip_sense rbl az az_n stepf stepr stepz reg open open_n park park_n vbn vbp dout vdd vss
* input coupling, five 2 um MIM units
XCC1 a rbl cap_cmim w=2u l=2u $ one of five units, 32 fF in all against about 20 fF of gate and switch on a
XCC2 a rbl cap_cmim w=2u l=2u $ coupling unit
XCC3 a rbl cap_cmim w=2u l=2u $ coupling unit
XCC4 a rbl cap_cmim w=2u l=2u $ coupling unit
XCC5 a rbl cap_cmim w=2u l=2u $ coupling unit

* trip select, one series pair of units per step
* The middle node of each pair is held at vss whenever its step line is low,
* because a node between two capacitors alone has no operating point.
* Both units of a pair turn their top plates to the middle node, to keep the
* bottom plate and its wiring capacitance off it.
XSF1 mf stepf cap_cmim w=2u l=2u $ fast pair, half a unit against five sets the fast trip near VDD/10
XSF2 mf a cap_cmim w=2u l=2u $ fast pair
XRF mf stepz vss vss sg13_lv_nmos w=0.15u l=0.5u $ long channel, leaks little while the pair carries the step
XSR1 mr stepr cap_cmim w=2u l=2u $ robust pair, doubles the step in robust mode
XSR2 mr a cap_cmim w=2u l=2u $ robust pair
XRR mr stepz vss vss sg13_lv_nmos w=0.15u l=0.5u $ long channel, as XRF

* first stage, NMOS side limited by the tail
XM1 x a vdd vdd sg13_lv_pmos w=4u l=0.13u $ sized for about 0.7 uA at its trip at ss, 1.0 V, -40 C
XM2 x a t1 vss sg13_lv_nmos w=2u l=0.13u $ half the PMOS width puts the unlimited trip near mid-rail
XT1 t1 vbn vss vss sg13_lv_nmos w=0.66u l=0.4u $ 0.42 of the reference diode, 2.5 uA at tt; four times the area of 0.33/0.2, whose mismatch gave a 16 mV robust trip sigma at ss

* first auto-zero switch, PMOS main device
XS1P a az_n x vdd sg13_lv_pmos w=1.5u l=0.13u $ main device, its charge lifts a when it opens and sets the fast trip above 125 mV at fs
XS1N a az x vss sg13_lv_nmos w=0.45u l=0.13u $ helper, a third of the main device

* interstage coupling
XC2 b x cap_cmim w=2u l=2u $ one unit against about 4 fF of second-stage gate

* second stage, PMOS side limited by the tail
XM3 y b t2 vdd sg13_lv_pmos w=2u l=0.13u $ half the first stage, its offset is divided by the first-stage gain
XT2 t2 vbp vdd vdd sg13_lv_pmos w=1.32u l=0.4u $ 0.42 of the reference diode, 2.5 uA at tt; four times the area of 0.66/0.2, for matching as XT1
XM4 y b vss vss sg13_lv_nmos w=1u l=0.13u $ unlimited, pulls y down at full strength on a read of 0

* second auto-zero switch, NMOS main device
XS2N b az y vss sg13_lv_nmos w=0.5u l=0.13u $ main device, its charge pulls b down when it opens
XS2P b az_n y vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum helper

* regeneration
XM5 a x r5 vss sg13_lv_nmos w=0.5u l=0.13u $ pulls a toward y once x rises above y
XM6 r5 reg y vss sg13_lv_nmos w=1u l=0.13u $ regeneration switch, wider than the device it enables

* parking, the state a read of 0 leaves
XPA a park vss vss sg13_lv_nmos w=0.5u l=0.13u $ holds a at vss, so x rests at vdd and the first stage draws nothing
XPB b park_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holds b at vdd, so y rests at vss and the second stage draws nothing

* output stage, cut off outside the read window
XO1 on y vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ clocked inverter from y
XO2 on open_n o vdd sg13_lv_pmos w=0.6u l=0.13u $ enable, series PMOS
XO3 o open om vss sg13_lv_nmos w=0.3u l=0.13u $ enable, series NMOS
XO4 om y vss vss sg13_lv_nmos w=0.3u l=0.13u $ clocked inverter from y

* output latch, holds while the window is closed
XK1 ob o vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ forward inverter
XK2 ob o vss vss sg13_lv_nmos w=0.15u l=0.13u $ forward inverter
XK3 kp ob vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ feedback, minimum so the clocked inverter wins
XK4 o open kp vdd sg13_lv_pmos w=0.15u l=0.13u $ feedback off while open
XK5 o open_n kn vss sg13_lv_nmos w=0.15u l=0.13u $ feedback off while open
XK6 kn ob vss vss sg13_lv_nmos w=0.15u l=0.13u $ feedback, minimum

* DOUT driver
XD1 dout o vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ 10 fF in about 100 ps at ss
XD2 dout o vss vss sg13_lv_nmos w=0.6u l=0.13u $ half the PMOS width
.ends santrip_sense
