Santrip row decoder timing
.include ../cells/santrip_rowdec.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4 klu

* read wordline load: sixteen read ports and the wire
.subckt rwl_load wl vss
XM0 vss wl vss vss sg13_lv_nmos w=0.5u l=0.13u
XM1 vss wl vss vss sg13_lv_nmos w=0.5u l=0.13u
XM2 vss wl vss vss sg13_lv_nmos w=0.5u l=0.13u
XM3 vss wl vss vss sg13_lv_nmos w=0.5u l=0.13u
XM4 vss wl vss vss sg13_lv_nmos w=0.5u l=0.13u
XM5 vss wl vss vss sg13_lv_nmos w=0.5u l=0.13u
XM6 vss wl vss vss sg13_lv_nmos w=0.5u l=0.13u
XM7 vss wl vss vss sg13_lv_nmos w=0.5u l=0.13u
XM8 vss wl vss vss sg13_lv_nmos w=0.5u l=0.13u
XM9 vss wl vss vss sg13_lv_nmos w=0.5u l=0.13u
XM10 vss wl vss vss sg13_lv_nmos w=0.5u l=0.13u
XM11 vss wl vss vss sg13_lv_nmos w=0.5u l=0.13u
XM12 vss wl vss vss sg13_lv_nmos w=0.5u l=0.13u
XM13 vss wl vss vss sg13_lv_nmos w=0.5u l=0.13u
XM14 vss wl vss vss sg13_lv_nmos w=0.5u l=0.13u
XM15 vss wl vss vss sg13_lv_nmos w=0.5u l=0.13u
XCW wl vss cparasitic c=10f
.ends

* write wordline load: thirty-two access gates and the wire
.subckt wwl_load wl vss
XM0 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM1 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM2 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM3 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM4 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM5 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM6 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM7 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM8 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM9 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM10 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM11 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM12 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM13 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM14 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM15 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM16 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM17 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM18 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM19 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM20 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM21 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM22 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM23 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM24 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM25 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM26 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM27 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM28 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM29 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM30 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XM31 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XCW wl vss cparasitic c=10f
.ends

* supplies
Vdd vdd 0 {vdd}
Vrow vdd_row 0 {vdd}
Vss vss 0 0

* address and enables
* Words 10, 5 and 9 are read at 5, 15 and 285 ns, and words 15 and 0 are
* written at 35 and 55 ns. Enable pulses of 180 ps and of zero width come
* with new addresses at 65, 68 and 71 ns, and word 6 is read with the
* enable held high from 75 to 275 ns. The reads at 5 and 285 ns and the
* write at 55 ns keep the enable high for only 1.4 ns, so that it falls
* before the window ends at every corner.
Va0 a0_src vss pwl(0n {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 68n {vdd} 68.1n 0 71n 0 71.1n {vdd} 75n {vdd} 75.1n 0 285n 0 285.1n {vdd})
Va1 a1_src vss pwl(0n 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0 68n 0 68.1n {vdd} 285n {vdd} 285.1n 0)
Va2 a2_src vss pwl(0n {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd} 55n {vdd} 55.1n 0 68n 0 68.1n {vdd} 71n {vdd} 71.1n 0 75n 0 75.1n {vdd} 285n {vdd} 285.1n 0)
Va3 a3_src vss pwl(0n 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 68n {vdd} 68.1n 0 285n 0 285.1n {vdd})
Vr rwl_en_src vss pwl(0n 0 5n 0 5.1n {vdd} 6.4n {vdd} 6.5n 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 65n 0 65.1n {vdd} 65.18n {vdd} 65.28n 0 71n 0 71.1n {vdd} 71.2n 0 75n 0 75.1n {vdd} 275n {vdd} 275.1n 0 285n 0 285.1n {vdd} 286.4n {vdd} 286.5n 0)
Vw wwl_en_src vss pwl(0n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd} 56.4n {vdd} 56.5n 0 68n 0 68.1n {vdd} 68.18n {vdd} 68.28n 0)

* input buffers
Xba0 a0 a0_src vdd vss sg13g2_buf_1
Xba1 a1 a1_src vdd vss sg13g2_buf_1
Xba2 a2 a2_src vdd vss sg13g2_buf_1
Xba3 a3 a3_src vdd vss sg13g2_buf_1
Xbr rwl_en rwl_en_src vdd vss sg13g2_buf_1
Xbw wwl_en wwl_en_src vdd vss sg13g2_buf_1

* row decoder
Xdut a0 a1 a2 a3 rwl_en wwl_en rd_win
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd_row vss santrip_rowdec

* output latch enable buffer
Xbwin rd_win_buf rd_win vdd vss sg13g2_buf_4

