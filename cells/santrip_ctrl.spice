* Santrip control buffers

.subckt santrip_ctrl_buf in out vdd vss
XP1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u $ first stage, a quarter of the second
XN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u $ first stage
XP2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u $ 16 column loads and 60 um of wire, about 100 fF, in 100 ps at tt
XN2 out mid vss vss sg13_lv_nmos w=2u l=0.13u $ half the PMOS width
.ends santrip_ctrl_buf

.subckt santrip_ctrl clk_c sa_en mode_q wdrv_en rd_win clk_b sa_en_b mode_b wdrv_b win_b vdd vss
* one buffer for each line shared by the 16 columns
XCLK clk_c clk_b vdd vss santrip_ctrl_buf
XSAE sa_en sa_en_b vdd vss santrip_ctrl_buf
XMOD mode_q mode_b vdd vss santrip_ctrl_buf
XWDR wdrv_en wdrv_b vdd vss santrip_ctrl_buf
XWIN rd_win win_b vdd vss santrip_ctrl_buf

* wire loads along the 16 columns
XCW1 clk_b vss cparasitic c=15f
XCW2 sa_en_b vss cparasitic c=15f
XCW3 mode_b vss cparasitic c=15f
XCW4 wdrv_b vss cparasitic c=15f
XCW5 win_b vss cparasitic c=15f
.ends santrip_ctrl
