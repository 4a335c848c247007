# Liberty gate: read one corner's library, link a netlist, list each instance's
# liberty cell (LASPLIT-NOLIB for a black box), then time one path through it.
# Variables set before this file is sourced: lib, netlist, top.
read_liberty $lib
read_verilog $netlist
link_design $top
foreach inst [get_cells *] {
  set lc [get_property $inst liberty_cell]
  if {$lc eq "" || $lc eq "NULL"} {
    puts "LASPLIT-NOLIB [get_full_name $inst]"
  } else {
    puts "LASPLIT-LIB [get_full_name $inst] [get_name $lc]"
  }
}
create_clock -name phi -period 32 -waveform {1 13} [get_ports phi]
set_clock_transition 2 [get_clocks phi]
set_input_delay 0 -clock phi [get_ports a]
set_output_delay 0 -clock phi [get_ports y]
set_load 0.01 [get_ports y]
report_checks -path_delay max -fields {slew cap}
puts LASPLIT-DONE
