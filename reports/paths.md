# Path correlation: OpenSTA on yovmin Liberty against ngspice replay

Made by `yovmin correlate ... --report`; stage tables under build/sta/<corner>/<design>/stages.csv.

## Notes: library, netlist origin, schematic column, stage misses, near-threshold corners

- Library (tt_025C_1v80, sta_datapath): the merged yovmin Liberty from extracted netlists of all twelve cells, characterised afresh at stop 14 **after the source/drain resistance fix** (extract: nrd=nrs=0 where Magic's R network already holds the S/D resistance; README, kit_compare_notes item 11) (`yovmin char --corner tt_025C_1v80 -j 2`, `make lib`): the ten combinational cells, ebufn_2 (data, three_state_enable, three_state_disable) and dfrtp_1 with clock-to-q, clear, setup/hold, recovery/removal and min_pulse_width (on a machine at load 10-15: fa_1 6390 s, 1638 points; dfrtp_1 2792 s, 357 points; the other ten 77-2537 s). Before the fix (same session, same code otherwise) the same 12 paths read worst 1.9 %, median 0.5 %, path 1 2690.5 ps STA / 2700.2 ps SPICE; after it 2.0 % / 0.6 %, path 1 2508.5 / 2514.5 ps: the extraction moves both sides by 7 %, the correlation not. **Every other section of this file (the near-threshold corners and tt_025C_1v80 sta_comb) was run before the fix**, Liberty and replay on the same pre-fix netlists. Yosys now maps the adders onto fa_1 and every path into a register ends in a setup check: the ten register-to-register paths carry OpenSTA's slack and the setup time it implies (110.6 ps for D falling, 144.5-144.6 ps for D rising, ideal clock, 10 ns period).
- Netlist origin: OpenSTA 3.1.0 write_path_spice wrote the netlists of paths 1-11; path 12 (`_508_/Q -> y[0]`, through ebufn_2 TE_B, the three_state_enable arc TE_Bv->Z Z0) is replayed from the yovmin template (`yovmin/sta/decks/path_netlist.sp`, `yovmin/sta/pathdeck.py`), because write_path_spice segfaults on it. Cause (reproduced on a two-flop + ebufn_2 case, OpenSTA source read): WriteSpice::gatePortValues builds a BDD of the stage output's `function` ("A" for ebufn_2 Z) and asks it for the input pin's variable; TE_B is not in the function, Bdd::findNode returns null and Cudd_NodeReadIndex(null) faults (gdb: SIGSEGV at `and $~1,%rdi; mov (%rdi),%eax`, CUDD's Cudd_Regular(node)->index). Any arc whose input is not in its output's function (also dfrtp_1 RESET_B->Q) crashes it. The template writes the same circuit as write_path_spice (clock or port source, one subckt per stage with the gate, its side-input sources, the net's other cells as loads with their other inputs low, 1e-4 ohm wires); the CI tools test replays the worst sta_comb path from both netlists and requires every stage within 0.5 %. In the replay the enable stage's output starts at the opposite rail (`.ic`) and its data input A switches between the two clock edges while Z is released (ebufn_2 _509_ is released from t = 0 here: TE_B = !Q of a flop in reset). Stage error of the enable arc: -4.5 % (STA 145.0 ps, SPICE 151.9 ps, 5 fF port load); whole path -1.9 %. A three_state_disable arc is refused with a message, not replayed: Liberty's disable delay is a departure into a test load, and a capacitive load never moves.
- Schematic column (kit transistor netlists, no parasitics): the same paths run 1.67-1.71x faster than with the extracted cells the Liberty was made from (path 1: 1612 ps against 2700 ps; path 12 1.55x); the schematic column measures parasitics, not STA error.
- Worst stage, xnor2_1 Bv->Yv +14.4 % (path 8 stage 14, STA 154.4 ps, SPICE 134.9 ps): STA's input slew at `_370_/B` is 117.4 ps, while the path's own driving arc (nand2_1 `_369_` B^->Yv) gives 58.7 ps in STA and 62.7 ps in SPICE. OpenSTA keeps at a pin the largest slew of every arc into its net (graph-based analysis), as for the nand2_1 B^->Yv +27 % stage of the earlier run (there the cell alone with STA's 193 ps ramp gave -2.7 %); not re-simulated with a 117 ps ramp in this session. The paths absorb it (path 8 +1.2 %).
- sta_comb on the CI sample library (inv_1, nand2_1, nand3_1, buf_8; the CI test), worst stage, nand2_1 Bv->Y^ -8.8 % (STA 103.4 ps, SPICE 113.4 ps, input slew 101 ps): a 101 ps linear ramp into the cell with the nand3_1 C pin capacitance (2.726 fF) gives 103.4 ps and into a real nand3_1 101.2 ps (the load and its Miller coupling are not the cause); driven by a real nand3_1 edge of 98.6 ps (20-80 %) the cell takes 113.0 ps. The cause is the shape of a real falling edge, of which NLDM keeps only the 20-80 % time. (Measured on the 7-slew sample library before the replay set gmin 1e-15; the current run on the 13-slew sample, with the replay options, has the same worst arc at -11.0 %: STA 109.5 ps, SPICE 123.0 ps, input slew 74.6 ps, 5 fF port load; not re-analysed.)
- Near-threshold libraries: inv_1, nand2_1, nand3_1 on the scaled 13 x 13 grid from the near-threshold sweep (extracted), merged per corner; buf_8 (sta_comb only, on no timed path) on the reduced 3 x 3 grid where sta_comb is reported. Lowest characterised supply per temperature (this session's sweep, `python -m yovmin.characterize.sweep --no-heldout`, extracted, tt; rows in reports/sweep_status.csv): 25 C 0.15 V for all three (inv_1, nand2_1, nand3_1; the reference inv_1 FO4 stops switching at 0.10 V); -40 C 0.30 V for all three (nand2_1 and nand3_1 also ok at 0.40 and 0.35 V; at 0.25 V every cell's probe did not settle within 8.32e3 s while the reference FO4 still switched, which stops at 0.20 V); 125 C 0.15 V for inv_1 and nand2_1 (FO4 stops at 0.10 V) and 0.20 V for nand3_1 (its probe did not settle within 2.53e4 s at 0.15 V). So the lowest corners are sta_chain at tt_025C_0v15, tt_n40C_0v30, tt_125C_0v15 and fault_nand3_chain at tt_025C_0v15, tt_n40C_0v30, tt_125C_0v20 (the 0.25 V sections at 25 C were the lowest reported before). Whole-path errors there: 1.3, 4.0, 2.4 % and 3.8, 1.7, 0.8 % (bound 10 %). The schematic column failed at tt_n40C_0v30 for both designs (operating point: 'Dynamic gmin stepping failed', 'True gmin stepping failed', 'source stepping failed', then no s0_delay crossing) and at tt_025C_0v15 for fault_nand3_chain (s0_slew no value): those runs stopped with the error naming the deck, and these sections were rerun with the extracted column only (the replay then came from the deck cache: '0 s'; the first runs took 16-23 s per design). Near-zero stage delays: the port ramps with the library's second slew point (13.7 ms at tt_025C_0v15, 728 ms at tt_n40C_0v30), and the first inverter after them switches near its low switching voltage, before the input's 50 % point: STA -221 us and -2.23 ms, SPICE +14.2 us and +8.65 ms. Their relative errors (-1662 %, -126 %) say nothing; the difference is 1.7 % and 1.5 % of the input transition time. sta_chain at tt_n40C_0v30, nand2_1 B^->Yv -23.2 % (STA 53.3 ms, SPICE 69.4 ms, input slew 526 ms): a rising input from a subthreshold pull-up, the real-edge against linear-ramp case of the last note (not re-measured at this corner); the path absorbs it (+4.0 %). sta_comb (Yosys onto inv_1, nand2_1, nand3_1, buf_8; buf_8 characterised on the reduced 3 x 3 grid at tt_n40C_0v30 81 s, tt_125C_0v20 24 s, tt_025C_0v15 64 s) at its lowest corners tt_025C_0v15, tt_n40C_0v30, tt_125C_0v20 (125 C: nand3_1 stops at 0.15 V), extracted column only: +5.2 %, +15.2 %, +13.5 % worst; the two misses are graph-based slew pessimism, measured beside them in their sections (own-slew re-lookup: +7.0 %, +4.1 %).
- Replay options: the replay deck now sets the characterisation decks' `reltol=1e-4 gmin=1e-15`. With ngspice's default gmin (1e-12 S) fault_nand3_chain at 0.25 V replayed 19 % fast (3.650 ms against 4.524 ms; stage 1, nand3_1 Cv->Y^ with the port's linear 144 us ramp, 649 us against the table's 960 us, while the same cell alone with that ramp and 2.015 fF gives 959.8 us at gmin 1e-15). Whole-path error there: +27.1 % -> +2.5 %. At 0.45 V the change is 1.7 points (fault_nand3_chain -4.4 % -> -6.1 %), at 0.60 V 0.3 points.
- sta_chain (rerun after the fix below: 25 C 0.60 V -7.1 %, 0.45 V -6.6 %, 0.25 V -0.2 %; 125 C 0.60 V -7.2 %, 0.45 V -5.0 %) first missed the bound at every near-threshold corner but 0.25 V (-11.2 % to -13.0 %), sta_comb and fault_nand3_chain did not (worst 6.2 %). Two causes, measured at 0.60 V, 25 C: (1) `u5` has both inputs on net n4. OpenSTA times its B->Y arc with A steady, an arc the circuit does not have, and write_path_spice instantiates u5 twice (as a load of n4 with A and B on n4, and as the stage with A held at VDD), so n4 carries three pin loads where the netlist has two. STA 195.7 ns against 276.0 ns replayed (-28 %); with the one physical u5 (A and B both switching) the stage takes 346.8 ns and the path 1.380 us (-19.9 %). Fixed in the case: u5's A is now on the side input b (not an STA or table error). Without u5's stage the path is -7.2 %. (2) Real edges against linear ramps: every stage whose input is a real rising edge from a subthreshold pull-up (X^->Yv) is slower in the replay by 7-16 %, falling-input stages do not (sta_comb stages at 0.60 V: A^/B^/C^ -7.3 to -15.8 %, Av/Bv/Cv -2.3 to +8.0 %; the two port-driven first stages +6.8 and +8.0 %). inv_1 `u3` of sta_chain: STA 117.8 ns; the cell alone with a linear ramp of STA's slew (158.8 ns) into a real nand2_1 B pin gives 117.2 ns (the table and load are right), in the path with the real nand2_1 edge 132.2 ns. NLDM keeps only the 20-80 % time of the input; the cure is in the characterisation (input edges shaped like a cell's output, e.g. through a driver cell), not in STA.

## tt_025C_0v15 fault_nand3_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted cell netlists in 0 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 3.8%, median 3.8%. Worst stage: inv_1 Av->Y^ in path 1, -6.3% (STA 9261819000.00 ps, SPICE 9890220000.00 ps, input slew 3697950750.00 ps, load 2.095 fF). SDF written and read back with no warning, 25/25 delays annotated.

Replayed netlists: 1 from OpenSTA write_path_spice, 0 from the yovmin template (yovmin/sta/decks/path_netlist.sp).

| path | from -> to | stages | STA ps | SPICE ps | rel err | netlist |
|---|---|---|---|---|---|---|
| 1 | x -> y | 6 | 48364560000.00 | 50278800000.00 | -3.8% | write_path_spice |

## tt_025C_0v15 sta_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists in 11 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 1.3%, median 1.3%. Worst stage: inv_1 A^->Yv in path 1, -1662.5% (STA -221233515.62 ps, SPICE 14158900.00 ps, input slew 13721875000.00 ps, load 1.976 fF). SDF written and read back with no warning, 25/25 delays annotated.

Replayed netlists: 1 from OpenSTA write_path_spice, 0 from the yovmin template (yovmin/sta/decks/path_netlist.sp).

| path | from -> to | stages | STA ps | SPICE ps | rel err | netlist |
|---|---|---|---|---|---|---|
| 1 | a -> y | 8 | 54768096000.00 | 54086800000.00 | +1.3% | write_path_spice |

## tt_025C_0v15 sta_comb

2 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted cell netlists in 5 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 5.1%, median 4.1%. Worst stage: nand2_1 B^->Yv in path 1, +225.5% (STA -1146005625.00 ps, SPICE -352122000.00 ps, input slew 23962526000.00 ps, load 2.001 fF). SDF written and read back with no warning, 290/290 delays annotated.

Replayed netlists: 2 from OpenSTA write_path_spice, 0 from the yovmin template (yovmin/sta/decks/path_netlist.sp).

With the paths' own slews (`python -m yovmin.sta.pathslew`): -0.0 % and -0.2 % (graph slews +5.2 %, +3.0 %).

| path | from -> to | stages | STA ps | SPICE ps | rel err | netlist |
|---|---|---|---|---|---|---|
| 1 | b[2] -> par | 8 | 77430592000.00 | 73637000000.00 | +5.1% | write_path_spice |
| 2 | b[4] -> gt | 7 | 75262024000.00 | 73044000000.00 | +3.0% | write_path_spice |

## tt_025C_0v25 fault_nand3_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted cell netlists in 14 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 2.5%, median 2.5%. Worst stage: nand3_1 Cv->Y^ in path 1, +4.8% (STA 1099903500.00 ps, SPICE 1049260000.00 ps, input slew 384220937.50 ps, load 2.015 fF). SDF written and read back with no warning, 25/25 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | x -> y | 6 | 4639292000.00 | 4524410000.00 | +2.5% |

## tt_025C_0v25 sta_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists in 8 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 0.2%, median 0.2%. Worst stage: nand2_1 Bv->Y^ in path 1, +3.9% (STA 684914687.50 ps, SPICE 659039000.00 ps, input slew 68414398.44 ps, load 2.015 fF). SDF written and read back with no warning, 25/25 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | a -> y | 8 | 4624713000.00 | 4615010000.00 | +0.2% |

## tt_025C_0v45 fault_nand3_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted cell netlists in 9 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 6.1%, median 6.1%. Worst stage: nand3_1 C^->Yv in path 1, -10.0% (STA 4554804.69 ps, SPICE 5060960.00 ps, input slew 3145502.69 ps, load 1.935 fF). SDF written and read back with no warning, 25/25 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | x -> y | 6 | 25769580.08 | 27440500.00 | -6.1% |

## tt_025C_0v45 sta_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists in 0 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 6.6%, median 6.6%. Worst stage: nand2_1 B^->Yv in path 1, -15.2% (STA 3205969.73 ps, SPICE 3782680.00 ps, input slew 3116354.74 ps, load 1.980 fF). SDF written and read back with no warning, 25/25 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | a -> y | 8 | 25411896.48 | 27195900.00 | -6.6% |

## tt_025C_0v45 sta_comb

2 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted cell netlists in 11 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 5.2%, median 4.6%. Worst stage: nand2_1 A^->Yv in path 1, -9.8% (STA 4701194.34 ps, SPICE 5210450.00 ps, input slew 5102541.50 ps, load 5.000 fF). SDF written and read back with no warning, 290/290 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | b[2] -> par | 8 | 38794246.09 | 40405300.00 | -4.0% |
| 2 | a[1] -> gt | 8 | 37424398.44 | 39474900.00 | -5.2% |

## tt_025C_0v60 fault_nand3_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted cell netlists in 8 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 4.9%, median 4.9%. Worst stage: inv_1 A^->Yv in path 1, -12.7% (STA 162175.48 ps, SPICE 185745.00 ps, input slew 210502.12 ps, load 5.000 fF). SDF written and read back with no warning, 25/25 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | x -> y | 6 | 1024169.56 | 1076890.00 | -4.9% |

## tt_025C_0v60 sta_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists in 0 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 7.1%, median 7.1%. Worst stage: nand2_1 B^->Yv in path 1, -17.8% (STA 125450.71 ps, SPICE 152656.00 ps, input slew 132836.87 ps, load 2.000 fF). SDF written and read back with no warning, 25/25 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | a -> y | 8 | 1015294.68 | 1092520.00 | -7.1% |

## tt_025C_0v60 sta_comb

2 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted cell netlists in 23 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 6.2%, median 5.3%. Worst stage: nand2_1 B^->Yv in path 2, -17.1% (STA 125633.08 ps, SPICE 151606.00 ps, input slew 132843.66 ps, load 2.030 fF). SDF written and read back with no warning, 290/290 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | b[2] -> par | 8 | 1492442.02 | 1561010.00 | -4.4% |
| 2 | a[1] -> gt | 8 | 1441600.10 | 1536200.00 | -6.2% |

## tt_025C_1v80 sta_comb

2 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists in 15 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 2.8%, median 2.3%. Worst stage: nand2_1 Bv->Y^ in path 2, -11.0% (STA 109.47 ps, SPICE 123.02 ps, input slew 74.62 ps, load 5.000 fF). SDF written and read back with no warning, 290/290 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | b[2] -> par | 8 | 711.79 | 723.97 | -1.7% |
| 2 | a[1] -> gt | 8 | 683.11 | 703.04 | -2.8% |

## tt_025C_1v80 sta_datapath

12 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists in 330 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 2.0%, median 0.6%. Worst stage: xnor2_1 Bv->Yv in path 8, +15.1% (STA 144.25 ps, SPICE 125.33 ps, input slew 108.35 ps, load 2.268 fF). SDF written and read back with no warning, 1789/1813 delays annotated.

Replayed netlists: 11 from OpenSTA write_path_spice, 1 from the yovmin template (yovmin/sta/decks/path_netlist.sp).

Setup checks (ideal clock, period 10000 ps): path 1 _505_/D slack 7357.86 ps, setup 133.69 ps; path 2 _492_/D slack 7452.62 ps, setup 103.55 ps; path 3 _504_/D slack 7462.65 ps, setup 103.58 ps; path 4 _493_/D slack 7446.84 ps, setup 133.69 ps; path 5 _491_/D slack 7559.63 ps, setup 133.53 ps; path 6 _503_/D slack 7627.86 ps, setup 133.49 ps; path 7 _502_/D slack 7688.95 ps, setup 133.58 ps; path 8 _490_/D slack 7771.77 ps, setup 133.53 ps; path 9 _501_/D slack 7822.63 ps, setup 133.59 ps; path 10 _489_/D slack 7928.95 ps, setup 133.57 ps.

| path | from -> to | stages | STA ps | SPICE ps | rel err | netlist |
|---|---|---|---|---|---|---|
| 1 | _471_/Q -> _505_/D | 20 | 2508.45 | 2514.51 | -0.2% | write_path_spice |
| 2 | _446_/Q -> _492_/D | 18 | 2443.83 | 2421.75 | +0.9% | write_path_spice |
| 3 | _471_/Q -> _504_/D | 19 | 2433.77 | 2428.64 | +0.2% | write_path_spice |
| 4 | _447_/Q -> _493_/D | 20 | 2419.47 | 2444.75 | -1.0% | write_path_spice |
| 5 | _446_/Q -> _491_/D | 17 | 2306.84 | 2275.81 | +1.4% | write_path_spice |
| 6 | _471_/Q -> _503_/D | 18 | 2238.65 | 2239.04 | -0.0% | write_path_spice |
| 7 | _471_/Q -> _502_/D | 18 | 2177.47 | 2174.80 | +0.1% | write_path_spice |
| 8 | _446_/Q -> _490_/D | 15 | 2094.70 | 2064.18 | +1.5% | write_path_spice |
| 9 | _471_/Q -> _501_/D | 16 | 2043.78 | 2042.93 | +0.0% | write_path_spice |
| 10 | _446_/Q -> _489_/D | 13 | 1937.48 | 1913.00 | +1.3% | write_path_spice |
| 11 | _494_/Q -> y[0] | 2 | 477.53 | 476.96 | +0.1% | write_path_spice |
| 12 | _508_/Q -> y[0] | 3 | 750.14 | 765.47 | -2.0% | yovmin template |

## tt_125C_0v15 sta_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists in 4 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 2.4%, median 2.4%. Worst stage: inv_1 A^->Yv in path 1, +15.0% (STA 11828487.31 ps, SPICE 10286000.00 ps, input slew 17221863.28 ps, load 2.018 fF). SDF written and read back with no warning, 25/25 delays annotated.

Replayed netlists: 1 from OpenSTA write_path_spice, 0 from the yovmin template (yovmin/sta/decks/path_netlist.sp).

| path | from -> to | stages | STA ps | SPICE ps | rel err | netlist |
|---|---|---|---|---|---|---|
| 1 | a -> y | 8 | 66122898.44 | 64561900.00 | +2.4% | write_path_spice |

## tt_125C_0v20 fault_nand3_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists in 4 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 0.8%, median 0.8%. Worst stage: inv_1 Av->Y^ in path 1, -6.3% (STA 5804482.42 ps, SPICE 6196480.00 ps, input slew 22287753.91 ps, load 5.000 fF). SDF written and read back with no warning, 25/25 delays annotated.

Replayed netlists: 1 from OpenSTA write_path_spice, 0 from the yovmin template (yovmin/sta/decks/path_netlist.sp).

| path | from -> to | stages | STA ps | SPICE ps | rel err | netlist |
|---|---|---|---|---|---|---|
| 1 | s2 -> y | 6 | 56351195.31 | 55911300.00 | +0.8% | write_path_spice |

## tt_125C_0v20 sta_comb

2 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted cell netlists in 4 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 13.5%, median 8.2%. Worst stage: nand2_1 A^->Yv in path 1, +66.0% (STA 15434589.84 ps, SPICE 9295990.00 ps, input slew 19285373.05 ps, load 5.000 fF). SDF written and read back with no warning, 290/290 delays annotated.

Replayed netlists: 2 from OpenSTA write_path_spice, 0 from the yovmin template (yovmin/sta/decks/path_netlist.sp).

Bound missed (10 %) on path 1: +13.5 %. Measured cause, graph-based slews (as at tt_n40C_0v30): path 1's last stage, nand2_1 A^->Yv, is timed with a 19.3 us input slew where its own driver (nand3_1 Cv->Y^) gives 4.47 us (replay 4.45 us): +66.0 % on that stage; along the path's own slews (`python -m yovmin.sta.pathslew`) the path is +4.1 % and that stage +2.8 %. Path 2 +3.0 % (+2.9 % with own slews).

| path | from -> to | stages | STA ps | SPICE ps | rel err | netlist |
|---|---|---|---|---|---|---|
| 1 | b[2] -> par | 8 | 71335117.19 | 62831800.00 | +13.5% | write_path_spice |
| 2 | a[1] -> gt | 8 | 63997097.66 | 62159600.00 | +3.0% | write_path_spice |

## tt_125C_0v45 fault_nand3_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted cell netlists in 7 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 0.5%, median 0.5%. Worst stage: inv_1 Av->Y^ in path 1, -6.0% (STA 125659.52 ps, SPICE 133724.00 ps, input slew 163195.65 ps, load 5.000 fF). SDF written and read back with no warning, 25/25 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | x -> y | 6 | 900642.70 | 895734.00 | +0.5% |

## tt_125C_0v45 sta_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists in 6 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 5.0%, median 5.0%. Worst stage: nand2_1 Av->Y^ in path 1, -12.2% (STA 39918.10 ps, SPICE 45456.20 ps, input slew 32493.43 ps, load 2.132 fF). SDF written and read back with no warning, 25/25 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | a -> y | 8 | 489346.47 | 515217.00 | -5.0% |

## tt_125C_0v45 sta_comb

2 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted cell netlists in 10 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 2.0%, median 1.4%. Worst stage: nand3_1 Cv->Y^ in path 2, -10.8% (STA 48268.73 ps, SPICE 54101.80 ps, input slew 32388.50 ps, load 2.235 fF). SDF written and read back with no warning, 290/290 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | a[4] -> gt | 8 | 1022030.52 | 1029600.00 | -0.7% |
| 2 | b[3] -> par | 8 | 993350.83 | 974237.00 | +2.0% |

## tt_125C_0v60 fault_nand3_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted cell netlists in 6 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 2.9%, median 2.9%. Worst stage: inv_1 Av->Y^ in path 1, -9.2% (STA 13145.71 ps, SPICE 14485.40 ps, input slew 13911.44 ps, load 5.000 fF). SDF written and read back with no warning, 25/25 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | x -> y | 6 | 85984.18 | 88513.90 | -2.9% |

## tt_125C_0v60 sta_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists in 7 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 7.2%, median 7.2%. Worst stage: inv_1 A^->Yv in path 1, -12.2% (STA 4944.77 ps, SPICE 5631.24 ps, input slew 4119.64 ps, load 2.237 fF). SDF written and read back with no warning, 25/25 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | a -> y | 8 | 52790.03 | 56862.70 | -7.2% |

## tt_125C_0v60 sta_comb

2 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted cell netlists in 19 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 3.4%, median 2.8%. Worst stage: inv_1 A^->Yv in path 2, -13.0% (STA 6336.49 ps, SPICE 7280.53 ps, input slew 6243.37 ps, load 2.205 fF). SDF written and read back with no warning, 290/290 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | a[4] -> gt | 8 | 101717.59 | 105290.00 | -3.4% |
| 2 | b[3] -> par | 8 | 99275.15 | 101500.00 | -2.2% |

## tt_n40C_0v30 fault_nand3_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted cell netlists in 0 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 1.7%, median 1.7%. Worst stage: inv_1 A^->Yv in path 1, -125.8% (STA -2227526000.00 ps, SPICE 8650830000.00 ps, input slew 727739264000.00 ps, load 1.916 fF). SDF written and read back with no warning, 25/25 delays annotated.

Replayed netlists: 1 from OpenSTA write_path_spice, 0 from the yovmin template (yovmin/sta/decks/path_netlist.sp).

| path | from -> to | stages | STA ps | SPICE ps | rel err | netlist |
|---|---|---|---|---|---|---|
| 1 | x -> y | 6 | 1642473728000.00 | 1615840000000.00 | +1.7% | write_path_spice |

## tt_n40C_0v30 sta_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted cell netlists in 0 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 4.0%, median 4.0%. Worst stage: nand2_1 B^->Yv in path 1, -23.2% (STA 53342792000.00 ps, SPICE 69419900000.00 ps, input slew 526252352000.00 ps, load 1.873 fF). SDF written and read back with no warning, 25/25 delays annotated.

Replayed netlists: 1 from OpenSTA write_path_spice, 0 from the yovmin template (yovmin/sta/decks/path_netlist.sp).

| path | from -> to | stages | STA ps | SPICE ps | rel err | netlist |
|---|---|---|---|---|---|---|
| 1 | a -> y | 8 | 1800596096000.00 | 1731330000000.00 | +4.0% | write_path_spice |

## tt_n40C_0v30 sta_comb

2 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted cell netlists in 5 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 15.2%, median 15.1%. Worst stage: nand2_1 A^->Yv in path 1, -440.7% (STA -22779470000.00 ps, SPICE 6686090000.00 ps, input slew 1005940352000.00 ps, load 1.916 fF). SDF written and read back with no warning, 290/290 delays annotated.

Replayed netlists: 2 from OpenSTA write_path_spice, 0 from the yovmin template (yovmin/sta/decks/path_netlist.sp).

Bound missed (10 %) on both paths: +15.1 % and +15.2 %. Measured cause, graph-based slews: OpenSTA times each stage with the largest slew of every arc into its input net, not the path's own edge; re-looked-up by OpenSTA along the paths' own arcs (`python -m yovmin.sta.pathslew --corner tt_n40C_0v30 --top sta_comb`, slews propagated stage by stage) the same tables give +6.4 % and +7.0 %. Largest single case: path 1 stage 7, nand2_1 Av->Y^, graph slew 381 ms against 144 ms from its own driver (nand3_1 C^->Yv; the replay's edge 128 ms), +32.7 % -> +4.3 %. Remaining stage errors (-23 % to +23 %) follow rising-input stages (nand3_1 B^->Yv -23.3 %, STA output slew 273 ms against 211 ms in the replay): the real-edge against linear-ramp case of the notes.

| path | from -> to | stages | STA ps | SPICE ps | rel err | netlist |
|---|---|---|---|---|---|---|
| 1 | b[3] -> par | 8 | 2515356160000.00 | 2185740000000.00 | +15.1% | write_path_spice |
| 2 | b[5] -> gt | 7 | 2358911232000.00 | 2047800000000.00 | +15.2% | write_path_spice |

## tt_n40C_0v45 fault_nand3_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists in 11 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 2.1%, median 2.1%. Worst stage: nand3_1 C^->Yv in path 1, -11.6% (STA 968511562.50 ps, SPICE 1096110000.00 ps, input slew 1592851250.00 ps, load 1.921 fF). SDF written and read back with no warning, 25/25 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | x -> y | 6 | 6746694500.00 | 6889740000.00 | -2.1% |

## tt_n40C_0v45 sta_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists in 10 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 0.7%, median 0.7%. Worst stage: nand2_1 A^->Yv in path 1, -8.0% (STA 760006562.50 ps, SPICE 825638000.00 ps, input slew 1605142750.00 ps, load 1.921 fF). SDF written and read back with no warning, 25/25 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | a -> y | 8 | 9466487000.00 | 9528840000.00 | -0.7% |

## tt_n40C_0v45 sta_comb

2 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists in 25 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 3.5%, median 1.9%. Worst stage: nand2_1 B^->Yv in path 2, -10.9% (STA 879229062.50 ps, SPICE 986404000.00 ps, input slew 1578015625.00 ps, load 1.995 fF). SDF written and read back with no warning, 290/290 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | b[5] -> par | 8 | 13198272000.00 | 12752400000.00 | +3.5% |
| 2 | a[1] -> gt | 8 | 12635077000.00 | 12668800000.00 | -0.3% |

## tt_n40C_0v60 fault_nand3_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists in 33 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 5.8%, median 5.8%. Worst stage: nand3_1 C^->Yv in path 1, -17.7% (STA 7250653.32 ps, SPICE 8810680.00 ps, input slew 10170695.31 ps, load 1.929 fF). SDF written and read back with no warning, 25/25 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | x -> y | 6 | 44288507.81 | 46996400.00 | -5.8% |

## tt_n40C_0v60 sta_chain

1 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists in 36 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 4.6%, median 4.6%. Worst stage: nand2_1 B^->Yv in path 1, -16.9% (STA 6732167.97 ps, SPICE 8097710.00 ps, input slew 10094286.13 ps, load 1.954 fF). SDF written and read back with no warning, 25/25 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | a -> y | 8 | 62580992.19 | 65577000.00 | -4.6% |

## tt_n40C_0v60 sta_comb

2 paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with extracted and schematic cell netlists in 26 s. Whole-path error (STA - SPICE) / SPICE with extracted cells: worst 4.8%, median 2.9%. Worst stage: nand2_1 B^->Yv in path 2, -16.8% (STA 6738117.68 ps, SPICE 8095360.00 ps, input slew 10094130.86 ps, load 1.987 fF). SDF written and read back with no warning, 290/290 delays annotated.

| path | from -> to | stages | STA ps | SPICE ps | rel err |
|---|---|---|---|---|---|
| 1 | b[5] -> par | 8 | 88866093.75 | 89817800.00 | -1.1% |
| 2 | a[1] -> gt | 8 | 83944007.81 | 88142100.00 | -4.8% |
