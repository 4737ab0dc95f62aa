"""PNG figures of VDDmin distributions (matplotlib, Agg): histograms and VDDmin vs log10(stages)."""
from __future__ import annotations

import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def histogram(series: dict[str, np.ndarray], title: str, out: Path) -> Path:
    """One histogram per labelled series (e.g. ring and chain of the same samples), 1 mV resolution data."""
    out.parent.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(4.5, 3.2), dpi=90)
    allv = np.concatenate([np.asarray(v, float) for v in series.values()])
    bins = np.arange(np.floor(allv.min() / 5) * 5, np.ceil(allv.max() / 5) * 5 + 5.01, 5)
    for label, v in series.items():
        ax.hist(v, bins=bins, alpha=0.55, label=f"{label} (n={len(v)}, mean {np.mean(v):.0f} mV)")
    ax.set_xlabel("VDDmin (mV)")
    ax.set_ylabel("samples")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return out


def vs_stages(summary_csv: Path, out: Path, method: str = "ring", temp_C: str = "25") -> Path:
    """Mean VDDmin with +-1 sigma bars against log10(stages), one line per gate (paper figs. 6 and 8)."""
    with Path(summary_csv).open() as f:
        rows = [r for r in csv.DictReader(f) if r["method"] == method and r["temp_C"] == temp_C]
    if not rows:
        raise ValueError(f"no rows with method {method} at {temp_C} C in {summary_csv}")
    out.parent.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(4.5, 3.4), dpi=90)
    for gate in sorted({r["gate"] for r in rows}):
        g = sorted((int(r["stages"]), float(r["mean_mV"]), float(r["sigma_mV"]), int(r["samples"]))
                   for r in rows if r["gate"] == gate)
        n, m, s, k = map(np.array, zip(*g))
        s = np.nan_to_num(s)
        ax.errorbar(np.log10(n), m, yerr=s, marker="o", capsize=3,
                    label=f"{gate} (samples {'/'.join(str(x) for x in k)})")
    ax.set_xlabel("log10(stages)")
    ax.set_ylabel("mean VDDmin (mV), +-1 sigma")
    ax.set_title(f"{method} VDDmin, {temp_C} C, sky130 tt_mm", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return out
