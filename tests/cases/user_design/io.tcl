# IO_CONSTRAINTS of the user's design: the latch's ports on the top edge, by themselves.
# Its gate controls F3, F3_B, R3, R3_B each reach one small gate (0.054 or 0.063 um2):
# placed among the others, F3's port lay 13 um from the latch and its net broke the
# antenna ratio, which no diode may fix on a lasplit net (lib/lasplit.mk: keep such
# ports near their cells). On an edge of their own the placer keeps the latch beside
# them.
set_io_pin_constraint -region top:* -pin_names {F3 F3_B R3 R3_B RHOLD HOLD}
