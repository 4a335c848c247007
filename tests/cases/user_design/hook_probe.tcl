# One flow step on a stage's odb of the user design, with or without one of
# lib/lasplit.mk's hooks, as ORFS runs it (the hook sourced inside a proc); run by
# tests/test_fragment.py:  openroad -no_init -exit hook_probe.tcl
# Env: PROBE_LIBS (Liberty files), PROBE_ODB, PROBE_SDC, PROBE_CLEAR (1: dont_touch
# taken off every net first, as before the POST_SYNTH_TCL hook), PROBE_HOOK (a hook
# file, or empty), PROBE_STEP (ports: buffer_ports as global_place.tcl runs it; cts:
# clock_tree_synthesis with cts.tcl's default arguments), PROBE_OUT (odb written after).
foreach lib $::env(PROBE_LIBS) { read_liberty $lib }
read_db $::env(PROBE_ODB)
read_sdc $::env(PROBE_SDC)
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
if {$::env(PROBE_CLEAR)} {
  foreach net [[ord::get_db_block] getNets] { $net setDoNotTouch 0 }
}
proc probe_hook {file} { source $file }
if {$::env(PROBE_HOOK) ne ""} {
  probe_hook $::env(PROBE_HOOK)
}
switch $::env(PROBE_STEP) {
  ports { buffer_ports }
  cts { clock_tree_synthesis -sink_clustering_enable -repair_clock_nets }
}
write_db $::env(PROBE_OUT)
puts "PROBE-DONE"
