# netgen LVS of a layout netlist against a schematic read from several files
# (leaf SPICE first, then the schematic; .v files are read as Verilog).
# Expects: layout layout_top schematics (list) schematic_top setup out.
proc lasplit_read {path {circuit {}}} {
    set fmt [expr {[string match -nocase *.v $path] ? "verilog" : "spice"}]
    if {$circuit eq {}} {return [readnet $fmt $path]}
    return [readnet $fmt $path $circuit]
}
set c1 [lasplit_read $layout]
set c2 {}
foreach f $schematics {set c2 [lasplit_read $f $c2]}
lvs "$c1 $layout_top" "$c2 $schematic_top" $setup $out -json
puts "LASPLIT-DONE"
quit
