# A test deck, not the kit's: it checks one rule of each section lasplit requires in a
# report (poly.1a, m1.1, poly_OFFGRID), so its reports pass as full ones; for the top cell
# "die_here" it ends KLayout at once (as a crash would), and like the kit deck it raises
# on a top cell the layout lacks.
exit!(3) if $top_cell == "die_here"
source($input, $top_cell)
report("lasplit test deck", $report)
polygons(66, 20).width(0.15).output("poly.1a", "poly.1a")
polygons(68, 20).width(0.14).output("m1.1", "m1.1")
polygons(66, 20).ongrid(0.005).output("poly_OFFGRID", "poly_OFFGRID")
