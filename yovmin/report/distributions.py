"""Delay distributions from the mismatch Monte Carlo: summary CSV and per-arc histograms.

Per (cell, corner, arc, table): mean, sigma (ddof=1), sigma/mean and the 1st, 50th and
99th percentiles (numpy's linear interpolation; with 100 samples p1 and p99 sit between
the two most extreme samples, so read them as the tails' size, not exact quantiles).
Histograms are PNGs, one per cell and corner with a panel per arc and table.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pandas as pd

from yovmin import provenance
from yovmin.spice.cache import build_dir

SUMMARY_COLUMNS = ["cell", "corner", "arc", "table", "slew", "load", "n", "mean", "sigma",
                   "sigma_over_mean", "p1", "p50", "p99"]


def samples_path(cell: str, corner: str) -> Path:
    return build_dir() / "mc" / corner / f"{cell}.csv"


def summarise(samples: pd.DataFrame) -> pd.DataFrame:
    """One row per arc and table; values in ns.

    >>> d = pd.DataFrame({"cell": "c", "corner": "k", "arc": "A->Y", "table": "cell_rise", "slew": 1.0,
    ...                   "load": 0.01, "sample": range(5), "value": [1.0, 2.0, 3.0, 4.0, 5.0]})
    >>> r = summarise(d).iloc[0]
    >>> float(r["mean"]), round(float(r["sigma"]), 4), float(r["p50"]), float(r["p1"])
    (3.0, 1.5811, 3.0, 1.04)
    """
    rows = []
    keys = ["cell", "corner", "arc", "table", "slew", "load"]
    for k, g in samples.groupby(keys, sort=True):
        v = g["value"].to_numpy(float)
        p1, p50, p99 = np.percentile(v, [1, 50, 99])
        m, sd = float(v.mean()), float(v.std(ddof=1))
        rows.append(dict(zip(keys, k), n=len(v), mean=m, sigma=sd, sigma_over_mean=sd / m,
                         p1=float(p1), p50=float(p50), p99=float(p99)))
    out = pd.DataFrame(rows, columns=SUMMARY_COLUMNS)
    for c in ("mean", "sigma", "p1", "p50", "p99", "slew", "load"):
        out[c] = out[c].map(lambda x: float(f"{x:.5g}"))
    out["sigma_over_mean"] = out["sigma_over_mean"].round(4)
    return out


def histograms(samples: pd.DataFrame, out: Path, bins: int = 20) -> Path:
    """A PNG of one cell at one corner: a histogram per arc and table."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    groups = list(samples.groupby(["arc", "table"], sort=True))
    ncol = 4
    nrow = -(-len(groups) // ncol)
    fig, axes = plt.subplots(nrow, ncol, figsize=(3.0 * ncol, 2.2 * nrow), squeeze=False)
    cell, corner = samples["cell"].iloc[0], samples["corner"].iloc[0]
    for ax, ((arc, table), g) in zip(axes.ravel(), groups):
        v = g["value"].to_numpy(float)
        ax.hist(v, bins=bins, color="tab:blue")
        ax.set_title(f"{arc} {table}", fontsize=7)
        ax.set_xlabel("ns", fontsize=7)
        ax.tick_params(labelsize=6)
        ax.text(0.98, 0.95, f"sigma/mean {v.std(ddof=1) / v.mean():.2f}", transform=ax.transAxes,
                ha="right", va="top", fontsize=6)
    for ax in axes.ravel()[len(groups):]:
        ax.axis("off")
    fig.suptitle(f"{cell} {corner}: tt_mm, {samples['sample'].nunique()} samples", fontsize=9)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=70)
    plt.close(fig)
    return out


def run_all(cells: list[str], corners: list[str], jobs: int = 1, samples: int = 100) -> list[tuple[str, str]]:
    """Monte Carlo of every cell at every corner (cached per deck); per-sample CSVs under build/mc."""
    from concurrent.futures import ProcessPoolExecutor, as_completed
    from yovmin.characterize import montecarlo
    work = [(c, k) for k in corners for c in cells]
    done = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(montecarlo.run, c, k, "extracted", montecarlo.SEED, samples): (c, k)
                for c, k in work}
        for i, f in enumerate(as_completed(futs), 1):
            c, k = futs[f]
            d = f.result()
            p = samples_path(c, k)
            p.parent.mkdir(parents=True, exist_ok=True)
            d.to_csv(p, index=False)
            histograms(d, p.with_suffix(".png"))
            done.append((c, k))
            print(f"[yovmin] mc: {c} {k} done {i}/{len(work)}", file=sys.stderr, flush=True)
    return done


def collect(csv: Path) -> pd.DataFrame:
    """Summarise every per-sample CSV under build/mc into ``csv``."""
    files = sorted((build_dir() / "mc").glob("*/*.csv"))
    if not files:
        raise FileNotFoundError(f"no Monte Carlo samples under {build_dir() / 'mc'}")
    s = provenance.stamp(summarise(pd.concat([pd.read_csv(f, keep_default_na=False) for f in files], ignore_index=True)))
    csv = Path(csv)
    csv.parent.mkdir(parents=True, exist_ok=True)
    s.to_csv(csv, index=False)
    return s


def main(argv=None) -> int:
    import argparse
    from yovmin.characterize.combinational import COMB_CELLS
    p = argparse.ArgumentParser(prog="python -m yovmin.report.distributions",
                                description="delay Monte Carlo (tt_mm) per arc: histograms and summary CSV")
    p.add_argument("--cell", nargs="+", default=list(COMB_CELLS))
    p.add_argument("--corner", nargs="+", required=True)
    p.add_argument("--samples", type=int, default=100)
    p.add_argument("-j", "--jobs", type=int, default=1)
    p.add_argument("--csv", default="reports/delay_mc.csv")
    a = p.parse_args(argv)
    run_all(a.cell, a.corner, a.jobs, a.samples)
    print(collect(Path(a.csv)).to_string(index=False), file=sys.stderr)
    print(a.csv)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
