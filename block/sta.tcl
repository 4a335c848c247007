# OpenSTA sign-off of the routed block at one corner, run by
#   sta -no_init -no_splash -exit sta.tcl
# with env LASPLIT_LIBS (Liberty files), LASPLIT_NETLIST, LASPLIT_SDC, LASPLIT_SPEF.
# lasplit.signoff.block parses what this prints.
foreach lib $::env(LASPLIT_LIBS) { read_liberty $lib }
read_verilog $::env(LASPLIT_NETLIST)
link_design scrl_pipe2
read_sdc $::env(LASPLIT_SDC)
if {$::env(LASPLIT_SPEF) ne ""} {
  read_spef $::env(LASPLIT_SPEF)
  puts "LASPLIT-SECTION annotation"
  report_parasitic_annotation -report_unannotated
}
puts "LASPLIT-SECTION cells"
foreach inst [get_cells *] {
  set lc "-"
  catch {set lc [get_name [get_property $inst liberty_cell]]}
  puts "CELL [get_name $inst] [get_property $inst ref_name] $lc"
}
puts "LASPLIT-SECTION check_setup"
check_setup -verbose
puts "LASPLIT-SECTION report_checks"
report_checks -path_delay min_max -group_path_count 100 -digits 3 -fields {slew cap input_pins}
puts "LASPLIT-SECTION report_check_types"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3
puts "LASPLIT-SECTION summary"
puts "WORST max [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "WORST min [sta::format_time [sta::worst_slack_cmd min] 3]"
puts "TNS max [sta::format_time [sta::total_negative_slack_cmd max] 3]"
puts "TNS min [sta::format_time [sta::total_negative_slack_cmd min] 3]"
puts "LASPLIT-DONE"
