"""Path correlation: Yosys maps a design onto our Liberty, OpenSTA times its worst paths and writes
them with write_path_spice, ngspice replays them with our cell netlists (``yovmin correlate``)."""
