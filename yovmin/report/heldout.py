"""Held-out points: direct SPICE at grid points the tables never saw vs OpenSTA's lookup.

The points are the geometric midpoints between neighbouring index_1 values and
between neighbouring index_2 values of the grid our tables were characterised on (read
from the saved frames: 6 x 6 on the kit's 7 x 7 grid, 12 x 6 on the 13 x 7 superset grid
of ``grids.superset``), inside the grid.  The same deck machinery that filled the tables runs them directly; OpenSTA
interpolates our Liberty there (report_dcalc on a one-cell design with
set_input_transition and set_load).  Where one related_pin -> pin pair has several
groups (one per ``when`` state) the OpenSTA block is matched to our group by the 2 x 2
table neighbourhood OpenSTA prints.
"""
from __future__ import annotations

import numpy as np
import pandas as pd

from yovmin import kit
from yovmin.characterize import combinational, grids as gridmod, kit_ref, load_frames
from yovmin.liberty.write import cell_lib_path
from yovmin.spice.cache import build_dir
from yovmin.sta import opensta

COLUMNS = ["corner", "cell", "arc_type", "n_points", "worst_rel_err", "median_rel_err", "worst_abs_err_ps",
           "n_near_zero", "worst_rel_err_off_zero", "worst_abs_err_near_zero_ps"]
# |direct delay| below this is "near zero": a slow input lets the output cross its 50 % point
# about when the input does, so the delay passes through 0 and a relative error there measures
# nothing (inv_4 cell_fall: 2.5 ps off a -0.1 ps delay = 104 %).  Those points are counted and
# their absolute error reported beside the relative worst over all points (which is kept).
NEAR_ZERO_NS = 0.005


def midpoints(xs: list[float]) -> list[float]:
    """Geometric midpoints of neighbours.

    >>> midpoints([0.01, 0.04, 0.16])
    [0.02, 0.08]
    """
    return [float(np.sqrt(a * b)) for a, b in zip(xs[:-1], xs[1:])]


def _neighbourhood(tab: pd.DataFrame, slew: float, load: float) -> np.ndarray:
    i1 = np.sort(tab["index_1"].unique())
    i2 = np.sort(tab["index_2"].unique())
    i = int(np.clip(np.searchsorted(i1, slew) - 1, 0, len(i1) - 2))
    j = int(np.clip(np.searchsorted(i2, load) - 1, 0, len(i2) - 2))
    v = tab.set_index(["i", "j"])["value"]
    return np.array([v[(i, j)], v[(i, j + 1)], v[(i + 1, j)], v[(i + 1, j + 1)]])


def table_grid(tables: pd.DataFrame, arc) -> tuple[list[float], list[float]]:
    """(index_1, index_2) our saved tables of ``arc`` were characterised on."""
    g = tables[(tables["pin"] == arc.pin) & (tables["related_pin"] == arc.related_pin)
               & (tables["timing_sense"] == arc.timing_sense) & (tables["when"] == arc.when)]
    if g.empty:
        raise ValueError(f"no saved table for arc {arc.related_pin}->{arc.pin} {arc.when!r}")
    return sorted(g["index_1"].unique()), sorted(g["index_2"].unique())


