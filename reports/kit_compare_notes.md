## Where a bound is missed: measured reasons

All numbers below come from the same runs (tt_025C_1v80, combined sky130 model library,
ngspice 45) and from `yovmin compare`'s drive-slope diagnosis; the bounds were not widened.

1. **The extracted miss is Magic's series resistance; with it shorted the extracted netlists
   meet 10 % (measured, `python benchmarks/conly_compare.py`).** Same six cells (inv_1, nand2_1,
   inv_4, nand3_1, a21oi_2, xnor2_1), same model and decks, tt_025C_1v80, median relative error
   cell_fall / cell_rise / fall_transition / rise_transition:

   | netlist | cell_fall | cell_rise | fall_transition | rise_transition | ours/kit small loads | ours/kit large loads |
   |---|---|---|---|---|---|---|
   | extracted R+C (as shipped by `yovmin extract`) | 12.3 % | 13.2 % | 14.9 % | 17.9 % | 1.10-1.20 | 1.11-1.17 |
   | extracted, every R set to 1 mOhm, C kept | 6.0 % | 6.9 % | 7.1 % | 8.2 % | 1.05-1.11 | 1.02-1.03 |
   | kit schematic (no parasitics) | 9.1 % | 11.7 % | 7.9 % | 11.6 % | 0.77-0.82 | 0.99-1.02 |

   The schematic netlist has the kit's drive at large loads (ratio 0.99-1.02) but is 18-23 %
   fast at small loads, where the cell's own wiring capacitance matters; the R+C netlist is
   11-17 % slow at large loads; the C-only netlist sits within 2-3 % of the kit at large loads
   and 5-11 % at small ones. So the kit's tables behave like a netlist with the layout's
   capacitance and without `extresist`'s contact/diffusion resistance (inv_4: up to 292 ohm
   between VGND and a device source), which BSIM4 already models inside the device. Over all
   ten cells the extracted/schematic ratio of the same table point has a median of 1.25-1.29 per
   arc type (from the runs behind `reports/kit_compare.csv`). The 10 % bound is not met by
   the R+C netlists; it is not widened. Changing what `yovmin extract` keeps is outside this
   report's code (suggested to the extraction owner: extract with C, and R only on wires).
2. **inv_1, nand2_1 (and to a lesser degree nand3_1) rise arcs: the kit's own tables
   disagree with each other.** inv_1 and inv_4 use the identical pfet_01v8_hvt
   (W = 1 um, L = 0.15 um, kit spice), inv_4 with four of them. Our schematic rise drive
   slope matches the kit's inv_4 (ratio 1.005) but is 1.31x the kit's inv_1 (nand2_1: 1.20,
   nand3_1: 1.12). One model cannot match both kit tables; these kit tables imply a pfet
   ~30 % stronger than the kit's inv_4 table does.
3. **Leakage (median 30-80 %)** is exponential in threshold voltage: a ~20-30 mV Vth
   difference between the model release and the one the kit was characterised with is
   enough. The per-state ordering agrees (e.g. nand3_1: all-high state ~400x the
   all-low stacked state in both); the gmin floor was removed (gmin = 1e-20 for the
   operating points, measured: the default 1e-12 S put a 3e-3 nW floor under every state).
4. **Pin capacitance is 10-20 % above the kit's** on both netlist kinds (schematic median
   13 %, so not parasitics): our value is the full-swing charge drawn from the pin's source,
   including the Miller share of the switching output at the smallest grid load. The kit's
   definition (window, load) is not stated in its Liberty; ours is stated in
   `yovmin/characterize/pincap.py`.
5. **Other shipped corners (extracted only, kit 7 x 7 grid, 2 ngspice processes at a time on a
   shared 8-core machine with a load average of 10-31).** Pooled medians (cell_fall / cell_rise /
   fall_transition / rise_transition): tt_100C_1v80 9.7 / 10.3 / 13.3 / 16.2 % (nine cells),
   ss_100C_1v60 16.2 / 8.2 / 11.2 / 6.6 % (nine cells), ff_n40C_1v95 27.5 / 33.3 / 27.8 / 39.5 %
   (seven cells). At ff_n40C_1v95 we are slower than the kit everywhere (median ours/kit
   1.25-1.40, large and small loads alike): more than the ~11 % of item 1, cause not
   investigated. Leakage at 100 C is 20-300x below the kit's (inv_1 at tt_100C_1v80: ours
   0.017 nW, kit 1.16 nW; ours rises 11x from 25 C, the kit's several hundred times), cause not
   investigated. Not characterised: fa_1 at these three corners (time: 19 min per run at
   tt_025C_1v80), the schematic netlists there, the other 12 shipped corners; a21oi_2 and
   mux2i_1 at ff_n40C_1v95 fail: the leakage operating point (gmin 1e-20) at -40 C fails gmin
   and source stepping and ngspice falls back to a transient op, which the runner rightly
   reports as an error naming the deck (`comb_a21oi_2.sp`, `comb_mux2i_1.sp`), no value written.

   Characterisation time per cell (one ngspice session each, s; CLI-reported wall time incl. probe):

   | cell | points | tt_025C_1v80 ext | tt_025C_1v80 sch | tt_100C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
   |---|---|---|---|---|---|---|
   | inv_1 | 49 | 11.2 | 25.1 | 13.0 | 17.7 | 65.0 |
   | nand2_1 | 98 | 11.4 | 37.3 | 13.4 | 22.3 | 63.9 |
   | inv_4 | 49 | 16.0 | 24.0 | 17.9 | 30.3 | 41.7 |
   | nand3_1 | 147 | 20.9 | 32.7 | 21.9 | 31.4 | 64.2 |
   | a21oi_2 | 245 | 93.9 | 90.5 | 94.5 | 165.3 | error |
   | o2bb2ai_1 | 588 | 138.5 | 154.5 | 137.5 | 164.8 | 332.9 |
   | mux2i_1 | 294 | 83.3 | 105.7 | 67.8 | 107.0 | error |
   | xnor2_1 | 196 | 49.1 | 69.7 | 50.6 | 64.5 | 102.8 |
   | buf_8 | 49 | 103.2 | 59.4 | 88.1 | 103.3 | 144.4 |
   | fa_1 | 882 | 1142.5 | 589.1 | - | - | - |
   | total | | 1670 | 1188 | 505 (9 cells) | 707 (9 cells) | 815 (7 cells) |

   Times vary by up to 5x with the machine's load (inv_1 at ff_n40C_1v95 ran beside three
   other helpers' sweeps); `python benchmarks/char_time.py` measures inv_1 alone.
