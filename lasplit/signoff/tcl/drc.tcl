# lasplit: Magic DRC, drc(full), of one top cell of a GDS.
# Inputs (environment): LASPLIT_GDS (absolute path), LASPLIT_TOP (top cell).
# Output: "LASPLIT_DRC_NOTOP top" if the GDS holds no such cell;
# "LASPLIT_DRC_STYLE style" if drc(full) could not be set (Magic then keeps its
# old style, and drc(fast) calls broken cells clean); else one
# "LASPLIT_DRC_COUNT n" line, then one "LASPLIT_DRC_ITEM" line per error box
# (rule, then llx lly urx ury in microns), then "LASPLIT_DRC_END".
# The sequence (gds read; load; select top cell; expand; drc style drc(full);
# drc check; drc catchup; count) is the one that reports every error.
crashbackups stop
gds readonly true
gds rescale false
gds read $::env(LASPLIT_GDS)
if {[cellname list exists $::env(LASPLIT_TOP)] == 0} {
    puts "LASPLIT_DRC_NOTOP $::env(LASPLIT_TOP)"
    quit -noprompt
}
load $::env(LASPLIT_TOP)
select top cell
expand
drc euclidean on
drc style drc(full)
if {[drc list style] ne "drc(full)"} {
    puts "LASPLIT_DRC_STYLE [drc list style]"
    quit -noprompt
}
drc check
drc catchup
set count [drc list count total]
puts "LASPLIT_DRC_COUNT $count"
set scale [expr {[cif scale out]}]
foreach {why boxes} [drc listall why] {
    foreach box $boxes {
        set um {}
        foreach v $box { lappend um [format %.3f [expr {$v * $scale}]] }
        puts "LASPLIT_DRC_ITEM {$why} $um"
    }
}
puts "LASPLIT_DRC_END"
quit -noprompt
