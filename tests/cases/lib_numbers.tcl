# Liberty numbers: OpenSTA's PHI -> Y arrival and the setup check of A against PHI at
# given points, compared by tests/test_liberty.py with the table values there.
# Variables set before this file is sourced:
#   libs     Liberty files in reading order: lasplit's FIRST, then the kit's. OpenSTA
#            takes the thresholds of top-level ports (set_input_transition on a, the
#            load on y) from the first library read; with the kit's first, a's slew
#            and y's arrival are converted between the kit's 50 % / 20-80 % and our
#            75 % / 25 %, 60-90 % / 10-40 % (slew_derate_from_library 0.6).
#   netlist, top   a netlist of scrl_inv_1 instances: a -> u1 -> n1 -> u2 -> y
#   points   a list of {phi_transition a_transition y_load_pf}
# Per point: LASPLIT-POINT, then each report between LASPLIT-Y / LASPLIT-A markers
# (y rising and falling; u1/A rising and falling), then u2/Y's slews.
foreach l $libs {
  read_liberty $l
}
read_verilog $netlist
link_design $top
create_clock -name phi -period 2000 -waveform {0 1000} [get_ports phi]
set_input_delay 0 -clock phi [get_ports a]
set_output_delay 0 -clock phi [get_ports y]
foreach pt $points {
  lassign $pt tphi ta load
  set_clock_transition $tphi [get_clocks phi]
  set_input_transition $ta [get_ports a]
  set_load $load [get_ports y]
  puts "LASPLIT-POINT $tphi $ta $load"
  foreach rf {rise fall} {
    puts "LASPLIT-Y $rf"
    report_checks -path_delay max -${rf}_to [get_ports y] -fields {slew} -digits 6
    puts "LASPLIT-A $rf"
    report_checks -path_delay max -${rf}_to [get_pins u1/A] -fields {slew} -digits 6
  }
  puts "LASPLIT-SLEW [get_property [get_pins u2/Y] slew_max_rise] [get_property [get_pins u2/Y] slew_max_fall]"
}
puts LASPLIT-DONE
