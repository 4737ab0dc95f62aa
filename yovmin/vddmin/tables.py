"""Markdown tables from the per-sample CSVs in ``build/vddmin``: ring-vs-chain agreement
per sample set, and wall time per sample and per bisection step (for reports/vddmin_ring.md)."""
from __future__ import annotations

import csv
import re
from pathlib import Path

import numpy as np

from yovmin.spice.cache import build_dir
from yovmin.vddmin import montecarlo

_NAME = re.compile(r"^(ring|chain)_(\w+?_\d)_(\d+)_(-?[\d.]+)C_(\w+?)_(extracted(?:-c)?|schematic)(?:_(swing|full))?"
                   r"_s(\d+)_n(\d+)\.csv$")


def per_sample_sets(folder: Path | None = None) -> dict[tuple, dict[str, list[dict]]]:
    """{(gate, stages, temp, lib, kind, seed, n): {"ring"|"chain": rows}} (swing criterion only)."""
    folder = folder or build_dir() / "vddmin"
    out: dict[tuple, dict[str, list[dict]]] = {}
    for p in sorted(folder.glob("*.csv")):
        m = _NAME.match(p.name)
        if not m or (m[1] == "ring" and m[7] != "swing"):
            continue
        key = (m[2], int(m[3]), float(m[4]), m[5], m[6], int(m[8]), int(m[9]))
        with p.open() as f:
            out.setdefault(key, {})[m[1]] = list(csv.DictReader(f))
    return out


def _label(k) -> str:
    kind = "" if k[4] == "extracted" else f" {k[4]}"
    return f"{k[0]} x{k[1]} {k[2]:g} C {k[3]}{kind} s{k[5]} n{k[6]}"


def agreement_table(sets: dict) -> str:
    L = ["| set | n | mean ring-chain mV | sigma mV | min mV | max mV | worst abs mV | corr |",
         "|---|---|---|---|---|---|---|---|"]
    for k, d in sorted(sets.items()):
        if "ring" not in d or "chain" not in d:
            continue
        r = np.array([float(x["vddmin_mV"]) for x in d["ring"]])
        c = np.array([float(x["vddmin_mV"]) for x in d["chain"]])
        a = montecarlo.agreement(r, c)
        corr = f"{np.corrcoef(r, c)[0, 1]:.2f}" if len(r) > 2 and r.std() > 0 and c.std() > 0 else ""
        L.append(f"| {_label(k)} | {a['n']} | {a['mean_mV']:+.1f} | {a['sigma_mV']:.1f} | {a['min_mV']:+.0f} | "
                 f"{a['max_mV']:+.0f} | {a['worst_abs_mV']:.0f} | {corr} |")
    return "\n".join(L)


def timing_table(sets: dict) -> str:
    L = ["| set | method | n | s/sample | s/bisection step | steps/sample | summed s |",
         "|---|---|---|---|---|---|---|"]
    for k, d in sorted(sets.items()):
        for m in ("ring", "chain"):
            if m not in d:
                continue
            w = np.array([float(x["wall_s"]) for x in d[m]])
            st = np.array([float(x["steps"]) for x in d[m]])
            L.append(f"| {_label(k)} | {m} | {len(w)} | {w.mean():.1f} | {w.sum() / st.sum():.2f} | "
                     f"{st.mean():.1f} | {w.sum():.0f} |")
    return "\n".join(L)
