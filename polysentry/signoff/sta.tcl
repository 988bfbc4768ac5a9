# Sign-off STA of a routed block at one corner, in OpenROAD: parasitics extracted with the
# corner's openrcx deck, the SDC generated from the spec, the spec's derates. Every value
# comes from the variables sta.py sets; figures go to the log as "PS_RESULT name value".
# OpenROAD rather than the sta binary: it knows the block's VPWR/VGND ports are supplies,
# where sta reading the Verilog counts them as unconstrained endpoints.

proc ps_result {name value} { puts "PS_RESULT $name $value" }

read_db $odb
read_liberty $liberty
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
# check_setup's own list: {message endpoint ...} for the unconstrained-endpoints check only.
set unconstrained 0
foreach error [sta::check_timing_cmd 0 0 0 0 1 0 0] {
  puts [join $error "\n  "]
  incr unconstrained [expr {[llength $error] - 1}]
}
ps_result unconstrained_endpoints $unconstrained
puts PS_DONE
