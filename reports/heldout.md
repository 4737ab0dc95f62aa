# Held-out points: direct SPICE vs OpenSTA's interpolation of our tables

`yovmin heldout --corner tt_025C_1v80 --netlist extracted` (summary in `reports/heldout.csv`).
Points: geometric midpoints between neighbouring index_1 and index_2 values (6 x 6 per table),
simulated directly with the same deck machinery; OpenSTA 3.1 `report_dcalc` on a one-cell design
with `set_input_transition` and `set_load` gives the table lookup. User's bound: worst 5 %.

Cells done: a21oi_2, buf_8, inv_1, inv_4, mux2i_1, nand2_1, nand3_1, o2bb2ai_1, xnor2_1 (fa_1 not finished by the deadline).

- 5040 values; median relative error 0.26%; 96 values (1.9%) above 5 %.
- Where they lie (input slew of the midpoint, ns): 0.0152: 1, 0.186: 2, 0.429: 20, 0.988: 60, 1.06: 6, 2.98: 7.
- Worst per cell: a21oi_2 16.6%, buf_8 14.2%, inv_1 10.5%, inv_4 104.4%, mux2i_1 6.8%, nand2_1 5.9%, nand3_1 5.0%, o2bb2ai_1 5.5%, xnor2_1 5.8%.

Measured reason: the misses sit in the widest slew interval of the kit's grid (0.65 -> 1.5 ns,
2.3x), where delay is strongly non-linear in input slew (cell_fall of inv_1 / inv_4 falls
towards zero and below as the slow input lets the output switch before the input's 50 %
point); bilinear interpolation across that step cannot follow it. The worst relative error
(inv_4 cell_fall, 104 %) is a 2.5 ps miss on a delay of -0.1 ps. Absolute errors stay
below 38 ps everywhere. The bound is not met there and is not widened;
a finer slew grid above 0.65 ns would be needed (the kit's grid is kept for comparability).
