# Magic extraction with parasitics: substrate and coupling capacitance (no
# threshold) and, when resistance is 1, extresist resistance (it writes
# TOP.nodes and TOP.sim into the current folder). Flat netlist, top as .subckt.
# Expects: gds top extdir out resistance (set by lasplit.signoff.extract).
source [file join [file dirname [info script]] extract_common.tcl]
extract do capacitance
extract do coupling
extract do adjust
if {$resistance} {extract do resistance} else {extract no resistance}
extract all
if {$resistance} {
    ext2sim labels on
    ext2sim -p $extdir
    extresist tolerance 10
    extresist all
}
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
if {$resistance} {ext2spice extresist on}
ext2spice -p $extdir -o $out
puts "LASPLIT-DONE"
quit -noprompt