* wordline loads
XLR0 rwl0 vss rwl_load
XLR1 rwl1 vss rwl_load
XLR2 rwl2 vss rwl_load
XLR3 rwl3 vss rwl_load
XLR4 rwl4 vss rwl_load
XLR5 rwl5 vss rwl_load
XLR6 rwl6 vss rwl_load
XLR7 rwl7 vss rwl_load
XLR8 rwl8 vss rwl_load
XLR9 rwl9 vss rwl_load
XLR10 rwl10 vss rwl_load
XLR11 rwl11 vss rwl_load
XLR12 rwl12 vss rwl_load
XLR13 rwl13 vss rwl_load
XLR14 rwl14 vss rwl_load
XLR15 rwl15 vss rwl_load
XLW0 wwl0 vss wwl_load
XLW1 wwl1 vss wwl_load
XLW2 wwl2 vss wwl_load
XLW3 wwl3 vss wwl_load
XLW4 wwl4 vss wwl_load
XLW5 wwl5 vss wwl_load
XLW6 wwl6 vss wwl_load
XLW7 wwl7 vss wwl_load
XLW8 wwl8 vss wwl_load
XLW9 wwl9 vss wwl_load
XLW10 wwl10 vss wwl_load
XLW11 wwl11 vss wwl_load
XLW12 wwl12 vss wwl_load
XLW13 wwl13 vss wwl_load
XLW14 wwl14 vss wwl_load
XLW15 wwl15 vss wwl_load

.save v(vdd_row) v(a0) v(a1) v(a2) v(a3) v(rwl_en) v(wwl_en) v(rd_win) i(Vrow)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
+ v(xdut.low1) v(xdut.low2) v(xdut.high1) v(xdut.high2) v(xdut.read_go)

.tran 5p 295n 0 0.2n

.control
run
let supply = vecmax(v(vdd_row))
let half = supply/2
let low10 = supply/10
let high90 = supply*0.9
echo "transient done, measuring"

* enable to the selected read wordline
meas tran rd1 trig v(rwl_en) val=$&half rise=1 td=4n targ v(rwl10) val=$&half rise=1 td=4n
meas tran rd2 trig v(rwl_en) val=$&half rise=1 td=14n targ v(rwl5) val=$&half rise=1 td=14n
meas tran rd3 trig v(rwl_en) val=$&half rise=1 td=74n targ v(rwl6) val=$&half rise=1 td=74n
meas tran rd4 trig v(rwl_en) val=$&half rise=1 td=284n targ v(rwl9) val=$&half rise=1 td=284n
let rwl_delay_ns = max(max(rd1, rd2), max(rd3, rd4))*1e9

* read wordline edge
meas tran re1 trig v(rwl10) val=$&low10 rise=1 td=4n targ v(rwl10) val=$&high90 rise=1 td=4n
meas tran re2 trig v(rwl5) val=$&low10 rise=1 td=14n targ v(rwl5) val=$&high90 rise=1 td=14n
let rwl_rise_ps = max(re1, re2)*1e12

* enable to the selected write wordline
meas tran wd1 trig v(wwl_en) val=$&half rise=1 td=34n targ v(wwl15) val=$&half rise=1 td=34n
meas tran wd2 trig v(wwl_en) val=$&half rise=1 td=54n targ v(wwl0) val=$&half rise=1 td=54n
let wwl_delay_ns = max(wd1, wd2)*1e9

* turn-off at the falling enables
meas tran rf1 trig v(rwl_en) val=$&half fall=1 td=5n targ v(rwl10) val=$&half fall=1 td=5n
meas tran rf2 trig v(rwl_en) val=$&half fall=1 td=285n targ v(rwl9) val=$&half fall=1 td=285n
let rwl_fall_ns = max(rf1, rf2)*1e9
meas tran wf1 trig v(wwl_en) val=$&half fall=1 td=35n targ v(wwl15) val=$&half fall=1 td=35n
meas tran wf2 trig v(wwl_en) val=$&half fall=1 td=55n targ v(wwl0) val=$&half fall=1 td=55n
let wwl_fall_ns = max(wf1, wf2)*1e9

* self-timed window with the enable held high
meas tran win trig v(rwl6) val=$&half rise=1 td=74n targ v(rwl6) val=$&half fall=1 td=74n
let window_ns = win*1e9

