set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set flop sg13g2_dfrbpq_1

read_liberty $liberty
read_verilog $root/build/logic/gv_logic.v
link_design gv_logic

# CLOCKS
# d2 at 600 MHz / 2, the highest output frequency; the falling-edge inverter and the filter's gate propagate ref_clk
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name d2 -period 3.333 [get_ports d2]
set_clock_groups -asynchronous -group ref_clk -group d2
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

# ACTIVITY
# The whole logic locked at N = 12 (state LOCKED, APB idle), with the reset windows and gains: WIN12 k = 3,
# share 0; narrow integral step 4. Counted in transitions per reference cycle (20 ns), which holds 6 d2 cycles.
# Every register's rate is stated from what the logic does rather than propagated, because propagation has every
# flop toggling each cycle; so is the value a static register holds, since a flop's clock energy depends on its
# D, Q and reset (holding 1 costs half as much again as holding 0). The script fails on a register left without
# a statement. Combinational nets, the filter's clock gate and the clock pins propagate from these and the clocks.
set reference_period 20.0
array set block_of {}

proc density {per_cycle} {
  global reference_period
  return [expr {$per_cycle / $reference_period}]
}

# the flop behind a net and whether it holds the net's value inverted: a reset-to-one flop seen through the
# inverter that carries the name
proc register_pin {net} {
  global flop
  set driver [get_pins -quiet -of_objects $net -filter "direction==output"]
  if {[llength $driver] == 1} {
    set cell [get_cells -of_objects $driver]
    if {[get_property $cell ref_name] eq $flop} {
      return [list $driver 0]
    }
    if {[get_property $cell ref_name] eq "sg13g2_inv_1"} {
      set input [get_nets -of_objects [get_pins -of_objects $cell -filter "direction==input"]]
      set inner [get_pins -quiet -of_objects $input -filter "direction==output"]
      if {[llength $inner] == 1 && [get_property [get_cells -of_objects $inner] ref_name] eq $flop
          && [regexp {^_[0-9]+_$} [get_full_name $input]]} {
        return [list $inner 1]
      }
    }
  }
  error "net [get_full_name $net] is not a register's output"
}

proc state_pin {block pin per_cycle duty} {
  global block_of
  set name [get_full_name $pin]
  if {[info exists block_of($name)]} {
    error "register $name stated twice"
  }
  set block_of($name) $block
  set_power_activity -pins $pin -density [density $per_cycle] -duty $duty
}

proc state_net {block net per_cycle duty} {
  lassign [register_pin $net] pin inverted
  state_pin $block $pin $per_cycle [expr {$inverted ? 1.0 - $duty : $duty}]
}

# every register behind the nets of a pattern at one rate (duty 0.5: a moving or unknown value)
proc set_transitions {block net_pattern per_cycle {duty 0.5}} {
  set nets [get_nets -quiet $net_pattern]
  if {[llength $nets] == 0} {
    error "no net $net_pattern in the netlist"
  }
  foreach net $nets {
    state_net $block $net $per_cycle $duty
  }
}

# a bus bit by bit, rates from bit 0 up; a bit that synthesis removed (constant) is skipped
proc set_bus {block bus rates} {
  set found 0
  for {set bit 0} {$bit < [llength $rates]} {incr bit} {
    set net [get_nets -quiet "$bus\[$bit\]"]
    if {[llength $net] == 1} {
      state_net $block $net [lindex $rates $bit] 0.5
      incr found
    }
  }
  if {$found == 0} {
    error "no bit of $bus in the netlist"
  }
}

# static registers holding 0, 1, or a value set by the band and the word
proc set_low {block net_patterns} {
  foreach pattern $net_patterns {
    set_transitions $block $pattern 0.0 0.0
  }
}

proc set_high {block net_patterns} {
  foreach pattern $net_patterns {
    set_transitions $block $pattern 0.0 1.0
  }
}

proc set_held {block net_patterns} {
  foreach pattern $net_patterns {
    set_transitions $block $pattern 0.0 0.5
  }
}

proc powers_of_two {from to first ratio} {
  set rates {}
  for {set bit 0} {$bit < $to} {incr bit} {
    lappend rates [expr {$bit < $from ? 0.0 : $first * pow($ratio, $bit - $from)}]
  }
  return $rates
}

# INPUTS
# q 0.5, fb 2 (one rise); rst_n high; the APB port idle (psel, penable, pwrite low, address and data held)
set_power_activity -input_ports [get_ports q] -density [density 0.5]
set_power_activity -input_ports [get_ports fb] -density [density 2.0]
set_power_activity -input_ports [get_ports rst_n] -density 0.0 -duty 1.0
foreach port {psel penable pwrite} {
  set_power_activity -input_ports [get_ports $port] -density 0.0 -duty 0.0
}
foreach port {paddr* pwdata*} {
  set_power_activity -input_ports [get_ports $port] -density 0.0
}

