# Logic VDDmin: ring oscillators and static chains under mismatch (issue 7)

Method: reference paper 000 (sections 2 and 3.1).  Every number below is from this
project's ngspice 45 runs (`yovmin vddmin ...`); summary rows are in `reports/vddmin.csv`,
per-sample values in `build/vddmin/*.csv` (not committed); the agreement and run-time tables
are printed by `yovmin vddmin tables`.

**All results here are at gmin 1e-15 S.**  Earlier rows (made with ngspice's default gmin
of 1e-12 S) are gone from the CSV: that shunt on every junction rivals the subthreshold
currents near VDDmin and raised VDDmin (11-stage chain, same seeds: 190 -> 136 mV at 25 C,
438 -> 269 mV at -40 C; here inv_1 x11 ring at -40 C: 454 mV at 1e-12 S, 229 mV at 1e-15 S).

## Set-up

- Cells: Magic R+C extracted netlists (`yovmin.extract.netlist(cell, "extracted")`), kit
  port order; signal on input A, unused NAND inputs tied to VPWR (as in the paper).
- Models: `.lib <combined>/sky130.lib.spice tt_mm` (choice below), `.option temp` explicit,
  `.option gmin=1e-15` and `.option vntol=1e-4` in every ring/chain deck (test:
  `tests/unit/test_vddmin_decks.py::test_every_deck_template_sets_gmin`).
- vntol 1e-4 V (default 1e-6 V), measured reason: at -40 C near VDDmin node conductances are
  about 1e-15 S and Newton's updates there stay above 1 uV; the chain's operating point then
  failed Newton, gmin and source stepping, and ngspice's fallback (a 10 us pseudo-transient,
  while node time constants are seconds) returned a non-DC state: nand2_1 x11, -40 C, seed 1
  sample 0 read 282 mV with the default and 205 mV with 1e-4 V (203-205 mV at gmin 1e-17 and
  1e-18 S).  0.1 mV is a tenth of the bisection step; inv_1 x11 25 C is unchanged (same
  per-sample VDDmin).
- One ngspice session per sample, `.option seed = 1000003*S + i` for sample i of base seed S
  (`montecarlo.sample_seed`): every sample is reproducible alone, independent of worker
  count and order; the samples run in a process pool (`-j`, 3 here).
- The whole bisection of a sample is inside its session (`.control` while-loop, `alter vdd`).
  The deck prints BSIM `vth` of every device of stage 1 and stage N at the same operating
  point before and after the bisection; the parser refuses a sample where any differs.
- Supply search (ring and chain alike): start at 0.6 V (must pass, else an error naming
  the deck), coarse descent by 50 mV to the first failure, then bisection on a **1 mV grid**
  until pass and fail are 1 mV apart.  VDDmin = lowest passing supply.

### Ring: oscillation criterion
- Start: `tran ... uic` from 0 V on every node but VPWR; stage 1's input is a B source
  `v(yN) * max(0, min(1, 2 t/ttr - 1))`: held at 0 for ttr/2 while the chain settles to its
  input-low state (a defined initial state), then the loop closes over the second half;
  ttr = 1/8 of the window (one extrapolated period = 2N stage delays, more than the chain's
  N-stage settling).  The previous start (an operating point of the chain at t = 0) failed
  dynamic gmin stepping at -40 C (inv_1 x11 seed 1 sample 33, 239 mV); on the 10 CI samples
  and all 100 samples at 25 C and 125 C both starts give the same VDDmin statistics.
- Window: `2 (K+1)` periods extrapolated from the period measured at the lowest passing
  supply, times `g^((Vpass - V)/50 mV)`, `g` = 6 to start and raised to 1.5x the ratio measured
  between coarse steps.  A failing supply is re-run once with a 4x longer window before it
  counts.
