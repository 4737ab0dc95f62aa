# Near-threshold sweep: measured findings (issue #5)

Numbers below are from `build/sweep/status.csv`, the held-out point files under
`build/report/heldout/` and `reports/delay_mc.csv` (tt, extracted netlists, combined model library);
the generated summary is `reports/nearthreshold.md`.

## Held-out error below 0.35 V: cell_fall where the delay crosses zero

At 25 C the worst held-out error is at most 2.8 % (inv_1/nand2_1/nand3_1) from 0.60 V down to 0.35 V, for all
four tables. At 0.30 V and below, only `cell_fall` fails the 5 % bound; the three other tables stay at 0.4 to
2.8 % down to 0.15 V:

| corner | cell_fall worst (inv_1 / nand2_1 / nand3_1) | other tables worst | points with a negative cell_fall |
|---|---|---|---|
| tt_025C_0v30 | 11.4 / 4.6 / 2.3 % | 2.8 % | 0 |
| tt_025C_0v25 | 46 / 125 / 32 % | 2.9 % | 7 / 8 / 2 |
| tt_025C_0v20 | 198 / 277 / 65 % | 2.7 % | 23 / 35 / 35 |
| tt_025C_0v15 | 121 / 201 / 495 % | 2.0 % | 51 / 86 / 107 |

Cause (measured in the tables): below 0.35 V the falling-output delay is no longer monotonic in input slew.
inv_1 at 0.30 V, 0.5 fF: 25 us at 25 us slew, a maximum of 195 us near 1.07 ms, then 35 us at 3.04 ms and
-61 us at 3.75 ms. The output starts falling while the rising input is still far below 50 % of VDD: the nfet's
subthreshold current overtakes the pfet's well before mid-rail at this temperature. The worst points all sit
where the delay passes through zero, so the relative error divides a few-microsecond interpolation error by
a value near zero. The absolute error stays small against the input slew: at most 1.2 to 4.6 % of the
point's slew at every supply from 0.35 to 0.15 V.

A finer slew axis is not the fix. With index_1 split into 4 geometric steps per kit interval instead of 2
(25 x 13 points, otherwise the same rule; run in a separate build, `/tmp` script, not committed),
inv_1 at tt_025C_0v30 gave a cell_fall worst of 13.3 % (11.4 % with the 13 x 13 rule), at the same
point (slew midpoint near the zero crossing, load 0.64 fF). The remaining error lies along the load axis
at the first load interval, where the delay rises from 35 to 87 us across 0.50 to 0.82 fF. That is the
next grid change to measure: refine index_2's first intervals below 0.35 V. For delays that cross zero, any
grid leaves some points with an unbounded relative error. Those points need an absolute-error criterion
scaled to the corner (held-out already counts |delay| < 5 ps with absolute error at 1.8 V). That is a
decision about the bound, so it is left to the owner of `report/heldout.py` and not made here.

## Where cells stop switching (25 C)

