# Read the routed block and write what lasplit.signoff.block checks, run by
#   openroad -no_init -exit routed.tcl   with env LASPLIT_ODB, LASPLIT_OUT (folder).
# Writes in LASPLIT_OUT:
#   routed.txt      DIE, INST (name master physical-only), NET (name type dont_touch
#                   routed), IT (net inst master pin), BT (net port), BP (port layer
#                   xmin ymin xmax ymax of each pin shape, um), ANTENNA (nets that
#                   break the antenna rules, check_antennas; "none" in a design not
#                   routed yet, e.g. 1_synth.odb, the reference of check_lasplit) lines
#   antennas.rpt    check_antennas' report
#   routed_pwr.v    write_verilog -include_pwr_gnd (every cell, kit and ours)
#   routed.v        write_verilog without physical-only cells (for OpenSTA)
read_db $::env(LASPLIT_ODB)
set out $::env(LASPLIT_OUT)
set block [ord::get_db_block]
set f [open $out/routed.txt w]
set die [$block getDieArea]
set dbu [$block getDefUnits]
puts $f "DIE [expr {[$die xMin] / double($dbu)}] [expr {[$die yMin] / double($dbu)}]\
  [expr {[$die xMax] / double($dbu)}] [expr {[$die yMax] / double($dbu)}]"
# physical-only masters (taps, fills): no pin other than power and ground
set physical {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    set signal 0
    foreach mt [$master getMTerms] {
      if {[lsearch -exact {POWER GROUND} [$mt getSigType]] < 0} { set signal 1 }
    }
    if {!$signal} { lappend physical [$master getName] }
  }
}
foreach inst [$block getInsts] {
  set m [[$inst getMaster] getName]
  puts $f "INST [$inst getName] $m [expr {[lsearch -exact $physical $m] >= 0}]"
}
set any_routed 0
foreach net [$block getNets] {
  set name [$net getName]
  set routed [expr {[$net getWire] ne "NULL" || [llength [$net getSWires]] > 0}]
  if {[$net getWire] ne "NULL"} { set any_routed 1 }
  puts $f "NET $name [$net getSigType] [$net isDoNotTouch] $routed"
  foreach it [$net getITerms] {
    set inst [$it getInst]
    puts $f "IT $name [$inst getName] [[$inst getMaster] getName] [[$it getMTerm] getName]"
  }
  foreach bt [$net getBTerms] {
    puts $f "BT $name [$bt getName]"
    foreach bp [$bt getBPins] {
      foreach box [$bp getBoxes] {
        puts $f "BP [$bt getName] [[$box getTechLayer] getName] [expr {[$box xMin] / double($dbu)}]\
          [expr {[$box yMin] / double($dbu)}] [expr {[$box xMax] / double($dbu)}] [expr {[$box yMax] / double($dbu)}]"
      }
    }
  }
}
if {$any_routed} {
  puts $f "ANTENNA [check_antennas -report_file $out/antennas.rpt]"
} else {
  puts $f "ANTENNA none"
}
close $f
write_verilog -include_pwr_gnd $out/routed_pwr.v
write_verilog -remove_cells $physical $out/routed.v
puts "LASPLIT-DONE"
