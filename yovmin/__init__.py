"""yovmin: sky130_fd_sc_hd timing at near-threshold supply, checked against ngspice, and logic VDDmin."""

__version__ = "0.1.0"
