# yovmin

yovmin checks sky130_fd_sc_hd timing against transistor-level ngspice at near-threshold supply, from -40 to 125 C,
and finds the minimum supply (VDDmin) at which logic still works.

```sh
pip install -e '.[test]' && yovmin char --cell inv_1 --corner tt_025C_1v80
python -m pytest -m "not slow"
```

The first command installs the package and its Python dependencies and characterises inv_1 (extracted from the
kit layout with Magic, simulated with ngspice 45) at tt_025C_1v80; it prints the path of the Liberty file it wrote
under `build/`. The second runs the tests that CI runs (`.ci/run` calls exactly this command on a clean clone).
ngspice 45, Magic 8.3, netgen, Yosys and OpenSTA (`sta`) and the sky130A kit under `$PDK_ROOT` must already be
on the machine; nothing is written into `$PDK_ROOT` and no kit file is copied into this repository.

## Flow

Data flows one way: kit → netlists → decks → measurements (pandas frames) → tables → Liberty / reports.

| stage | package | what it does |
|---|---|---|
| kit conventions | `yovmin/kit.py`, `yovmin/corners.py` | finds the kit from `$PDK_ROOT`/`$PDK`; reads thresholds, derate, units, operating conditions and index grids from the kit Liberty header with liberty-parser; corner names `tt_025C_1v80`, `tt_n40C_0v45` |
| simulation core | `yovmin/spice/` | deck templates filled strictly (`string.Template.substitute`), one ngspice batch session per deck, `.meas` results, a cache keyed by deck text and included-file identity under `build/cache/` |
| extraction | `yovmin/extract/` | Magic R+C extraction of the kit `.mag` views, netgen LVS against the kit's transistor netlist |
| characterisation | `yovmin/characterize/` | NLDM delay/slew, pin capacitance, leakage, tristate and sequential arcs |
| Liberty | `yovmin/liberty/` | one Liberty per cell and corner; `make lib` merges them per corner |
| STA correlation | `yovmin/sta/` | Yosys mapping, OpenSTA report_dcalc / write_path_spice, ngspice replay of paths |
| VDDmin | `yovmin/vddmin/` | ring oscillators and static chains with mismatch Monte Carlo, cascaded-PDF calculation |
| subthreshold model | `yovmin/subvt/` | I-V fit of nfet/pfet, transfer curves |
| reports | `yovmin/report/` | comparison with the kit's tables, histograms (PNG under `build/`) |

Every generated file lives under `build/` (git-ignored; `YOVMIN_BUILD` moves it). A rerun with unchanged decks starts
no ngspice: results are cached per deck, so an interrupted sweep resumes where it stopped. A deck that fails, or a
`.meas` that finds no value, is an error naming the deck file and the measure; no default value is ever substituted.

## Tests

`python -m pytest -m "not slow"` runs unit tests (no tools), tool tests (marker `tools`: ngspice, magic, netgen,
sta, yosys) and planted faults (marker `faults`). Long sweeps are behind the marker `slow` or make targets.
