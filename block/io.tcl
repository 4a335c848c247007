# IO_CONSTRAINTS of scrl_pipe2: every port on the left edge (met3), spaced by
# PLACE_PINS_ARGS, so the placer keeps the cells beside them and the nets that
# reach only gates (A, P, P_B) stay short: no diode may hang on them (antennas).
set_io_pin_constraint -region left:* -pin_names [get_ports *]
