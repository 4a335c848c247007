# scrl_pipe2: the SDC the flow reads. It defines no clock on purpose: the power-clocks
# and pass-gate controls must get no clock tree, and every net is dont_touch, so
# the flow does no timing work. Sign-off timing uses scrl_pipe2.sdc (OpenSTA).
