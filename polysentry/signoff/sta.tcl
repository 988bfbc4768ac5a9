# Sign-off STA of a routed block at one corner, in OpenROAD: parasitics extracted with the
# corner's openrcx deck, the SDC generated from the spec, the spec's derates. Every value
# comes from the variables sta.py sets; figures go to the log as "PS_RESULT name value".
# OpenROAD rather than the sta binary: it knows the block's VPWR/VGND ports are supplies,
# where sta reading the Verilog counts them as unconstrained endpoints.

proc ps_result {name value} { puts "PS_RESULT $name $value" }

read_db $odb
foreach lib $liberty { read_liberty $lib }
extract_parasitics -ext_model_file $rc_deck
write_spef $spef
# Time the SPEF on disk, as every later reader of it will.
read_spef $spef
report_parasitic_annotation
read_sdc $sdc
set_timing_derate -early -cell_delay -net_delay $derate_early
set_timing_derate -late -cell_delay -net_delay $derate_late

report_checks -path_delay min_max -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4

ps_result setup_slack [sta::worst_slack -max]
ps_result hold_slack [sta::worst_slack -min]
# Slacks before counts: in OpenROAD 26Q2 the fanout count crashes (signal 11) unless a
# fanout check ran before it.
ps_result transition_slack [sta::max_slew_check_slack]
ps_result capacitance_slack [sta::max_capacitance_check_slack]
ps_result fanout_slack [sta::max_fanout_check_slack]
ps_result transition_violations [sta::max_slew_violation_count]
ps_result capacitance_violations [sta::max_capacitance_violation_count]
ps_result fanout_violations [sta::max_fanout_violation_count]
# check_setup's own lists, {message pin ...}: flags no_input_delay, no_output_delay,
# reg_multiple_clks, reg_no_clks, unconstrained_endpoints, loops, generated_clks.
proc listed {flags} {
  set count 0
  foreach error [sta::check_timing_cmd {*}$flags] {
    puts [join $error "\n  "]
    incr count [expr {[llength $error] - 1}]
  }
  return $count
}
ps_result unconstrained_endpoints [listed {0 0 0 0 1 0 0}]
ps_result unclocked_registers [listed {0 0 0 1 0 0 0}]
# Every input of a register but its clock needs a check on both sides (setup and hold, or
# recovery and removal). A pin whose Liberty has none keeps no slack (INF), check_setup does not
# count it as unconstrained, and all_registers -data_pins leaves it out: count it here, and the
# checks there are on each side.
set clock_pins [lmap pin [all_registers -clock_pins] {get_full_name $pin}]
set unchecked 0
array set checks {slack_max 0 slack_min 0}
foreach register [all_registers -cells] {
  foreach pin [get_pins -of_objects $register -filter "direction == input"] {
    if {[get_full_name $pin] in $clock_pins} { continue }
    foreach side {slack_max slack_min} {
      set slack [get_property $pin $side]
      if {![string is double -strict $slack] || $slack > 1e20} {
        puts "no $side check at [get_full_name $pin]"
        incr unchecked
      } else {
        incr checks($side)
      }
    }
  }
}
ps_result unchecked_register_pins $unchecked
ps_result setup_checks $checks(slack_max)
ps_result hold_checks $checks(slack_min)
# The Liberty's min_pulse_width checks, a line each: OpenSTA checks them on clock pins (high and
# low). report_check_types -min_pulse_width shows only the worst; its reporter lists them all.
sta::report_min_pulse_width_checks NULL 1000000 0 0 [sta::scenes]
# The short-path checks of a shadow latch (its data pin's hold_falling, timed with the SDC's
# exception) are hold checks among the others; counted and reported apart, as the block's promise
# that no fast path raises a false error.
set short_paths 0
set short_slack 1e30
if {$shadow_cell ne ""} {
  foreach pin [get_pins -of_objects [get_cells -filter "ref_name == $shadow_cell"] -filter "lib_pin_name == $shadow_data"] {
    foreach path [find_timing_paths -path_delay min -through $pin -fall_to [all_clocks]] {
      incr short_paths
      set short_slack [expr {min($short_slack, [get_property $path slack])}]
    }
  }
}
ps_result short_path_checks $short_paths
ps_result short_path_slack $short_slack
ps_result registers [llength [all_registers]]
puts PS_DONE