# LOOP (filter, modulator, window): as on gv_loop
# The accumulator steps by 4 each cycle, so bit 2 always flips and bit n above it flips at 2^-(n-2); bits 0 and 1
# stay. The SDM state bits flip 0.5, the DAC dithers between two codes (bit j at 0.5 * 2^-j). The word the
# registers read (word_taken, named regs.word) follows accumulator bit j + 6. The window counter runs 2, 1, 0 after
# each fb rise.
set_bus loop filter.acc_state [powers_of_two 2 16 1.0 0.5]
# Drift path in LOCKED: the leak counter counts every cycle (bit j at 2^-j); the rate steps once in 64 cycles
# until it reaches 0, and its fraction follows it: 1/64 and 0.5, upper bounds.
set_bus loop filter.leak_count [powers_of_two 0 6 1.0 0.5]
set_bus loop filter.rate [powers_of_two 0 9 [expr {1.0 / 64}] 0.5]
set_transitions loop {filter.rate_frac*} 0.5
set_transitions loop {sdm.state_reg*} 0.5
set_bus loop sdm.dac_reg [powers_of_two 0 7 0.5 0.5]
set_bus loop regs.word [powers_of_two 0 10 [expr {pow(2.0, -4)}] 0.5]
set_high loop {filter.prop_en sdm.started}
set_transitions loop {window_unit.fb_was_low} 2.0
set_transitions loop {win} 2.0
set_bus loop window_unit.remaining {2.0 2.0 0.0 0.0}

# DIVIDED DOMAIN (d2)
# The Johnson counter flips one of its 12 bits each d2 cycle: 6 a reference cycle, each bit 0.5. The watchdog's
# synchroniser carries the sequencer's toggle (1 each); its gap counts 0 to 5 between toggles (bit 0 6, bits 1
# and 2 twice); its good count, held count and LOR stay 0, the near-target stages, the hold synchroniser and
# the second edge bit 1, and its measured period holds 6.
set_transitions fcount {code[*]} 0.5
set_transitions watchdog {watchdog.toggle_stages*} 1.0
set_bus watchdog watchdog.gap {6.0 2.0 2.0 0.0 0.0 0.0}
set_low watchdog {watchdog.good* watchdog.held_count* watchdog.edges[0] lor}
set_high watchdog {watchdog.target_stages* watchdog.held_sync.first_stage watchdog.held_sync.sync_reset_n watchdog.edges[1]}
set_held watchdog {watchdog.span*}
set_low divided {divider_start.remaining*}
set_high divided {divided_sync.first_stage divided_reset_n}

# FREQ (falling reference edge)
# Its sampler takes the Johnson counter each cycle, 6 d2 steps on: 6 of the 12 bits differ (each 0.5). At N = 12
# the falling reference edge lands on a d2 edge (fb rises with the reference, half a period is 3 d2 cycles), so
# a sample may read the changing bit's old or new value: taken as either at random, the decoded value steps by
# 5, 6 or 7 of 24 (bit 0 at 0.5, bit 1 each cycle, bits 2 to 4 at 0.5), and so does the count. The rest holds
# since FREQ settled: the load value and base at 0x8000 (bit 15 unnamed), the steady window's sums and counts
# cleared (it hands over in about 99 of 100 model starts), the slewing window's where it stopped, the phase and
# the word (named filter.acc_preset, the filter's preset) where they settled.
set_transitions freq {seq.freq.first_stage*} 0.5
set_transitions freq {seq.freq.second_stage*} 0.5
set_bus freq seq.freq.value_last {0.5 1.0 0.5 0.5 0.5}
set_low freq {seq.freq.base* seq.freq.load_value* seq.freq.load seq.freq.rail_cycles* seq.freq.railed
  seq.freq.railed_high seq.freq.steady.cycles* seq.freq.steady.word_sum* seq.freq.steady.first_sum*
  seq.freq.steady.second_sum*}
set_high freq {seq.freq.settled}
set_held freq {seq.freq.phase* seq.freq.steady.phase_start* seq.freq.slewing.* seq.freq.last_* filter.acc_preset*}

