# yovmin

yovmin checks sky130_fd_sc_hd timing against transistor-level ngspice at near-threshold supply, from -40 to 125 C,
and finds the minimum supply (VDDmin) at which logic still works.

```sh
pip install -e '.[test]' && yovmin char --cell inv_1 --corner tt_025C_1v80
python -m pytest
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

`python -m pytest` runs unit tests (no tools), tool tests (marker `tools`: ngspice, magic, netgen, sta, yosys) and
planted faults (marker `faults`); nothing is deselected or skipped. The CI samples are characterised afresh in
each session: inv_1, nand2_1, nand3_1, buf_8 at tt_025C_1v80; inv_1 and nand3_1 at tt_025C_0v45 and at the lowest
supply where both switch (computed from `reports/sweep_status.csv`: tt_025C_0v15, where the brief's nand3_1 fault is
planted); dfrtp_1 and ebufn_2 at tt_025C_1v80 on the reduced grid (schematic netlists); for the independent reference
(below) also a21oi_2 at tt_025C_1v80 and tt_025C_0v45 on the reduced grid, and the committed reduced-grid
dfrtp_1 and ebufn_2 Liberty at tt_025C_0v45 (`reports/lib/`). Long runs are make targets, not tests:
`make paths-datapath` (sta_datapath on the whole library), `make vddmin-check` (inv_1 x11 25 C ring vs chain,
100 samples: 841 s on 2 cores, the committed figures to the digit), `make sweep-nt`, `make mc-nt`, `make vddmin`.

## What is not met: `yovmin unmet`

`yovmin unmet` (`make unmet`) prints one tab-separated row per item, `kind  item  measured  bound  source`, then
`unmet: N`; CI prints it at its end. Every row is computed from `spec/brief.toml` (a copy of
`../shared/spec/brief.toml` made by `make spec`; a unit test fails when they differ) and the committed reports:

- `figure`: a bound of the brief missed: pooled kit medians per corner, netlist and arc type (`kit_compare.csv`,
  and per cell and arc type for dfrtp_1/ebufn_2 in `kit_compare_seq.csv`), held-out worst errors
  (`heldout*.csv`), whole-path worst errors per corner and design (`paths.csv`), a planted fault not caught by
  value, or the brief's nand3_1 fault moving its path by no more than 10 % at the lowest characterised supply;
- `missing`: a row of the brief not built: each cell x corner x netlist x Liberty entry type that no committed
  report holds a value for (every shipped corner with both netlists; per temperature the spec's supplies and
  0.05 V steps below them down to the supply where the cell stops switching, extracted), VDDmin sets (gate x
  stages x temperature x ring/chain) with fewer than 100 samples, faults of the brief not planted, formats the
  brief names that no module writes (SPEF), timed paths not replayed, temperatures without a near-threshold
  delay distribution;
- `stale`: committed result sets made before a fix that moves their numbers. The reports carry a `provenance`
  column (`yovmin/provenance.py`: `base`, then `sd_once` = source/drain resistance counted once, which applies
  to extracted netlists only); writers stamp new rows with the newest fix;
- `next`: the next release's items until a report of the same name exists.

A test of a figure that is not met asserts "met, or on this list" (computed, never typed). `make release
VERSION=x.y.z` refuses, printing the list, while it holds a row.

## Packages

All Python packages the user named are served by PyPI and installed by `pip install -e '.[test]'`:
numpy, scipy, pandas, matplotlib, liberty-parser (0.0.29; it pulls lark and sympy) and pytest. No substitute was
needed.

## Model library

We use `libs.tech/combined/sky130.lib.spice`, chosen by measurement (`python scripts/bench_models.py`). On inv_1 at
tt, 1.8 V, 25 C, 5 fF and 20 ps input slew, ngspice takes 3.9 s to load the combined library and 13.9 s to load
`libs.tech/ngspice/sky130.lib.spice` (3.5x); each analysis takes only 0.05–0.2 s, so model loading dominates every
run. The delays differ by 2–9 % (extracted row measured after the S/D resistance fix, see Extraction; the
ngspice library's cards carry no S/D resistor of their own, rsh = 1 and nrs = nrd = 0, so its row did not move):

| netlist | combined tphl / tplh | ngspice lib tphl / tplh |
|---|---|---|
| extracted R+C | 34.2 / 66.6 ps | 32.6 / 65.2 ps |
| kit schematic | 29.2 / 56.7 ps | 26.7 / 52.0 ps |

The combined library's mismatch follows the kit's Pelgrom coefficients with the foundry geometry factor
(σVth of nfet_01v8 0.42/0.15: 52 mV combined vs 19.5 mV ngspice library); VDDmin with the ngspice library is reported
as a sensitivity in `reports/vddmin_ring.md` and `reports/vddmin.md`. Every deck sets `.option temp=` (ngspice's
default is 27 C).

## Extraction and LVS

`yovmin extract --cell inv_1|all [-j N] [--out DIR]` runs Magic 8.3 in batch on the kit's `.mag` views with the kit
magicrc (`yovmin/extract/extract.tcl`), with R (`extresist`) and C (`cthresh 0`) parasitics, one subckt per file in
`build/netlists/extracted/<cell>.spice`, ports in the kit's spice order. Magic works under `build/extract/` with
`extract do local`, so nothing lands in `$PDK_ROOT`. Magic exits 0 even when its script fails, so the script prints a
completion marker; a missing marker or netlist is an error naming the cell. netgen LVS compares each netlist with the
kit's transistor netlist (kit netgen setup): parasitic resistors split nets, so LVS runs on the same RC file with
every R shorted and every C dropped; device W/L property errors fail LVS like topology errors. All twelve cells match;
extraction takes 0.3–0.4 s per cell plus about 0.4 s of LVS.

The source/drain series resistance is counted once. The kit's BSIM cards carry their own external S/D resistor,
rsh × nrs with nrs = nrd = 0.14/w by default (125 Ω per side for a 0.65 µm nfet_01v8, 259 Ω for a 1 µm
pfet_01v8_hvt): the licon cuts at the standard 0.34 µm pitch and the diffusion up to them. `extresist` already puts
the layout's own diffusion and licon resistance between the channel edge and the net (inv_1: 146–258 Ω by a 2-D sheet
solve of the layout, 153–265 Ω from Magic), so every extracted FET terminal that Magic joined to its net through R
is written with `nrd=0`/`nrs=0` (`layout_sd_resistance_only` in `yovmin/extract/magic.py`; all terminals of the
twelve cells are). The layout value is the one kept because it knows the real cut count (inv_4's nfets have one
licon per diffusion). Evidence, per terminal: `python benchmarks/rx_geometry.py --model` and
`reports/kit_compare_notes.md` item 11.

## Characterisation and Liberty

`yovmin char --cell CELL --corner CORNER [--netlist extracted|schematic] [--grid full|reduced] [-j N]` runs short
probe sessions (each arc at the first, quarter, middle and last slew and load of its own grid) whose results give every
table point its own window (3 x its expected |delay| + transition after the input ramp, interpolated from the probes)
and step (at most its expected transition / 50), then one ngspice session per cell and corner for every table point
(cell_rise, cell_fall, rise_transition, fall_transition on the kit's grids, delays at the kit header's input/output
thresholds, slews between its slew thresholds divided by slew_derate_from_library), input capacitance (charge over
each edge, the difference of ngspice's `integ()` of the pin source current across the edge window: `.meas INTEG`
read 556 fF for inv_1 A at 0.45 V from the trapezoidal current ringing over long steps, `integ()` reads 2.02 fF) and leakage per input state (operating points in a session of their own, run first, on the netlist with its parasitic R shorted and C dropped, at gmin 1e-18 and 1e-17 S extrapolated to 0 and vntol 1e-3 V: on the R+C netlist -40 C stack nodes fell back to pseudo-transient ops; why and what is still unresolved: `decks/point_leak.sp`, reports/nearthreshold_notes.md). Arcs come from each cell's Liberty `function`; arcs with several sensitising
side-input states get one timing group per state with `when`; the arc set is checked against the kit's.
dfrtp_1 (clock-to-q, clear, setup/hold/recovery/removal by bisection inside one ngspice `.control` loop per point at
1 ps resolution, min_pulse_width; the deck pulses RESET_B first) and ebufn_2 (data, three_state_enable,
three_state_disable into a fixed test load of the grid's smallest C plus 50 kΩ to the opposite rail, 10 % of VDD
departure) go through the same command. Below 1.28 V their windows, steps and bisection resolution scale by four
times the measured FO4 delay ratio, and the tristate test load's resistor by the same ratio (50 kΩ swamped the
driver at 0.6 V). Leakage: dfrtp_1 averages the supply current over 20 µs holds ending before the next edge, with Q
checked per state (33.7 pA against `.op` 33.4 pA); ebufn_2 and the combinational cells use `.op` per state. A
constraint bisection that ngspice stops with 'Timestep too small' is rerun whole with a smaller step, never given a
value. A transient session whose op fell back to a transient op is rerun once whole at gmin 2e-15 S, then is an error. Every characterisation deck sets gmin = 1e-15 S (ngspice's 1e-12 S moved inv_1 delays at 0.30 V by up to
8 %), and the transient step of each point is at most its expected output transition / 50. Frames land in `build/char/<corner>/<netlist>/`, Liberty in
`build/lib/<netlist>/<corner>/<cell>.lib`; `make lib CORNER=… NETLIST=…` merges them into
`build/lib/<netlist>/sky130_fd_sc_hd__yovmin__<corner>.lib`.

**Grids below the shipped supplies.** At and above 1.28 V (the kit's lowest shipped supply) every table keeps all of the
kit's own index_1/index_2 values and splits each slew step wider than 1.6x (and load step wider than 3x) into the
fewest geometric steps (`grids.char_grids`; inv_1 7 -> 13 slews, buf_8 19 x 25): bilinear interpolation across the
kit's 0.65 -> 1.5 ns step missed our held-out points by up to 17 %, and the kit comparison stays on the kit's points. Below it the slew axis is stretched by s = FO4 output slew (20–80 %, mean of rise and fall)
of the extracted inv_1 driving four inv_1 at the corner ÷ the same at tt_025C_1v80, rounded to two significant digits
(`yovmin/characterize/grids.py`, deck `fo4.sp`; e.g. s = 44 000 at tt_025C_0v45). total_output_net_capacitance is
kept. Every interval of both axes is split into two geometric steps (7×7 → 13×13): at 0.45 V the kit's 7-point
spacing gave 8.5 % worst held-out error on inv_1 transitions, the 13-point grid 3.0 %. The rule is written into the
Liberty's lu_table_templates. `make sweep-nt` runs tt at -40/25/125 C from 1.80 V down until each cell stops
switching (an error naming the deck), `make mc-nt` the delay Monte Carlo (tt_mm, 100 samples, one session per cell
and corner).

## Checks against references

Which committed reports come from the fixed extraction (S/D resistance counted once, stop 14): `kit_compare*` at tt_025C_1v80 extracted (all ten cells), `kit_compare_seq*` rows marked stop 14, the tt_025C_1v80 held-out rows of inv_1, nand2_1, nand3_1 and xnor2_1, and the tt_025C_1v80 sta_datapath section of `reports/paths.md`. Everything else extracted (other shipped corners, held-out, near-threshold sweeps and their paths, delay Monte Carlo, VDDmin) was made before it; the VDDmin rows were re-checked sample by sample (`reports/vddmin_ring.md`). CI regenerates its own sample from scratch every run, so the tests always see the current extraction.

- `yovmin compare --corner tt_025C_1v80` — our tables vs the kit's at the same grid points, per arc type, CSV and
  histograms (`reports/kit_compare.md`, with the measured reasons where a bound is missed).
- `yovmin heldout --corner C --cell …` — direct SPICE at geometric midpoints of the grid vs OpenSTA's `report_dcalc`
  lookup of our table (`reports/heldout.md`).
- `yovmin correlate --design FILE.v --top TOP --corner C [--paths N]` — Yosys (`yovmin/sta/tcl/synth.tcl`) maps the
  design onto our merged library; OpenSTA (`tcl/paths.tcl`) times the worst paths, runs report_dcalc on every arc and
  write_path_spice for every path; `yovmin/sta/pathspice.py` repairs OpenSTA 3.1.0's decks (stub subckt file then the
  real netlists, our own `.meas` per stage, the output port load, the stop time, the launching register's reset,
  sensitising side inputs, the clock ramp, 1 Ω wires) and each path is replayed in ngspice with the extracted cells
  (`reports/paths.md`). OpenSTA writes and reads back an SDF per corner; any Error or Warning fails. OpenSTA 3.1.0's
  write_path_spice segfaults on a path through ebufn_2 TE_B: WriteSpice::gatePortValues asks the BDD of the
  output's `function` ("A") for the input pin's variable, TE_B has none, and Cudd_NodeReadIndex(nullptr) faults
  (reproduced on a dfrtp_1 -> ebufn_2 case). Such a path's netlist is written by `yovmin/sta/pathdeck.py` from
  our templates (`decks/path_netlist.sp`, `path_netlist_stage.sp`) in write_path_spice's shape (clock or port
  source, one subckt per stage with the gate, its side-input sources and the net's other cells as loads, from
  `LOAD` lines of `paths.tcl`) and replayed by the same code and `.meas`; the enable stage's data input changes
  while the output is released, so the output leaves the opposite rail as in characterisation. A disable arc
  is not replayed (its Liberty delay is a departure into a test load; a capacitor never moves): its path keeps its
  row with no SPICE value and `yovmin unmet` lists it as not replayed; any other write_path_spice failure is an
  error naming the path. The `deck`
  column of `reports/paths.csv` names each path's netlist origin. `python -m yovmin.sta.pathslew --corner C --top TOP` re-looks-up every stage of the correlated paths through report_dcalc at the slews of the path's own arcs, propagated stage by stage (OpenSTA keeps per pin the largest slew of every arc into the net), to tell graph-based slew pessimism from table error (combinational stages).
- `yovmin oracle --cell … --corner …` (`yovmin/oracle/`, issue 16) — an independent reference for every Liberty
  entry type: its own decks and measurement code (it imports nothing from `yovmin/characterize`, `yovmin/spice` or
  `yovmin/liberty`), on the same extracted or schematic netlist. Delay and transition at the table's first four
  points, the midpoint of that interval and the last point (the timing_sense is read from the simulation, never
  from the Liberty); input capacitance by small-signal AC at 121 DC bias points integrated over the swing (one
  number for rise and fall: gate charge is a state function); leakage per `when` state by `.op` on the full R+C
  netlist at gmin 1e-18 S (ground side; the supply side's KCL difference is each state's numerical floor);
  three_state_enable from Z held at the opposite rail until the edge; three_state_disable at the characteriser's
  test-load definition; dfrtp_1 clock-to-q and clear; setup, hold, recovery, removal and min_pulse_width by
  pass/fail on either side of the Liberty value; the pin limits `max_transition` / `max_capacitance` (written
  from each corner's own grid) against the last table point. Each tolerance is a constant with its measured
  reason beside it; off-grid rows add the interpolation error the oracle's own values show there. CI runs it on
  inv_1, nand3_1, a21oi_2, dfrtp_1 and ebufn_2 at tt_025C_1v80 and tt_025C_0v45 (`tests/tools/test_oracle.py`,
  planted faults in `tests/faults/test_oracle_faults.py`); `make oracle` refreshes `reports/oracle.csv`, whose
  rows out of tolerance are on `yovmin unmet`. dfrtp_1 and ebufn_2 at 0.45 V are the committed reduced-grid
  samples `reports/lib/tt_025C_0v45/` (`make lib-samples`: 19 min on 2 cores, too long for CI).
- `tests/faults/` plants faults into copies of our Liberty and netlists (time unit off by 1000, capacitance unit off by
  1000, rise/fall swapped on an a21oi_2 arc, a wrong timing_sense, a doubled transistor length, the nand3_1 nMOS length
  on the worst path, ln for log10) and requires each to fail on a value outside its tolerance
  (`reports/faults.csv`).

## VDDmin

- `yovmin vddmin compare --gate inv_1 --stages 11 --temp 25 --samples 100 --seed 1 -j 3` finds VDDmin by ring
  oscillator and by static chain on the same `tt_mm` mismatch samples (combined library, extracted cells). Each sample
  is one ngspice session seeded from the base seed and the sample index; the whole 1 mV bisection runs inside it, and
  the deck proves the devices stayed the same. The ring counts as oscillating when it sustains 3 cycles of at least
  20 % VDD peak-to-peak; the chain's levels are the stages' own transfer curves (one DC sweep per supply, same
  sample) cascaded from input 0 and from input VDD, and it fails when a level crosses the next stage's inversion
  voltage. Results: `reports/vddmin.csv`, `reports/vddmin_ring.md`. The ring deck keeps only the node it reads
  (`.save v(y1)`; same output to every digit). `--parasitics c` runs the cells with parasitic R shorted and C kept:
  faster, but not the default, because at -40 C it moved per-sample VDDmin by up to 12 mV.
- `yovmin subvt fit|vtc|cascade|extreme` fits I = C1 e^{C2(Vgs−Vth)}(1−e^{−C3 Vds}) to ngspice sweeps of nfet_01v8,
  pfet_01v8_hvt and pfet_01v8 at -40/25/125 C, compares the model's inverter transfer curve with ngspice, computes the
  cascaded-PDF VDDmin for 11 stages to 1M stages (Markov chain on a 400-cell voltage grid, VDDmin at CDF = 25 %)
  against a direct Monte Carlo, and writes the largest-value table (`reports/vddmin.md`,
  `reports/vddmin_cascade.csv`, `reports/extreme_value.csv`).
- **gmin.** ngspice's default gmin (1e-12 S) carries more current than the devices near VDDmin: the subthreshold decks
  set `.option gmin=1e-15`; it lowered the 11-stage chain VDDmin from 190 to 136 mV at 25 C and from 438 to 269 mV at
  -40 C. Every ring, chain, mismatch, characterisation, FO4 and path-replay deck sets it too
  (`tests/unit/test_vddmin_decks.py::test_every_deck_template_sets_gmin` checks the VDDmin decks).
