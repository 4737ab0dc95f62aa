# Logic VDDmin: ring oscillators and static chains under mismatch (issue 7)

Method: reference paper 000 (sections 2 and 3.1).  Every number below is from this
project's ngspice 45 runs (`yovmin vddmin ...`); summary rows are in `reports/vddmin.csv`,
per-sample values in `build/vddmin/*.csv` (not committed).

## Set-up

- Cells: Magic R+C extracted netlists (`yovmin.extract.netlist(cell, "extracted")`), kit
  port order; signal on input A, unused NAND inputs tied to VPWR (as in the paper).
- Models: `.lib <combined>/sky130.lib.spice tt_mm` (choice below), `.option temp` explicit.
- One ngspice session per sample, `.option seed = 1000003*S + i` for sample i of base seed S
  (`montecarlo.sample_seed`): every sample is reproducible alone, independent of worker
  count and order; the samples run in a process pool.
- The whole bisection of a sample is inside its session (`.control` while-loop, `alter vdd`).
  The deck prints BSIM `vth` of every device of stage 1 and stage N at the same operating
  point before and after the bisection; the parser refuses a sample where any differs.
  They were identical in every sample run (the draws are made once, at parse; `alter`,
  `tran`, `dc` and `op` do not redraw).
- Supply search (ring and chain alike): start at 0.6 V (must pass, else an error naming
  the deck), coarse descent by 50 mV to the first failure, then bisection on a **1 mV grid**
  until pass and fail are 1 mV apart.  VDDmin = lowest passing supply.  11-stage inv_1:
  18.7 ring steps, 15.3 chain steps per sample on average.

### Ring: oscillation criterion
- Initial state: stage 1's input is a B source `v(yN) * min(1, time/tr)`, so the operating
  point is the chain with input 0 (all levels defined) and the loop closes over `tr`.
- Window: `2 (K+1)` periods extrapolated from the period measured at the lowest passing
  supply, times `g^((Vpass - V)/50 mV)`, `g` = 6 to start and raised to 1.5x the ratio measured
  between coarse steps (measured: 3.4x per 50 mV at 25 C, 4.7-5.3x at -40 C; the -40 C runs
  ended with g = 7.95).  A failing supply is re-run once with a 4x longer window before it
  counts (a settled ring is cheap to simulate, so this costs little).
- "Oscillates" (node y1, last half of the window): K = 3 rising crossings of mid + 10 % VDD
  and 3 falling crossings of mid - 10 % VDD, mid being the middle of the node's range in
  that half, i.e. a sustained peak-to-peak swing of at least 20 % VDD (`--criterion swing`,
  default).  This matches the paper's definition (the ring's low swing is amplified by a
  level-shifting buffer tuned to its optimum input level).  `--criterion full` (10 % and
  90 % VDD) is available; on one 11-stage sample it read 233 mV against 192 mV: the weak
  pfet_01v8_hvt keeps a slow ring's high level below 90 % VDD long before it stops.
  Fixed bands on that sample: 10/90 %: 233, 20/80 %: 217, 30/70 %: 209, 35/45 %: 196 mV.

### Static chain
The chain deck has the ring's instances in the ring's order (same seed, same draws:
checked per sample, `vth` of the probed devices equal in both decks).  Each stage input is a
B source `v(sel)*v(y0) + (1-v(sel))*v(y(k-1))` (draws nothing):
1. `sel=1`: every stage input is y0; one DC sweep of y0 (400 steps) is every stage's own
   transfer curve with its own devices; `vm_k` = where `v(y_k) = v(y0)`.
2. `sel=0`: the chain, DC at input 0 and at input VDD.  y_k drives stage k+1, and y_N is
   compared with `vm_1` (the ring cut open).  Pass when every level of both inputs is on its
   own side of the next stage's inversion voltage (margin > 0).

## Mismatch model choice (sigma Vth, 100 instances, |Vds| = 50 mV, 25 C)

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

## Results

| gate | stages | temp C | method | samples | mean mV | sigma mV | min mV | max mV |
|---|---|---|---|---|---|---|---|---|
| inv_1 | 11 | -40 | chain | 10 | 443.1 | 6.0 | 434 | 456 |
| inv_1 | 11 | -40 | ring | 10 | 454.2 | 4.8 | 448 | 463 |
| inv_1 | 11 | 25 | chain | 64 | 199.6 | 12.3 | 180 | 239 |
| inv_1 | 11 | 25 | chain-ngspicelib | 6 | 170.5 | 23.2 | 140 | 210 |
| inv_1 | 11 | 25 | ring | 64 | 203.4 | 10.4 | 188 | 239 |
| inv_1 | 11 | 25 | ring-ngspicelib | 6 | 177.8 | 17.2 | 159 | 210 |
| inv_1 | 31 | 25 | chain | 20 | 208.6 | 7.6 | 198 | 228 |

