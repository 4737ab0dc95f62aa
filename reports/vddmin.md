# VDDmin: cascaded-PDF calculation against direct Monte Carlo

Made by `yovmin subvt all` (yovmin/subvt/report.py). Combined sky130 model library, kit schematic netlist of inv_1, gmin 1e-15 S in every deck.

## Subthreshold fit (reports/subvt_fit.csv)

| device | T (C) | Vth (V) | C1 (A) | C2 (1/V) | mV/dec | C3 (1/V) | rms ln I | max ln I | Vgs (V) | Vds (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | -40 | 0.816 | 4.27e-05 | 34.13 | 67 | 10.03 | 0.146 | 0.394 | 0.23-0.40 | 0.02-0.40 |
| nfet_01v8 | 25 | 0.766 | 1.61e-05 | 27.05 | 85 | 11.57 | 0.129 | 0.309 | 0.11-0.40 | 0.02-0.40 |
| nfet_01v8 | 125 | 0.689 | 4.93e-06 | 19.99 | 115 | 12.93 | 0.102 | 0.203 | 0.12-0.40 | 0.02-0.40 |
| pfet_01v8 | -40 | 0.883 | 5.11e-05 | 25.54 | 90 | 7.75 | 0.249 | 0.637 | 0.12-0.40 | 0.02-0.40 |
| pfet_01v8 | 25 | 0.731 | 2.78e-06 | 17.08 | 135 | 12.39 | 0.187 | 0.494 | 0.10-0.40 | 0.02-0.40 |
| pfet_01v8 | 125 | 0.497 | 1.06e-06 | 11.43 | 201 | 14.48 | 0.088 | 0.176 | 0.17-0.40 | 0.02-0.40 |
| pfet_01v8_hvt | -40 | 0.994 | 3.73e-05 | 32.17 | 72 | 3.83 | 0.015 | 0.029 | 0.39-0.40 | 0.02-0.40 |
| pfet_01v8_hvt | 25 | 0.859 | 5.97e-05 | 28.98 | 79 | 15.81 | 0.125 | 0.265 | 0.16-0.40 | 0.02-0.40 |
| pfet_01v8_hvt | 125 | 0.651 | 4.09e-06 | 19.71 | 117 | 16.94 | 0.114 | 0.265 | 0.11-0.40 | 0.02-0.40 |

## Transfer curves: model against ngspice (worst |Vout error| / VDD)

| VDD (V) | -40 C | 25 C | 125 C |
|---|---|---|---|
| 0.05 | 50.3 % | 16.7 % | 11.6 % |
| 0.075 | 50.1 % | 10.4 % | 13.4 % |
| 0.1 | 49.7 % | 5.5 % | 14.9 % |
| 0.125 | 49.1 % | 4.2 % | 16.0 % |
| 0.15 | 48.0 % | 6.3 % | 16.4 % |
| 0.2 | 43.6 % | 7.5 % | 14.8 % |
| 0.25 | 37.9 % | 5.5 % | 10.6 % |
| 0.3 | 28.5 % | 3.5 % | 5.8 % |
| 0.35 | 21.7 % | 6.3 % | 6.0 % |
| 0.4 | 20.7 % | 9.8 % | 7.9 % |
| 0.45 | 19.3 % | 11.6 % | 12.8 % |
| 0.5 | 16.4 % | 15.4 % | 16.4 % |
| 0.6 | 12.3 % | 19.6 % | 21.8 % |

- -40 C: breakdown supply (error > 5 % of VDD at it and every higher supply) 0.05 V; within 5 % at: no supply V.
- 25 C: breakdown supply (error > 5 % of VDD at it and every higher supply) 0.35 V; within 5 % at: 0.125, 0.3 V.
- 125 C: breakdown supply (error > 5 % of VDD at it and every higher supply) 0.05 V; within 5 % at: no supply V.

## Sensitivity variant: eq. 1 plus a junction-leakage floor

I = C1 exp(C2 (Vgs - Vth)) (1 - exp(-C3 Vds)) + C0 (1 - exp(-Vds/VT)), fitted over the same window without the floor cut. Not the reference's model; added because ngspice shows a ~1e-14 A drain leakage that exceeds the pfet_01v8_hvt's subthreshold current at -40 C.

| device | T (C) | C1 (A) | C2 (1/V) | C3 (1/V) | C0 (A) | rms ln I | max ln I |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | -40 | 5.45e-05 | 34.62 | 9.48 | 1e-14 | 0.104 | 0.404 |
| nfet_01v8 | 25 | 1.68e-05 | 27.13 | 11.14 | 1.05e-14 | 0.123 | 0.330 |
| nfet_01v8 | 125 | 5.18e-06 | 20.11 | 12.74 | 1.66e-25 | 0.104 | 0.212 |
| pfet_01v8_hvt | -40 | 0.000626 | 37.68 | 11.00 | 1e-14 | 0.057 | 0.382 |
| pfet_01v8_hvt | 25 | 7.26e-05 | 29.34 | 15.26 | 9.83e-15 | 0.105 | 0.278 |
| pfet_01v8_hvt | 125 | 5.42e-06 | 20.48 | 16.85 | 2.61e-30 | 0.133 | 0.351 |

Worst transfer-curve error / VDD with the floor:

| VDD (V) | -40 C | 25 C | 125 C |
|---|---|---|---|
| 0.05 | 0.6 % | 4.3 % | 5.9 % |
| 0.075 | 0.5 % | 3.5 % | 7.7 % |
| 0.1 | 1.0 % | 3.7 % | 8.9 % |
| 0.125 | 2.8 % | 6.3 % | 9.6 % |
| 0.15 | 4.3 % | 6.9 % | 9.7 % |
| 0.2 | 6.7 % | 6.8 % | 8.0 % |
| 0.25 | 9.3 % | 5.2 % | 5.6 % |
| 0.3 | 10.9 % | 3.2 % | 3.8 % |
| 0.35 | 10.9 % | 5.0 % | 8.6 % |
| 0.4 | 10.3 % | 8.5 % | 12.3 % |
| 0.45 | 11.3 % | 11.6 % | 16.7 % |
| 0.5 | 12.1 % | 14.2 % | 18.3 % |
| 0.6 | 17.6 % | 18.7 % | 22.1 % |

- -40 C with the floor: breakdown supply 0.2 V; within 5 % at: 0.05, 0.075, 0.1, 0.125, 0.15 V.
- 25 C with the floor: breakdown supply 0.35 V; within 5 % at: 0.05, 0.075, 0.1, 0.3 V.
- 125 C with the floor: breakdown supply 0.35 V; within 5 % at: 0.3 V.

## Mismatch (tt_mm, 200 samples, inv_1 sizes)

| T (C) | sigma Vth n (mV) | sigma Vth p (mV) | sigma ln Id n | sigma ln Id p |
|---|---|---|---|---|
| -40 | 29.8 | 13.8 | 0.939 | 0.022 |
| 25 | 29.8 | 13.8 | 0.808 | 0.386 |
| 125 | 29.8 | 13.8 | 0.602 | 0.258 |

## VDDmin per temperature and stage count (reports/vddmin_cascade.csv)

Distribution as median with the 10 % and 90 % points. Cascade: P(VDDmin > V) = 2 P_err(V); grid 400 cells over [0, VDD], shift on halving the grid given. Chain MC: per-sample VDDmin on a 2.5 mV grid (stage n checked, both input levels); `P_err=25 %` is the supply where 25 % of samples are wrong with input 0 V (the cascade's own quantity); `any stage` checks every stage.

| T (C) | stages | method | median (mV) | 10 % | 90 % | grid-half shift (mV) | MC P_err=25 % (mV) | MC any stage (mV) |
|---|---|---|---|---|---|---|---|---|
| -40 | 11 | cascade | 173.2 | 136.4 | 206.1 | +0.29 |  |  |
| -40 | 11 | cascade_leakage | 257.9 |  |  |  |  |  |
| -40 | 11 | montecarlo | 272.5 | 257.5 | 290.0 |  | 268.9 | 277.5 |
| -40 | 31 | cascade | 194.0 | 169.5 | 221.3 | +0.44 |  |  |
| -40 | 31 | cascade_leakage | 271.4 |  |  |  |  |  |
| -40 | 31 | montecarlo | 287.5 | 275.0 | 295.0 |  | 287.8 | 290.0 |
| -40 | 101 | cascade | 212.3 | 193.8 | 235.8 | +0.55 |  |  |
| -40 | 101 | cascade_leakage | 280.1 |  |  |  |  |  |
| -40 | 1001 | cascade | 240.5 | 226.6 | 259.6 | +0.66 |  |  |
| -40 | 1001 | cascade_leakage | 292.5 |  |  |  |  |  |
| -40 | 1000001 | cascade | 300.8 | 291.9 | 313.9 | +0.81 |  |  |
| -40 | 1000001 | cascade_leakage | 323.0 |  |  |  |  |  |
| 25 | 11 | cascade | 120.2 | 90.7 | 148.7 | +0.03 |  |  |
| 25 | 11 | cascade_leakage | 131.7 |  |  |  |  |  |
| 25 | 11 | montecarlo | 137.5 | 117.2 | 167.8 |  | 135.8 | 140.0 |
| 25 | 31 | cascade | 138.3 | 117.7 | 162.2 | +0.12 |  |  |
| 25 | 31 | cascade_leakage | 147.1 |  |  |  |  |  |
| 25 | 31 | montecarlo | 155.0 | 137.5 | 175.0 |  | 153.9 | 157.5 |
| 25 | 101 | cascade | 154.3 | 138.2 | 175.3 | +0.25 |  |  |
| 25 | 101 | cascade_leakage | 160.5 |  |  |  |  |  |
| 25 | 1001 | cascade | 179.6 | 167.0 | 197.1 | +0.44 |  |  |
| 25 | 1001 | cascade_leakage | 182.5 |  |  |  |  |  |
| 25 | 1000001 | cascade | 235.4 | 227.1 | 247.6 | +0.61 |  |  |
| 25 | 1000001 | cascade_leakage | 236.1 |  |  |  |  |  |
| 125 | 11 | cascade | 105.2 | 84.2 | 128.2 | +0.00 |  |  |
| 125 | 11 | cascade_leakage | 101.5 |  |  |  |  |  |
| 125 | 11 | montecarlo | 95.0 | 75.0 | 112.8 |  | 90.5 | 97.5 |
| 125 | 31 | cascade | 121.2 | 106.0 | 139.7 | +0.00 |  |  |
| 125 | 31 | cascade_leakage | 117.3 |  |  |  |  |  |
| 125 | 31 | montecarlo | 110.0 | 95.0 | 127.8 |  | 111.5 | 112.5 |
| 125 | 101 | cascade | 134.0 | 121.9 | 149.8 | +0.00 |  |  |
| 125 | 101 | cascade_leakage | 129.6 |  |  |  |  |  |
| 125 | 1001 | cascade | 153.2 | 143.7 | 167.0 | +0.00 |  |  |
| 125 | 1001 | cascade_leakage | 148.2 |  |  |  |  |  |
| 125 | 1000001 | cascade | 200.1 | 192.6 | 211.4 | +0.06 |  |  |
| 125 | 1000001 | cascade_leakage | 193.5 |  |  |  |  |  |

![VDDmin against log10 stages](vddmin_vs_stages.png)

![VDDmin histograms](vddmin_hist.png)

## Largest-value check (reports/extreme_value.csv)

| n | exact peak (sigma) | mean + 2 sqrt(log10 n) | gap (sigma) |
|---|---|---|---|
| 11 | 1.466 | 2.041 | +0.575 |
| 31 | 1.926 | 2.442 | +0.517 |
| 101 | 2.378 | 2.831 | +0.453 |
| 1000 | 3.115 | 3.464 | +0.349 |
| 10000 | 3.735 | 4.000 | +0.265 |
| 100000 | 4.276 | 4.472 | +0.196 |
| 1000000 | 4.762 | 4.899 | +0.137 |

## Model-library sensitivity (25 C, eq. 1 cascade, tt_mm 200 samples each)

Effective sigma = sigma(ln Id at |Vgs| = |Vds| = 0.25 V) / C2: the ngspice library varies more than vth0, so its BSIM-vth sigma understates the current spread.

| library | sigma vth n / p (mV) | effective n / p (mV) | 11 st (mV) | 31 st (mV) | 101 st (mV) | 1001 st (mV) | 1000001 st (mV) |
|---|---|---|---|---|---|---|---|
| combined | 29.8 / 13.8 | 29.9 / 13.3 | 120.0 | 138.1 | 154.0 | 179.2 | 234.8 |
| ngspice | 15.4 / 17.5 | 26.3 / 28.4 | 130.8 | 152.5 | 172.0 | 202.7 | 269.3 |

## gmin sensitivity of the chain Monte Carlo (11 stages, same seeds)

ngspice's default gmin (1e-12 S across every junction and device) carries more current than a subthreshold device near VDDmin; every deck here sets 1e-15 S.

| T (C) | gmin 1e-15 S: P_err=25 % (mV) | gmin 1e-12 S: P_err=25 % (mV) | median 1e-12 S (mV) |
|---|---|---|---|
| -40 | 268.9 | 438.1 | 437.5 |
| 25 | 135.8 | 190.0 | 195.0 |
| 125 | 90.5 | 90.5 | 95.0 |

## Method and reading

- Cascade: one Gaussian u = C2n dVthn - C2p dVthp per stage sets the stage's output exactly (yovmin/vddmin/cascade.py), so the stage-to-stage map is a column-stochastic matrix on the voltage grid; stages draw independent Vth, so the chain is a Markov chain and the (n-1)-stage PDF is K^(n-2) applied to stage 1's output. For 1k and 1M stages K^(n-2) comes from repeated squaring (about 20 products for 1M), exact for the discretised model. The independence is also why VDDmin grows like the largest of n draws: P_fail(n) = 1 - (1 - p)^n for small per-stage p, whose 25 % point moves like mean + c sqrt(log n) sigma (eq. 4, checked below).
- Stage counts 1001 and 1000001 stand for 1k and 1M (a ring needs an odd count).
- The chain MC uses the same inv_1 netlist and tt_mm draws of every device parameter; the cascade varies only Vth (sigma measured above) and uses the fitted eq. 1. Their difference follows the transfer-curve error tables: where eq. 1 misses the drain leakage floor (-40 C: the pfet_01v8_hvt is weaker than the leakage) the cascade is far too optimistic; with the floor added the gap shrinks to the size of the remaining transfer-curve error.

## Cascade against chain Monte Carlo

- -40 C, 11 stages: cascade 173.2 mV, MC median 272.5 mV (-99.3 mV); against MC P_err=25 % 268.9 mV (-95.7 mV). With the leakage floor: 257.9 mV (-11.0 mV against P_err=25 %).
- -40 C, 31 stages: cascade 194.0 mV, MC median 287.5 mV (-93.5 mV); against MC P_err=25 % 287.8 mV (-93.8 mV). With the leakage floor: 271.4 mV (-16.4 mV against P_err=25 %).
- 25 C, 11 stages: cascade 120.2 mV, MC median 137.5 mV (-17.3 mV); against MC P_err=25 % 135.8 mV (-15.7 mV). With the leakage floor: 131.7 mV (-4.1 mV against P_err=25 %).
- 25 C, 31 stages: cascade 138.3 mV, MC median 155.0 mV (-16.7 mV); against MC P_err=25 % 153.9 mV (-15.6 mV). With the leakage floor: 147.1 mV (-6.8 mV against P_err=25 %).
- 125 C, 11 stages: cascade 105.2 mV, MC median 95.0 mV (+10.2 mV); against MC P_err=25 % 90.5 mV (+14.7 mV). With the leakage floor: 101.5 mV (+11.0 mV against P_err=25 %).
- 125 C, 31 stages: cascade 121.2 mV, MC median 110.0 mV (+11.2 mV); against MC P_err=25 % 111.5 mV (+9.7 mV). With the leakage floor: 117.3 mV (+5.8 mV against P_err=25 %).

Ring-helper Monte Carlo (reports/vddmin.csv), inv_1 rows:

```
gate,stages,temp_C,method,samples,mean_mV,sigma_mV,min_mV,max_mV
inv_1,11,25,chain,64,199.6,12.3,180,239
inv_1,11,25,ring,64,203.4,10.4,188,239
```
- chain 11 stages 25 C: mean 199.6 mV (their decks keep ngspice's default gmin); this chain MC, every stage checked, mean 143.0 mV at gmin 1e-15 S, median 195.0 mV at 1e-12 S.
- ring 11 stages 25 C: mean 203.4 mV (their decks keep ngspice's default gmin); this chain MC, every stage checked, mean 143.0 mV at gmin 1e-15 S, median 195.0 mV at 1e-12 S.