def heldout_points(cell: str, corner: str = "tt_025C_1v80", netlist: str = "extracted") -> pd.DataFrame:
    """One row per held-out value: our direct SPICE, OpenSTA's interpolation, relative error."""
    lib = cell_lib_path(cell, corner, netlist)
    if not lib.exists():
        raise FileNotFoundError(f"no Liberty {lib}: run yovmin char --cell {cell} --corner {corner} "
                                f"--netlist {netlist} first")
    s = combinational.Setup(cell, corner, netlist, kit_ref(corner))
    tables, _, _ = load_frames(cell, corner, netlist)
    grids = {k: tuple(midpoints(g) for g in table_grid(tables, a)) for k, a in enumerate(s.arcs)}
    direct, _, _, _ = combinational.characterize(cell, corner, netlist, grids=grids)
    points = sorted({(r.index_1, r.index_2) for r in direct.itertuples()})
    pairs = sorted({(a.related_pin, a.pin) for a in s.arcs})
    verilog = opensta.one_cell_verilog(kit.cell_name(cell), s.inputs + s.outputs, s.outputs,
                                       build_dir() / "sta" / "heldout" / f"{cell}.v")
    sta = opensta.dcalc(lib, verilog, points, pairs)
    rows = []
    # OpenSTA looks every pair up at every point; a pair is checked only at its own grid's points
    # (fa_1: COUT and SUM have different load axes, so COUT was looked up at SUM's loads too)
    own = {k: g[["index_1", "index_2"]].to_numpy() for k, g in direct.groupby(["related_pin", "pin"])}
    for r in sta.itertuples():
        pts = own.get((r.related_pin, r.pin))
        if pts is None or not np.any(np.isclose(pts[:, 0], r.slew, rtol=1e-6) & np.isclose(pts[:, 1], r.load, rtol=1e-6)):
            continue
        table = f"cell_{r.out_edge}" if r.kind == "delay" else f"{r.out_edge}_transition"
        groups = tables[(tables["related_pin"] == r.related_pin) & (tables["pin"] == r.pin)
                        & (tables["timing_sense"] == r.timing_sense) & (tables["table"] == table)]
        best, best_d = None, np.inf
        for when, g in groups.groupby("when"):
            d = np.max(np.abs(_neighbourhood(g, r.slew, r.load) - np.array(r.neighbours)))
            if d < best_d:
                best, best_d = when, d
        if best is None or best_d > 1e-5 + 1e-6 * max(abs(x) for x in r.neighbours):  # sta prints float32
            raise ValueError(f"{cell}: OpenSTA arc {r.related_pin}->{r.pin} {r.timing_sense} {table} "
                             f"matches none of our tables (closest off by {best_d:.3g} ns)")
        d = direct[(direct["related_pin"] == r.related_pin) & (direct["pin"] == r.pin)
                   & (direct["timing_sense"] == r.timing_sense) & (direct["when"] == best)
                   & (direct["table"] == table) & np.isclose(direct["index_1"], r.slew, rtol=1e-6)
                   & np.isclose(direct["index_2"], r.load, rtol=1e-6)]
        if len(d) != 1:
            raise ValueError(f"{cell}: no direct SPICE point for {r.related_pin}->{r.pin} {best} {table} "
                             f"at slew {r.slew} load {r.load}")
        spice = float(d["value"].iloc[0])
        rows.append({"corner": corner, "netlist": netlist, "cell": cell, "arc_type": table,
                     "related_pin": r.related_pin, "pin": r.pin, "when": best, "slew": r.slew,
                     "load": r.load, "spice": spice, "sta": r.value,
                     "rel_err": abs(r.value - spice) / abs(spice), "abs_err_ps": abs(r.value - spice) * 1e3})
    return pd.DataFrame(rows)


def summarise(points: pd.DataFrame) -> pd.DataFrame:
    out = []
    for (corner, cell, arc_type), g in points.groupby(["corner", "cell", "arc_type"], sort=True):
        near = g["spice"].abs() < NEAR_ZERO_NS
        out.append({"corner": corner, "cell": cell, "arc_type": arc_type, "n_points": len(g),
                    "worst_rel_err": round(float(g["rel_err"].max()), 4),
                    "median_rel_err": round(float(g["rel_err"].median()), 4),
                    "worst_abs_err_ps": round(float(g["abs_err_ps"].max()), 3),
                    "n_near_zero": int(near.sum()),
                    "worst_rel_err_off_zero": round(float(g.loc[~near, "rel_err"].max()), 4),
                    "worst_abs_err_near_zero_ps": round(float(g.loc[near, "abs_err_ps"].max()), 3)
                    if near.any() else float("nan")})
    return pd.DataFrame(out, columns=COLUMNS)
