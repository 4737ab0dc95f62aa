"""Histograms of relative error per arc type (PNG, small enough to commit)."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import pandas as pd  # noqa: E402


def histograms(points: pd.DataFrame, out_dir: Path, title: str, bound: float | None = None) -> list[Path]:
    """One PNG per arc type: signed relative error (ours - kit) / |kit|, all cells pooled."""
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for arc_type, g in points.groupby("arc_type", sort=True):
        signed = ((g["ours"] - g["kit"]) / g["kit"].abs()).to_numpy()
        clipped = np.clip(signed, -1.0, 1.0)
        fig, ax = plt.subplots(figsize=(5, 3.2), dpi=80)
        ax.hist(clipped, bins=40, range=(-1, 1), color="#4a7ab5")
        med = float(np.median(np.abs(signed)))
        ax.axvline(np.median(signed), color="k", lw=1, label=f"median |err| {med:.1%}")
        if bound is not None:
            for b in (-bound, bound):
                ax.axvline(b, color="r", ls="--", lw=1)
        ax.set_xlabel("(ours - kit) / |kit|  (clipped to +-1)")
        ax.set_ylabel("points")
        ax.set_title(f"{arc_type}: {title}", fontsize=9)
        ax.legend(fontsize=8)
        fig.tight_layout()
        p = out_dir / f"{arc_type}.png"
        fig.savefig(p)
        plt.close(fig)
        paths.append(p)
    return paths
