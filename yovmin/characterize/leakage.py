"""Leakage power per input state from ngspice operating points.

P = VDD * (I(VGND) + I(VNB)), the current returned to the ground rails, in every input
state, extrapolated to gmin = 0 from two operating points: the supply-side currents have a floating-point floor (about 2e-16 A at 0.6 V, 1e-15 A
at 1.8 V, measured; see ``decks/point_leak.sp``) that swamped every state of nand2_1 at
tt_n40C_0v60.  Where the supply side is well above that floor the two sides must agree
(KCL), else it is an error.  ``leakage_power`` groups carry the state as ``when`` and
``cell_leakage_power`` is their mean over the states (equal state probabilities, as the
kit's values are).
"""
from __future__ import annotations

import itertools

import pandas as pd

from yovmin.characterize import LEAKAGE_COLUMNS
from yovmin.characterize.arcs import when_text
from yovmin.spice.deck import num

GMIN, GMIN10 = "1e-18", "1e-17"
"""Two operating points per state, extrapolated to gmin = 0 (why: ``decks/point_leak.sp``)."""
SUPPLY_FLOOR_A = 1e-13
"""Supply-side currents above this are far above their measured float floor (<= 1.3e-15 A)."""
KCL_RTOL = 0.02
VNTOL = "1e-3"
"""Newton's voltage tolerance of the leakage ops (V); why 1e-3 and not the default: ``decks/point_leak.sp``."""
SUPPLY_OFFSET_A = 1e-14
"""Absolute allowance of the KCL check: the extrapolated supply side carries an offset of its own,
the same in every state of a deck: xnor2_1 extracted ss_n40C_1v44 read supply minus return
-1.0119e-5, -1.0169e-5, -1.0186e-5, -1.0176e-5 nW in its four states (-7.1e-15 A at 1.44 V; the
inputs-low state's supply side read -1.0119e-5 nW against +8.9e-8 nW returned), so a state at
1.2e-13 A missed 2 % by 6 % on that offset alone."""


def states(inputs: list[str]) -> list[dict]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def blocks(s) -> tuple[list[str], dict]:
    from yovmin.characterize.combinational import snippet
    out, names = [], {}
    for k, st in enumerate(states(s.inputs)):
        name = f"leakage__{k}"
        out.append(snippet("point_leak.sp", {
            "tag": when_text(st), "alters": "\n".join(s.pwl(None, st, 1e-9, 1e-9, 3e-9, 5e-9)),
            "vdd": num(s.vdd), "name": name, "gmin": GMIN, "gmin10": GMIN10, "vntol": VNTOL}))
        names[name] = when_text(st)
        names[f"{name}_supply"] = None
    return out, names


def frame(s, res: dict, names: dict) -> pd.DataFrame:
    rows = []
    for m, w in names.items():
        if w is None:
            continue
        check_kcl(f"{s.cell} {s.corner} leakage when {w or 'always'}", s.vdd, res[m], res[f"{m}_supply"])
        rows.append({"cell": s.cell, "corner": s.corner, "when": w, "value": res[m]})
    mean = sum(r["value"] for r in rows) / len(rows)
    rows.insert(0, {"cell": s.cell, "corner": s.corner, "when": "", "value": mean})
    return pd.DataFrame(rows, columns=LEAKAGE_COLUMNS)


def check_kcl(what: str, vdd: float, ground_nW: float, supply_nW: float) -> None:
    """Refuse a state whose return current is not positive, or whose supply and return sides
    disagree where the supply side is far above its float floor."""
    if not ground_nW > 0:
        raise ValueError(f"{what}: return-side leakage {ground_nW:.4g} nW is not positive")
    supply_A = supply_nW * 1e-9 / vdd
    allowed = KCL_RTOL * supply_nW + SUPPLY_OFFSET_A * vdd * 1e9
    if supply_A > SUPPLY_FLOOR_A and abs(supply_nW - ground_nW) > allowed:
        raise ValueError(f"{what}: supply side {supply_nW:.6g} nW and return side {ground_nW:.6g} nW "
                         f"disagree by more than {KCL_RTOL:.0%} + {SUPPLY_OFFSET_A:.0e} A")