Methods: `ring` / `chain` = combined library, swing criterion; `-ngspicelib` = the same seeds with the ngspice library (sensitivity; its agauss draws feed a different model set, so these are other devices).  Histograms: `build/vddmin/hist_*.png`; the committed one is `reports/vddmin_hist_inv_1_11_25C.png`.

Stage count (chain, inv_1, 25 C): the mean rises from 199.6 mV (11 stages, 64 samples) to
208.6 mV (31 stages, 20 samples) while sigma falls from 12.3 to 7.6 mV, the largest-of-n
behaviour of the paper's figures 5-6 (a ring is set by its worst stage).  Plot:
`reports/vddmin_vs_stages_chain_25C.png` (`yovmin vddmin plot --method chain --temp 25`).

Temperature: at -40 C VDDmin is 443 (chain) / 454 mV (ring), more than twice the 25 C value
with a smaller spread: the pfet_01v8_hvt vth rises to about 0.99 V cold (0.86 V at 25 C) and
the n/p imbalance, not mismatch, dominates (the paper's "offset").

Library sensitivity (inv_1 x11, 25 C, 6 samples, same seeds): the ngspice library gives
177.8 mV (ring) / 170.5 mV (chain), i.e. 26-29 mV below the combined library's 203.4 / 199.6 mV.

## Ring vs chain on the same samples

| set | n | mean ring-chain mV | sigma mV | min mV | max mV | corr |
|---|---|---|---|---|---|---|
| inv_1_11_-40C_combined_s1_n10 | 10 | +11.1 | 3.5 | +6 | +16 | 0.82 |
| inv_1_11_25C_combined_s1_n64 | 64 | +3.8 | 5.0 | -5 | +20 | 0.92 |
| inv_1_11_25C_ngspice_s1_n6 | 6 | +7.3 | 7.8 | -2 | +19 | 0.97 |

CI set (seed 7, 10 fresh samples, inv_1 x11, 25 C): ring - chain = +12 +8 +25 +14 +4 +9 +1 +5
+3 +3 mV (mean +8.4).  Over all 74 samples at 25 C: -5 to +25 mV, mean +4.4.  Stated bound:
|ring - chain| <= 25 mV per sample (measured worst; a Gaussian mean + 4 sigma bound of 24 mV
from the first 64 was exceeded once, so the tail is heavier than Gaussian).

Residual: the ring reads higher on average and by up to 25 mV on single samples.  The chain
fails at the supply where a static level crosses the next inversion voltage (zero margin).
A ring needs more: a self-sustained oscillation, i.e. small-signal loop gain above 1 around
its metastable point *and* enough regeneration to keep a 20 % VDD swing; near the chain's
failure point the worst stage has a level only just on the right side and its gain is low,
so the ring's swing collapses a few mV (occasionally 10-20 mV) earlier.  The correlation of
the per-sample values is 0.92 at 25 C (64 samples): both methods find the same worst stages.
At -40 C the offset is larger (+11 mV): the pfet_01v8_hvt (vth about 0.99 V cold) is so weak
that the high level degrades gradually, and the dynamic criterion feels it first.

## Run time

Shared 8-core machine; load average 20-35 during these runs (other helpers), so the loaded
figures are 4-5x the unloaded ones.

| run | s/sample | s/bisection step | total |
|---|---|---|---|
| ring inv_1 x11 25 C, first 10 samples (load ~5), -j 2 | 23.1 | 1.27 | 119 s |
| chain inv_1 x11 25 C, first 10 samples, -j 2 | 5.6 | 0.37 | 29 s |
| ring inv_1 x11 25 C, 64 samples, -j 3 (loaded) | 115 | 6.2 | ~40 min |
| chain inv_1 x11 25 C, 64 samples, -j 3 (loaded) | 21.6 | 1.42 | 445 s |
| ring inv_1 x11 -40 C, 10 samples, -j 3 (loaded) | 299 | 18.1 | 1058 s |

Model load is about 3.3 s of each combined-library session (TOOLCHAIN_NOTES section 2).

## Not done (time)

The issue asks for 100 samples, 11/31/101 stages, three gates and three temperatures.
Under the machine's load only the rows in the table were run; the remaining ones are one
CLI line each (`yovmin vddmin compare --gate G --stages N --temp T --samples 100 -j 3`).
