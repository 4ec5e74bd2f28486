set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty $liberty
read_verilog $root/build/logic/gv_loop.v
link_design gv_loop

# CLOCKS
# d2 at 600 MHz / 2, the highest output frequency
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name d2 -period 3.333 [get_ports d2]
set_clock_groups -asynchronous -group ref_clk -group d2
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

# ACTIVITY
# Locked loop at N = 12 with k = 3, counted in transitions per reference cycle (20 ns). Inputs: q 0.5, fb 2,
# rst_n, k and the presets static. Registers are set from what the loop does rather than propagated,
# because propagation through the adders has every flop toggling each cycle. The accumulator steps by
# 4 each cycle, so bit 2 always flips and bit n above it flips at 2^-(n-2). The SDM state bits flip 0.5,
# the DAC dithers between two codes (bit j at 0.5 * 2^-j). The window counter runs 2, 1, 0 after each fb
# rise. Combinational nets propagate from these.
set reference_period 20.0

proc set_transitions {net_pattern per_cycle} {
  global reference_period
  set nets [get_nets -quiet $net_pattern]
  if {[llength $nets] == 0} {
    error "no net $net_pattern in the netlist"
  }
  foreach net $nets {
    set driver [get_pins -of_objects $net -filter "direction==output"]
    set_power_activity -pins $driver -density [expr {$per_cycle / $reference_period}]
  }
}

set_power_activity -input_ports [get_ports q] -density [expr {0.5 / $reference_period}]
set_power_activity -input_ports [get_ports fb] -density [expr {2.0 / $reference_period}]
foreach port {rst_n k* acc_preset* sdm_preset*} {
  set_power_activity -input_ports [get_ports $port] -density 0.0
}

for {set bit 2} {$bit < 16} {incr bit} {
  set_transitions "filter.acc_state\[$bit\]" [expr {pow(2.0, 2 - $bit)}]
}
set_transitions {sdm.state_reg*} 0.5
for {set bit 0} {$bit < 7} {incr bit} {
  set_transitions "sdm.dac_reg\[$bit\]" [expr {0.5 * pow(2.0, -$bit)}]
}
set_transitions {window.fb_was_low} 2.0
set_transitions {win} 2.0
set_transitions {window.remaining[0]} 2.0
set_transitions {window.remaining[1]} 2.0
set_transitions {window.remaining[2]} 0.0
set_transitions {window.remaining[3]} 0.0
foreach net {filter_sync.first_stage filter.reset_n window_sync.first_stage window.reset_n prop_en} {
  set_transitions $net 0.0
}

# REPORT
report_power
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "logic_power_mw = %.4f" [expr {$total * 1e3}]]
exit