* read window against the wordline
meas tran wo1 trig v(rwl10) val=$&low10 rise=1 td=4n targ v(rd_win) val=$&half rise=1 td=4n
meas tran wo2 trig v(rwl5) val=$&low10 rise=1 td=14n targ v(rd_win) val=$&half rise=1 td=14n
meas tran wo3 trig v(rwl6) val=$&low10 rise=1 td=74n targ v(rd_win) val=$&half rise=1 td=74n
meas tran wo4 trig v(rwl9) val=$&low10 rise=1 td=284n targ v(rd_win) val=$&half rise=1 td=284n
let rdwin_open_ps = min(min(wo1, wo2), min(wo3, wo4))*1e12
meas tran wc1 trig v(rd_win) val=$&half fall=1 td=4n targ v(rwl10) val=$&half fall=1 td=4n
meas tran wc2 trig v(rd_win) val=$&half fall=1 td=14n targ v(rwl5) val=$&half fall=1 td=14n
meas tran wc3 trig v(rd_win) val=$&half fall=1 td=74n targ v(rwl6) val=$&half fall=1 td=74n
meas tran wc4 trig v(rd_win) val=$&half fall=1 td=284n targ v(rwl9) val=$&half fall=1 td=284n
let rdwin_close_ps = min(min(wc1, wc2), min(wc3, wc4))*1e12

* enable line against the slowest predecode line
meas tran ma1 trig v(rwl_en) val=$&half rise=1 td=4n targ v(xdut.low1) val=$&half fall=1 td=4n
meas tran ma2 trig v(rwl_en) val=$&half rise=1 td=4n targ v(xdut.high1) val=$&half fall=1 td=4n
meas tran ma3 trig v(rwl_en) val=$&half rise=1 td=4n targ v(xdut.low2) val=$&half rise=1 td=4n
meas tran ma4 trig v(rwl_en) val=$&half rise=1 td=4n targ v(xdut.high2) val=$&half rise=1 td=4n
meas tran mg1 trig v(rwl_en) val=$&half rise=1 td=4n targ v(xdut.read_go) val=$&half rise=1 td=4n
meas tran mb1 trig v(rwl_en) val=$&half rise=1 td=14n targ v(xdut.low2) val=$&half fall=1 td=14n
meas tran mb2 trig v(rwl_en) val=$&half rise=1 td=14n targ v(xdut.high2) val=$&half fall=1 td=14n
meas tran mb3 trig v(rwl_en) val=$&half rise=1 td=14n targ v(xdut.low1) val=$&half rise=1 td=14n
meas tran mb4 trig v(rwl_en) val=$&half rise=1 td=14n targ v(xdut.high1) val=$&half rise=1 td=14n
meas tran mg2 trig v(rwl_en) val=$&half rise=1 td=14n targ v(xdut.read_go) val=$&half rise=1 td=14n
let address1 = max(max(ma1, ma2), max(ma3, ma4))
let address2 = max(max(mb1, mb2), max(mb3, mb4))
let replica_margin_pct = min(mg1/address1, mg2/address2)*100 - 100

* unselected wordlines, per interval: start, stop, read word, write word (16 for none)
compose starts values 0 15n 35n 55n 65n 75n 285n
compose stops values 15n 35n 55n 65n 75n 285n 295n
compose reads values 10 5 16 16 16 6 9
compose writes values 16 16 15 0 16 16 16
let glitches = 0
let interval = 0
while interval < length(starts)
  let inside = (time ge starts[interval]) * (time lt stops[interval])
  let word = 0
  while word < 16
    if word ne reads[interval]
      let peak = vecmax(v(rwl{$&word}) * inside)
      if peak gt low10
        let glitches = glitches + 1
      end
    end
    if word ne writes[interval]
      let peak = vecmax(v(wwl{$&word}) * inside)
      if peak gt low10
        let glitches = glitches + 1
      end
    end
    let word = word + 1
  end
  let interval = interval + 1
end

* everything low while the enable stays high after the window
let late = (time ge 90n) * (time lt 274n)
let held = vecmax(v(rd_win) * late)
let word = 0
while word < 16
  let held = max(held, vecmax(v(rwl{$&word}) * late))
  let held = max(held, vecmax(v(wwl{$&word}) * late))
  let word = word + 1
end
let held_mv = held*1000

* energy of a full read cycle, window end and four address bits included
meas tran charge integ i(Vrow) from=14.9n to=34.9n
let read_energy_pj = -charge*supply*1e12

* idle supply current
meas tran idle avg i(Vrow) from=291n to=295n
let standby_na = -idle*1e9

echo "rwl_delay_ns = $&rwl_delay_ns"
echo "rwl_rise_ps = $&rwl_rise_ps"
echo "wwl_delay_ns = $&wwl_delay_ns"
echo "window_ns = $&window_ns"
echo "rwl_fall_ns = $&rwl_fall_ns"
echo "wwl_fall_ns = $&wwl_fall_ns"
echo "rdwin_open_ps = $&rdwin_open_ps"
echo "rdwin_close_ps = $&rdwin_close_ps"
echo "replica_margin_pct = $&replica_margin_pct"
echo "glitches = $&glitches"
echo "held_mv = $&held_mv"
echo "read_energy_pj = $&read_energy_pj"
echo "standby_na = $&standby_na"
.endc
.end
