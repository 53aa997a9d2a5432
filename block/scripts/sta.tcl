# OpenSTA sign-off of the routed block at one timing corner (sta -no_init -exit scripts/sta.tcl).
# Environment: STA_CORNER (the timing corner's name, echoed for the verdict), STA_LIBS (the
# corner's Liberty files), STA_NETLIST (routed Verilog), STA_SDC, STA_SPEF (the corner's SPEF),
# STA_TOP. Prints the full reports, then one `skaff_sta <name> <value>` line a figure, which
# crates/skaff/src/block/sta.rs reads (a violation fails there, naming the corner).
foreach lib $::env(STA_LIBS) {
  read_liberty $lib
}
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_TOP)
read_sdc $::env(STA_SDC)
# After CTS the clock tree is real: time it as routed.
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
report_parasitic_annotation

report_units
report_checks -path_delay max -fields {slew cap input_pins fanout} -digits 4
report_checks -path_delay min -fields {slew cap input_pins fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "skaff_sta corner $::env(STA_CORNER)"
puts "skaff_sta clocks [llength [all_clocks]]"
puts "skaff_sta setup_endpoints [llength [sta::endpoints]]"
puts "skaff_sta setup_wns [sta::worst_slack_cmd max]"
puts "skaff_sta hold_wns [sta::worst_slack_cmd min]"
puts "skaff_sta setup_tns [sta::total_negative_slack_cmd max]"
puts "skaff_sta hold_tns [sta::total_negative_slack_cmd min]"
puts "skaff_sta max_slew_violations [sta::max_slew_violation_count]"
puts "skaff_sta max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "skaff_sta max_fanout_violations [sta::max_fanout_violation_count]"
# The worst pin of each limit check (slack and the limit there, in the report's units: ns, pF),
# from which the tests plant limits just past the design's worst value.
puts "skaff_sta max_slew_slack [sta::max_slew_check_slack]"
puts "skaff_sta max_slew_limit [sta::max_slew_check_limit]"
puts "skaff_sta max_capacitance_slack [sta::max_capacitance_check_slack]"
puts "skaff_sta max_capacitance_limit [sta::max_capacitance_check_limit]"
puts "skaff_sta max_fanout_slack [sta::max_fanout_check_slack]"
puts "skaff_sta max_fanout_limit [sta::max_fanout_check_limit]"
