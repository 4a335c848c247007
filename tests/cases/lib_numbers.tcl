# Liberty numbers: OpenSTA's PHI -> Y arrival and the setup check of each input against
# PHI at given points, compared by tests/test_liberty.py with the table values there.
# Variables set before this file is sourced:
#   libs     Liberty files in reading order: lasplit's FIRST, then the kit's. OpenSTA
#            takes the thresholds of top-level ports (set_input_transition on a, the
#            load on y) from the first library read; with the kit's first, a's slew
#            and y's arrival are converted between the kit's 50 % / 20-80 % and our
#            75 % / 25 %, 60-90 % / 10-40 % (slew_derate_from_library 0.6).
#   netlist, top   u1 -> n1 -> u2 -> y: u1's inputs on the ports of their lower-case
#            names (a, b, ...), u2's first input on n1 (tests/cases/lib_top*.v)
#   points   a list of {phi_transition input_transition y_load_pf}
#   inputs   (optional, default {A}) u1's input pins whose setup checks are reported
# Per point: LASPLIT-POINT, then the reports of y rising and falling (the slowest arc)
# between LASPLIT-Y markers and u2/Y's slews (LASPLIT-SLEW rise fall); then each timing
# edge of u2 from PHI to Y, one per arc (`when` in its name: case analysis would make Y
# a constant through its function and time nothing), as LASPLIT-ARC {name} rise fall
# (0 for the edge an arc does not have), and OpenSTA's delay calculation of those arcs
# in the same order (LASPLIT-DCALC); then the reports of u1/PIN rising and falling
# between LASPLIT-SETUP markers, per input.
if {![info exists inputs]} { set inputs {A} }
foreach l $libs {
  read_liberty $l
}
read_verilog $netlist
link_design $top
create_clock -name phi -period 2000 -waveform {0 1000} [get_ports phi]
foreach pin $inputs {
  set_input_delay 0 -clock phi [get_ports [string tolower $pin]]
}
set_output_delay 0 -clock phi [get_ports y]
foreach pt $points {
  lassign $pt tphi ta load
  set_clock_transition $tphi [get_clocks phi]
  foreach pin $inputs {
    set_input_transition $ta [get_ports [string tolower $pin]]
  }
  set_load $load [get_ports y]
  puts "LASPLIT-POINT $tphi $ta $load"
  foreach rf {rise fall} {
    puts "LASPLIT-Y $rf"
    report_checks -path_delay max -${rf}_to [get_ports y] -fields {slew} -digits 6
  }
  puts "LASPLIT-SLEW [get_property [get_pins u2/Y] slew_max_rise] [get_property [get_pins u2/Y] slew_max_fall]"
  foreach e [get_timing_edges -from [get_pins u2/PHI] -to [get_pins u2/Y]] {
    puts "LASPLIT-ARC {[get_property $e full_name]} [get_property $e delay_max_rise] [get_property $e delay_max_fall]"
  }
  puts "LASPLIT-DCALC"
  report_dcalc -from [get_pins u2/PHI] -to [get_pins u2/Y] -digits 6
  foreach pin $inputs {
    foreach rf {rise fall} {
      puts "LASPLIT-SETUP $pin $rf"
      report_checks -path_delay max -${rf}_to [get_pins u1/$pin] -fields {slew} -digits 6
    }
  }
}
puts LASPLIT-DONE
