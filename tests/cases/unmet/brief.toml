# A small brief of the same shape as ../shared/spec/brief.toml, for the unmet-list unit tests:
# one cell, one temperature, one supply, one shipped corner, two faults.  Every report beside it
# meets every row, so the list it gives is empty; the tests move one value at a time past a bound.
[cells]
first_release = ["inv_1"]
ring = ["inv_1"]
also_characterised = []

[corners]
process = "tt"
temps_C = [25]
supplies_V = [0.30]
netlists = ["extracted", "schematic"]

[arcs]
combinational = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
tristate = ["three_state_enable", "three_state_disable"]
sequential = ["rising_edge", "setup_rising", "hold_rising", "recovery_rising"]
sequential_also = ["clear", "removal_rising", "min_pulse_width"]
pins = ["capacitance", "rise_capacitance", "fall_capacitance"]
leakage = ["cell_leakage_power", "leakage_power"]

[bounds]
kit_median_extracted = 0.10
kit_median_schematic = 0.25
heldout_worst = 0.05
path_worst = 0.10

[sta]
formats_read_by_opensta = ["liberty", "sdf"]

[vddmin]
samples = 100
stages = [11]

[[faults]]
name = "nand3_nmos_length_doubled_on_worst_path"
threshold = 0.10
[[faults]]
name = "ci_wrong_timing_sense"

[next_release]
items = ["inv_4_vs_inv_1_ring_slope_ratio"]
