"""Leakage power per input state from ngspice operating points.

P = VDD * (I(VPWR) + I(VPB)) in every input state; ``leakage_power`` groups carry the
state as ``when`` and ``cell_leakage_power`` is their mean over the states (equal
state probabilities, as the kit's values are).
"""
from __future__ import annotations

import itertools

import pandas as pd

from yovmin.characterize import LEAKAGE_COLUMNS
from yovmin.characterize.arcs import when_text
from yovmin.spice.deck import num

GMIN = "1e-20"


def states(inputs: list[str]) -> list[dict]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def blocks(s) -> tuple[list[str], dict]:
    from yovmin.characterize.combinational import snippet
    out, names = [], {}
    for k, st in enumerate(states(s.inputs)):
        name = f"leakage__{k}"
        out.append(snippet("point_leak.sp", {
            "tag": when_text(st), "alters": "\n".join(s.pwl(None, st, 1e-9, 1e-9, 3e-9, 5e-9)),
            "vdd": num(s.vdd), "name": name, "gmin": GMIN}))
        names[name] = when_text(st)
    return out, names


def frame(s, res: dict, names: dict) -> pd.DataFrame:
    rows = [{"cell": s.cell, "corner": s.corner, "when": w, "value": res[m]} for m, w in names.items()]
    mean = sum(r["value"] for r in rows) / len(rows)
    rows.insert(0, {"cell": s.cell, "corner": s.corner, "when": "", "value": mean})
    return pd.DataFrame(rows, columns=LEAKAGE_COLUMNS)
