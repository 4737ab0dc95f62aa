# dfrtp_1 and ebufn_2 against the kit at tt_025C_1v80, both netlists

Made by

    python -m yovmin.characterize.sequential --cell ebufn_2 dfrtp_1 --netlist extracted   # and schematic
    python -m yovmin.characterize.seqcompare --netlist extracted schematic --heldout --sensitivity --recovery
    python -m yovmin.characterize.seqcompare --netlist extracted schematic --removal-probe -j 1   # removal direct runs
    python benchmarks/removal_node_cap.py --node a_27_47 --fF 3      # and --node a_543_47

Full kit grids for every table (7x7 delays, 3x3 constraints, 3 pulse widths); no diagonal-only
tables any more.  `kit_compare_seq.csv` has the numbers; relative error = (ours - kit) / |kit|;
constraint and disable points whose kit value is within 20 ps of zero count by absolute error only.

## Stop 14: extracted rows after the source/drain resistance fix

The extracted rows of `kit_compare_seq.csv` listed below were re-run after stop 14's extraction fix (`nrd=0
nrs=0` where Magic's R already holds the S/D resistance; README, kit_compare_notes item 11).  The tables and
notes further down are from before it (extracted) and stay for the record; the schematic rows did not change
(the fix touches extracted netlists only).  tt_025C_1v80 is on the full kit grids (dfrtp_1 2792 s at load 10-15);
the other corners on the reduced grid (`python -m yovmin.characterize.sequential --reduced`: delays at the grid's
first and last slew and load, 2 x 2; constraints at the smallest slews; 73 points per corner), 2-11 min per
corner.  Medians: relative for delays, absolute (ps) for constraints and pulse widths.

| corner | points | clock_to_q | clear | combinational | three_state_enable | three_state_disable | setup | hold | recovery | removal | min_pulse_width |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | 73 | 10.7 % | 6.7 % | 40.0 % | 42.5 % | 108.8 % | 26 ps | 3 ps | 48 ps | 61 ps | 36 ps |
| ff_100C_1v95 | 73 | 9.2 % | 4.1 % | 34.2 % | 42.5 % | 130.4 % | 17 ps | 3 ps | 36 ps | 54 ps | 22 ps |
| ff_n40C_1v56 | 73 | 13.9 % | 6.7 % | 43.5 % | 46.2 % | 136.6 % | 34 ps | 8 ps | 90 ps | 70 ps | 58 ps |
| ff_n40C_1v65 | 73 | 12.2 % | 5.0 % | 40.7 % | 43.0 % | 147.8 % | 28 ps | 6 ps | 70 ps | 65 ps | 47 ps |
| ff_n40C_1v76 | 73 | 11.1 % | 3.8 % | 39.2 % | 39.1 % | 160.9 % | 23 ps | 3 ps | 54 ps | 60 ps | 39 ps |
| ff_n40C_1v95 | 73 | 10.2 % | 2.6 % | 37.1 % | 38.1 % | 199.6 % | 17 ps | 3 ps | 38 ps | 52 ps | 30 ps |
| ss_100C_1v40 | 73 | 14.4 % | 25.3 % | 10.7 % | 10.3 % | 35.4 % | 53 ps | 30 ps | 369 ps | 404 ps | 160 ps |
| ss_100C_1v60 | 73 | 13.4 % | 21.6 % | 7.1 % | 6.9 % | 39.8 % | 31 ps | 21 ps | 216 ps | 269 ps | 104 ps |
| ss_n40C_1v60 | 73 | 13.1 % | 19.3 % | 5.7 % | 7.9 % | 83.5 % | 51 ps | 29 ps | 317 ps | 291 ps | 114 ps |
| ss_n40C_1v76 | 73 | 11.2 % | 12.4 % | 14.6 % | 14.8 % | 59.5 % | 31 ps | 21 ps | 199 ps | 200 ps | 72 ps |
| tt_025C_1v80 | 847 | 5.0 % | 2.9 % | 13.3 % | 16.6 % | 96.3 % | 28 ps | 17 ps | 95 ps | 125 ps | 0 ps |
| tt_100C_1v80 | 73 | 3.7 % | 6.3 % | 22.2 % | 24.9 % | 90.3 % | 15 ps | 3 ps | 74 ps | 100 ps | 25 ps |

- tt_025C_1v80 before -> after the fix: clock_to_q 8.8 -> 5.0 %, clear 3.2 -> 2.9 %, setup 35 -> 28 ps, hold
  18 -> 17 ps, recovery 63 -> 95 ps, removal 114 -> 125 ps, ebufn_2 A->Z 20 -> 13 %, enable 21 -> 17 %, disable
  101 -> 96 %.  The flop got faster on both sides of its capture boundary; recovery/removal moved away from the
  kit (their gap is the capture boundary, measured below; not explained further).
- ff corners: ebufn_2 35-46 % and clock_to_q 9-14 %: the same ff pfet model-corner gap as the combinational
  cells (kit_compare_notes: ours/kit rise 1.54-1.65 at ff against 1.25 at tt with the combined library).
- **ebufn_2 fails by name at ss_n40C_1v28 and ss_n40C_1v44** (`ebufn_2_tri_0.01.sp`: 'disable_fall_transition_0'
  no value): at 1.28 V, -40 C, ss the enabled driver holds Z at only 0.476 V against the 50 kohm test load
  (9.5 uA), so the 80 % level the disable transition starts from is never reached.  The test load's resistor
  is scaled only below 1.28 V (the FO4 rule); it has to follow the driver wherever it cannot hold the level.
  Not fixed at stop 14; dfrtp_1 characterised at both corners but is not in the CSV (seqcompare takes a corner's
  two cells together).  ss_n40C_1v40 and ss_n40C_1v35 were not reached.

## Per arc type, median / worst

| cell | arc type | extracted rel. | extracted abs. (ps) | schematic rel. | schematic abs. (ps) |
|---|---|---|---|---|---|
| dfrtp_1 | clock_to_q (196) | 8.8 % / 37 % | 18 / 537 | 25 % / 49 % | 109 / 349 |
| dfrtp_1 | clear (98) | 3.2 % / 20 % | 4.7 / 47 | 18 % / 34 % | 53 / 165 |
| dfrtp_1 | setup (18) | 21 % / 107 % | 35 / 87 | 24 % / 192 % | 39 / 97 |
| dfrtp_1 | hold (18) | 17 % / 125 % | 18 / 57 | 32 % / 257 % | 42 / 114 |
| dfrtp_1 | recovery (9) | 28 % / 230 % | 63 / 109 | 76 % / 1075 % | 240 / 353 |
| dfrtp_1 | removal (9) | 18 % / 27 % | 114 / 169 | 41 % / 60 % | 231 / 378 |
| dfrtp_1 | min_pulse_width (9) | 0 % / 6.4 % | 0 / 13 | 0 % / 54 % | 0 / 115 |
| ebufn_2 | combinational (196) | 20 % / 115 % | 38 / 209 | 6.0 % / 40 % | 11 / 168 |
| ebufn_2 | three_state_enable (196) | 21 % / 121 % | 45 / 206 | 6.8 % / 36 % | 11 / 111 |
| ebufn_2 | three_state_disable (98, 7 near zero) | 101 % / 385 % | 51 / 234 | 54 % / 423 % | 28 / 258 |

- The flop follows the kit far better from the extracted netlist (clock_to_q 8.8 % vs 25 %,
  clear 3.2 % vs 18 %, recovery 63 ps vs 240 ps): the kit's flop was evidently characterised with
  parasitics.  ebufn_2 goes the other way (schematic 6 %, extracted 20 %; extracted transitions
  are 2x the kit's at the smallest load, e.g. rise 83 ps vs 39 ps).
- clock_to_q worst (537 ps, 36 %) is rise_transition at the largest load (0.175 pF): ours 2.03 ns,
  kit 1.49 ns, the same at every clock slew.  Not explained yet.
- min_pulse_width: 6 of 9 points are ramp-limited in both (width = full ramp = slew / 0.6);
  at 0.01 ns the extracted flop gives CLK high 155 / CLK low 197 / RESET_B low 169 ps vs the kit's
  154 / 210 / 181 ps (schematic: 80 / 117 / 117 ps).
- three_state_disable: measured into a fixed test load (3.25 fF + 50 kohm to the opposite rail,
  departure 10 % of VDD from the pre-edge level), which adds the load's RC; the kit's values are
  flat in load as ours are.

## Recovery and removal: why they were far from the kit

Kit: `violation_delay_degrade_pct : 10` on the recovery/removal groups too, so the kit's criterion
is a 10 % clock-to-q degradation like ours.  Measured (`seq_recovery_extracted.csv`,
`seq_recovery_schematic.csv`, ps):

1. **Netlist, the main cause.**  The capture boundary (RESET_B release after the clock edge at
   which the flop still captures D = 1) moves from +119 ps (schematic) to +219 ps (extracted) at
   slews 0.01/0.01: the extracted clock buffers and master latch are slower.  Same criterion,
   recovery median error 240 ps (schematic) -> 63 ps (extracted); removal 231 -> 114 ps.
2. **Criterion.**  Recovery with the 10 % pushout vs capture only (Q reaches 1 and holds,
   pushout 5, the same boundary as pushout 1 and 2) on the extracted netlist, against the kit:

   | clk / reset slew (ns) | 10 % pushout | capture only | kit |
   |---|---|---|---|
   | 0.01 / 0.01 | -165 | -219 | -229 |
   | 0.01 / 0.5 | -62 | -357 | -101 |
   | 0.01 / 1.5 | +230 | -588 | +169 |
   | 0.5 / 0.01 | -304 | -343 | -378 |
   | 1.5 / 0.01 | -394 | -428 | -503 |
   | 1.5 / 1.5 | -89 | -767 | -176 |

   Capture-only matches the kit at one point and misses the slow-reset points by 250-750 ps; the
   10 % pushout follows the kit's trend with RESET_B slew (the release ramp delays the captured Q),
   so the kit's own criterion is the 10 % one and we keep it.  The pushout remaining error
   (ours 35-110 ps later than the kit) grows with clock slew.
3. **Removal: criterion, sign and axes are right; the gap is the same boundary shift as recovery.**
   Ours is 78-169 ps earlier than the kit at every point.  Checked one by one (measured):
   - *Definition and sign.*  Liberty's removal_rising of RESET_B against CLK is the time the
     release of RESET_B must come *after* the rising clock edge so that this edge does not
     capture D (positive = later).  Our deck holds RESET_B low through the clock edge with D = 1,
     releases it at t(CLK 50 %) + x and passes when Q stays low; the bisection value is the
     smallest passing x.  Direct runs (`seq_removal_probe_<netlist>.csv`,
     `python -m yovmin.characterize.seqcompare --removal-probe`): at our value - 2 ps the edge
     captures (Q 1.80 V), at + 2 ps it does not (Q <= 7 mV), at every grid point tried
     (0.01/0.01, 0.01/1.5, 1.5/0.01, 1.5/1.5), both netlists.  Between our value and the kit's
     (+10 ps) Q never leaves 0 (peak <= 8 mV): no Q threshold (5-80 % of VDD) moves removal.
   - *Axes.*  The kit's `vio_3_3_1` template has variable_1 = related_pin_transition (CLK),
     variable_2 = constrained_pin_transition (RESET_B); our index_1 is the CLK ramp, index_2 the
     RESET_B ramp (asserted in `tests/unit/test_sequential_decks.py`).  The width of the
     recovery-removal window (10 % recovery + removal) depends almost only on the RESET_B slew,
     in ours and the kit's alike (extracted, ps; kit in brackets): RESET_B 0.01 ns 54 / 40 / 34
     (72 / 56 / 52) at CLK 0.01 / 0.5 / 1.5 ns, RESET_B 1.5 ns 820 / 731 / 679 (872 / 805 / 761).
     Transposed, the kit's windows would be 72 / 335 / 872 along the CLK slew: the axes are not
     swapped.
   - *An internal-node criterion does not reach the kit either.*  The deepest dip of the slave
     storage node (the NAND that RESET_B holds high; Q is its inverse) after the edge falls below
     10 % of VDD 5-35 ps after our removal and reaches its floor (1-3 %, clock coupling) 20-110
     ps before the kit's value (extracted: 0.01/0.01 floor at ~281 ps, kit 301; 1.5/1.5 at ~829,
     kit 937); on the schematic netlist the floor comes 30-65 ps after ours, 150-320 ps before
     the kit's.
   - *The kit's own pair contradicts our flop's capture boundary, whatever the removal criterion.*
     Any recovery must come before and any removal after the capture boundary.  The kit's
     recovery at 0.01/0.01 (-229 ps: RESET_B released 229 ps after the clock edge still captures
     with <= 10 % pushout) is already past our boundary (219 ps extracted, 120 ps schematic):
     released 236 ps after the edge, our extracted flop captures nothing (probe row above).  So
     the kit's flop holds its master's data longer after the edge than ours.  Both kit values sit
     later than ours by a similar amount (recovery release 39-109 ps later, removal 78-169 ps),
     the removal by 19-82 ps more (the kit's window is wider).  Schematic: 149-353 / 172-378 ps.
   - *What moves the boundary (measured, `benchmarks/removal_node_cap.py`, extracted,
     0.01/0.01, table criterion):* +3 fF on the inverted clock (a_27_47) shifts both sides
     later, removal 219 -> 247, recovery -166 -> -197 ps (window unchanged, 50 ps); +3 fF on the
     master storage node (a_543_47, which the asserted RESET_B must pull up through two series
     hvt pfets after the edge) moves removal 219 -> 350 but recovery only -166 -> -185 (window
     54 -> 165 ps).  The kit's point (removal +82, recovery +63, window +18 ps) is a boundary
     shift, i.e. a slower clock-edge-to-master-feedback path in the circuit the kit was
     characterised from (or its models), plus a slightly slower master overwrite; the
     parasitics explain part of it (schematic -> extracted removes ~100-210 ps of the gap).
   Removal therefore stays as measured (no criterion, sign or axis change); the remaining gap is
   the netlist/model timing of the master latch, not known without the kit's own netlist.
   `tests/tools/test_sequential.py` asserts removal by direct runs 1 ps either side and that
   recovery and removal bracket one capture boundary (released at the recovery's time the edge
   captures; 1 ps after the removal time it does not).
4. Reset pulse timing was checked: every deck releases RESET_B > 1 ns before the first clock and
   verifies Q before the measured edge (clock_to_q decks check Q high before the clear edge; the
   constraint decks' relaxed run must pass first).

## Two more shipped corners: tt_100C_1v80 and ss_100C_1v60 (extracted, reduced grid)

    python -m yovmin.characterize.sequential --cell ebufn_2 dfrtp_1 --corner tt_100C_1v80 ss_100C_1v60 --netlist extracted --reduced -j 1
    python -m yovmin.characterize.seqcompare --corner tt_100C_1v80 --netlist extracted   # rows added to kit_compare_seq.csv

Reduced grid (the CI grid), so these medians are not comparable one to one with the full-grid
25 C rows above: delay tables at the kit's slew and load positions 0 and n // 2 (2 x 2 points per
table), setup/hold/recovery/removal and pulse widths at the smallest slews (0.01 ns) only.  Our
points are matched to the kit's by index value.  OpenSTA reads all four libraries with no warning.
Median relative error (median absolute, ps):

| cell | arc type | tt_100C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| dfrtp_1 | clock_to_q (16) | 6.8 % (8.8) | 12 % (42) |
| dfrtp_1 | clear (8) | 3.1 % (3.1) | 17 % (55) |
| dfrtp_1 | setup (2) | 30 % (21) | 16 % (28) |
| dfrtp_1 | hold (2) | 15 % (5.3) | 23 % (20) |
| dfrtp_1 | recovery (1) | 27 % (61) | 43 % (198) |
| dfrtp_1 | removal (1) | 28 % (85) | 40 % (248) |
| dfrtp_1 | min_pulse_width (3) | 8.1 % (14) | 24 % (89) |
| ebufn_2 | combinational (16) | 31 % (26) | 7.9 % (15) |
| ebufn_2 | three_state_enable (16) | 34 % (23) | 4.7 % (12) |
| ebufn_2 | three_state_disable (8) | 95 % (49) | 39 % (27) |

Recovery/removal at 0.01/0.01 show the same picture as at 25 C: the kit's recovery release
(227 ps after the clock edge at tt_100C_1v80, 465 ps at ss_100C_1v60) lies past our removal
(215 / 373 ps), i.e. past the point where our flop stops capturing; ours: recovery -166 / -267,
removal 215 / 373 ps; kit: -227 / -465, 300 / 621 ps.  At ss_100C_1v60 our flop is faster than the
kit's nearly everywhere (median ours/kit: clock-to-q cell_fall 0.86, cell_rise 0.91, clear 0.79,
pulse widths 0.74-0.86, recovery 0.57, removal 0.60), at tt_100C_1v80 only in recovery/removal
(0.72-0.73; clock-to-q 1.02-1.05, clear 1.00): not investigated further.  Time at -j 1 (shared machine):
tt_100C_1v80 ebufn_2 33 s, dfrtp_1 399 s; ss_100C_1v60 ebufn_2 42 s, dfrtp_1 1004 s.

## Setup/hold absolute bounds

Near zero a relative error says nothing, so setup/hold carry an absolute bound (ps):
bound = bisection interval (the last bracket of the 1 ps resolution) + half the spread between
the 5 % and 20 % pushout results (`seq_bounds_<netlist>.csv`, from `seq_pushout_<netlist>.csv`,
slews 0.01/0.01):

| netlist | check | 5 % | 10 % (table) | 20 % | bisection interval | bound |
|---|---|---|---|---|---|---|
| extracted | hold fall | -24.0 | -40.4 | -55.4 | 0.75 | 16.5 |
| extracted | hold rise | -38.2 | -39.7 | -41.9 | 0.75 | 2.6 |
| extracted | setup fall | 135.5 | 127.3 | 119.8 | 0.75 | 8.6 |
| extracted | setup rise | 107.1 | 83.8 | 62.9 | 0.75 | 22.8 |
| schematic | hold fall | -26.9 | -38.9 | -49.4 | 0.75 | 12.0 |
| schematic | hold rise | -20.2 | -21.7 | -23.2 | 0.75 | 2.2 |
| schematic | setup fall | 89.1 | 83.8 | 78.6 | 0.75 | 6.0 |
| schematic | setup rise | 52.4 | 38.9 | 32.2 | 0.75 | 10.9 |

The bisection interval is measured (x_pass - x_fail of the run); the pushout spread is how far
the value moves when the criterion changes from 5 % to 20 %, i.e. how much of the number is the
choice of criterion rather than the circuit.  A table value is trusted to +-bound.  The bounds
are measured at slews 0.01/0.01 only (the sensitivity decks for the rest of the grid were not run).
The CI test checks one setup and one hold value by direct pass/fail runs 1 ps either side of the
bisection bracket (`tests/tools/test_sequential.py`).

## Held-out (direct SPICE at off-grid slews vs OpenSTA's interpolation of our tables)

`heldout_seq.csv` (summary) and `heldout_seq_points.csv`.  clock_to_q, ebufn_2 combinational,
enable and disable: slew midpoints 0/2/4 x every load midpoint (72 points each).  Setup/hold:
the two diagonal midpoints of the 3x3 constraint grid (0.0707 and 0.866 ns; OpenSTA gives clock
and data the same transition), rise and fall; hold looked up with `report_dcalc -min`.

| netlist | cell | arc type | points | median rel. | worst rel. | worst abs. (ps) |
|---|---|---|---|---|---|---|
| extracted | dfrtp_1 | clock_to_q | 72 | 0.27 % | 1.2 % | 6.4 |
| extracted | dfrtp_1 | setup | 4 | 4.5 % | 8.9 % | 9.5 |
| extracted | dfrtp_1 | hold | 4 | 2.1 % | 15 % | 7.0 |
| extracted | ebufn_2 | combinational | 72 | 0.12 % | 4.5 % | 18.0 |
| extracted | ebufn_2 | three_state_enable | 72 | 0.16 % | 5.3 % | 19.2 |
| extracted | ebufn_2 | three_state_disable | 72 | 0.19 % | 2.1 % | 3.3 |
| schematic | dfrtp_1 | clock_to_q | 72 | 0.47 % | 1.5 % | 4.5 |
| schematic | dfrtp_1 | setup | 4 | 2.6 % | 11 % | 10.3 |
| schematic | dfrtp_1 | hold | 4 | 6.9 % | 13 % | 6.0 |
| schematic | ebufn_2 | combinational | 72 | 0.17 % | 2.0 % | 6.5 |
| schematic | ebufn_2 | three_state_enable | 72 | 0.16 % | 2.4 % | 6.8 |
| schematic | ebufn_2 | three_state_disable | 72 | 0.33 % | 2.3 % | 2.5 |

Setup/hold relative errors reach 9-15 % because the values are small (tens of ps) and the kit's
3-point constraint grid (0.01, 0.5, 1.5 ns) is coarse; absolute errors stay at or under 10.3 ps.
The ebufn_2 extracted worst cases (4.5-5.3 %, 18-19 ps) are the largest-load, slowest-slew
midpoints.

## Leakage (checked against the operating point)

The old leakage was a transient average 150-200 ns after each state change.  Against a DC
operating point of the same state it was 2x too high for dfrtp_1 (state !RESET_B&!CLK&!D&!Q:
67.7 pA, still decaying, vs .op 33.4 pA) and up to 95x for ebufn_2's disabled states (1.35 nW vs
0.014 nW; Z floats on the load, tau ~ ms).  Now: dfrtp_1 holds each state 20 us (33.7 pA, within
1 % of .op; max step 10 ns, Q checked in every state), ebufn_2 uses .op per state (unique).
Ours are still ~4.4x (dfrtp_1) and ~5.3x (ebufn_2) the kit's values: the kit's leakage comes from
other models; the .op agrees with our transient, so this is not a measurement artefact.
The first 20 us run read 1.09 and 2.51 nW in the extracted states RESET_B&CLK&D&Q and
RESET_B&!CLK&!D&Q: the average ended on the next state's edge, whose first current sample
(0.25 uA) fell into the last 10 ns step.  The window now ends hold/40 before the edge; all 12
states read 0.056-0.074 nW on both netlists (the extracted current is still creeping down,
46 -> 37 pA over the last 15 us of a state, so these are upper bounds by ~5 %).

## Below the shipped supplies: tt_025C_0v60 and tt_025C_0v45 (extracted, reduced grid)

`python -m yovmin.characterize.sequential --cell ebufn_2 dfrtp_1 --corner tt_025C_0v60 tt_025C_0v45 --netlist extracted --reduced`

Before: every window used (1.8/V)^3 (64x at 0.45 V) while the delay grows ~5e4x, so the decks
ran out of time.  Now, below 1.28 V (`seqdeck`): windows = 4 x the measured FO4 delay ratio of
the extracted inv_1 (the `grids.fo4` decks); fixed steps, fast edges and the bisection
resolution scale with that ratio (or the slew scale for edges); slew indices follow the grid rule
of `characterize/grids.py` (kit grid x s, every interval split in two; the reduced grid keeps the
first and middle index).  Four things broke on the way and are fixed, each with its measurement
beside the code: pwl times printed with 6 digits merged 0.17 ns edges in long windows (now more
digits when needed); the 50 kohm disable test load swamped the driver at 0.6 V (Z "high" 0.6 mV;
now 50 kohm x delay ratio, driven levels checked); a floating Z crept to 41 % of VDD before the
enable edge at 0.45 V, making the 20 % crossing come before the edge (enable rise transition
43 us vs A->Z 5 us): below 1.28 V TE_B now releases Z and A changes only a few FO4 delays before
the enable edge, and the enable transitions equal A->Z's (5.13 / 1.10 us); the leakage states
are checked for Q.

| | tt_025C_0v60 | tt_025C_0v45 |
|---|---|---|
| FO4 delay ratio / slew scale s / window factor | 2026 / 1800 / 8103 | 49 544 / 44 000 / 198 174 |
| dfrtp_1 clock_to_q rise / fall (smallest slew, 0.5 fF) | 623 / 649 ns | 15.9 / 13.4 us |
| dfrtp_1 clear | 362 ns | 6.33 us |
| dfrtp_1 setup rise / fall | 168 / 523 ns | 4.34 / 7.84 us |
| dfrtp_1 hold rise / fall | -30 / -33 ns | -1.13 / -0.29 us |
| dfrtp_1 recovery / removal | -109 / 398 ns | -3.46 / 9.15 us |
| dfrtp_1 min_pulse_width CLK high / low | 424 / 418 ns | 10.3 / 8.2 us |
| ebufn_2 A->Z rise / fall | 230 / 242 ns | 6.22 / 4.52 us |
| ebufn_2 enable rise / fall (transition) | 194 / 193 ns (209 / 37 ns) | 4.28 / 3.65 us (5.13 / 1.10 us) |
| ebufn_2 disable rise / fall | 144 / 118 ns | 3.36 / 2.76 us |
| leakage dfrtp_1 / ebufn_2 | 0.0047-0.0053 / 0.0013-0.0015 nW | 0.0026-0.0027 / 0.0008 nW |
| time dfrtp_1 (-j 1) / ebufn_2 (-j 2), shared machine | 856 s / 15 s | 714 s / 21 s |

OpenSTA reads both libraries at both corners with no warning (`opensta.read_liberty`, which
fails on any Warning/Error line).  Only the reduced grid was run below 1.28 V, extracted only,
25 C only; no kit reference exists there.

## Run times (this machine, shared, load ~10)

| cell, netlist | grid | decks | wall |
|---|---|---|---|
| ebufn_2 extracted | full | 8 | 56 s (-j 2) |
| ebufn_2 schematic | full | 8 | 43 s (-j 2) |
| dfrtp_1 schematic | full | 71 | ~7 min (-j 2) |
| dfrtp_1 extracted | full | 71 | ~26 min (-j 1) |
| ebufn_2 extracted tt_025C_0v60 / 0v45 | reduced | 3 | 17 s / 51 s (-j 1) |
| dfrtp_1 extracted tt_025C_0v60 / 0v45 | reduced | 12 | 856 s / 714 s (-j 1) |
