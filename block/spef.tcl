# Write the SPEF of the routed block at one corner, run by
#   openroad -no_init -exit spef.tcl   with env LASPLIT_ODB, LASPLIT_CORNER, LASPLIT_SPEF.
# The corner's OpenRCX rules come from corners.tcl (generated from the spec);
# lasplit.signoff.block checks the file OpenRCX says it read (RCX-0435).
source [file join [file dirname [info script]] corners.tcl]
set corner $::env(LASPLIT_CORNER)
if {![dict exists $lasplit_corners $corner]} {
  puts "LASPLIT-ERROR: corner $corner not in corners.tcl"
  exit 1
}
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/[dict get $lasplit_corners $corner rules]
read_db $::env(LASPLIT_ODB)
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $rules
write_spef $::env(LASPLIT_SPEF)
puts "LASPLIT-DONE"