- "Oscillates" (node y1, last half of the window): K = 3 rising crossings of mid + 10 % VDD
  and 3 falling crossings of mid - 10 % VDD, mid being the middle of the node's range in
  that half, i.e. a sustained peak-to-peak swing of at least 20 % VDD (`--criterion swing`,
  default; the paper's level-shifting buffer).  `--criterion full` (10 % / 90 % VDD) exists;
  the weak pfet_01v8_hvt keeps a slow ring's high level below 90 % VDD long before it stops.

### Static chain
The chain deck has the ring's instances in the ring's order (same seed, same draws:
checked per sample, `vth` of the probed devices equal in both decks), every stage input on
one source y0.  Per supply:
1. One DC sweep of y0 (VDD -> 0, 400 steps) is every stage's own transfer curve with its own
   devices; `vm_k` = where `v(y_k) = v(y0)`.
2. The chain's levels are those curves cascaded, from input 0 and from input VDD: level k is
   curve k read at level k-1, by linear interpolation on the sweep grid (the reference
   paper's figure 13: "cascading the (n-1)-stage inverters").  In the chain a stage drives
   only the next gate and each curve is taken unloaded, so this is the chain's DC solution.
3. y_k drives stage k+1 and y_N is compared with `vm_1` (the ring cut open).  Pass when every
   level of both inputs is on its own side of the next stage's inversion voltage (margin > 0).

Why cascaded curves and not a DC operating point of the whole chain (the method up to stop
12, levels reached by continuation in a `sel` source that switched the stage inputs from y0
to y(k-1)): at -40 C near VDDmin the last stages of the 31-stage chain move by tens of mV per
mV of supply (inv_1 x31 seed 1000048, stage 28: 0.47, 1.4, 17 and 100 mV at 261, 260, 259 and
258 mV), and the converged levels there depended on the solver tolerances (stage 28 at 259 mV:
16.6 mV at vntol 1e-4 V, 236 mV at vntol 1e-6 V with abstol 1e-18 A); 1 of 100 samples fell
back to ngspice's pseudo-transient op, with `sel` steps of 1/16 and 1/128 alike and also with
continuation in the supply.  Same two samples, ring / old chain / cascade: seed 1000048
254 / 259 (after the fallback) / 255 mV, seed 1000008 226 / 232 / 226 mV.  At 25 C the cascade
gives the same VDDmin as the old chain on every sample checked (inv_1 x11, samples 0-9:
98 ... 158 mV, all equal), in 16 s per sample against 27 s.

## Mismatch model choice (sigma Vth, 100 instances, |Vds| = 50 mV, 25 C)

(Measured last session; the deck now also sets gmin 1e-15 S, which does not enter BSIM's `vth`
at |Vgs| = 0.4 V; not re-run this session.)

`yovmin vddmin sigma-vth --samples 100 --seed 1` (95 % interval of a 100-sample sigma: x0.86-1.16):

| device | W/L um | combined sigma_Vth | ngspice sigma_Vth |
|---|---|---|---|
| nfet_01v8 | 0.42/0.15 | 52.3 mV | 19.5 mV |
| pfet_01v8_hvt | 0.42/0.15 | 21.7 mV | 26.1 mV |
| nfet_01v8 (inv_1's) | 0.65/0.15 | 32.0 mV | 14.6 mV |
| pfet_01v8_hvt (inv_1's) | 1.00/0.15 | 14.0 mV | 17.3 mV |

Choice: **combined**.  Reasons: it is the library the rest of yovmin characterises with
(one model set for timing and VDDmin); its nfet mismatch carries the foundry's geometry
factor (x4.15 at 0.42/0.15, matching the Pelgrom expectation 55.4 mV), which the ngspice
set lacks, so it is the conservative choice for VDDmin; and it loads 3.5x faster, which
pays for 100 sessions.  The ngspice set is run as a sensitivity below.

## Results (gmin 1e-15 S; combined library unless `-ngspicelib`)

`samples` is the count actually run (seed 1, samples 0..n-1); 100 was the target everywhere,
reduced where the time did not allow it (see *Not done*).  `run at`: *stop 14* = this session
(per-sample CSVs in `build/vddmin/` of that run); *earlier* = stops 11-13, whose per-sample files
are gone (only these summary rows and the tables below remain).  The table is `reports/vddmin.csv`.

| gate | stages | temp C | method | samples | mean mV | sigma mV | min mV | max mV | run at |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 11 | -40 | chain | 100 | 224.8 | 21.8 | 177 | 316 | earlier |
| inv_1 | 11 | -40 | ring | 100 | 229.1 | 18.0 | 188 | 314 | stop 14 |
| inv_1 | 11 | 25 | chain | 100 | 139.3 | 23.9 | 95 | 237 | earlier |
| inv_1 | 11 | 25 | chain-ngspicelib | 10 | 99.7 | 10.5 | 78 | 117 | earlier |
| inv_1 | 11 | 25 | ring | 100 | 138.2 | 23.8 | 93 | 237 | earlier |
| inv_1 | 11 | 25 | ring-ngspicelib | 10 | 94.7 | 12.9 | 74 | 116 | earlier |
| inv_1 | 11 | 125 | chain | 100 | 124.1 | 15.9 | 99 | 169 | earlier |
| inv_1 | 11 | 125 | ring | 100 | 124.6 | 15.2 | 104 | 170 | earlier |
| inv_1 | 31 | -40 | chain | 100 | 239.4 | 16.3 | 211 | 315 | earlier |
| inv_1 | 31 | -40 | ring | 100 | 237.8 | 16.4 | 202 | 308 | earlier |
| inv_1 | 31 | 25 | chain | 100 | 153.6 | 18.3 | 121 | 237 | earlier |
| inv_1 | 31 | 25 | ring | 100 | 152.2 | 19.5 | 105 | 237 | earlier |
| inv_1 | 31 | 125 | chain | 100 | 137.7 | 13.6 | 114 | 173 | earlier |
| inv_1 | 31 | 125 | ring | 100 | 136.3 | 14.9 | 108 | 173 | earlier |
| inv_1 | 101 | 25 | chain | 44 | 166.5 | 12.2 | 148 | 192 | earlier |
| inv_1 | 101 | 25 | ring | 44 | 165.5 | 12.2 | 148 | 191 | earlier |
| nand2_1 | 11 | -40 | chain | 100 | 212.0 | 20.3 | 170 | 275 | earlier |
| nand2_1 | 11 | -40 | ring | 100 | 213.1 | 20.4 | 177 | 274 | earlier |
| nand2_1 | 11 | 25 | chain | 100 | 130.9 | 21.9 | 88 | 206 | earlier |
| nand2_1 | 11 | 25 | ring | 100 | 130.7 | 21.7 | 95 | 206 | earlier |
| nand2_1 | 11 | 125 | chain | 100 | 130.9 | 12.2 | 102 | 171 | earlier |
| nand2_1 | 11 | 125 | ring | 100 | 132.2 | 11.1 | 110 | 169 | earlier |
| nand2_1 | 31 | 25 | chain | 100 | 147.7 | 17.0 | 113 | 206 | stop 14 |
| nand2_1 | 31 | 25 | ring | 100 | 146.5 | 17.4 | 115 | 206 | stop 14 |
| nand2_1 | 31 | 125 | chain | 63 | 142.8 | 10.6 | 127 | 181 | stop 14 |
| nand2_1 | 31 | 125 | ring | 63 | 141.5 | 11.5 | 123 | 180 | stop 14 |
| nand3_1 | 11 | -40 | chain | 100 | 208.5 | 21.1 | 158 | 266 | earlier |
| nand3_1 | 11 | -40 | ring | 100 | 209.2 | 19.7 | 176 | 265 | earlier |
| nand3_1 | 11 | 25 | chain | 100 | 128.3 | 20.8 | 84 | 193 | earlier |
| nand3_1 | 11 | 25 | ring | 100 | 128.1 | 20.2 | 89 | 193 | earlier |
| nand3_1 | 11 | 125 | chain | 100 | 183.7 | 13.4 | 159 | 246 | earlier |
| nand3_1 | 11 | 125 | ring | 100 | 184.2 | 13.2 | 161 | 246 | earlier |
| nand3_1 | 31 | 25 | chain | 100 | 146.0 | 15.4 | 115 | 193 | stop 14 |
| nand3_1 | 31 | 25 | ring | 100 | 144.1 | 17.5 | 107 | 193 | stop 14 |

Plots: `reports/vddmin_vs_stages_ring_25C.png` (mean VDDmin vs log10(stages), +-1 sigma bars,
one line per gate, sample counts in the legend), `..._ring_125C.png`, `..._ring_-40C.png`,
`..._chain_25C.png`; histograms `reports/vddmin_hist_<gate>_<stages>_<T>C.png` (ring and chain
of the same samples) and `vddmin_hist_inv_1_11_25C_ngspicelib.png`.

Observations:
- Stage count (inv_1, 25 C, the same first 20 samples; 101 stages: 3 samples, 160.7 mV): 11 stages 128.4 (ring) / 129.2 (chain)
  mV, 31 stages 144.6 / 146.8 mV: +16-18 mV, and the ring sigma falls from 19.0 to 14.7 mV: the ring/chain is set by its worst stage, the largest-of-n behaviour of the
  paper's figures 5-6.  At 125 C (10 samples): 124.6 -> 131.3 mV.
- Temperature (inv_1 x11, 100 samples): 229 mV at -40 C, 138 mV at 25 C, 125 mV at 125 C.
  Cold, the pfet_01v8_hvt (vth about 0.99 V at -40 C, 0.86 V at 25 C) is so weak that the n/p
  imbalance rather than the mismatch sets VDDmin (smaller sigma/mean: 7.9 % vs 17 %).
- Gates (11 stages, 25 C, 20 samples): nand2_1 132.9, nand3_1 130.3 mV (ring), against inv_1's
  128.4 mV on the same 20 seeds: about one standard error (4 mV) apart; with B (and C) tied to
  VPWR the series nfets are on and the stage behaves as an inverter with a weaker pull-down,
  which the pfet_01v8_hvt-limited balance at 25 C barely feels.

### Added at stop 12 (100 samples each, seed 1, same rules; printed by `yovmin vddmin compare`)

- inv_1 x31: 152.2 +- 19.5 mV (ring) / 153.6 +- 18.3 (chain) at 25 C, 136.3 / 137.7 at 125 C, 237.8 +- 16.4 (ring)
  at -40 C: +14 / +12 / +9 mV over 11 stages, the largest-of-n growth, with a smaller sigma at 25 C (23.8 -> 19.5).
- nand2_1 x11 25 C: 130.7 +- 21.7 / 130.9 +- 21.9 mV (the 20-sample 132.9 held); nand3_1 x11 25 C: 128.1 +- 20.2 /
  128.3 +- 20.8 mV.
- nand3_1 x11 125 C: 184.2 +- 13.2 / 183.7 +- 13.4 mV, 60 mV above inv_1's 124.6 at 125 C and above its own 130 mV
  at 25 C. Ring and chain agree (mean +0.5 mV), so it is the gate, not a method. An interpretation, not separately
  measured: with B and C tied to VPWR the pull-down is three subthreshold nfets in series against three parallel
  pfets of which two are held off and leak into Y; off-leakage rises faster with temperature than the stack's
  on-current, so the low level degrades and the stage needs more supply.
- Agreement worst |ring - chain| over these 400 samples: 27 mV (inv_1 x31 25 C, as in the 20-sample set) and 24 mV
  at nand3_1 x11 125 C. The CI bound (23 mV) is for inv_1 x11 at 25 C, its own measured set; the other sets carry
  their own measured worst in the table above.
- -40 C chain, inv_1 x31: 99 of 100 samples converge; seed 1 sample 8 (`chain_inv_1_31_-40C_combined_1000008.sp`)
  falls back to a transient op and is refused by name, so there is no chain row at -40 C (as at 11 stages).
- Wall time, -j 4 on cores 2-7 shared with CI and characterisation: inv_1 x31 ring 55 / 84 / 77 s per sample at
  25 / 125 / -40 C (2.8 / 4.1 / 3.5 s per bisection step), chain 25 / 20 s; nand2_1 x11 25 C ring 46 s, chain
  15 s; nand3_1 x11 125 C (-j 2) ring 67 s, chain 20 s per sample.

### Added at stop 13 (chain = cascaded transfer curves, see *Static chain*)

- Every chain set was re-run with the cascade on the same 100 samples: inv_1 x11 at 25 and 125 C,
  inv_1 x31 at 25 and 125 C, nand2_1 x11 and nand3_1 x11 at 25 C give the same mean, sigma, min
  and max as the DC-chain rows above, to the 0.1 mV printed (e.g. inv_1 x31 25 C 153.6 +- 18.3,
  121-237 mV; nand3_1 x11 25 C 128.3 +- 20.8, 84-193 mV).
- **-40 C chains now exist** (no sample refused): inv_1 x31 239.4 +- 16.3 mV (211-315), against the
  ring's 237.8 +- 16.4 on the same samples: ring - chain mean -1.6, sigma 6.1, worst 30 mV, r 0.93.
  inv_1 x11 224.8 +- 21.8 mV (177-316); its ring row (229.3 +- 18.0) was made with an earlier ring
  deck whose cache is gone, so there is no per-sample comparison at 11 stages, -40 C.
- **101 stages, inv_1, 25 C, 44 samples** (the ring takes 588 s per sample on the shared cores; the
  run was stopped at 44 to leave time for the chains): ring 165.5 +- 12.2 mV (148-191), chain
  166.5 +- 12.2 (148-192); ring - chain mean -1.1, sigma 2.0, worst 9 mV, r 0.99.  Mean VDDmin vs
  stages at 25 C: 138.2 / 152.2 / 165.5 mV at 11 / 31 / 101 stages (+14 mV per decade of stages
  from 11 to 31, +13 from 31 to 101), sigma 23.8 / 19.5 / 12.2 mV: the largest-of-n growth of the
  paper's figure 6, with the spread narrowing as n grows (`vddmin_vs_stages_ring_25C.png`,
  `vddmin_hist_inv_1_101_25C.png`).
- nand2_1 x11, 125 C: ring 132.2 +- 11.1 mV (110-169), chain 130.9 +- 12.2 (102-171); ring - chain +1.4 / 4.8 /
  worst 18 mV.  -40 C: ring 213.1 +- 20.4 (177-274), chain 212.0 +- 20.3 (170-275); ring - chain +1.1 / 8.4 / worst
  31 mV.  nand3_1 x11 -40 C: ring 209.2 +- 19.7 (176-265), chain 208.5 +- 21.1 (158-266); ring - chain +0.8 /
  9.8 / worst 41 mV.  The ngspice-library chain (10 samples) is also unchanged by the cascade (99.7 +- 10.5 mV).
- Agreement bound, measured over every per-sample ring/chain set now on file (inv_1 x31 at three temperatures,
  x101 at 25 C, nand2_1 x11 and nand3_1 x11 at 25/125/-40 C): mean ring - chain within +-1.6 mV
  everywhere; worst single sample 41 mV (nand3_1 x11 -40 C), 31 mV (nand2_1 x11 -40 C), 30 mV (inv_1 x31
  -40 C), at most 27 mV at 25 and 125 C.  Cold, the ring's 20 %-swing criterion and the chain's inversion-voltage criterion part more on single
  samples (sigma of the difference 6-10 mV at -40 C against 4-5 mV warm).  An interpretation, not measured
  separately: near VDDmin at -40 C a ring stage's
  gain is close to one, so a ring keeps a small sustained swing a few mV below the supply where one node of the
  open chain already sits on the wrong side of the next stage's inversion voltage, and the reverse where the
  swing falls under 20 % VDD first.
- Run time (-j 4 on 4 shared cores): chain 10-18 s per 100-sample-set sample at 11-31 stages (0.6-1.1 s
  per bisection step; the DC chain took 15-25 s), 84 s at 101 stages; ring 588 s per sample at 101
  stages (30.5 s per step, 19.3 steps).

### Added at stop 14 (seed 1, 100 samples unless stated; full R+C extracted cells as every row before)

- **inv_1 x11, -40 C, ring re-run on the current ring deck** (the old row came from an earlier ring
  deck), on the samples of the chain row: ring 229.1 +- 18.0 mV (188-314; the old row read 229.3 +- 18.0,
  188-314), chain re-run 224.8 +- 21.8 (177-316, unchanged).  Ring - chain: mean +4.3, sigma 8.3,
  range -18..+37, worst 37 mV (sample 95: ring 214, chain 177 mV), r 0.93; 17 samples have the ring
  more than 10 mV above the chain, 4 more than 10 mV below.  The only set whose mean difference is
  outside -1.9..+1.4 mV; cold, the ring stops first more often than warm (the "every stage mediocre" case
  of the interpretation under *Ring vs chain*; not separately measured).
- **nand2_1 x31, 25 C**: ring 146.5 +- 17.4 mV (115-206), chain 147.7 +- 17.0 (113-206); ring - chain
  -1.2 / 3.8 / worst 23 mV (sample 34: ring 122, chain 145), r 0.98.  Against nand2_1 x11 (130.7 +- 21.7):
  +15.8 mV from 11 to 31 stages with a smaller sigma, as inv_1 (+14.0 mV, 23.8 -> 19.5).
- **nand3_1 x31, 25 C**: ring 144.1 +- 17.5 mV (107-193), chain 146.0 +- 15.4 (115-193); ring - chain
  -1.9 / 5.2 / worst 29 mV (sample 48: ring 111, chain 140), r 0.96; 5 samples have the ring more than
  10 mV below the chain, none more than 10 mV above.  Against nand3_1 x11 (128.1 +- 20.2): +16.0 mV.
  At 31 stages, 25 C: inv_1 152.2, nand2_1 146.5, nand3_1 144.1 mV (ring); the nand rings read
  6-8 mV below inv_1, 2.2-3.1 standard errors (2.6 mV) of a difference of two 100-sample means; at 11
  stages (100 samples each) the order is the same: 138.2 / 130.7 / 128.1 mV.  Worst |ring - chain| at 25 C is now 29 mV (this set; it was
  27 mV, inv_1 x31).
- **nand2_1 x31, 125 C, 63 samples** (the ring run was stopped at the deadline; the chain ran all 100:
  142.9 +- 11.0 mV, 124-181): on samples 0-62 ring 141.5 +- 11.5 mV (123-180), chain 142.8 +- 10.6
  (127-181); ring - chain -1.3 / 3.4 / worst 10 mV, r 0.96.  Against nand2_1 x11 at 125 C (132.2 +- 11.1):
  +9.3 mV; against 25 C at 31 stages (146.5): 5 mV lower, as inv_1 (152.2 -> 136.3).  Unlike nand3_1
  (184 mV at 11 stages, 125 C), nand2_1 does not rise when hot.
- **Agreement bound** over every per-sample set on file (earlier and stop 14): mean ring - chain within
  -1.9..+1.4 mV on the 44-100-sample combined-library sets except inv_1 x11 -40 C (+4.3); worst single sample 41 mV at -40 C (nand3_1 x11, stop 13;
  here inv_1 x11 37 mV), 29 mV at 25 C (nand3_1 x31, new), 24 mV at 125 C (nand3_1 x11, stop 12).  Stated
  bound: |ring - chain| <= 41 mV at -40 C and <= 29 mV at 25 and 125 C, each the measured worst.
- Histograms of the new sets: `reports/vddmin_hist_inv_1_11_-40C.png` (now ring and chain of the same
  samples), `vddmin_hist_nand2_1_31_25C.png`, `vddmin_hist_nand3_1_31_25C.png`, `vddmin_hist_nand2_1_31_125C.png` (63 samples); vs-stages plots regenerated from `reports/vddmin.csv`.

### The source/drain resistance fix (stop 14) and these rows

Every row of this report, stop 14's included, was simulated on extracted netlists made before the
extraction fix of stop 14 (`nrd=0 nrs=0` where Magic's R network already holds the source/drain
resistance, so that the BSIM card's own rsh*nrs, 125 ohm per side on inv_1's nfet, is not added a
second time: README, reports/kit_compare_notes.md item 11).  Checked after the fix on the same
samples (`yovmin vddmin compare ... --no-summary`, fixed netlists):
- inv_1 x11 25 C, seed 7, 10 samples (the CI set): ring and chain per-sample VDDmin identical to the
  pre-fix values on 10 of 10 samples (ring 129.9 +- 17.2, chain 131.1 +- 16.8 mV, ring - chain
  -1.2 / 4.0 / worst 7 mV, as before).  In DC and near VDDmin the currents are pA to nA, so 125-259
  ohm more or less in series moves nothing.
- inv_1 x11 -40 C, seed 1, samples 0-19: ring 222.8 mV after against 221.8 before (5 of 20 samples
  equal, differences -6..+7 mV, mean +1.1), chain 214.2 against 215.2 (12 of 20 equal, -6..+2 mV,
  mean -1.0).  The same few-mV scatter at -40 C as the R-shorted netlist shows above: the cold VDDmin is
  resolved to a few mV by the numerics, not by the series resistance.
So the rows stand; differences of a few mV at -40 C should not be read.

### Speed-up of long rings: measured; none adopted that changes a result

Where the time goes (`rusage` after each `tran`, seed 1 sample 0, inv_1, 25 C, one otherwise idle core;
the steps of a sample: 9 passing coarse steps 600 -> 200 mV, 4 failing runs (2 supplies, each re-run
with the 4x window), 5 passing bisection steps):

| ring | netlist | coarse passes | failing runs incl. 4x | bisection passes | analysis | wall | VDDmin |
|---|---|---|---|---|---|---|---|
| inv_1 x31 | R+C | 16.3 s (60 %) | 4.1 s (15 %) | 6.7 s (25 %) | 27.1 s | 31.3 s | 158 mV |
| inv_1 x31 | R shorted, C kept | 11.3 s | 2.2 s | 3.5 s | 17.0 s | 21.2 s | 158 mV |
| inv_1 x101 | R+C | | | | | 281 s | 158 mV |
| inv_1 x101 | R shorted, C kept | 147.0 s (72 %) | 15.4 s (8 %) | 40.5 s (20 %) | 202.9 s | 209 s | 158 mV |

- The time is in the passing steps at high supply (14-18 s each at 101 stages against 3-5 s for a
  failing run and 7-10 s for a bisection pass): each is 8 periods of 2N sharp edges at a maximum step
  of 1/2000 of the window.  The 4x re-run of a failing supply is cheap (a stopped ring settles and the
  time step grows): 8-15 %.  The settling of the held input (first 1/16 of every window) is inside
  every step and cannot be timed apart in a batch run.
- **`.save v(y1)`** (the ring deck now keeps only the node its control block reads): identical
  results on all 100 samples of inv_1 x11 -40 C (every printed value: supplies tried, outcomes,
  windows, periods, vth) and on 4 samples of nand2_1 x31 25 C.  Time: 23.7 vs 27.1 s of analysis on
  the inv_1 x31 sample above, but 88-94 s vs 85-90 s on the 4 nand2_1 x31 samples run side by side:
  no gain that stands out of this machine's noise.  Kept for memory; not counted as a speed-up.
  Test: `tests/tools/test_ring.py::test_saving_only_the_read_node_changes_nothing` (one CI sample,
  every printed value equal).
- **R shorted, C kept** (`--parasitics c`, `extract.r_shorted_netlist`; the resistors are 150 Ohm to
  1.6 kOhm in inv_1, ten extra nodes per cell): 1.6x less analysis at 31 stages, 1.35x less wall at
  101.  Same per-sample VDDmin at 25 C (inv_1 x11 seed 7, 10 of 10 for ring and chain; the profiled
  x31/x101 samples), but **not at -40 C**: inv_1 x11, seed 1, 100 samples, only 9 equal; c - rc ring
  mean -2.1, sigma 3.8, range -12..+7 mV; chain mean +1.1, sigma 2.1, range -5..+7 mV (ring - chain
  with c: +1.0 / 6.1 / worst 25 mV).  Rejected; the default stays the full R+C netlist.
  An interpretation, not separately measured: the resistors drop microvolts at these currents, so a
  move of several mV says that at -40 C both methods resolve a sample's VDDmin only to a few mV
  (vntol 0.1 mV, time-step control, gain near one), the same order as the cold ring - chain sigma
  (6-10 mV); at 25 C the same perturbation moved nothing.
- **Bracketing the ring from the chain's VDDmin**: not tried.  The ring's window at each supply is
  extrapolated from the period at the last passing supply and the growth factor measured over the
  coarse steps, so a different start changes the windows; equality could not be proven, only shown
  on whole sets.  With the coarse passes at 60-72 % of the time it might save up to about half (an
  estimate from the table, not measured); the compute to validate it on 100 + 20 samples went to the
  31-stage sets, which come first in the brief.

## Mismatch-model sensitivity (inv_1 x11, 25 C, same 10 seeds)

| library | ring mean mV | ring sigma | chain mean mV | chain sigma |
|---|---|---|---|---|
| combined (samples 0-9 of the 100) | 123.1 | 23.4 | 123.2 | 22.1 |
| ngspice | 94.7 | 12.9 | 99.7 | 10.5 |

The ngspice library reads 24-28 mV lower with half the spread: its nfet_01v8 sigma(Vth) is
about 2.2x smaller at the inv_1 size (14.6 vs 32.0 mV, table above).  The same agauss seeds
feed different model sets, so these are other devices, not the same devices re-modelled.
The combined library is the conservative one, as chosen.

## Ring vs chain on the same samples

| set | n | mean ring-chain mV | sigma mV | min mV | max mV | worst abs mV | corr |
|---|---|---|---|---|---|---|---|
| inv_1 x11 25 C combined s1 n100 | 100 | -1.1 | 4.1 | -23 | +6 | 23 | 0.99 |
| inv_1 x11 25 C combined s7 n10 | 10 | -1.2 | 4.0 | -7 | +6 | 7 | 0.97 |
| inv_1 x11 25 C ngspice s1 n10 | 10 | -5.0 | 10.2 | -30 | +6 | 30 | 0.64 |
| inv_1 x11 125 C combined s1 n100 | 100 | +0.5 | 4.1 | -12 | +15 | 15 | 0.97 |
| inv_1 x31 25 C combined s1 n20 | 20 | -2.2 | 6.9 | -27 | +9 | 27 | 0.89 |
| inv_1 x31 125 C combined s1 n10 | 10 | -3.5 | 3.8 | -10 | +0 | 10 | 0.97 |
| nand2_1 x11 25 C combined s1 n20 | 20 | +0.6 | 4.2 | -8 | +8 | 8 | 0.97 |
| nand3_1 x11 25 C combined s1 n20 | 20 | -1.2 | 3.6 | -8 | +6 | 8 | 0.98 |
| nand2_1 x11 25 C combined s1 n100 | 100 | -0.2 | 4.6 | -16 | +11 | 16 | 0.98 |
| inv_1 x31 25 C combined s1 n100 | 100 | -1.3 | 4.3 | -27 | +9 | 27 | 0.98 |
| inv_1 x31 125 C combined s1 n100 | 100 | -1.4 | 3.9 | -18 | +11 | 18 | 0.97 |
| nand3_1 x11 125 C combined s1 n100 | 100 | +0.5 | 4.7 | -24 | +15 | 24 | 0.94 |
| inv_1 x31 -40 C combined s1 n100 (stop 13) | 100 | -1.6 | 6.1 | | | 30 | 0.93 |
| inv_1 x101 25 C combined s1 n44 (stop 13) | 44 | -1.1 | 2.0 | | | 9 | 0.99 |
| nand2_1 x11 125 C combined s1 n100 (stop 13) | 100 | +1.4 | 4.8 | | | 18 | |
| nand2_1 x11 -40 C combined s1 n100 (stop 13) | 100 | +1.1 | 8.4 | | | 31 | |
| nand3_1 x11 -40 C combined s1 n100 (stop 13) | 100 | +0.8 | 9.8 | | | 41 | |
| inv_1 x11 -40 C combined s1 n100 (stop 14) | 100 | +4.3 | 8.3 | -18 | +37 | 37 | 0.93 |
| inv_1 x11 -40 C combined extracted-c s1 n100 (stop 14) | 100 | +1.0 | 6.1 | -17 | +25 | 25 | 0.96 |
| inv_1 x11 25 C combined s7 n10 (stop 14) | 10 | -1.2 | 4.0 | -7 | +6 | 7 | 0.97 |
| inv_1 x11 25 C combined extracted-c s7 n10 (stop 14) | 10 | -1.2 | 4.0 | -7 | +6 | 7 | 0.97 |
| nand2_1 x31 25 C combined s1 n100 (stop 14) | 100 | -1.2 | 3.8 | -23 | +10 | 23 | 0.98 |
| nand2_1 x31 125 C combined s1 n63 (stop 14) | 63 | -1.3 | 3.4 | -10 | +9 | 10 | 0.96 |
| nand3_1 x31 25 C combined s1 n100 (stop 14) | 100 | -1.9 | 5.2 | -29 | +10 | 29 | 0.96 |
Rows above the stop-14 rows are from earlier sessions (per-sample files gone; the stop-13 rows
are copied from the text of *Added at stop 13*, which gave no min/max).  Stop-14 rows are printed
by `yovmin vddmin tables` from this session's per-sample CSVs (the `extracted-c` row is the
rejected R-shorted netlist, for the comparison above).

Bound used by the CI test (`tests/tools/test_ring.py`, inv_1 x11, 25 C, seed 7, 10 samples):
|ring - chain| <= 23 mV, the measured worst over the 110 samples at 25 C (seed 1 sample 81:
ring 148, chain 171 mV).  At gmin 1e-12 S the ring read higher (mean +3.8, worst +25 mV);
at 1e-15 S the mean difference is within +-1.2 mV at 11 stages for every gate and both
temperatures run, correlation 0.97-0.99.  31 stages spread more (worst 27 mV at 25 C, 20
samples); the ngspice library more again (worst 30 mV, 10 samples, correlation 0.64).

Physical reason for the residual (an interpretation consistent with the signs and their
growth with N, not separately measured): the two methods ask different questions of the same
devices.  The chain fails when one static level crosses the next stage's inversion voltage
(large-signal DC criterion, decided by the single worst link).  The ring stops when its
metastable point becomes stable: the product of all N small-signal gains at the common
operating point drops below the Barkhausen limit, and a swing of 20 % VDD can no longer be
sustained.  One bad link with good neighbours breaks the chain but not the loop, whose other
stages restore the swing: the ring then runs below the chain (the negative tail, down to
-23 mV at 11 stages and -27 mV at 31, growing with N because there are more good stages to
compensate).  When every stage is mediocre, the loop gain falls below 1 while every static
level is still on its right side: the ring stops first (positive differences, up to +15 mV).
The near-zero mean says the two effects balance for the typical sample.

## Run time

Wall time per sample is one ngspice session (one sample's whole bisection); a bisection is
16-22 supply steps.  Shared 8-core machine, load average 17-28 during these runs (other
helpers), -j 3.  At load < 4 (start of the session) inv_1 x11 25 C took 6.8 s/sample,
0.36 s/step (ring) and 3.1 s/sample, 0.17 s/step (chain): 1.8x and 4x less than below.

| set | method | n | s/sample | s/bisection step | steps/sample | summed s |
|---|---|---|---|---|---|---|
| inv_1 x11 -40 C combined s1 n100 | ring | 100 | 19.9 | 0.93 | 21.4 | 1995 |
| inv_1 x11 25 C combined s1 n100 | ring | 100 | 12.5 | 0.62 | 20.1 | 1254 |
| inv_1 x11 25 C combined s1 n100 | chain | 100 | 12.3 | 0.75 | 16.5 | 1230 |
| inv_1 x11 25 C combined s7 n10 | ring | 10 | 8.0 | 0.38 | 21.0 | 80 |
| inv_1 x11 25 C combined s7 n10 | chain | 10 | 10.6 | 0.64 | 16.6 | 106 |
| inv_1 x11 25 C ngspice s1 n10 | ring | 10 | 15.1 | 0.73 | 20.8 | 151 |
| inv_1 x11 25 C ngspice s1 n10 | chain | 10 | 11.8 | 0.67 | 17.5 | 118 |
| inv_1 x11 125 C combined s1 n100 | ring | 100 | 30.0 | 1.48 | 20.2 | 2999 |
| inv_1 x11 125 C combined s1 n100 | chain | 100 | 16.7 | 1.01 | 16.6 | 1674 |
| inv_1 x31 -40 C combined s1 n10 | ring | 10 | 28.1 | 1.26 | 22.3 | 281 |
| inv_1 x31 25 C combined s1 n20 | ring | 20 | 29.4 | 1.49 | 19.8 | 587 |
| inv_1 x31 25 C combined s1 n20 | chain | 20 | 11.2 | 0.69 | 16.4 | 224 |
| inv_1 x31 125 C combined s1 n10 | ring | 10 | 32.1 | 1.61 | 20.0 | 321 |
| inv_1 x31 125 C combined s1 n10 | chain | 10 | 7.1 | 0.43 | 16.3 | 71 |
| nand2_1 x11 25 C combined s1 n20 | ring | 20 | 18.4 | 0.91 | 20.2 | 368 |
| nand2_1 x11 25 C combined s1 n20 | chain | 20 | 6.5 | 0.39 | 16.7 | 130 |
| nand3_1 x11 25 C combined s1 n20 | ring | 20 | 19.1 | 0.93 | 20.6 | 381 |
| nand3_1 x11 25 C combined s1 n20 | chain | 20 | 6.5 | 0.39 | 16.6 | 130 |


Total for the table above: 3.4 h of ngspice sessions (summed per-sample wall), about 1 h 50 min
elapsed on 3 workers including reruns after the method fixes.  Ring time grows with stages
(0.6 -> 1.5 -> 13.2 s/step for 11 -> 31 -> 101 stages at 25 C, loaded).

### Run time at stop 14

-j 4 on cores 4-7 (each ngspice on its own core; the other four cores loaded by other work, load
average 11-16).  The inv_1 x11 -40 C ring rows are the `.save` re-run (15.2 s/sample, while the CI ring
tests shared the cores); its first run, without `.save`, took 12.1 s/sample at -j 3.  Printed by
`yovmin vddmin tables`:

| set | method | n | s/sample | s/bisection step | steps/sample | summed s |
|---|---|---|---|---|---|---|
| inv_1 x11 -40 C combined s1 n100 | ring | 100 | 15.2 | 0.71 | 21.5 | 1516 |
| inv_1 x11 -40 C combined s1 n100 | chain | 100 | 5.3 | 0.36 | 14.8 | 533 |
| inv_1 x11 -40 C combined extracted-c s1 n100 | ring | 100 | 13.6 | 0.64 | 21.1 | 1359 |
| inv_1 x11 -40 C combined extracted-c s1 n100 | chain | 100 | 5.6 | 0.38 | 14.7 | 563 |
| inv_1 x11 25 C combined s7 n10 | ring | 10 | 13.1 | 0.62 | 21.0 | 131 |
| inv_1 x11 25 C combined s7 n10 | chain | 10 | 6.2 | 0.37 | 16.6 | 62 |
| inv_1 x11 25 C combined extracted-c s7 n10 | ring | 10 | 12.2 | 0.58 | 21.0 | 122 |
| inv_1 x11 25 C combined extracted-c s7 n10 | chain | 10 | 5.8 | 0.35 | 16.6 | 58 |
| nand2_1 x31 25 C combined s1 n100 | ring | 100 | 83.6 | 4.14 | 20.2 | 8361 |
| nand2_1 x31 25 C combined s1 n100 | chain | 100 | 17.4 | 1.07 | 16.3 | 1743 |
| nand2_1 x31 125 C combined s1 n63 | ring | 63 | 125.1 | 6.13 | 20.4 | 7881 |
| nand2_1 x31 125 C combined s1 n63 | chain | 63 | 13.1 | 0.80 | 16.5 | 827 |
| nand2_1 x31 125 C combined s1 n100 | chain | 100 | 16.2 | 0.98 | 16.5 | 1621 |
| nand3_1 x31 25 C combined s1 n100 | ring | 100 | 151.6 | 7.53 | 20.1 | 15156 |
| nand3_1 x31 25 C combined s1 n100 | chain | 100 | 25.2 | 1.54 | 16.4 | 2524 |

Ring cost per sample at 31 stages, 25 C, -j 4: nand2_1 84 s, nand3_1 152 s, against inv_1 55 s at
stop 12 (31 s on one idle core, profile above): the nand rings cost 1.5-2.8x the inverter ring with the
same 19-21 steps per sample (more devices and extracted nodes per stage).  Elapsed for this session's runs: about 3 h on 4 cores
(about 12 core-hours of ngspice sessions, summed per-sample wall).

## Not done (as of stop 14)

- 31 stages: nand2_1 at -40 C, nand3_1 at 125 C and -40 C not run; nand2_1 at 125 C has 63 ring samples
  (chain 100; agreement over the first 63).  The nand rings cost 84-152 s per sample at 31 stages
  (25 C); each missing set is about 3-5 core-hours (nand2_1 x31 25 C: 2.8, nand3_1 x31 25 C: 4.9,
  summed per-sample wall of ring and chain).
- 101 stages: nothing new.  inv_1 x101 at 25 C remains the 44-sample set of stop 13 (ring 165.5 +- 12.2,
  chain 166.5 +- 12.2 mV; its per-sample files are gone); nothing at -40 or 125 C, nor for nand2_1 /
  nand3_1.  Measured cost: inv_1 x101 ring 281 s per sample on an idle core (full R+C), so a
  100-sample set with its chain is about 10 core-hours; the nand rings would be several times that.
- No result-preserving speed-up was found (see *Speed-up of long rings*): `.save` is identical but
  gains nothing measurable, the R-shorted netlist is faster but moves -40 C results, and bracketing
  from the chain's VDDmin was not tried or validated.
- sigma(Vth) table not re-run (see its note).
- The CI bound (23 mV, inv_1 x11 25 C, its own set) is unchanged; that set (seed 7, 10 samples) was
  re-run this session with the same figures (ring - chain -1.2 / 4.0 / worst 7 mV).