inv_1, nand2_1 and nand3_1 characterise at 0.20 and 0.15 V (all four tables, held-out transitions within
2.7 %). An earlier run reported "stops switching" at 0.20 V. That report was an artefact: PWL breakpoints at
t1 and t1 + ramp were merged by 9-digit printing (fixed in 2f8ec60), not a cell that failed to switch
(probe log: cell_rise 81 ms measured at 0.29 s window). `sweep.stops_switching` still treats any missing
measure as "stops switching". A stop below 0.15 V should be checked against the deck before it is
believed (CI test tests/tools/test_nearthreshold.py::test_reference_inverter_stops_switching_at_0v10: the
reference inv_1 FO4 still switches at 0.15 V, where the inverter's DC gain is 0.71, and stops at 0.10 V).

## Cost

With the transition-capped step (commit 6a7344e), the cost depends strongly on the corner. At 25 C, 0.60/0.45 V:
inv_1 1-2.5 min of characterisation plus 1-2 min of held-out per corner, and a21oi_2 (845 points) 32 min plus 23 min.
o2bb2ai_1 (2028 points) 23 plus 21 min. At -40 C, 0.60 V, nand2_1 took more than 10 min for characterisation alone.
Its deck steps at 1.09 ns over a 542 us window (500 000 steps per point) because the window follows 10 % of the
arc's slowest delay while the step follows the point's own transition. At 125 C, inv_1 takes 35 s + 40 s per
corner. A full 10-cell, 3-temperature, 17-supply sweep does not fit a session at this cost. The step/window
rule in `combinational.py` was what to change. It is changed now; see "Windows and steps per point" below.

## Windows and steps per point (-40 C)

`combinational.py` now gives every table point its own window and step, per output edge. Probe sessions measure
each arc at the first, quarter, middle and last slew and load of its own (scaled) grid: first with one window for
all points, grown tenfold until every measure lands, then with each probe point's own window until its step
resolves its own transition (two passes at 0.60 V). A table point's expected |delay| and transition are
interpolated from the probes. The window is 3 x (delay + transition) after the input ramp, and at least 3 x the
fast-input response at that load. The step is at most transition / 50 and (ramp + delay) / 200. Each output edge
is its own transient, starting from its DC state. At tt_n40C_0v60, inv_1's output falls about 100x faster than it
rises (probe at the fastest input and 41.5 fF: transitions of 0.74 us against 114 us). With one transient for both edges, the slow edge was stepped at
the fast edge's step (90 k steps at such points).

| cell, corner | before (cd842fa^) | per-point window, one transient | per-edge transients |
|---|---|---|---|
| inv_1 tt_025C_0v60 | 134 s | 94 s | 60 s |
| nand3_1 tt_025C_0v60 | 201 s | 184 s | 170 s |
| inv_1 tt_n40C_0v60 | > 1445 s (killed, 33.9 M step caps) | 263 s (4.2 M) | 72 s |
| nand3_1 tt_n40C_0v60 | not finished | - | error: leakage operating point (below) |

These are wall times of `char_one` (probes, table session, Liberty), with the FO4 reference already cached. They
were measured on the shared machine at load 10-19. The tables agree with the old rule's within 0.38 % (inv_1) and
0.33 % (nand3_1) at tt_025C_0v60. That includes starting the second edge from its DC state instead of from the
state after the first edge.

Step convergence (`scripts/step_check.py`): worst change of any table value against a 10x finer step at every
point, with the same probes and windows:

| cell, corner | cell_rise | cell_fall | rise_transition | fall_transition | ngspice wall (rule / fine) |
|---|---|---|---|---|---|
| inv_1 tt_025C_0v60 | 0.112 % | 0.036 % | 0.016 % | 0.030 % | - |
| nand3_1 tt_025C_0v60 | 0.148 % | 0.055 % | 0.020 % | 0.035 % | 112 s / 961 s |
| inv_1 tt_n40C_0v60 | 0.199 % | 0.015 % | 0.023 % | 0.024 % | 23 s / 217 s |

The 7 % fall_transition error that the step rule was made for does not come back.

What stops the -40 C chains of multi-input cells now is the leakage operating points, not the windows. The first
`.op` of the leakage blocks (gmin 1e-20) fails dynamic gmin, true gmin and source stepping, and ngspice falls back
to a transient op. The runner refuses that, so the cell is an error naming the deck. nand3_1 fails this way at
tt_n40C_0v60 (leakage__0 read -6.7 nW). nand2_1 characterises at tt_n40C_0v60 but fails at tt_n40C_0v45
(`comb_nand2_1.sp`, leakage__0 read 0.80 nW). Even where it converges, the value is not a measurement.
nand2_1 at tt_n40C_0v60 reads 1.42e-7 nW in every input state (written into its Liberty as is). In a deck of the
leakage blocks alone, nand3_1 still fails, and its states read -1.2e-7 or +1.3e-8 nW. With gmin 1e-17/1e-18 it
converges, but the values stay negative. So the leakage at -40 C and 0.60 V is below what these operating
points resolve. That needs its own fix in `leakage.py` (not made here). Until then, "every cell at -40 C" has
no number. The nand2_1 tt_n40C_0v60 status row comes from a rerun that hit the deck cache (its chain's first
run raised at 0.45 V before the row was saved), so its times are not a cost figure.

-40 C held-out (`reports/heldout.csv`): inv_1, inv_4 and nand2_1 are within 3.2 % at 0.60 V, and inv_1 and
inv_4 within 4.3 % at 0.45 V. At 0.40 V, cell_fall misses by 122 % (inv_1) and 118 % (inv_4), and inv_1 misses by
230 % at 0.35 V. The other tables stay within 3.4 %, except inv_1 fall_transition at 0.35 V (5.4 %). This looks
like the 25 C cell_fall zero crossing, which starts 0.05-0.10 V higher at -40 C, where the nfet overtakes the
weak cold pfet earlier. Not analysed further here. inv_1 at 0.30 V was stopped for time, not because it failed.

## Leakage at -40 C: read on the ground rails, extrapolated to gmin = 0

The fix for the blocker above (`yovmin/characterize/decks/point_leak.sp`, `leakage.py`), measured on
nand2_1 at tt_n40C_0v60 in hand-made operating points (ngspice 45, extracted netlist):
- The 1.42e-7 nW in every state was a floating-point floor, not leakage: I(VPWR) read -2.22045e-16 A
  (2^-52) and I(VPB) -1.51788e-17 A in every input state. The ground rails resolve the current
  (node voltages near 0 V have absolute float resolution): I(VGND) 1.06e-17 A with both inputs low,
  4.38e-17 A with A high, B low. Leakage is now VDD x (I(VGND) + I(VNB)); the supply side is echoed
  too and must agree within 2 % wherever it exceeds 1e-13 A (KCL; at tt_025C_1v80 nand2_1 A&B the sides
  read 3.0086 and 3.0075 pA).
- I(VNB) scales with gmin (9.74e-20 / 7.02e-19 / 6.73e-18 A at gmin 1e-19 / 1e-18 / 1e-17 S): every
  junction carries gmin. Each state now takes two operating points, at gmin 1e-18 and 1e-17 S, and
  extrapolates linearly to gmin = 0. The output-low state A&B reads 1.12e-19 A from that pair and
  1.125e-19 A from the 1e-19/1e-18 pair; the old single point at 1e-20 S read a gmin-set value.
- gmin 1e-18 S rather than lower: at tt_n40C_0v45 nand2_1 with both inputs low fails every operating-point
  method at 1e-19 and 1e-20 S; at 1e-18 S it converges.
- Result, nand2_1 tt_n40C_0v60 leakage_power per state (nW): !A&!B 6.4e-9 (two-nfet stack), !A&B 3.4e-8,
  A&!B 2.6e-8, A&B 7.5e-11 (off pfet_01v8_hvt). At tt_025C_1v80 inv_1 is unchanged (2.04869e-4 / 2.70776e-3 nW).
- -40 C sweep after the fix: nand2_1 ok at 0.60 V (112 s char + 123 s held-out) and 0.45 V (111 s + 168 s);
  nand3_1 ok at 0.60 V (161 s + 195 s). nand3_1 at tt_n40C_0v45 still fails: state leakage__1 falls back to a
  transient op at gmin 1e-17 S (deck `comb_nand3_1.sp`, an error naming it, no value). Open.

## Delay distributions

`reports/delay_mc.csv`: tt_mm, seed 20261216, 100 samples, all arcs of a cell in one session per sample.
Spread grows as the supply falls. inv_1 cell_rise sigma/mean at 25 C is 0.155 at 0.60 V, 0.227 at 0.45 V and
0.252 at 0.35 V (0.016 at 1.8 V, earlier run). The falling edge spreads most (nfet_01v8 sigma Vth 52 mV vs the
pfet), worst through the three-nfet stack: nand3_1 fall_transition sigma/mean is 1.02 at 25 C, 0.45 V. The
histograms are right-skewed with single samples at 5-10x the median (`reports/delay_mc_nand3_1_tt_025C_0v45.png`).
inv_4's fall_transition spread at 25 C, 0.45 V is only 0.031. Its mid-grid load is small for a x4 driver, so the
output follows the 5.4 us input ramp.

## Leakage at -40 C: its own session on the R-shorted netlist (session 13)

Measured with ngspice 45 on the extracted netlists, in hand-made decks of the leakage blocks alone and then
in the sweep (`yovmin/characterize/decks/point_leak.sp`, `extract.dc_netlist`):
- nand3_1 tt_n40C_0v45 (the open blocker): state !A&!B&C failed gmin and source stepping at gmin 1e-18 S and
  fell back to a transient op (-0.20 nW). The same happened at 0.35 V (!A&!B&C, -0.055 nW) and 0.30 V
  (A&!B&!C). Its stack node a_193_47 sits between two off nfets. vntol 1e-5 V alone made all eight states
  converge at 0.45/0.40/0.35/0.30 V (commit 08155e9), but the sweep then showed the same failure in other
  cells on the R+C netlist: o2bb2ai_1 tt_n40C_0v60 (states with B1=B2=0, -12.4 nW), mux2i_1 tt_n40C_0v60
  (!A0&A1&!S, 1.75 nW), xnor2_1 tt_n40C_0v45 (!A&!B, -6.9 nW).
- On the R+C netlist even ops that converge depend on the state before (each op starts from the last):
  nand3_1 0.45 V at the default vntol read four states 1.7-6.5 % low after the fallback state;
  o2bb2ai_1 !A1_N&!A2_N&B1&!B2 read 6.77-7.01e-9 nW over vntol 1e-6 to 1e-3.
- At DC the extracted resistors (0.023 Ohm to 3.0 kOhm) carry only leakage, so they can be shorted; they
  only add conductances up to 44 S to a matrix whose stack nodes have about 1e-18 S. On the shorted netlist
  (C dropped too) at vntol 1e-3 V: all 16 o2bb2ai_1 and all 8 nand3_1 states converge; one session per
  state gives the same six digits as one session for all (history gone); against the default vntol where
  that converges the values agree within 0.10 % (o2bb2ai_1, 13 states) and 0.14 % (nand3_1). At vntol
  1e-4 V o2bb2ai_1 !A1_N&!A2_N&B1&B2 (node a_478_297 between the two off B pfets) still fell back.
  tt_025C_1v80 is unchanged: inv_1 2.04869e-4 / 2.70776e-3 nW, nand2_1 four states equal to 6 digits.
- Leakage is now a separate ngspice session (`leak_<cell>.sp`, cached by content) run before the probes, so
  a failed operating point stops the cell in seconds. The timing deck no longer holds leakage blocks.
- Still failing, as errors naming `leak_<cell>.sp` (no value): fa_1 at 0.60 V (A&B&CIN falls back) and
  0.45 V, mux2i_1 at 0.45 V (!A0&A1&!S falls back, A0&A1&S reads -7.2e-11 nW), a21oi_2 at 0.45 V
  (A1&A2&B1 reads -1.04e-11 nW at vntol 1e-3 and -1.35e-10 at 1e-4, falls back at 1e-5 and 1e-6).
  Each is a state whose only path to ground or supply is a stack of off devices, pfet_01v8_hvt on the
  supply side: about 1e-19 A, near the gmin currents (1e-18 S x 0.45 V) the extrapolation removes.
- Doubtful, not resolved: the same class of state in cells that pass. a21oi_2 tt_n40C_0v60
  A1&A2&!B1 / A1&A2&B1 read 1.70e-9 / 2.54e-9 nW on R+C at vntol 1e-5 and 6.88e-10 / 2.67e-10 nW shorted at
  1e-3. The positivity and KCL checks do not catch that (supply side below its float floor). Those states
  are under 1 % of cell_leakage_power (a21oi_2 mean 4.298e-8 -> 4.257e-8 nW, -0.95 %); the per-state
  values in the Liberty are not a measurement to better than a factor of ten there. A method for
  currents below about 1e-18 A at -40 C (a state-by-state stack solution, or higher-precision solves) is
  the next thing to try; it is not made here.

## -40 C sweep (session 13): the six other cells, nand2_1/nand3_1 again, inv_1 at 0.30 V

Run with `python -m yovmin.characterize.sweep --temp -40 ... -j 1` (two chains at a time on two cores of a
machine at load 9-15), held-out included; rows in reports/sweep_status.csv and reports/heldout.csv.
- ok at 0.60 V: a21oi_2, buf_8, mux2i_1, nand2_1, nand3_1, o2bb2ai_1, xnor2_1 (plus inv_1, inv_4 from
  session 12). ok at 0.45 V: buf_8, nand2_1, nand3_1 (the blocker, now 172 s + 201 s), xnor2_1 (plus inv_1,
  inv_4). o2bb2ai_1 (2633 s + 1851 s). inv_1 ok at 0.30 V (94 s + 99 s).
- Errors naming the leakage deck (see the section above): fa_1 at 0.60 V (so 0.45 V skipped), a21oi_2 and
  mux2i_1 at 0.45 V. a21oi_2 0.45 V had been characterised and held-out-checked before the leakage change
  (550 s + 542 s, held-out worst 2.9 % cell_fall, 2.4 % fall_transition); its Liberty and held-out rows were set aside because the
  committed leakage code refuses it.
- So at -40 C no supply has every cell: fa_1 fails at 0.60 V. Without fa_1, every cell run characterises at
  0.60 V; at 0.45 V all but a21oi_2 and mux2i_1.
- Held-out worst per cell, tt_n40C_0v60: a21oi_2 2.2, buf_8 7.6, inv_1 2.6, inv_4 3.1, mux2i_1 5.1, nand2_1 2.5,
  nand3_1 2.0, o2bb2ai_1 6.1, xnor2_1 5.5 %; tt_n40C_0v45: buf_8 8.4, inv_1 2.8, inv_4 4.3, nand2_1 2.5,
  nand3_1 2.1, o2bb2ai_1 6.4, xnor2_1 6.3 %. Every value over 5 % is fall_transition at the midpoint of the largest slew
  interval (buf_8 0.45 V: slew 18.8 ms between 15.0 and 22.7 ms, STA 8.4 % above SPICE at the smallest
  loads; xnor2_1/mux2i_1 0.60 V the same at slew 120 us). The axis is geometric with a 1.52 ratio there, so it
  is not a wider last step: the output transition bends with input slew at the top of the axis. Not fixed
  here; the next thing to measure is a finer top slew interval (or log-slew interpolation, which OpenSTA does
  not do) for these cells.
- inv_1 tt_n40C_0v30: cell_fall worst 13 215 % (SPICE -0.66 us, STA -87.9 us at 4.25 s slew; 38 of 144
  points negative), fall_transition 11.2 %, cell_rise 1.6 %, rise_transition 4.2 %: the cell_fall zero
  crossing again, as at 0.40/0.35 V.
- Run times (wall, per corner, char + held-out): a21oi_2 584 + 527 s, buf_8 962 + 606 s (0.60) and
  550 + 391 s (0.45), mux2i_1 518 + 841 s, nand2_1 227 + 223 s / 282 + 299 s, nand3_1 257 + 201 s /
  172 + 201 s, o2bb2ai_1 1296 + 1763 s / 2633 + 1851 s, xnor2_1 683 + 816 s / 483 + 578 s.
