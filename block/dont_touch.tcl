# POST_SYNTH_TCL of lib/lasplit.mk (every ORFS design that includes it, scrl_pipe2
# among them): set_dont_touch on every net that reaches a signal pin of a lasplit
# cell, so that no later step (buffer_ports, repair_design, repair_timing, CTS,
# gate cloning, pin swapping) puts a cell on it or resizes a cell on it. Power-clocks
# (PHI, PHI_B), pass-gate controls (P, P_B), a latch's gate controls (F, F_B, R, R_B)
# and SCRL nodes (A, B, AF, AR, Y) rest at vdd/2 or swing as ramps: a buffer passes
# none of them. The user's own logic is left free.
# Never dont_touch the instances: their VPWR/VGND would be left unconnected.
#
# Env: LASPLIT_CELLS (the lasplit masters), LASPLIT_USER_POST_SYNTH_TCL (the design's
# own POST_SYNTH_TCL, set before the include: sourced after this).
set lasplit_masters $::env(LASPLIT_CELLS)
set lasplit_insts 0
set lasplit_nets [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  if {[lsearch -exact $lasplit_masters [[$inst getMaster] getName]] < 0} {
    continue
  }
  incr lasplit_insts
  foreach it [$inst getITerms] {
    set net [$it getNet]
    if {$net eq "NULL" || [lsearch -exact {POWER GROUND} [$it getSigType]] >= 0} {
      continue
    }
    $net setDoNotTouch 1
    dict set lasplit_nets [$net getName] 1
  }
}
puts "lasplit: dont_touch on [dict size $lasplit_nets] nets of $lasplit_insts lasplit instances"
if {$lasplit_insts == 0} {
  puts "lasplit: warning: no instance of $lasplit_masters in [[ord::get_db_block] getName]"
}
if {[info exists ::env(LASPLIT_USER_POST_SYNTH_TCL)] && $::env(LASPLIT_USER_POST_SYNTH_TCL) ne ""} {
  source $::env(LASPLIT_USER_POST_SYNTH_TCL)
}
