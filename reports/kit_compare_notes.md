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
