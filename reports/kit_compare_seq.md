# dfrtp_1 and ebufn_2 against the kit at tt_025C_1v80

Made by `python -m yovmin.characterize.seqcompare --netlist schematic extracted --sensitivity`
from `python -m yovmin.characterize.sequential --cell ebufn_2 dfrtp_1 --netlist schematic --diagonal`.

- Netlist: the kit schematic only; the extracted-netlist run did not fit the time this
  session had (the machine ran at load ~30; dfrtp_1's RC netlist is ~4x slower per transient).
- Delay tables (clock_to_q, clear, ebufn_2 combinational, enable, disable): full 7x7 kit grids.
- Constraint tables: the grid diagonal (i == j) only.  Of those, hold (1.5, 1.5) rise and fall
  and removal (1.5, 1.5) are missing: one bisection iteration each (data edge 0.81 ns before
  the clock's 50 % point, the flop near-metastable) hit ngspice "Timestep too small" at the
  clock's falling edge (t = 25.77 ns) and the runner rejected the deck.  Re-running that
  iteration alone: it fails the same way with method=trap, with 1 Gohm shunts on the
  series sources and with rshunt=1e12; with trtol=1 (default 7) it completes and fails the
  criterion, as its neighbours say.  seq_constraint.sp now sets trtol=1; the numbers in
  this report are from the decks before that change (trtol=7).
- min_pulse_width: 6 of 9 points (slews 0.5 and 1.5 ns) are ramp-limited in both the kit
  and ours (width = full ramp = slew / 0.6), hence the zero median; the 0.01 ns points are
  the real comparison (ours 80 / 117 / 117 ps vs kit 154 / 210 / 181 ps).
- three_state_disable: ours is measured into a fixed test load (3.25 fF + 50 kohm to the
  opposite rail, 10 % of VDD from the pre-edge level), which adds the test load's RC
  (~20-30 ps) to the driver turn-off; the kit's values are flat in load as ours are.
  7 points whose kit value is within 20 ps of zero are counted by absolute error only.

Pushout criterion (setup/hold at slews 0.01/0.01 ns, `seq_pushout_schematic.csv`):

| check | 5 % | 10 % | 20 % | bound (ps) |
|---|---|---|---|---|
| setup rise | 52.4 | 38.9 | 32.9 | 10.5 |
| setup fall | 89.1 | 83.9 | 79.4 | 5.6 |
| hold rise | -20.2 | -21.7 | -23.2 | 2.2 |
| hold fall | -27.0 | -38.9 | -49.4 | 12.0 |

Bound = bisection interval (0.75 ps, the last bracket of a 1 ps resolution) plus half the
spread between the 5 % and 20 % results (`seq_bounds_schematic.csv`).
