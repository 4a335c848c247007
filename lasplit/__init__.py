"""lasplit: adiabatic standard cells (SCRL, S2LAL, 2LAL) that abut sky130_fd_sc_hd."""
__version__ = "0.1.0"
