yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}

# READ
read_liberty -lib $liberty
set sources {}
foreach name {gv_sync gv_filter gv_sdm gv_window gv_loop} {
  lappend sources $root/rtl/$name.sv
}
read_slang --top gv_loop {*}$sources
hierarchy -check -top gv_loop

# GENERIC
synth -top gv_loop -flatten
opt -purge

# MAP
set dont_use_args {}
foreach cell $dont_use {
  lappend dont_use_args -dont_use $cell
}
dfflibmap -liberty $liberty {*}$dont_use_args
# dfflibmap gives each falling-edge flop its own clock inverter, so merge them before mapping
opt_merge
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean -purge
check -assert -mapped

# WRITE
file mkdir $root/build/logic
tee -o $root/build/logic/gv_loop_cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr $root/build/logic/gv_loop.v
