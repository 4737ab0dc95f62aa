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
GMIN_PAIRS = ((GMIN, GMIN10), ("5e-19", "5e-18"), ("3e-18", "3e-17"), ("2e-19", "2e-18"))
"""Pairs tried per state, in order; the first whose two operating points both converge is used.
Whether one converges is erratic in gmin, not monotonic: xnor2_1 extracted at ss_n40C_1v28,
inputs low, converged at 5e-19, 8e-19, 3e-18, 5e-18 and 1e-17 S and failed every op method at
1e-18, 1.2e-18 and 2e-18 S (itl1 10000, pivtol 1e-21, noopiter and abstol 1e-18 did not help;
no op starts from the previous one's solution, so the order of the ops does not matter).  Where it
converged the return current is the same: I(VGND) 5.046e-17 / 5.046e-17 / 5.020e-17 / 5.005e-17 A
at 5e-19 / 8e-19 / 3e-18 / 5e-18 S, and I(VNB) is linear in gmin (2.95e-18 A at 5e-19 S, 2.86e-17 A
at 5e-18 S), so every pair extrapolates to the same gmin = 0 current."""
SUPPLY_FLOOR_A = 1e-13
"""Supply-side currents above this are far above their measured float floor (<= 1.3e-15 A)."""
KCL_RTOL = 0.02
SUPPLY_OFFSET_A = 1e-14
"""Absolute allowance of the KCL check: the extrapolated supply side carries an offset of its own,
the same in every state of a deck: xnor2_1 extracted ss_n40C_1v44 read supply minus return
-1.0119e-5, -1.0169e-5, -1.0186e-5, -1.0176e-5 nW in its four states (-7.1e-15 A at 1.44 V; the
inputs-low state's supply side read -1.0119e-5 nW against +8.9e-8 nW returned), so a state at
1.2e-13 A missed 2 % by 6 % on that offset alone."""


def states(inputs: list[str]) -> list[dict]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def probe_blocks(s) -> tuple[list[str], dict]:
    """One operating point per state and gmin of ``GMIN_PAIRS``; names map to (state, gmin)."""
    from yovmin.characterize.combinational import snippet
    out, names = [], {}
    gmins = sorted({g for pair in GMIN_PAIRS for g in pair}, key=float)
    for k, st in enumerate(states(s.inputs)):
        alters = "\n".join(s.pwl(None, st, 1e-9, 1e-9, 3e-9, 5e-9))
        for i, g in enumerate(gmins):
            name = f"leakprobe__{k}_{i}"
            out.append(snippet("probe_leak.sp", {"tag": when_text(st), "alters": alters, "gmin": g, "name": name}))
            names[name] = (k, g)
    return out, names


def choose_pairs(what: str, res: dict, names: dict, n_states: int) -> list[tuple[str, str]]:
    """Per state the first of ``GMIN_PAIRS`` whose two operating points converged in the probe
    (``res[name + '__op_failed']`` from ``ngspice.run`` with ``ops_per_result``).

    >>> names = {"p0": (0, "1e-18"), "p1": (0, "1e-17"), "p2": (0, "5e-19"), "p3": (0, "5e-18")}
    >>> choose_pairs("x", {"p0__op_failed": 1.0, "p1__op_failed": 0.0, "p2__op_failed": 0.0,
    ...                    "p3__op_failed": 0.0}, names, 1)
    [('5e-19', '5e-18')]
    """
    ok = {names[n]: not res[f"{n}__op_failed"] for n in names}
    pairs = []
    for k in range(n_states):
        good = [p for p in GMIN_PAIRS if ok.get((k, p[0])) and ok.get((k, p[1]))]
        if not good:
            raise ValueError(f"{what}: leakage state {k}: no gmin pair of {GMIN_PAIRS} converges at both points")
        pairs.append(good[0])
    return pairs


def blocks(s, pairs: list[tuple[str, str]] | None = None) -> tuple[list[str], dict]:
    """Leakage blocks, state k at ``pairs[k]`` (default: ``GMIN``, ``GMIN10`` for every state)."""
    from yovmin.characterize.combinational import snippet
    out, names = [], {}
    for k, st in enumerate(states(s.inputs)):
        name = f"leakage__{k}"
        g, g10 = pairs[k] if pairs else (GMIN, GMIN10)
        out.append(snippet("point_leak.sp", {
            "tag": when_text(st), "alters": "\n".join(s.pwl(None, st, 1e-9, 1e-9, 3e-9, 5e-9)),
            "vdd": num(s.vdd), "name": name, "gmin": g, "gmin10": g10}))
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
