yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}

# READ
# GV_TOP picks the design: gv_loop (the loop deck's logic) or gv_logic (the whole logic).
set top gv_loop
if {[info exists ::env(GV_TOP)]} {
  set top $::env(GV_TOP)
}
set modules(gv_loop) {gv_sync gv_filter gv_sdm gv_window gv_loop}
set modules(gv_logic) {gv_sync gv_filter gv_sdm gv_window gv_clock_gate gv_divider_start gv_fcount gv_freq gv_freq_window gv_gearshift gv_lockdet
  gv_regs gv_release gv_search gv_seq gv_share gv_watchdog gv_logic}
if {![info exists modules($top)]} {
  error "unknown top $top"
}

read_liberty -lib $liberty
set sources {}
foreach name $modules($top) {
  lappend sources $root/rtl/$name.sv
}
# the filter's clock gate becomes the kit's latch-based gate
read_slang -D GV_KIT_CELLS --top $top {*}$sources
hierarchy -check -top $top

# GENERIC
synth -top $top -flatten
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
tee -o $root/build/logic/${top}_cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr $root/build/logic/$top.v
