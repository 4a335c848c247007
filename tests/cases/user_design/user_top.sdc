# The user's constraints. CLK clocks the kit side. The power-clocks and pass-gate
# controls are clocks too (the Liberty times Y from PHI's split edge), 12 ramps of
# 2 ns a cycle as the datasheet's sequence: lib/lasplit.mk keeps the clock trees off them.
# The latch's gate controls likewise (the routed block's ticks, block/README.md).
create_clock -name CLK -period 5 [get_ports CLK]
set_input_delay 1 -clock CLK [get_ports D]
set_output_delay 1 -clock CLK [get_ports Q]
create_clock -name PHI1 -period 24 -waveform {1 11} [get_ports PHI1]
create_clock -name PHI1_B -period 24 -waveform {11 25} [get_ports PHI1_B]
create_clock -name P1 -period 24 -waveform {21 33} [get_ports P1]
create_clock -name P1_B -period 24 -waveform {9 21} [get_ports P1_B]
create_clock -name PHI2 -period 24 -waveform {5 15} [get_ports PHI2]
create_clock -name PHI2_B -period 24 -waveform {15 29} [get_ports PHI2_B]
create_clock -name P2 -period 24 -waveform {1 13} [get_ports P2]
create_clock -name P2_B -period 24 -waveform {13 25} [get_ports P2_B]
create_clock -name F3 -period 24 -waveform {3 9} [get_ports F3]
create_clock -name F3_B -period 24 -waveform {9 27} [get_ports F3_B]
create_clock -name R3 -period 24 -waveform {15 27} [get_ports R3]
create_clock -name R3_B -period 24 -waveform {3 15} [get_ports R3_B]
