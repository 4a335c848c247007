# POST_SYNTH_TCL of scrl_pipe2: freeze every signal net so that no flow step
# (repair_design, repair_timing, CTS, antenna repair) puts a cell on it. Power-clocks,
# pass-gate controls and SCRL nodes rest at vdd/2: a buffer cannot pass them.
# Never dont_touch the instances: their VPWR/VGND would be left unconnected.
set_dont_touch [get_nets *]
puts "lasplit: dont_touch on [llength [get_nets *]] nets"
