"""Cascaded-PDF VDDmin per temperature and stage count against the direct chain Monte Carlo:
reports/vddmin_cascade.csv, reports/vddmin.md and small plots."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pandas as pd

from yovmin.spice.cache import build_dir
from yovmin.subvt import montecarlo as mc
from yovmin.subvt import vtc
from yovmin.vddmin import cascade

STAGES = (11, 31, 101, 1001, 1_000_001)
MC_STAGES = (11, 31)
QUANTILES = (0.1, 0.5, 0.9)


def _vtc_error_rows(rows, temps) -> list[str]:
    """Markdown rows: worst transfer-curve error / VDD per supply (rows) and temperature (columns)."""
    out = []
    for v in sorted({r["vdd_V"] for r in rows}):
        cells = [next(f"{100 * r['max_err_frac_vdd']:.1f} %" for r in rows
                      if r["temp_C"] == t and r["vdd_V"] == v) for t in temps]
        out.append(f"| {v:g} | " + " | ".join(cells) + " |")
    return out


def cascade_rows(fits: dict, sigmas: dict, temps, stages=STAGES, cells: int = cascade.GRID_CELLS) -> list[dict]:
    """VDDmin quantiles per temperature and stage count, with the grid-halving check."""
    rows = []
    for t in temps:
        s = sigmas[float(t)]
        inv = vtc.inverter(fits, t, s["sigma_vth_n_V"], s["sigma_vth_p_V"])
        for n in stages:
            q = cascade.vddmin_quantiles(lambda v: inv, n, QUANTILES, cells)
            half = cascade.vddmin(lambda v: inv, n, cells=cells // 2)
            rows.append(dict(temp_C=float(t), stages=n, method="cascade", vddmin_mV=1000 * q[0.5],
                             p10_mV=1000 * q[0.1], p90_mV=1000 * q[0.9],
                             grid_half_shift_mV=1000 * (half - q[0.5]), samples=np.nan))
            print(f"[yovmin] cascade {t:g} C {n} stages: {1000 * q[0.5]:.1f} mV", file=sys.stderr)
    return rows


def cascade_leak_rows(leak_fits: dict, sigmas: dict, temps, stages=STAGES) -> list[dict]:
    """Median VDDmin of the sensitivity variant with the junction-leakage floor."""
    rows = []
    for t in temps:
        s = sigmas[float(t)]
        inv = vtc.leaky_inverter(leak_fits, t, s["sigma_vth_n_V"], s["sigma_vth_p_V"])
        for n in stages:
            v = cascade.vddmin(lambda x: inv, n)
            rows.append(dict(temp_C=float(t), stages=n, method="cascade_leakage", vddmin_mV=1000 * v,
                             p10_mV=np.nan, p90_mV=np.nan, grid_half_shift_mV=np.nan, samples=np.nan))
            print(f"[yovmin] cascade with leakage {t:g} C {n} stages: {1000 * v:.1f} mV", file=sys.stderr)
    return rows


def library_sensitivity(fits: dict, sig_by_lib: dict, temp_C: float, stages=STAGES) -> list[dict]:
    """Cascade VDDmin per model library, with the effective sigma Vth = sigma(ln Id) / C2.

    The ngspice library varies more than vth0 (a toxe term), so its sigma of BSIM vth understates
    the current spread; sigma(ln Id) at the subthreshold bias is what the cascade's u needs."""
    rows = []
    fn, fp = fits[(vtc.N_DEV, float(temp_C))], fits[(vtc.P_DEV, float(temp_C))]
    for lib, s in sorted(sig_by_lib.items()):
        sn, sp = s["sigma_ln_id_n"] / fn.c2_per_V, s["sigma_ln_id_p"] / fp.c2_per_V
        inv = vtc.inverter(fits, temp_C, sn, sp)
        rows.append(dict(library=lib, sigma_vth_n_mV=1000 * s["sigma_vth_n_V"], sigma_vth_p_mV=1000 * s["sigma_vth_p_V"],
                         sigma_eff_n_mV=1000 * sn, sigma_eff_p_mV=1000 * sp,
                         **{f"x{n}": 1000 * cascade.vddmin(lambda v: inv, n) for n in stages}))
    return rows


