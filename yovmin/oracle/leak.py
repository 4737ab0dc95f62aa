"""Leakage power per ``when`` state of a combinational cell, from DC operating points.

The full extracted netlist (R and C as extracted; characterisation shorts the R and drops
the C) at one small gmin with tight Newton tolerances (characterisation extrapolates two
gmins to zero).  P = VDD x the current returned through the ground rails (VGND and VNB on a
source of their own); the supply side is read too, and their KCL difference is the state's
numerical floor, added to the tolerance of that row.  ``cell_leakage_power`` is compared
with the mean over the states (the convention the Liberty states).
"""
from __future__ import annotations

from yovmin.oracle import logic, run
from yovmin.oracle.dut import Dut
from yovmin.oracle.lib import Library
from yovmin.oracle.rows import Row

GMIN_S = 1e-18
"""The ground side at 1e-17, 1e-18 and 1e-19 S: nand3_1 at 1.8 V (states of 10 fW to 8 pW)
moved by at most 0.3 % (inputs low, 9.995e-15 -> 9.963e-15 -> 9.959e-15 W); at 1e-15 S the
supply side of three states sat on one value, 1.05e-14 A, the gmin shunts' current."""
TOL = 0.01
"""|rel err| allowed beyond the state's KCL floor: the ground side reproduced the Liberty's
nand3_1 states at 1.8 V within 0.1 % (10 fW to 8 pW)."""
ABSTOL_A, VNTOL_V = 1e-20, 1e-9
"""Newton's tolerances: ngspice's default abstol (1e-12 A) is above the smallest states' currents
(nand3_1 inputs low at 1.8 V: 1e-14 A), and read a floor of 1.0e-14 A in three states at once."""
GMIN_SHARE_MAX = 0.01
"""A state whose value moves more than this between gmin and gmin/10 is an error: gmin too large."""


def measure(dut: Dut, lib: Library, cell: str) -> dict[str, tuple[float, float]]:
    """Per ``when`` of the Liberty's leakage_power groups: (oracle leakage in library units, the
    state's KCL floor |supply - ground| / ground)."""
    c = lib.cells[cell]
    inputs = [p.name for p in c.pins.values() if p.direction == "input"]
    vdd = lib.vdd_V
    blocks, keys = [], {}
    for k, when in enumerate(sorted(c.leakage)):
        st = logic.state_of(when, inputs)
        alters = "\n".join(f"alter @v{p.lower()}[dc] = {vdd * b:g}" for p, b in st.items())
        for tag, g in (("a", GMIN_S), ("b", GMIN_S / 10)):
            key = f"p{k}{tag}"
            keys[key] = (when, tag)
            blocks.append(run.render("leak_block.sp", alters=alters, gmin=f"{g:g}", key=key, vdd=f"{vdd:g}"))
            keys[key + "_gnd"] = None
    deck = run.render("leak_session.sp", title=f"{cell} {dut.corner.name}", **dut.prelude(), dut=dut.instance({}, rails={"VGND": "vgnd", "VNB": "vgnd"}),
                      abstol=f"{ABSTOL_A:g}", vntol=f"{VNTOL_V:g}",
                      sources="\n".join(f"v{p.lower()} {p.lower()} 0 dc 0" for p in inputs), blocks="\n".join(blocks))
    r = run.simulate(f"{cell}_leak", deck, tuple(keys))
    out = {}
    for k, when in enumerate(sorted(c.leakage)):
        a, b = r[f"p{k}a_gnd"], r[f"p{k}b_gnd"]
        if abs(a - b) > GMIN_SHARE_MAX * abs(b):
            raise run.OracleError(f"oracle {cell} {dut.corner.name} leakage when {when}: {a:.4g} W at gmin "
                                  f"{GMIN_S:g} against {b:.4g} W at {GMIN_S / 10:g}")
        out[when] = (a / lib.leak_W, abs(r[f"p{k}a"] - a) / abs(a))
    return out


def check(dut: Dut, lib: Library, cell: str, oracle: dict | None = None) -> list[Row]:
    oracle = oracle or measure(dut, lib, cell)
    c = lib.cells[cell]
    rows = [Row(dut.corner.name, cell, "", "leakage_power", when, c.leakage[when], v, TOL + floor)
            for when, (v, floor) in oracle.items()]
    mean = sum(v for v, _ in oracle.values()) / len(oracle)
    floor = sum(v * f for v, f in oracle.values()) / len(oracle) / mean
    rows.append(Row(dut.corner.name, cell, "", "cell_leakage_power", "mean over states", c.cell_leakage_power,
                    mean, TOL + floor))
    return rows
