## Where a bound is missed: measured reasons

All numbers below come from the same runs (tt_025C_1v80, combined sky130 model library,
ngspice 45) and from `yovmin compare`'s drive-slope diagnosis; the bounds were not widened.

1. **Extraction adds ~11 % series resistance (extracted misses 10 %).** The drive-slope
   ratio extracted/schematic (same cell, same model, large loads where the cell's own
   capacitance no longer matters) has a median of 1.11 over the nine cells without fa_1 and four tables,
   from 1.05 (o2bb2ai_1 rise, nand2_1) to 1.26 (buf_8 fall_transition). Magic's `extresist`
   puts contact/diffusion resistance in series with every device (inv_1: 167 ohm on VGND,
   153 ohm on Y for the nfet, 265 ohm on VPWR for the pfet) while the BSIM4 devices already
   carry their own source/drain resistance, so the extracted netlist is slower at large
   load by ~11 %; the kit's tables sit close to our *schematic* drive (ratio 0.95-1.06 for
   inv_4, a21oi_2, mux2i_1, o2bb2ai_1, xnor2_1). That ~11 % is most of the extracted
   medians of 10-25 %.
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