def mc_rows(runs: dict) -> list[dict]:
    rows = []
    for (t, n), r in sorted(runs.items()):
        v = r.vddmin_V()
        rows.append(dict(temp_C=t, stages=n, method="montecarlo", vddmin_mV=1000 * float(np.median(v)),
                         p10_mV=1000 * float(np.quantile(v, 0.1)), p90_mV=1000 * float(np.quantile(v, 0.9)),
                         grid_half_shift_mV=np.nan, samples=len(v),
                         p_err25_input0_mV=1000 * r.vdd_at_error_fraction(0.25),
                         any_stage_median_mV=1000 * float(np.median(r.vddmin_V("any"))),
                         any_stage_mean_mV=1000 * float(np.mean(r.vddmin_V("any")))))
    return rows


def write_csv(rows: list[dict], path: Path) -> None:
    df = pd.DataFrame(rows)[["temp_C", "stages", "method", "vddmin_mV"]]
    df = df[df.method.isin(["cascade", "montecarlo"])]
    df.sort_values(["temp_C", "stages", "method"]).to_csv(path, index=False, float_format="%.1f")


def plot_vs_stages(rows: list[dict], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    df = pd.DataFrame(rows)
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=80)
    for t, g in df.groupby("temp_C"):
        c = g[g.method == "cascade"].sort_values("stages")
        line, = ax.plot(np.log10(c.stages), c.vddmin_mV, "-o", ms=3, label=f"cascade {t:g} C")
        ax.fill_between(np.log10(c.stages), c.p10_mV, c.p90_mV, color=line.get_color(), alpha=0.15)
        k = g[g.method == "cascade_leakage"].sort_values("stages")
        if len(k):
            ax.plot(np.log10(k.stages), k.vddmin_mV, ":", color=line.get_color(), lw=1.2,
                    label=f"cascade + leakage {t:g} C")
        m = g[g.method == "montecarlo"]
        if len(m):
            ax.errorbar(np.log10(m.stages), m.vddmin_mV, yerr=[m.vddmin_mV - m.p10_mV, m.p90_mV - m.vddmin_mV],
                        fmt="s", ms=4, color=line.get_color(), mfc="none", label=f"chain MC {t:g} C")
    ax.set_xlabel("log10(stages)")
    ax.set_ylabel("VDDmin (mV): median, 10-90 %")
    ax.legend(fontsize=6)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def plot_histograms(runs: dict, fits: dict, sigmas: dict, path: Path) -> None:
    """MC VDDmin histograms with the cascade's VDDmin density (d/dV of 1 - 2 P_err)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    keys = sorted(runs)
    fig, axes = plt.subplots(1, len(keys), figsize=(2.2 * len(keys), 2.4), dpi=80, squeeze=False)
    for ax, (t, n) in zip(axes[0], keys):
        v = 1000 * runs[(t, n)].vddmin_V()
        ax.hist(v, bins=np.arange(v.min() - 5, v.max() + 7.5, 2.5), density=True, alpha=0.6, label="MC")
        s = sigmas[t]
        inv = vtc.inverter(fits, t, s["sigma_vth_n_V"], s["sigma_vth_p_V"])
        grid = np.linspace(max(0.03, v.min() / 1000 - 0.04), v.max() / 1000 + 0.04, 60)
        pe = np.array([cascade.error_probability(inv, n, g, 200) for g in grid])
        cdf = np.clip(1 - 2 * pe, 0, 1)
        ax.plot(1000 * grid[1:], np.diff(cdf) / np.diff(1000 * grid), "k-", lw=1, label="cascade")
        ax.set_title(f"{n} st, {t:g} C", fontsize=8)
        ax.set_xlabel("VDDmin (mV)", fontsize=7)
        ax.tick_params(labelsize=6)
    axes[0][0].legend(fontsize=6)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def markdown(fit_rows, vtc_rows, sigmas, crows, mrows, ext_rows, ring_csv: Path | None,
             leak_rows=(), leak_vtc_rows=(), krows=(), lib_rows=(), lib_temp_C=25.0, gmin_rows=()) -> str:
    L = ["# VDDmin: cascaded-PDF calculation against direct Monte Carlo", "",
         "Made by `yovmin subvt all` (yovmin/subvt/report.py). Combined sky130 model library, "
         "kit schematic netlist of inv_1, gmin 1e-15 S in every deck.", "",
         "## Subthreshold fit (reports/subvt_fit.csv)", "",
         "| device | T (C) | Vth (V) | C1 (A) | C2 (1/V) | mV/dec | C3 (1/V) | rms ln I | max ln I | Vgs (V) | Vds (V) |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for f in fit_rows:
        L.append(f"| {f.device} | {f.temp_C:g} | {f.vth_V:.3f} | {f.c1_A:.3g} | {f.c2_per_V:.2f} | "
                 f"{f.subthreshold_slope_mV_dec:.0f} | {f.c3_per_V:.2f} | {f.rms_ln:.3f} | {f.max_abs_ln:.3f} | "
                 f"{f.vgs_lo_V:.2f}-{f.vgs_hi_V:.2f} | {f.vds_lo_V:.2f}-{f.vds_hi_V:.2f} |")
    L += ["", "## Transfer curves: model against ngspice (worst |Vout error| / VDD)", "",
          "| VDD (V) | " + " | ".join(f"{t:g} C" for t in sorted({r['temp_C'] for r in vtc_rows})) + " |",
          "|---|" + "---|" * len({r['temp_C'] for r in vtc_rows})]
    temps = sorted({r["temp_C"] for r in vtc_rows})
    L += _vtc_error_rows(vtc_rows, temps)
    L.append("")
    for t in temps:
        ok = vtc.within_bound(vtc_rows, t)
        L.append(f"- {t:g} C: breakdown supply (error > 5 % of VDD at it and every higher supply) "
                 f"{vtc.breakdown_supply(vtc_rows, t):g} V; within 5 % at: "
                 f"{', '.join(f'{v:g}' for v in ok) or 'no supply'} V.")
    if leak_rows:
        L += ["", "## Sensitivity variant: eq. 1 plus a junction-leakage floor", "",
              "I = C1 exp(C2 (Vgs - Vth)) (1 - exp(-C3 Vds)) + C0 (1 - exp(-Vds/VT)), fitted over the same "
              "window without the floor cut. Not the reference's model; added because ngspice shows a "
              "~1e-14 A drain leakage that exceeds the pfet_01v8_hvt's subthreshold current at -40 C.", "",
              "| device | T (C) | C1 (A) | C2 (1/V) | C3 (1/V) | C0 (A) | rms ln I | max ln I |", "|---|---|---|---|---|---|---|---|"]
        for f in leak_rows:
            L.append(f"| {f.device} | {f.temp_C:g} | {f.c1_A:.3g} | {f.c2_per_V:.2f} | {f.c3_per_V:.2f} | "
                     f"{f.c0_A:.3g} | {f.rms_ln:.3f} | {f.max_abs_ln:.3f} |")
        L += ["", "Worst transfer-curve error / VDD with the floor:", "",
              "| VDD (V) | " + " | ".join(f"{t:g} C" for t in temps) + " |", "|---|" + "---|" * len(temps)]
        L += _vtc_error_rows(leak_vtc_rows, temps)
        L.append("")
        for t in temps:
            L.append(f"- {t:g} C with the floor: breakdown supply {vtc.breakdown_supply(list(leak_vtc_rows), t):g} V; "
                     f"within 5 % at: {', '.join(f'{v:g}' for v in vtc.within_bound(list(leak_vtc_rows), t)) or 'no supply'} V.")
    L += ["", "## Mismatch (tt_mm, 200 samples, inv_1 sizes)", "",
          "| T (C) | sigma Vth n (mV) | sigma Vth p (mV) | sigma ln Id n | sigma ln Id p |", "|---|---|---|---|---|"]
    for t, s in sorted(sigmas.items()):
        L.append(f"| {t:g} | {1000 * s['sigma_vth_n_V']:.1f} | {1000 * s['sigma_vth_p_V']:.1f} | "
                 f"{s['sigma_ln_id_n']:.3f} | {s['sigma_ln_id_p']:.3f} |")
    L += ["", "## VDDmin per temperature and stage count (reports/vddmin_cascade.csv)", "",
          "Distribution as median with the 10 % and 90 % points. Cascade: P(VDDmin > V) = 2 P_err(V); "
          f"grid {cascade.GRID_CELLS} cells over [0, VDD], shift on halving the grid given. "
          "Chain MC: per-sample VDDmin on a 2.5 mV grid (stage n checked, both input levels); "
          "`P_err=25 %` is the supply where 25 % of samples are wrong with input 0 V (the cascade's own "
          "quantity); `any stage` checks every stage.", "",
          "| T (C) | stages | method | median (mV) | 10 % | 90 % | grid-half shift (mV) | MC P_err=25 % (mV) | MC any stage (mV) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(crows + mrows + list(krows), key=lambda r: (r["temp_C"], r["stages"], r["method"])):
        g = "" if np.isnan(r["grid_half_shift_mV"]) else f"{r['grid_half_shift_mV']:+.2f}"
        L.append(f"| {r['temp_C']:g} | {r['stages']} | {r['method']} | {r['vddmin_mV']:.1f} | {_mv(r['p10_mV'])} | "
                 f"{_mv(r['p90_mV'])} | {g} | {_mv(r.get('p_err25_input0_mV'))} | {_mv(r.get('any_stage_median_mV'))} |")
    L += ["", "![VDDmin against log10 stages](vddmin_vs_stages.png)", "",
          "![VDDmin histograms](vddmin_hist.png)", "",
          "## Largest-value check (reports/extreme_value.csv)", "",
          "| n | exact peak (sigma) | mean + 2 sqrt(log10 n) | gap (sigma) |", "|---|---|---|---|"]
    for r in ext_rows:
        L.append(f"| {r['n']} | {r['exact_peak_sigma']:.3f} | {r['approx_sigma']:.3f} | {r['gap_sigma']:+.3f} |")
    if lib_rows:
        st = [k for k in lib_rows[0] if k.startswith("x")]
        L += ["", f"## Model-library sensitivity ({lib_temp_C:g} C, eq. 1 cascade, tt_mm 200 samples each)", "",
              "Effective sigma = sigma(ln Id at |Vgs| = |Vds| = 0.25 V) / C2: the ngspice library varies more "
              "than vth0, so its BSIM-vth sigma understates the current spread.", "",
              "| library | sigma vth n / p (mV) | effective n / p (mV) | " + " | ".join(f"{k[1:]} st (mV)" for k in st) + " |",
              "|---|---|---|" + "---|" * len(st)]
        for r in lib_rows:
            L.append(f"| {r['library']} | {r['sigma_vth_n_mV']:.1f} / {r['sigma_vth_p_mV']:.1f} | "
                     f"{r['sigma_eff_n_mV']:.1f} / {r['sigma_eff_p_mV']:.1f} | " + " | ".join(f"{r[k]:.1f}" for k in st) + " |")
    if gmin_rows:
        L += ["", "## gmin sensitivity of the chain Monte Carlo (11 stages, same seeds)", "",
              "ngspice's default gmin (1e-12 S across every junction and device) carries more current than a "
              "subthreshold device near VDDmin; every deck here sets 1e-15 S.", "",
              "| T (C) | gmin 1e-15 S: P_err=25 % (mV) | gmin 1e-12 S: P_err=25 % (mV) | median 1e-12 S (mV) |",
              "|---|---|---|---|"]
        for g in gmin_rows:
            base = next(r for r in mrows if r["temp_C"] == g["temp_C"] and r["stages"] == 11)
            L.append(f"| {g['temp_C']:g} | {base['p_err25_input0_mV']:.1f} | {g['p_err25_mV']:.1f} | {g['median_mV']:.1f} |")
    L += ["", "## Method and reading", "",
          "- Cascade: one Gaussian u = C2n dVthn - C2p dVthp per stage sets the stage's output exactly "
          "(yovmin/vddmin/cascade.py), so the stage-to-stage map is a column-stochastic matrix on the "
          "voltage grid; stages draw independent Vth, so the chain is a Markov chain and the (n-1)-stage "
          "PDF is K^(n-2) applied to stage 1's output. For 1k and 1M stages K^(n-2) comes from repeated "
          "squaring (about 20 products for 1M), exact for the discretised model. The independence is "
          "also why VDDmin grows like the largest of n draws: P_fail(n) = 1 - (1 - p)^n for small per-stage p, "
          "whose 25 % point moves like mean + c sqrt(log n) sigma (eq. 4, checked below).",
          "- Stage counts 1001 and 1000001 stand for 1k and 1M (a ring needs an odd count).",
          "- The chain MC uses the same inv_1 netlist and tt_mm draws of every device parameter; the "
          "cascade varies only Vth (sigma measured above) and uses the fitted eq. 1. Their difference "
          "follows the transfer-curve error tables: where eq. 1 misses the drain leakage floor (-40 C: "
          "the pfet_01v8_hvt is weaker than the leakage) the cascade is far too optimistic; with the floor "
          "added the gap shrinks to the size of the remaining transfer-curve error.", ""]
    L += ["## Cascade against chain Monte Carlo", ""]
    for r in sorted(mrows, key=lambda r: (r["temp_C"], r["stages"])):
        c = next(x for x in crows if x["temp_C"] == r["temp_C"] and x["stages"] == r["stages"])
        L.append(f"- {r['temp_C']:g} C, {r['stages']} stages: cascade {c['vddmin_mV']:.1f} mV, MC median "
                 f"{r['vddmin_mV']:.1f} mV ({c['vddmin_mV'] - r['vddmin_mV']:+.1f} mV); against MC P_err=25 % "
                 f"{r['p_err25_input0_mV']:.1f} mV ({c['vddmin_mV'] - r['p_err25_input0_mV']:+.1f} mV)."
                 + "".join(f" With the leakage floor: {k['vddmin_mV']:.1f} mV "
                           f"({k['vddmin_mV'] - r['p_err25_input0_mV']:+.1f} mV against P_err=25 %)."
                           for k in krows if k["temp_C"] == r["temp_C"] and k["stages"] == r["stages"]))
    if ring_csv is not None and ring_csv.exists():
        ring = pd.read_csv(ring_csv)
        ring = ring[ring["gate"] == "inv_1"] if "gate" in ring else ring
        L += ["", f"Ring-helper Monte Carlo ({ring_csv}), inv_1 rows:", "", "```",
              ring.to_csv(index=False).strip(), "```"]
        for x in ring.itertuples():
            mine = [r for r in mrows if r["temp_C"] == float(x.temp_C) and r["stages"] == int(x.stages)]
            gm = [g for g in gmin_rows if g["temp_C"] == float(x.temp_C) and int(x.stages) == 11]
            if mine:
                L.append(f"- {x.method} {x.stages} stages {x.temp_C} C: mean {x.mean_mV} mV (their decks keep ngspice's "
                         f"default gmin); this chain MC, every stage checked, mean {mine[0]['any_stage_mean_mV']:.1f} mV "
                         f"at gmin 1e-15 S" + (f", median {gm[0]['median_mV']:.1f} mV at 1e-12 S" if gm else "") + ".")
    return "\n".join(L) + "\n"


def _mv(x) -> str:
    return "" if x is None or np.isnan(x) else f"{x:.1f}"


def out_dirs() -> tuple[Path, Path]:
    return Path("reports"), build_dir() / "subvt"
