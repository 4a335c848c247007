# PRE_CTS_TCL of lib/lasplit.mk: clock trees on the design's own clocks only.
# A power-clock or pass-gate control that the SDC defines as a clock (to time the
# SCRL cells) must get no tree. TritonCTS does not skip a dont_touch net: it stops
# with [ERROR ODB-0372] Attempt to disconnect iterm ... of dont_touch net PHI1. So
# the flow's clock_tree_synthesis call (its arguments as cts.tcl builds them) is
# given the root nets of the other clocks (-clk_nets), and skipped when there is none
# (an empty -clk_nets would take every clock again).
#
# ORFS sources a hook inside a proc: the names it keeps are global (::).
# Env: LASPLIT_USER_PRE_CTS_TCL (the design's own PRE_CTS_TCL, set before the
# include: sourced after this).
set lasplit_block [ord::get_db_block]
set ::lasplit_cts_roots {}
set ::lasplit_cts_skipped {}
foreach clk [all_clocks] {
  foreach src [get_property $clk sources] {
    set net "NULL"
    set bterm [$lasplit_block findBTerm [get_full_name $src]]
    if {$bterm ne "NULL"} {
      set net [$bterm getNet]
    } else {
      set iterm [$lasplit_block findITerm [get_full_name $src]]
      if {$iterm ne "NULL"} { set net [$iterm getNet] }
    }
    if {$net eq "NULL"} {
      continue
    }
    set name [$net getName]
    if {[$net isDoNotTouch]} {
      lappend ::lasplit_cts_skipped $name
    } elseif {[lsearch -exact $::lasplit_cts_roots $name] < 0} {
      lappend ::lasplit_cts_roots $name
    }
  }
}
if {[llength $::lasplit_cts_skipped] > 0} {
  puts "lasplit: no clock tree on [join $::lasplit_cts_skipped]; CTS on\
    [expr {[llength $::lasplit_cts_roots] ? [join $::lasplit_cts_roots] : {no net}}]"
  rename ::clock_tree_synthesis ::lasplit_clock_tree_synthesis
  proc ::clock_tree_synthesis {args} {
    set roots $::lasplit_cts_roots
    set i [lsearch -exact $args -clk_nets]
    if {$i >= 0} {
      # the design's own -clk_nets (CTS_ARGS), less the lasplit nets
      set roots {}
      foreach n [lindex $args [expr {$i + 1}]] {
        if {[lsearch -exact $::lasplit_cts_skipped $n] < 0} { lappend roots $n }
      }
      set args [lreplace $args $i [expr {$i + 1}]]
    }
    if {![llength $roots]} {
      puts "lasplit: clock_tree_synthesis skipped: every clock is on a lasplit net"
      return
    }
    ::lasplit_clock_tree_synthesis {*}$args -clk_nets $roots
  }
}
if {[info exists ::env(LASPLIT_USER_PRE_CTS_TCL)] && $::env(LASPLIT_USER_PRE_CTS_TCL) ne ""} {
  source $::env(LASPLIT_USER_PRE_CTS_TCL)
}
