"""Monte Carlo over mismatch samples: one ngspice session per sample, parallel over samples.

Sample ``i`` of base seed ``S`` uses ``.option seed = sample_seed(S, i)``, so a sample is
reproducible bit for bit on its own, whatever the worker count or order, and the ring
and the chain of the same (S, i) have the same devices.  Per-sample results are written
to ``build/vddmin/<method>_<gate>_<stages>_<temp>C_<lib>[_<criterion>]_s<S>_n<N>.csv``;
one summary row per run goes to ``reports/vddmin.csv``.
"""
from __future__ import annotations

import csv
import time
from pathlib import Path

import numpy as np

from yovmin.provenance import COLUMN, CURRENT

from yovmin.spice import cache
from yovmin.spice.cache import build_dir
from yovmin.spice.ngspice import run_many
from yovmin.vddmin import ring, static_chain
from yovmin.vddmin.ring import Setup

METHODS = {"ring": ring, "chain": static_chain}
SUMMARY_FIELDS = ("gate", "stages", "temp_C", "method", "samples", "mean_mV", "sigma_mV", "min_mV", "max_mV")
REPORTS = Path(__file__).resolve().parents[2] / "reports"


def sample_seed(base: int, index: int) -> int:
    """Seed of sample ``index`` under base seed ``base`` (positive, < 2**31).

    >>> sample_seed(1, 0), sample_seed(1, 1), sample_seed(2, 0)
    (1000003, 1000004, 2000006)
    """
    return (int(base) * 1_000_003 + int(index)) % (2**31 - 1) or 1


def method_name(method: str, s: Setup) -> str:
    """Name in the summary's ``method`` column: ring|chain, plus the non-default choices."""
    name = method
    if method == "ring" and s.criterion != "swing":
        name += f"-{s.criterion}"
    if s.lib != "combined":
        name += f"-{s.lib}lib"
    if s.kind != "extracted":
        name += f"-{s.kind}"
    elif s.parasitics != "rc":
        name += f"-{s.parasitics}"
    return name


def per_sample_csv(method: str, s: Setup, seed: int, samples: int) -> Path:
    crit = f"_{s.criterion}" if method == "ring" else ""
    par = f"-{s.parasitics}" if s.kind == "extracted" and s.parasitics != "rc" else ""
    return (build_dir() / "vddmin" /
            f"{method}_{s.gate}_{s.stages}_{s.temp_C:g}C_{s.lib}_{s.kind}{par}{crit}_s{seed}_n{samples}.csv")


def run(method: str, s: Setup, samples: int = 100, seed: int = 1, workers: int = 1) -> list[dict]:
    """Every sample's figures (see ``ring.parse``), in sample order; writes the per-sample CSV."""
    if method not in METHODS:
        raise ValueError(f"unknown VDDmin method {method!r}: one of {', '.join(METHODS)}")
    if samples < 1:
        raise ValueError(f"samples must be >= 1, not {samples}")
    mod = METHODS[method]
    jobs = [mod.job(s, sample_seed(seed, i), label=f"{method} {s.gate} x{s.stages} {s.temp_C:g} C "
                    f"{s.lib} sample {i}") for i in range(samples)]
    t0 = time.perf_counter()
    res = run_many(jobs, workers, f"vddmin {method}")
    wall = time.perf_counter() - t0
    rows = []
    for i, j in enumerate(jobs):
        r = mod.parse(str(cache.entry(j.deck) / f"{j.name}.sp"), res[j.name])
        r.update(sample=i, seed=sample_seed(seed, i))
        rows.append(r)
    _write_samples(per_sample_csv(method, s, seed, samples), rows)
    rows[0]["_total_wall_s"] = wall
    return rows


def _write_samples(path: Path, rows: list[dict]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["sample", "seed", "vddmin_mV", "vfail_mV", "steps", "wall_s", "analysis_s"])
        for r in rows:
            w.writerow([r["sample"], r["seed"], f"{r['vddmin_mV']:.0f}", f"{r['vfail_mV']:.0f}", r["steps"],
                        f"{r['wall_s']:.2f}", f"{r['analysis_s']:.2f}"])


def vddmin_samples(gate: str, stages: int, temp_C: float, method: str = "ring", samples: int = 100,
                   seed: int = 1, lib: str = "combined", kind: str = "extracted",
                   criterion: str = "swing", workers: int = 1) -> np.ndarray:
    """Per-sample VDDmin in mV (sample order), e.g. for the cascade model's check at 11 and 31 stages."""
    s = Setup(gate, stages, temp_C, lib, kind, criterion)
    return np.array([r["vddmin_mV"] for r in run(method, s, samples, seed, workers)])


def summary_row(method: str, s: Setup, values_mV: np.ndarray) -> dict:
    v = np.asarray(values_mV, float)
    return {"gate": s.gate, "stages": s.stages, "temp_C": f"{s.temp_C:g}", "method": method_name(method, s),
            "samples": len(v), "mean_mV": f"{v.mean():.1f}",
            "sigma_mV": f"{v.std(ddof=1):.1f}" if len(v) > 1 else "nan",
            "min_mV": f"{v.min():.0f}", "max_mV": f"{v.max():.0f}"}


def update_summary(row: dict, path: Path | None = None) -> Path:
    """Insert or replace the row of (gate, stages, temp_C, method); rows kept sorted."""
    path = path or REPORTS / "vddmin.csv"
    rows = []
    if path.exists():
        with path.open() as f:
            rows = [r for r in csv.DictReader(f)
                    if tuple(r[k] for k in SUMMARY_FIELDS[:4]) != tuple(str(row[k]) for k in SUMMARY_FIELDS[:4])]
    rows = [{**r, COLUMN: r.get(COLUMN) or "base"} for r in rows]  # rows written before the column
    rows.append({**{k: str(row[k]) for k in SUMMARY_FIELDS}, COLUMN: CURRENT})
    rows.sort(key=lambda r: (r["gate"], int(r["stages"]), float(r["temp_C"]), r["method"]))
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        w = csv.DictWriter(f, SUMMARY_FIELDS + (COLUMN,), lineterminator="\n")
        w.writeheader()
        w.writerows(rows)
    return path


def agreement(ring_mV: np.ndarray, chain_mV: np.ndarray) -> dict:
    """Per-sample ring - chain difference: mean, sigma, worst |d| (mV)."""
    d = np.asarray(ring_mV, float) - np.asarray(chain_mV, float)
    return {"n": len(d), "mean_mV": float(d.mean()), "sigma_mV": float(d.std(ddof=1)) if len(d) > 1 else 0.0,
            "min_mV": float(d.min()), "max_mV": float(d.max()), "worst_abs_mV": float(np.abs(d).max())}
