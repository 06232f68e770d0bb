* Santrip non-strobed regenerative sense amplifier

.subckt santrip_sense rbl az az_n coarse coarse_n fine fine_n stepf stepr reg open open_n park park_n dout vdd vss
* input coupling and trip select
XCC rbl a cap_cmim w=4.4u l=4.4u $ 29 fF, about three times the rest of node a, small enough for a fast auto-zero at ss
XCSF a stepf cap_cmim w=1.14u l=1.14u $ fast step, near the smallest MIM (1.14 um), sets the fast trip with the regeneration threshold
XCSR a stepr cap_cmim w=1.2u l=1.2u $ extra robust step, added to the fast one in robust mode

* first stage, limited through the whole access
XM1 x a h1 vdd sg13_lv_pmos w=2u l=0.13u $ wide for gm at ss, 1.0 V, -40 C, where mid-rail is near threshold
XM2 x a f1 vss sg13_lv_nmos w=1u l=0.13u $ half the PMOS width puts the trip near mid-rail
XL1P h1 vss vdd vdd sg13_lv_pmos w=0.15u l=0.6u $ head limiter, about 3 uA of bias at tt
XL1N f1 vdd vss vss sg13_lv_nmos w=0.15u l=1.2u $ foot limiter, matched to the head at tt
XB1P h1 coarse_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ coarse-reset bypass only, so sensing sees the stored bias
XB1N f1 coarse vss vss sg13_lv_nmos w=0.5u l=0.13u $ coarse-reset bypass only

* first auto-zero switch, PMOS main device
XS1P a az_n x vdd sg13_lv_pmos w=1u l=0.13u $ main device, its charge lifts a when it opens
XS1N a az x vss sg13_lv_nmos w=0.3u l=0.13u $ helper, a third of the main device

* interstage coupling
XC2 x b cap_cmim w=2.2u l=2.2u $ 7.6 fF against about 2 fF of second-stage gate

* second stage, limited only in fine auto-zero
XM3 y b h2 vdd sg13_lv_pmos w=1u l=0.13u $ half the first stage, its offset is divided by the first-stage gain
XM4 y b f2 vss sg13_lv_nmos w=0.5u l=0.13u $ same ratio as the first stage
XL2P h2 vss vdd vdd sg13_lv_pmos w=0.15u l=0.6u $ head limiter, about 3 uA at tt
XL2N f2 vdd vss vss sg13_lv_nmos w=0.15u l=1.2u $ foot limiter
XB2P h2 fine vdd vdd sg13_lv_pmos w=1u l=0.13u $ bypass outside fine auto-zero, full strength when sensing
XB2N f2 fine_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ bypass outside fine auto-zero

* second auto-zero switch, NMOS main device
XS2N b az y vss sg13_lv_nmos w=0.5u l=0.13u $ main device, its charge pulls b down when it opens
XS2P b az_n y vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum helper for the coarse reset near vdd

* regeneration
XM5 a x r5 vss sg13_lv_nmos w=0.5u l=0.13u $ pulls a toward y once x rises above y
XM6 r5 reg y vss sg13_lv_nmos w=1u l=0.13u $ regeneration switch, wider than the device it enables

* standby parking
XPA a park_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holds a at vdd, so x and y rest at the rails
XPB b park vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds b at vss

* output stage, cut off while auto-zero runs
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
