# Path correlation: OpenSTA on yovmin Liberty against ngspice replay

Made by `yovmin correlate ... --report`; stage tables under build/sta/<corner>/<design>/stages.csv.

## Notes: library, unreplayed path, schematic column and stage misses

- Library: the merged yovmin Liberty at tt_025C_1v80 from extracted netlists (a21oi_2, buf_8, inv_1, inv_4, mux2i_1, nand2_1, nand3_1, o2bb2ai_1, xnor2_1 by `yovmin char`; ebufn_2 by the tristate characteriser; dfrtp_1 with its CLK->Q and clear arcs only, because its setup/hold bisections were still running). fa_1 was not characterised yet, so Yosys mapped the adders onto the other cells. Without a setup check the paths into registers are timed as unconstrained (`-unconstrained` in their path arguments); their arrivals are the same.
- Path 12 (`_416_/Q -> y[0]` through ebufn_2 TE_B, the three_state_enable arc) is not replayed: OpenSTA 3.1.0 write_path_spice stops with a segmentation fault on it (each path is written by its own sta process, so the other paths are unaffected). The ebufn_2 A->Z path (11) is replayed.
- Schematic column (kit transistor netlists, no parasitics): the same paths run 1.67-1.74x faster than with the extracted cells the Liberty was made from (path 1: 1270 ps against 2127 ps); the schematic column measures parasitics, not STA error.
- Worst stage, nand2_1 B^->Yv +27 % (path 3 stage 9, STA 104.3 ps, SPICE 82.0 ps): STA's input slew at `_335_/B` is 193 ps, while the path's own driving arc (o2bb2ai_1 A1_N^->Y^) gives 99.5 ps in STA and 94.9 ps in SPICE. OpenSTA keeps at a pin the largest slew of every arc into its net (graph-based analysis), here from another arc of `_334_`. The cell alone in ngspice with a 193 ps linear ramp and 5.236 fF gives 107.2 ps, so the table is right (-2.7 %): the stage excess is graph-based slew pessimism, and the paths absorb it (+0.5 %). The same holds for nand3_1 C^->Yv +18 % (input slew 195 ps).
- sta_comb on the CI sample library (inv_1, nand2_1, nand3_1, buf_8; the CI test), worst stage, nand2_1 Bv->Y^ -8.8 % (STA 103.4 ps, SPICE 113.4 ps, input slew 101 ps): a 101 ps linear ramp into the cell with the nand3_1 C pin capacitance (2.726 fF) gives 103.4 ps and into a real nand3_1 101.2 ps (the load and its Miller coupling are not the cause); driven by a real nand3_1 edge of 98.6 ps (20-80 %) the cell takes 113.0 ps. The cause is the shape of a real falling edge, of which NLDM keeps only the 20-80 % time.

## tt_025C_0v45 sta_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted cell netlists in 5 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 4608.8%, median 4608.8%. Worst stage: nand2_1 Bv->Y^ in path 1, +9327.0% (STA 303527625.00 ps, SPICE 3219770.00 ps, input slew 417707.55 ps, load 556.004 fF). SDF written and read back with no warning, 25/25 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | a -> y | 8 | 1505544000.00 | 31973100.00 | +4608.8% |

## tt_025C_0v60 sta_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted cell netlists in 0 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 177.8%, median 177.8%. Worst stage: nand2_1 Av->Y^ in path 1, +492.4% (STA 793600.83 ps, SPICE 133962.00 ps, input slew 168892.03 ps, load 27.163 fF). SDF written and read back with no warning, 25/25 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | a -> y | 8 | 3149670.90 | 1133980.00 | +177.8% |

## tt_025C_1v80 sta_comb

2 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists in 21 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 2.2%, median 1.2%. Worst stage: inv_1 A^->Yv in path 1, +14.6% (STA 37.08 ps, SPICE 32.34 ps, input slew 23.05 ps, load 5.102 fF). SDF written and read back with no warning, 230/230 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | a[3] -> gt | 6 | 653.96 | 654.99 | -0.2% |
| 2 | b[5] -> par | 5 | 624.80 | 611.45 | +2.2% |

## tt_025C_1v80 sta_datapath

12 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists: 581 s for the 11 extracted decks, 341 s more for the schematic column (2 ngspice workers on a machine at load ~25). Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 1.3%, median 0.5%. Worst stage: nand2_1 B^->Yv in path 3, +27.2% (STA 104.29 ps, SPICE 81.99 ps, input slew 193.15 ps, load 5.236 fF). SDF written and read back with no warning, 1185/1209 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | _390_/Q -> _413_/D | 14 | 2125.64 | 2126.78 | -0.1% |
| 2 | _366_/Q -> _400_/D | 14 | 2035.31 | 2026.61 | +0.4% |
| 3 | _366_/Q -> _401_/D | 14 | 2009.06 | 1998.62 | +0.5% |
| 4 | _390_/Q -> _412_/D | 13 | 1964.02 | 1978.79 | -0.8% |
| 5 | _366_/Q -> _399_/D | 13 | 1892.25 | 1868.22 | +1.3% |
| 6 | _390_/Q -> _411_/D | 12 | 1844.08 | 1841.61 | +0.1% |
| 7 | _390_/Q -> _410_/D | 12 | 1740.30 | 1727.70 | +0.7% |
| 8 | _366_/Q -> _398_/D | 11 | 1696.10 | 1674.61 | +1.3% |
| 9 | _366_/Q -> _397_/D | 10 | 1577.02 | 1581.07 | -0.3% |
| 10 | _390_/Q -> _409_/D | 10 | 1573.14 | 1560.71 | +0.8% |
| 11 | _402_/Q -> y[0] | 2 | 513.80 | 513.20 | +0.1% |
| 12 | _416_/Q -> y[0] |  | 236.39 |  | not replayed: OpenSTA write_path_spice segmentation fault |
- Near-threshold (tt_025C_0v60, tt_025C_0v45; only inv_1 and nand2_1 characterised there, so the structural chain tests/cases/sta_chain.v): the path misses by +178 % and by 46x. Cause, measured: the library's inv_1 pin A `rise_capacitance` is 27.2 fF at 0.60 V and 556 fF at 0.45 V (2.6 fF at 1.80 V, fall_capacitance 1.8 fF at 0.60 V), so every stage driving an inv_1 input with a rising edge is timed into a load 10-300x too large (`load_fF` in build/sta/<corner>/sta_chain/stages.csv). The first stage, which drives a nand2_1 input (1.96 fF), agrees within 4.3 % at 0.45 V and 7.6 % at 0.60 V. The fix belongs in the pin-capacitance measurement below the shipped supplies (yovmin/characterize/pincap.py), not in the correlation; the bound is not met at these corners until it is fixed.
