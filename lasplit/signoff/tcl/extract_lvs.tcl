# Magic extraction for LVS: devices and connectivity only, no parasitics.
# Expects: gds top extdir out (set by lasplit.signoff.extract).
source [file join [file dirname [info script]] extract_common.tcl]
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract all
ext2spice lvs
ext2spice -p $extdir -o $out
puts "LASPLIT-DONE"
quit -noprompt
