# IO_CONSTRAINTS of scrl_pipe2: every port (IN, IN2, RIN, RHOLD, OUT, HOLD and the
# power-clock, pass-gate and latch controls) on the left edge (met3), spaced by
# PLACE_PINS_ARGS, so the placer keeps the cells beside them and the nets that reach
# only gates (A, B, P, P_B, F, F_B, R, R_B) stay short: no diode may hang on them
# (antennas). [get_ports *] takes a new
# port with the others; lasplit.signoff.block checks every port's pins on that edge.
set_io_pin_constraint -region left:* -pin_names [get_ports *]