# LOCK DETECTOR (falling reference edge)
# Its cycle counter runs through 128 (bit n at 2^-n); ones counts q = 1 at half the cycles (bit n at 2^-(n+1))
# and clears at the window's end; the window's d2 count adds that count each cycle up to about 768 (rates of
# that sequence). The window's total (previous_count) and the pair's (COUNT, named seq.lock_count) move by a
# count or two about 768 and 1536 at each window's end, across a carry: their low 10 bits at 1/256. The window
# flags are set, lock_ready and drop clear.
set_bus lockdet seq.lockdet.cycles [powers_of_two 0 7 1.0 0.5]
set_bus lockdet seq.lockdet.ones [concat [powers_of_two 0 7 0.5 0.5] 0.0]
set_bus lockdet seq.lockdet.window_count {0.5 0.75 0.5 0.75 0.375 0.19 0.094 0.047 0.016 0.016 0.0 0.0}
set_bus lockdet seq.lockdet.previous_count [concat [lrepeat 10 [expr {1.0 / 256}]] 0.0 0.0]
set_bus lockdet seq.lock_count [concat [lrepeat 10 [expr {1.0 / 256}]] 0.0 0.0 0.0]
set_high lockdet {seq.lockdet.previous_good seq.lockdet.previous_valid seq.lockdet.window_good}
set_low lockdet {seq.lock_ready seq.lock_drop}

# SEQUENCER (falling reference edge)
# toggle flips each cycle for the watchdog; q_last (the sequencer's and the gear shift's, merged) follows q.
# Everything else holds in LOCKED (7) at N = 12 (sel 2, k 3): the cycle count stopped at 2047, the outputs of
# lock, the search done at step 7, the gear shift cleared outside WIDE, the window share at phase 0 (share 0);
# the band, the bias delay's count and the search's last count where they stopped.
set_transitions sequencer {seq.toggle} 1.0
set_transitions sequencer {seq.gearshift.q_last} 0.5
set_high sequencer {regs.state[0] regs.state[1] regs.state[2] seq.cycles* lock_state mux_sel qbuf_en near_target
  sel[1] k[0] k[1] seq.k_narrow[0] seq.k_narrow[1] filter_run_request release_lines.sdm_run_request
  seq.search.done seq.search.step*}
set_low sequencer {regs.state[3] regs.retried seq.holdover seq.retry_used seq.relock_pending seq.band_step
  seq.bias_pending seq.lor_stages* lor_ref bias_fast sel[0] k[2] k[3] seq.k_narrow[2] seq.k_narrow[3] pd_request
  hold_request cal_fail seq.search.busy seq.search.counting seq.search.cycles* seq.search.start seq.search.total*
  seq.gearshift.changes* seq.gearshift.cycles* seq.gearshift.good* seq.gearshift.ready seq.window_share.phase[*]}
set_held sequencer {band[*] band_b* seq.band_moved seq.band_step_up seq.bias_count* seq.search.last_count*}
set_high sequencer {core_sync.first_stage core_reset_n}

# REGISTERS AND RELEASE (rising reference edge)
# No APB access, so every register holds its reset value, which the named bits have at 0 (the ones are
# unnamed, below); CTRL's enable set. The release's stop delay is full of ones, pd and hold low, the filter and
# modulator run (filter.reset_n is filter_run).
set_low regs {nsel* bias_delay* regs.relock_request regs.window* gain* pd hold}
set_high regs {enable apb_sync.first_stage apb_reset_n release_lines.running* filter.reset_n
  release_lines.sdm_run}

# RESET-TO-ONE BITS
# A flop that resets to one holds its bit inverted, and where abc folds both inversions into the logic no net keeps
# the register's name. Here they are the reset-to-one bits of GAIN, WIN, CTRL and the release's div_rst (on ref_clk),
# of the sequencer, FREQ and search (on the falling edge), all static while locked, and word_taken[9] on the filter
# clock (accumulator bit 15, 2^-13). Found by clock; a change in their number fails here until stated. The 41
# register bits hold their reset value, a 0 in the flop (div_rst, low, is a 1 there: taken with them); the others
# are unknown.
array set unnamed_rate {ref_clk 0.0 core_clock 0.0 filter.clock 0.0001220703125}
array set unnamed_duty {ref_clk 0.0 core_clock 0.5 filter.clock 0.5}
array set unnamed_count {ref_clk 42 core_clock 6 filter.clock 1}
array set unnamed_found {}
foreach cell [get_cells -filter "ref_name==$flop"] {
  set q [get_pins -of_objects $cell -filter "direction==output"]
  if {[info exists block_of([get_full_name $q])]} {
    continue
  }
  set clock [get_full_name [get_nets -of_objects [get_pins -of_objects $cell -filter "lib_pin_name==CLK"]]]
  set net [get_full_name [get_nets -of_objects $q]]
  if {![regexp {^_[0-9]+_$} $net] || ![info exists unnamed_rate($clock)]} {
    error "register $net on $clock has no stated rate"
  }
  state_pin unnamed $q $unnamed_rate($clock) $unnamed_duty($clock)
  incr unnamed_found($clock)
}
foreach clock [array names unnamed_count] {
  set found [expr {[info exists unnamed_found($clock)] ? $unnamed_found($clock) : 0}]
  if {$found != $unnamed_count($clock)} {
    error "$found unnamed registers on $clock, $unnamed_count($clock) stated"
  }
}

