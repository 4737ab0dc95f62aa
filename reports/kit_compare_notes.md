## Where a bound is missed: measured reasons

All numbers below come from the same runs (tt_025C_1v80, combined sky130 model library,
ngspice 45) and from `yovmin compare`'s drive-slope diagnosis; the bounds were not widened.

1. **The extracted miss is Magic's series resistance; with it shorted the extracted netlists
   meet 10 % (measured, `python benchmarks/conly_compare.py`).** *Superseded by item 11: the
   resistance was counted twice (layout + model card); fixed in `yovmin extract`.* Same six cells (inv_1, nand2_1,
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
   1.25-1.40, large and small loads alike): more than the ~11 % of item 1; measured cause in item 6. Leakage at 100 C is 20-300x below the kit's (inv_1 at tt_100C_1v80: ours
   0.017 nW, kit 1.16 nW; ours rises 11x from 25 C, the kit's several hundred times); measured
   location of the gap in item 7. Not characterised: fa_1 at these three corners (time: 19 min per run at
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
6. **ff_n40C_1v95 25-40 % slow: the combined model library's ff section is a milder fast
   corner for pfet_01v8_hvt than the one the kit's ff tables imply; not temperature, not
   supply, not a wrong section.** Measured by hand on one point (`python benchmarks/ff_gap.py`:
   inv_1, kit schematic netlist, so no extraction R; smallest slew 0.01 ns, the kit's 5th load;
   deck `benchmarks/decks/inv_point.sp`). Checks: the deck loads `.lib .../combined/sky130.lib.spice ff`,
   whose section includes `parameters_fet_ff.spice` (pfet_01v8_hvt: vth0 shift +0.02 V, i.e.
   |Vth| 20 mV lower, u0 x1.07, vsat x1.20; nfet_01v8: -15 mV, x1.02, x1.10) with corner_factor = 1;
   `.option temp=-40` and VPWR = 1.95 V are in the deck. ours/kit per corner:

   | corner | library | cell_rise | cell_fall | rise_transition | fall_transition |
   |---|---|---|---|---|---|
   | tt_025C_1v80 | combined | 1.251 | 0.929 | 1.256 | 0.925 |
   | tt_100C_1v80 | combined | 1.222 | 0.921 | 1.225 | 0.920 |
   | ff_n40C_1v95 | combined | 1.539 | 0.969 | 1.550 | 0.975 |
   | ff_100C_1v95 | combined | 1.654 | 0.965 | 1.584 | 0.972 |
   | ff_n40C_1v56 / 1v65 / 1v76 | combined | 1.487 / 1.485 / 1.497 | 1.002 / 0.990 / 0.980 | 1.51-1.52 | 0.99-1.00 |
   | ss_100C_1v60 | combined | 1.161 | 0.767 | 1.150 | 0.760 |
   | ss_n40C_1v60 | combined | 1.216 | 0.842 | 1.213 | 0.835 |
   | ss_n40C_1v28 | combined | 1.513 | 0.636 | 1.554 | 0.631 |
   | tt_025C_1v80 | ngspice | 1.126 | 0.825 | 1.109 | 0.807 |
   | ff_n40C_1v95 | ngspice | 1.099 | 0.849 | 1.089 | 0.848 |
   | ff_100C_1v95 | ngspice | 1.055 | 0.847 | 1.037 | 0.834 |
   | ss_100C_1v60 | ngspice | 1.263 | 0.824 | 1.232 | 0.819 |
   | ss_n40C_1v60 | ngspice | 1.375 | 0.835 | 1.361 | 0.826 |

   (inv_1's rise is 25 % off already at tt: item 2.) Relative to tt, the combined library's ff
   rise (pfet) is 1.23x (-40 C) and 1.32x (100 C) slower than the kit's ff, at every ff supply
   (1.49-1.65), while the fall (nfet) moves by only 1.04x: the gap is the hvt pfet's ff
   corner, the same at -40 C and 100 C, so temperature handling is not the cause. The
   ngspice library's discrete ff corner (`libs.tech/ngspice/sky130.lib.spice ff`) tracks the
   kit's ff: its ff/tt ratio of ours/kit is 0.98 (-40 C) and 0.94 (100 C) for rise, 1.03 for
   fall. But at ss the ngspice library is the one that drifts (rise 1.12-1.22x of its tt
   ratio) and the combined one fits (0.93-0.97x). So neither model release reproduces the
   kit's process corners at all of them; the kit's ff (and ss at low supply, nfet fall
   0.64-0.75) tables come from corner models that differ from both. Not our bug; nothing
   changed in the code. Switching the ff corner alone to the ngspice library would mix model
   releases across corners (and 3.5x load time, README), so it is left as a measured
   limitation: at ff the extracted medians stay 25-40 %.
7. **100 C leakage: the whole gap is in the output-low states (pfet_01v8_hvt off); the
   nfet-off states match the kit at 25 C and 100 C.** Per device, one `.op` at gmin 1e-20 with
   BSIM4's own currents (`show all`: id, ibd, ibs, igidl, igisl, igb; `python benchmarks/leak_parts.py`), extracted inv_1, tt,
   1.8 V, leakage = VDD x (I(VPWR) + I(VPB)) as `point_leak.sp` measures it:

   | state | T | I(VPWR) A | I(VPB) A | ours nW | kit nW | off device: id / ibd / igidl (A) |
   |---|---|---|---|---|---|---|
   | !A (nfet off, Y high) | 25 C | 1.137e-13 | 1.1e-17 | 2.05e-4 | 1.96e-4 | 1.13e-13 / 6.3e-16 / 0 |
   | !A | 100 C | 9.731e-12 | 1.9e-17 | 0.0175 | 0.0164 | 8.45e-12 / 1.28e-12 / 0 |
   | A (pfet off, Y low) | 25 C | 4.57e-15 | 1.50e-12 | 0.0027 | 0.0105 | 4.6e-15 / 6.6e-16 / 1.50e-12 |
   | A | 100 C | 5.658e-12 | 3.186e-12 | 0.0159 | 2.30 | 5.66e-12 / 1.69e-12 / 1.50e-12 |

   Every BSIM4 leakage term is on and counted (the pfet's junction and GIDL current goes to
   VPB, which our leakage includes); gate tunnelling is 0 in these models. The ngspice library
   gives the same magnitudes (A at 100 C: channel 1.9e-11 A, GIDL 7.9e-13 A). The kit's
   output-low component at tt_100C_1v80 is 2.30 nW for inv_1, 2.48 for nand2_1 (A&B), 2.64 for
   nand3_1 (A&B&C), 2.93 for inv_4, i.e. nearly independent of the pfet width (1 um to 4 x 1 um),
   and it is larger at ss_100C_1v60 (inv_1 7.64 nW) than at tt: not the channel subthreshold
   current of either model release (which scales with width and falls at ss). The kit's
   nfet-off states rise 84x from 25 to 100 C, ours 85x. So the 20-300x gap in the pooled
   leakage medians is one kit component per output-low state that neither sky130 model
   library reproduces; the nand2_1/nand3_1 medians at 100 C (17-24 %) are low because most of
   their states are output-high.
8. **ss_n40C_1v60 and ff_100C_1v95 (this round; extracted, the superset grid, -j 2 on the shared
   8-core machine at a load average of 10-15).** Pooled medians cell_fall / cell_rise /
   fall_transition / rise_transition: ss_n40C_1v60 9.2 / 8.4 / 7.2 / 7.3 % (five cells: inv_1,
   nand2_1, inv_4, nand3_1, a21oi_2; all four delay types within 10 %), ff_100C_1v95 28.3 / 39.4 /
   25.8 / 43.7 % (inv_1, nand2_1, inv_4, nand3_1, xnor2_1; buf_8 stopped after ~14 min, not finished). The ff_100C
   drive-slope ratios of these five cells (rise 1.37-1.80, fall 1.06-1.36) repeat ff_n40C_1v95's
   (rise 1.34-1.69, fall 1.08-1.39): the ff gap does not depend on temperature (item 6). The stacked-nfet fall ratios at
   ff (nand3_1 1.33-1.39, nand2_1 1.21-1.27) are also above tt's (1.17-1.19, 1.12-1.13), so the combined ff
   nfet corner is milder than the kit's as well, where a stack amplifies it.
   Leakage at -40 C: every leakage op of nand3_1, a21oi_2 and o2bb2ai_1 at ss_n40C_1v60 first
   failed (all-inputs-low state: gmin and source stepping failed, transient op gave -279 nW);
   with `itl1=1000` in `point_leak.sp` (commit 6118e8c) the same op converges by dynamic gmin
   stepping (9.16e-8 nW, equal to the other output-high states), so no value is defaulted.
   a21oi_2 and mux2i_1 at ff_n40C_1v95 (item 5) failed the same way; not rerun with the fix.
   Per-cell run time (s, one ngspice session each, superset grid points):

   | cell | ss_n40C_1v60 (points, s) | ff_100C_1v95 (points, s) |
   |---|---|---|
   | inv_1 | 133, 53.1 | 91, 33.4 |
   | nand2_1 | 266, 103.4 | 182, 52.7 |
   | nand3_1 | 399, 170.4 | 273, 64.8 |
   | inv_4 | 361, 383.1 | 247, 120.6 |
   | a21oi_2 | 665, 1083.1 | - |
   | xnor2_1 | - | 364, 162.5 |
   | o2bb2ai_1 | stopped after 30 min (not finished) | - |

   Not characterised this round (time): o2bb2ai_1, mux2i_1, xnor2_1, buf_8 at ss_n40C_1v60;
   a21oi_2, o2bb2ai_1, mux2i_1, buf_8 at ff_100C_1v95; fa_1 everywhere but tt_025C_1v80; the other ten
   shipped corners (ff_100C_1v65, ff_n40C_1v56/1v65/1v76, ss_100C_1v40, ss_n40C_1v28/1v35/1v40/
   1v44/1v76; five cells each since, item 9). At this machine load one whole corner (nine cells, -j 2) takes about 45-60 min
   at -40 C and 15-20 min at 100 C.
9. **The ten corners never run before (extracted; inv_1, nand2_1, nand3_1, a21oi_2, xnor2_1; superset
   grid; `yovmin char --cell C --corner K -j 1`, two cells at a time pinned to two cores of a shared
   8-core machine at a load average of 9-15).** Pooled medians cell_fall / cell_rise /
   fall_transition / rise_transition (the full table is above):

   | corner | cell_fall | cell_rise | fall_tr | rise_tr | pin cap | leakage |
   |---|---|---|---|---|---|---|
   | ss_n40C_1v28 | 15.2 % | 11.4 % | 12.1 % | 12.3 % | 20.4 % | 99.2 % |
   | ss_n40C_1v35 | 14.4 % | 9.4 % | 9.8 % | 10.8 % | 17.6 % | 99.2 % |
   | ss_n40C_1v40 | 13.3 % | 9.2 % | 8.5 % | 9.7 % | 17.7 % | 98.9 % |
   | ss_n40C_1v44 | 13.1 % | 10.0 % | 9.3 % | 8.1 % | 18.1 % | 98.5 % |
   | ss_n40C_1v60 (item 8) | 9.2 % | 8.4 % | 7.2 % | 7.3 % | 16.2 % | 88.0 % |
   | ss_n40C_1v76 | 4.8 % | 7.1 % | 5.0 % | 8.8 % | 15.1 % | 94.5 % |
   | ss_100C_1v40 | 18.4 % | 8.6 % | 13.7 % | 7.4 % | 14.0 % | 99.4 % |
   | ff_n40C_1v56 | 32.8 % | 28.4 % | 29.2 % | 35.3 % | 20.1 % | 64.7 % |
   | ff_n40C_1v65 | 32.4 % | 28.6 % | 27.9 % | 36.1 % | 19.1 % | 61.2 % |
   | ff_n40C_1v76 | 31.3 % | 28.8 % | 26.5 % | 37.5 % | 18.2 % | 53.4 % |
   | ff_100C_1v65 | 32.5 % | 32.8 % | 28.6 % | 39.5 % | 19.8 % | 89.2 % |

   - **ss: the fall (nfet) gap grows as the supply drops, at -40 C and at 100 C.** Drive-slope
     ratio ours/kit of cell_fall (table above), per cell at ss_n40C 1.76 / 1.28 V: inv_1 0.99 / 0.70,
     nand2_1 0.93 / 0.70, nand3_1 0.94 / 0.73, xnor2_1 0.99 / 0.72, a21oi_2 1.05 / 0.86; at
     ss_100C_1v40 0.73-0.86. Our ss nfets lose less drive towards low supply than the kit's do,
     so our fall is up to 30 % fast at 1.28 V while it matches at 1.76 V. The rise (pfet) ratios
     barely move with supply (inv_1 1.30 / 1.64, the others 0.94-1.32), so it is the ss nfet of the
     combined library, whose drive near 1.3 V sits above the kit's; a higher kit nfet threshold at
     ss would do this (drive ~ (VDD - Vth)^a hurts more at low VDD), which I infer and did not
     measure. At 1.76 V the ss medians meet 10 % on all four delay types.
   - **ff (1.56-1.95 V, -40 and 100 C): 26-40 %, the same cause as item 6.** Rise ratios 1.25-1.75
     and fall ratios 1.09-1.41 at every ff supply and both temperatures (ff_n40C_1v65 inv_1 rise
     1.64, nand3_1 fall 1.41): the combined library's ff corner is milder than the kit's, for the
     pfet and for stacked nfets.
   - **ff_n40C_1v95, a21oi_2 and mux2i_1 rerun** (item 5's failure was the leakage op before the
     ground-rail leakage and itl1 fixes): both characterise now. Medians cell_fall / cell_rise /
     fall_tr / rise_tr a21oi_2 30.7 / 26.1 / 17.1 / 37.0 %, mux2i_1 30.1 / 31.3 / 25.0 / 32.6 %;
     leakage 59 / 57 %. Their per-cell rows were added to `kit_compare.csv` by hand from
     `yovmin compare --corner ff_n40C_1v95 --cell a21oi_2 mux2i_1`; the pooled ff_n40C_1v95 row is
     still the seven cells of the earlier round (their frames are not in this build).
   - **Leakage**: at ss (both temperatures) 94-99 % below the kit; at ff -40 C 53-65 %. Same
     split as item 7 was not re-measured per state at these corners.
   - **Pin capacitance**: 14-20 %, as at every other corner (item 4).
   - **Failures met on the way, and what was done (no value defaulted, no bound widened):**
     a21oi_2 at ss_n40C_1v28 failed its leakage op in state !A1&!A2&!B1 (every op method failed at
     gmin 1e-18 S, transient op read -94.7 nW): itl1 1000 -> 10000 (commit fb2a574). xnor2_1 at
     ss_n40C_1v28 (!A&!B) still failed: whether an op converges is erratic in gmin (1e-18, 1.2e-18,
     2e-18 S fail; 5e-19, 8e-19, 3e-18, 5e-18, 1e-17 S converge, I(VGND) 5.005-5.046e-17 A), so a
     probe session now picks the gmin pair per state (f0cfc4b). xnor2_1 at ss_n40C_1v44 failed the
     KCL check on a constant -1.02e-5 nW supply-side offset present in all four states: an absolute
     allowance of 1e-14 A beside the 2 % (66fcfb8). xnor2_1 at ff_n40C_1v65 and ff_n40C_1v76: the
     initial op of one probe transient (A&B high) failed at gmin 1e-15 and 8e-16 S and converged at
     5e-16 and 2e-15 S (cell_fall 99.779 / 99.749 ps); such a session is now rerun once whole at
     2e-15 S (93bf65b); both then characterised.
   - **Time per cell and corner** (points, s of wall time, one ngspice process per cell, two cells
     at a time on two shared cores):

   | cell | ss_n40C_1v28 | ss_n40C_1v35 | ss_n40C_1v40 | ss_n40C_1v44 | ss_n40C_1v76 | ff_n40C_1v56 | ff_n40C_1v65 | ff_n40C_1v76 | ff_n40C_1v95 | ss_100C_1v40 | ff_100C_1v65 | tt_025C_1v80 |
   |---|---|---|---|---|---|---|---|---|---|---|---|---|
   | inv_1 | 133, 38 | 133, 90 | 361, 157 | 133, 56 | 91, 53 | 91, 51 | 91, 104 | 91, 49 | - | 361, 160 | 91, 63 | - |
   | nand2_1 | 266, 75 | 266, 199 | 266, 248 | 266, 84 | 182, 96 | 182, 74 | 182, 79 | 182, 110 | - | 722, 214 | 182, 93 | - |
   | nand3_1 | 399, 109 | 399, 328 | 399, 327 | 399, 128 | 273, 151 | 273, 119 | 273, 106 | 273, 134 | - | 399, 184 | 273, 140 | - |
   | a21oi_2 | 665, 390 | 665, 379 | 665, 498 | 665, 367 | 455, 240 | 455, 276 | 455, 327 | 455, 420 | 455, 319 | 1805, 1208 | 455, 315 | - |
   | xnor2_1 | 532, 318 | 532, 562 | 532, 523 | 532, 12 | 364, 250 | 364, 234 | 364, 288 | 364, 267 | - | 532, 435 | 364, 319 | - |
   | mux2i_1 | - | - | - | - | - | - | - | - | 546, 319 | - | - | - |
   | fa_1 | - | - | - | - | - | - | - | - | - | - | - | 1638, 4949 |

   xnor2_1 at ss_n40C_1v44: 12 s is the rerun after the KCL change (its session was cached; the
   first run took 475 s); at ff_n40C_1v65/1v76 the time includes the failed first probe and the
   whole rerun at gmin 2e-15 S. fa_1 at tt_025C_1v80 (full superset grid, for the held-out check)
   took 4949 s on one process at a load of 10-15 (1142 s in the earlier round).
   Held-out fa_1 at tt_025C_1v80 is still not in `reports/heldout.csv`: its direct SPICE at the
   grid midpoints ran 3661 s, then `yovmin heldout` stopped on a lookup at another output's load
   (fixed, e3162f8); the rerun lost its cache when a copy of the tree re-extracted fa_1 (same
   deck text, but the new netlist's content hash differed, so the cache key changed), and an hour of direct SPICE did not fit before the deadline.
10. **Models or parasitics at ss? The schematic netlist at ss_100C_1v60 says models.** Same five
    cells, kit schematic netlist (no parasitics), `yovmin char --netlist schematic` (inv_1 92 s,
    nand2_1 104 s, nand3_1 124 s, xnor2_1 259 s, a21oi_2 274 s). Pooled medians cell_fall /
    cell_rise / fall_tr / rise_tr: schematic 26.5 / 15.6 / 23.2 / 15.9 % against extracted (same
    five cells of the nine-cell round) 11.7-19.0 % cell_fall per cell; the schematic is *further*
    from the kit. Drive-slope ratio ours/kit of cell_fall at the largest loads, where the cell's own
    parasitics do not matter: schematic 0.77-0.87 (inv_1 0.79, nand2_1 0.77, nand3_1 0.78, xnor2_1
    0.78, a21oi_2 0.87), extracted 0.80-0.92; the same ratio at tt_025C_1v80 on the schematic is
    0.97-1.09. So without any parasitics our ss nfet drives 13-23 % harder than the kit's tables
    imply: the ss fall gap is the model corner (item 9), and the extraction's series resistance
    only hides part of it (+4-7 % on the fall ratio). The rise ratios at ss (schematic 0.86-1.20,
    tt 1.12-1.31) show no ss-specific pfet gap beyond item 2's. The ff corners were not run on the
    schematic netlist (time); item 6 measured ff on the schematic netlist by hand for inv_1.
11. **Magic's extracted R is right; the source/drain resistance was counted twice (fixed).**
    Checked by hand per device terminal (`python benchmarks/rx_geometry.py --model --cells inv_1
    inv_4 buf_8 nand3_1`): *magic* = the extracted netlist's R from the terminal node to its port
    (nodal solve of the R elements, `yovmin/extract/rnet.py`); *layout* = a 2-D finite-difference
    solve of the kit .mag itself (5 nm pixels; diffusion, poly, li1, met1 sheets joined per drawn
    licon/mcon cut; current injected along the channel edge, or over the channel for the gate;
    the tech file's ngspice() values ndiff 120, pdiff 197, poly 48.2, li1 12.8 ohm/sq, licon
    185 (n) / 585 (p) / 152 (poly), mcon 9.3 ohm per cut, which match the combined library's own
    rcn 182, rcp 600, rcp1 145.3, rcl1 9.3 within 4 %); *model* = what the BSIM card adds by itself.
    inv_1, ohm:

    | terminal | magic | layout | of which li1/mcon/met1 | model card rsh*nrs |
    |---|---|---|---|---|
    | nfet source (VGND) | 167.0 | 145.8 | 24.4 | 125.0 |
    | nfet drain (Y) | 152.9 | 135.6 | 16.4 | 125.0 |
    | pfet_hvt source (VPWR) | 264.9 | 258.1 | 24.8 | 259.0 |
    | pfet_hvt drain (Y) | 236.5 | 226.7 | 0.0 | 259.0 |
    | nfet gate (A) | 316.9 | 303.8 | - | 0 (rgatemod 0) |
    | pfet_hvt gate (A) | 389.2 | 357.4 | - | 0 |

    magic/layout over all source/drain terminals: inv_1 1.03-1.15, inv_4 0.86-1.15 (16), buf_8
    0.91-1.16 (38, output X up to 520 ohm of which 178 ohm li1 wiring), nand3_1 0.94-1.18; gates
    1.01-1.19 (Magic runs the poly to the middle of the channel, W/2, where the distributed
    gate's equivalent is W/3; ~0.7 ps of RC, left as is). Contact arrays are parallel cuts:
    inv_1's 3-licon pfet source is 265 ohm, not 585+; inv_4's single-licon diffusions are
    239-294 (nfet) and 885 ohm (pfet drain at x 1.855 um) and the layout solve agrees (264-322,
    772). `extresist tolerance 10` dropped no terminal: every FET terminal of the twelve cells
    gets R. **The double count:** the combined library's nfet_01v8 / pfet_01v8_hvt cards carry
    an external S/D resistor rsh*nrs with nrs = nrd = 0.14/w when the instance passes none
    (models_fet.spice: rsh = 89.1/w + 443.5 and 361/w + 1489; 443.5 * 0.14 = 62 ohm um =
    rcn 182 ohm * the 0.34 um licon pitch, 1489 * 0.14 = 208 = rcp 600 * 0.34: the same licon and
    diffusion). It is exactly a series resistor: Id at Vgs = Vds = 1.8 V is 296.138 uA (nfet w
    0.65) and 133.734 uA (pfet_hvt w 1) with the default card and with nrs = nrd = 0 plus 125.0 /
    259.0 ohm outside, 312.893 / 143.065 uA without either (`benchmarks/decks/model_sd_r.sp`).
    The kit's other model set (libs.tech/ngspice, discrete bins) has rsh = 1 and nrs = nrd = 0 on
    the same cards (same rdsw): no S/D resistor at all, so the fix makes the combined cards follow
    that convention (inv_1 extracted tphl/tplh with it: 32.6/65.2 ps before and after; combined
    35.7/70.4 -> 34.2/66.6 ps, `scripts/bench_models.py`). Magic's netlist passes no nrs/nrd, so
    each extracted device had both: inv_1's nfet source saw
    167 + 125 = 292 ohm for a layout value of 146. Fix (42af9ed): every terminal that extresist
    joined to its net by R is written with nrd=0/nrs=0, keeping the layout's value (it knows the
    cut count); test `test_inv_1_source_drain_resistance_is_the_layouts_counted_once` (was 292 vs
    145.8 ohm). LVS still matches on all twelve cells. tt_025C_1v80, same five cells, same code,
    pooled medians before -> after (the same table points; leakage and pin capacitance unchanged):

    | cells | cell_fall | cell_rise | fall_transition | rise_transition | pin cap |
    |---|---|---|---|---|---|
    | inv_1 nand2_1 nand3_1 a21oi_2 xnor2_1 | 12.4 -> 7.0 % | 13.3 -> 8.5 % | 15.0 -> 7.8 % | 17.8 -> 11.8 % | 16.1 -> 16.1 % |

    Four more cells after the fix (before = their rows in `kit_compare.csv`): inv_4 10.7 / 15.9 / 12.2 /
    17.1 -> 7.3 / 10.6 / 7.7 / 10.6 %, buf_8 2.7 / 3.2 / 6.6 / 6.1 -> 0.8 / 4.4 / 1.3 / 4.1 %, mux2i_1
    11.0 / 11.2 / 15.7 / 20.7 -> 5.9 / 8.3 / 7.4 / 11.9 %, o2bb2ai_1 9.9 / 9.8 / 14.5 / 14.7 -> 6.2 / 4.2 /
    7.6 / 8.7 %; fa_1 5.7 / 13.7 / 10.8 / 28.0 -> 2.6 / 7.4 / 3.8 / 20.1 %
    (3176 s on one core). All ten cells pooled: 8.7 / 11.9 / 13.8 / 20.9 -> 5.6 / 6.8 / 6.4 / 13.6 %,
    pin capacitance 17.0 -> 16.7 % (`kit_compare.csv` rows updated).
    Per cell after: inv_1 2.0 / 29.8 / 2.4 / 30.1 %, nand2_1 5.1 / 20.9 / 7.2 / 20.7 %, nand3_1 12.4
    / 16.4 / 12.2 / 16.8 %, a21oi_2 9.8 / 6.1 / 9.4 / 7.8 %, xnor2_1 3.1 / 1.7 / 4.9 / 10.1 %. The
    remaining rise misses are item 2's (inv_1 / nand2_1 / nand3_1 rise drive 1.31 / 1.20 / 1.14).
    The remaining nand3_1 fall miss is not drive (large-load slope 1.065) but self-load: ours/kit
    at the two smallest loads is 1.235; with the extracted C removed and R kept it is 0.91
    (medians 4.8 / 5.2 % on cell_fall / fall_transition), with no parasitics (kit schematic) 0.75,
    so the kit's own parasitic load lies between none and Magic's C, which has not been checked
    the way R is here (next suspect; pin capacitance, item 4, points the same way).
    Not rerun with the fix: the other corners, the schematic-only items and the near-threshold sweeps; every
    extracted result in other builds is stale (the netlists change, so their cache keys do;
    `yovmin extract` re-extracts by itself because magic.py is newer).
