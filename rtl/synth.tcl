# Santrip sequencer synthesis

yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set build_dir [expr {[info exists ::env(RTL_BUILD)] ? $::env(RTL_BUILD) : "build/rtl"}]
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Read the kit cells and the design
read_liberty -lib $liberty
read_slang -D SANTRIP_KIT_CELLS --top santrip_sequencer rtl/santrip_sequencer.sv

# Map to the kit cells
synth -top santrip_sequencer -flatten
dfflibmap -liberty $liberty
opt
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Check and write
check -assert -mapped
stat -liberty $liberty
write_verilog -noattr -noexpr $build_dir/santrip_sequencer.v
write_json $build_dir/santrip_sequencer.json
