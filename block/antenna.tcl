# POST_GLOBAL_ROUTE_TCL of scrl_pipe2: repair antenna violations of the global
# routes with jumpers only (a wire lifted to the layer above for a short span).
# Diodes are not allowed: every net is dont_touch and pass-gate nets must reach
# their cells only. The routed result is checked again after detailed routing.
repair_antennas -jumper_only -iterations 5
check_antennas