# ZERO-DELAY BOUND
# Propagation adds the densities of a gate's inputs, so along an adder's carry chain it climbs far past what a
# clocked net can do (hundreds of changes a cycle in FREQ's arithmetic). Without glitches a net changes at most once
# at each edge that reaches it: once a reference cycle from each reference edge (q counts as the rising edge) and 6
# times from d2 (fb with it). Gates are taken in logic order, each held to its bound before the next level is found.
array set edges_of_clock {ref_clk 1 core_clock 2 filter.clock 2 d2 4}
array set edges_of_input {q 1 fb 4}
array set edges_per_cycle {1 1 2 1 4 6}
array set cone_edges {}
array set cone_level {}

# edges (bit mask: 1 rising reference, 2 falling reference, 4 d2) and logic level of the gates that drive a net
proc cone {net} {
  global cone_edges cone_level edges_of_clock edges_of_input flop
  set name [get_full_name $net]
  if {[info exists cone_edges($name)]} {
    return [list $cone_edges($name) $cone_level($name)]
  }
  set edges 0
  set level 0
  set driver [get_pins -quiet -of_objects $net -filter "direction==output"]
  if {[llength $driver] == 0} {
    if {[info exists edges_of_input($name)]} {
      set edges $edges_of_input($name)
    }
  } else {
    set cell [get_cells -of_objects $driver]
    if {[get_property $cell ref_name] eq $flop} {
      set clock [get_full_name [get_nets -of_objects [get_pins -of_objects $cell -filter "lib_pin_name==CLK"]]]
      set edges $edges_of_clock($clock)
    } else {
      foreach input [get_pins -quiet -of_objects $cell -filter "direction==input"] {
        lassign [cone [get_nets -of_objects $input]] input_edges input_level
        set edges [expr {$edges | $input_edges}]
        set level [expr {max($level, $input_level + 1)}]
      }
    }
  }
  set cone_edges($name) $edges
  set cone_level($name) $level
  return [list $edges $level]
}

proc bound_per_cycle {edges} {
  global edges_per_cycle
  set bound 0
  foreach bit {1 2 4} {
    if {$edges & $bit} {
      incr bound $edges_per_cycle($bit)
    }
  }
  return $bound
}

array set gates_at_level {}
foreach cell [get_cells -filter "ref_name!=$flop"] {
  foreach pin [get_pins -quiet -of_objects $cell -filter "direction==output"] {
    set net [get_nets -quiet -of_objects $pin]
    if {[llength $net] == 1} {
      lassign [cone $net] edges level
      lappend gates_at_level($level) [list $pin [bound_per_cycle $edges]]
    }
  }
}
set bounded 0
foreach level [lsort -integer [array names gates_at_level]] {
  foreach gate $gates_at_level($level) {
    lassign $gate pin bound
    lassign [get_property $pin activity] pin_density duty origin
    if {$origin eq "propagated" && $pin_density > [density $bound] / 1e-9} {
      set_power_activity -pins $pin -density [density $bound] -duty $duty
      incr bounded
    }
  }
}

# REPORT
# Register power (clock, data and output net) by block; the gates and the clock network are in the groups above it.
report_power
set scene [sta::cmd_scene]
array set block_mw {}
array set block_flops {}
foreach pin_name [array names block_of] {
  set block $block_of($pin_name)
  set cell [get_cells -of_objects [get_pins $pin_name]]
  set block_mw($block) [expr {[info exists block_mw($block)] ? $block_mw($block) : 0.0}]
  set block_mw($block) [expr {$block_mw($block) + 1e3 * [lindex [sta::instance_power $cell $scene] 3]}]
  incr block_flops($block)
}
foreach block [lsort [array names block_mw]] {
  puts [format "registers_mw.%s = %.4f (%d flops)" $block $block_mw($block) $block_flops($block)]
}
set total [lindex [sta::design_power $scene] 3]
puts [format "gates_at_bound = %d" $bounded]
puts [format "logic_power_mw = %.4f" [expr {$total * 1e3}]]
exit
