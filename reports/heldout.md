# Held-out points: direct SPICE vs OpenSTA's interpolation of our tables

tt_025C_1v80, extracted netlists, `yovmin.report.heldout.heldout_points` (summary in `reports/heldout.csv`).
Points: geometric midpoints between neighbouring index_1 and between neighbouring index_2 values of the
grid the tables were characterised on, simulated directly with the same deck machinery; OpenSTA 3.1
`report_dcalc` on a one-cell design with `set_input_transition` and `set_load` gives the table lookup.
User's bound: worst 5 %. The bound is not widened anywhere below.


**Stop 14:** the tt_025C_1v80 rows of inv_1, nand2_1, nand3_1 and xnor2_1 in `heldout.csv` were re-run after the
source/drain resistance fix (README, kit_compare_notes item 11) on the 13 x 7 superset grid: worst inv_1 cell_fall
7.5 % (29.2 ps, the zero-crossing bend described below; 6.5 % before the fix), every other table of the four cells
at most 3.9 % (nand2_1 cell_fall).  The other cells' rows and the near-threshold rows are from before the fix.
## The grid rule (`yovmin/characterize/grids.py`, `char_grids`)

On the kit's own 7 x 7 grids (slew steps 2.3x, buf_8 2.8x) 97 of 5040 held-out values missed 5 %, worst
a21oi_2 17.2 %, buf_8 19.9 %, inv_1 11.5 %, inv_4 100 % (a 2.5 ps miss on a -0.004 ps delay) and 17.6 %
on 20 ps, mostly cell_fall at slews between 0.65 and 1.5 ns, where delay bends towards zero and below as
the slow input lets the output switch before the input's 50 % point. The rule now keeps every kit index
value (so the kit comparison stays on the kit's own points) and splits every slew step wider than 1.6x
into the fewest geometric steps of at most 1.6x (7 -> 13 slews; buf_8 7 -> 19), and every load step wider
than 3x the same way (only inv_4, 3.2x: 7 -> 19 loads, and buf_8, 4.6x). The load split is measured: with
13 slews inv_4 still missed by up to 8 % (38 ps of 729 ps) at large loads, because at slow inputs its delay
is concave in load (slew 1.5 ns: 2.5 ns/pF below 0.17 pF, 1.4 ns/pF above); with 19 loads no inv_4 value
above 20 ps misses. Load steps of 2.3-2.7x (all other cells) showed no load-driven miss.

The templates follow: a 13-slew delay table uses `del_1_13_7` (or `del_1_13_19`) whose index_1 is the
superset of the kit's base slews; OpenSTA reads the per-cell and merged libraries with no warning.

## Before / after (worst relative error per cell, all four tables)

| cell | kit 7 x 7: n, worst, n > 5 % | superset: grid, n, worst, n > 5 % | misses on the superset: largest abs. error, the delays they sit on |
|---|---|---|---|
| a21oi_2 | 720, 17.2 %, 32 | 13 x 7, 1440, 18.7 %, 6 | <= 1.75 ps, cell_fall of 5.9-30.5 ps at slew 1.22 ns, smallest loads |
| buf_8 | 144, 19.9 %, 14 | 19 x 7, 432, 7.9 %, 1 | 5.5 ps, rise_transition 69.6 ps at slew 2.1 ns, 1.1 fF |
| inv_1 | 144, 11.5 %, 8 | 13 x 7, 288, 6.5 %, 2 | <= 3.0 ps, cell_fall of 21-60 ps at slew 1.22 ns |
| inv_4 | 144, 100 %, 14 | 13 x 19, 864, 54 %, 6 | <= 1.06 ps, cell_fall of -12.5 to +19.7 ps (one of -1.5 ps) |
| mux2i_1 | 864, 6.4 %, 8 | 13 x 7, 1728, 3.1 %, 0 | - |
| nand2_1 | 288, 5.9 %, 9 | 13 x 7, 576, 3.9 %, 0 | - |
| nand3_1 | 432, 5.0 %, 0 | 13 x 7, 864, 3.3 %, 0 | - |
| o2bb2ai_1 | 1728, 5.6 %, 9 | 13 x 7, 3456, 2.8 %, 0 | - |
| xnor2_1 | 576, 5.7 %, 3 | 13 x 7, 1152, 2.8 %, 0 | - |
| fa_1 | not run | not run | - |

Pooled over the nine cells on the superset grid: 10800 values, median 0.15 %, 15 above 5 %
(before, kit grid: 5040 values, median 0.25 %, 97 above 5 %).

**What still misses 5 %:** all but one of the 15 superset misses are cell_fall at slews of 0.8-1.2 ns
on delays of -12.5 to +60 ps, with absolute errors of 0.6-3.0 ps; there a relative error divides by a
delay that passes through zero as the input slows (inv_4: -1.5 ps gives 54 %), and we report the absolute
error instead of calling it met. `reports/heldout.csv` carries, per table, `n_near_zero` (|delay| < 5 ps),
`worst_rel_err_off_zero` (worst over the other points) and `worst_abs_err_near_zero_ps`. The misses on
delays of 5.9-60 ps (a21oi_2 1.0-1.75 ps, inv_1 1.4-3.0 ps) and buf_8's 69.6 ps rise_transition (5.5 ps,
7.9 %; its table is not monotonic in load at 5 ns input slew at the smallest loads) are misses of the
user's bound and stay listed as such.

## Not done

- fa_1 (882 kit points, 19 min per extracted run on this machine); buf_8 on its full 19 x 25 grid (the 19 x 7 run above had no load-driven miss).
- `yovmin char --grid full` still passes the kit grid at the shipped supplies
  (`yovmin/characterize/cmd.py`: `comb_grids(...) if s != 1.0 else None`); the superset runs above were
  made with `grids.char_grids` through the same `combinational.characterize`. Switching `cmd.py` to
  `char_grids` (keeping `"reduced"` for `--grid reduced`) makes the rule the default; it costs 1.9x the
  points (inv_4 5x, buf_8 ~10x).
