"""Our dfrtp_1 / ebufn_2 tables against the kit's at the same grid points, and the
sensitivity of setup/hold to the pushout criterion.

Relative error is (ours - kit) / |kit|.  Constraints and the disable delay cross zero,
where a relative error says nothing: for those arc types points where the kit value is
within NEAR_ZERO_PS of zero are left out of the relative columns (counted in n_near_zero)
and every point is in the absolute columns (ps);
and ``bounds`` derives the absolute uncertainty of our own values (bisection interval
plus half the spread between the 5 % and 20 % pushout results).
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pandas as pd

from yovmin import kit
from yovmin.characterize import constraint, load_frames
from yovmin.spice import ngspice

ARC_TYPE = {"three_state_enable": "three_state_enable", "three_state_disable": "three_state_disable",
            "rising_edge": "clock_to_q", "clear": "clear", "setup_rising": "setup",
            "hold_rising": "hold", "recovery_rising": "recovery", "removal_rising": "removal",
            "min_pulse_width": "min_pulse_width", "combinational": "combinational"}
NEAR_ZERO_PS = 20.0  # kit values below this (in magnitude) count by absolute error only
SIGNED = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "three_state_disable")
COLUMNS = ["corner", "netlist", "cell", "arc_type", "n_points", "median_rel_err", "max_rel_err",
           "median_abs_err_ps", "max_abs_err_ps", "n_near_zero"]


def kit_values(corner: str, cell: str) -> pd.DataFrame:
    """Kit table entries (values read only for comparison) in the timing-frame layout."""
    rows = []
    for r in kit.timing_groups(corner, cell):
        for name, grid in r["tables"].items():
            if "index_1" not in grid:
                continue  # scalar placeholder (kit's disable transitions)
            tab = next(t for t in r["group"].groups if t.group_name == name)
            vals = np.atleast_2d(tab.get_array("values"))
            two_d = "index_2" in grid
            if not two_d:
                vals = vals.reshape(-1, 1)  # a 1-D table is one row of values
            for i, x1 in enumerate(grid["index_1"]):
                for j in range(vals.shape[1]):
                    x2 = grid["index_2"][j] if two_d else np.nan
                    rows.append(dict(pin=r["pin"], related_pin=r["related_pin"], timing_type=r["timing_type"],
                                     table=name, i=i, j=j if two_d else -1,
                                     index_1=x1, index_2=x2, kit=float(vals[i, j])))
    return pd.DataFrame(rows)


def joined(corner: str, netlist: str, cell: str) -> pd.DataFrame:
    ours = load_frames(cell, corner, netlist)[0]
    k = kit_values(corner, cell)
    keys = ["pin", "related_pin", "timing_type", "table", "i", "j"]
    m = ours.merge(k, on=keys, how="inner", suffixes=("", "_kit"))
    if not np.allclose(m["index_1"], m["index_1_kit"]):
        raise ValueError(f"{cell}: our index_1 differs from the kit's at the same table position")
    m["rel_err"] = (m["value"] - m["kit"]) / m["kit"].abs()
    m["abs_err_ps"] = (m["value"] - m["kit"]) * kit.header(corner).time_scale_s * 1e12
    return m


def compare(corner: str, netlist: str, cells=("dfrtp_1", "ebufn_2")) -> pd.DataFrame:
    out = []
    for cell in cells:
        m = joined(corner, netlist, cell)
        for tt, g in m.groupby("timing_type"):
            near = (g["kit"].abs() * kit.header(corner).time_scale_s * 1e12) < NEAR_ZERO_PS
            signed = tt in SIGNED
            rel = g.loc[~near, "rel_err"].abs() if signed else g["rel_err"].abs()
            out.append(dict(corner=corner, netlist=netlist, cell=cell, arc_type=ARC_TYPE[tt], n_points=len(g),
                            median_rel_err=float(rel.median()) if len(rel) else np.nan,
                            max_rel_err=float(rel.max()) if len(rel) else np.nan,
                            median_abs_err_ps=float(g["abs_err_ps"].abs().median()),
                            max_abs_err_ps=float(g["abs_err_ps"].abs().max()),
                            n_near_zero=int(near.sum()) if signed else 0))
    return pd.DataFrame(out, columns=COLUMNS)


def sensitivity(corner: str, netlist: str, cell: str = "dfrtp_1", pushouts=(0.05, 0.10, 0.20),
                points=((0, 0),), workers: int = 2, checks=constraint.CHECKS[:4]) -> pd.DataFrame:
    """Setup/hold (or the ``checks`` given) at a few grid points under several pushout criteria (ps)."""
    from yovmin.characterize.sequential import grids
    g = grids(cell, corner)
    jobs, meta = [], []
    for ch in checks:
        i1, i2 = g[(ch.pin, "CLK", ch.timing_type)]
        for i, j in points:
            for p in pushouts:
                jb = constraint.job(cell, corner, netlist, ch, i1[i], i2[j], p)
                jobs.append(jb)
                meta.append((ch, i, j, i1[i], i2[j], p, jb.name))
    res = ngspice.run_many(jobs, workers, what=f"pushout sensitivity {cell} {corner}")
    rows = [dict(timing_type=ch.timing_type, table=ch.table, i=i, j=j, index_1=a, index_2=b, pushout=p,
                 x_pass_ps=res[n]["x_pass"] * 1e12, x_fail_ps=res[n]["x_fail"] * 1e12,
                 tref_ps=res[n]["tref"] * 1e12)
            for ch, i, j, a, b, p, n in meta]
    return pd.DataFrame(rows)


def bounds(sens: pd.DataFrame) -> pd.DataFrame:
    """Absolute bound (ps) per point: bisection interval + half the 5 %..20 % spread."""
    out = []
    for key, g in sens.groupby(["timing_type", "table", "i", "j"]):
        at10 = g[np.isclose(g["pushout"], constraint.PUSHOUT)].iloc[0]
        spread = g["x_pass_ps"].max() - g["x_pass_ps"].min()
        interval = at10["x_pass_ps"] - at10["x_fail_ps"]
        out.append(dict(zip(["timing_type", "table", "i", "j"], key), value_ps=at10["x_pass_ps"],
                        bisection_interval_ps=interval, pushout_spread_ps=spread,
                        bound_ps=interval + spread / 2))
    return pd.DataFrame(out)


def heldout(cell: str, corner: str, netlist: str, slew_idx=(0, 2, 4), workers: int = 2) -> pd.DataFrame:
    """Direct SPICE at geometric midpoints of the grid vs OpenSTA's interpolation of our table
    (CLK->Q of dfrtp_1, A->Z of ebufn_2); every load midpoint, the slew midpoints chosen."""
    from yovmin.characterize import sequential, tristate
    from yovmin.liberty.write import cell_lib_path
    from yovmin.report.heldout import midpoints
    from yovmin.sta import opensta
    from yovmin.spice.cache import build_dir
    flop = cell in sequential.CELLS
    key = ("Q", "CLK", "rising_edge") if flop else ("Z", "A", "combinational")
    s_all, l_all = sequential.grids(cell, corner)[key]
    slews = [midpoints(s_all)[k] for k in slew_idx]
    loads = midpoints(l_all)
    if flop:
        jobs = [sequential.clkq_job(cell, corner, netlist, x, loads) for x in slews]
        res = ngspice.run_many(jobs, workers, what=f"held-out {cell} {corner}")
        direct = pd.DataFrame(sequential.clkq_rows(cell, corner, netlist, slews, loads, res))
    else:
        jobs = [tristate.sweep_job(cell, corner, netlist, x, loads) for x in slews]
        res = ngspice.run_many(jobs, workers, what=f"held-out {cell} {corner}")
        direct = tristate.sweep_frame(cell, corner, netlist, slews, loads, res)
    direct = direct[(direct["related_pin"] == key[1]) & (direct["timing_type"] == key[2])]
    pins = [p for p in kit.kit_subckt_ports(cell) if not p.startswith("V")]
    v = opensta.one_cell_verilog(kit.cell_name(cell), pins, [key[0]], build_dir() / "sta" / "heldout" / f"{cell}.v")
    sta = opensta.dcalc(cell_lib_path(cell, corner, netlist), v, [(a, b) for a in slews for b in loads],
                        [(key[1], key[0])])
    rows = []
    for r in sta.itertuples():
        table = f"cell_{r.out_edge}" if r.kind == "delay" else f"{r.out_edge}_transition"
        d = direct[(direct["table"] == table) & np.isclose(direct["index_1"], r.slew, rtol=1e-6)
                   & np.isclose(direct["index_2"], r.load, rtol=1e-6)]
        if len(d) != 1:
            raise ValueError(f"{cell}: no direct SPICE point for {table} at slew {r.slew} load {r.load}")
        spice = float(d["value"].iloc[0])
        rows.append(dict(corner=corner, netlist=netlist, cell=cell, arc_type=table, slew=r.slew, load=r.load,
                         spice=spice, sta=r.value, rel_err=abs(r.value - spice) / abs(spice)))
    return pd.DataFrame(rows)


def main(argv=None) -> int:
    import argparse
    p = argparse.ArgumentParser(prog="python -m yovmin.characterize.seqcompare")
    p.add_argument("--corner", default="tt_025C_1v80")
    p.add_argument("--netlist", nargs="+", default=["extracted", "schematic"])
    p.add_argument("--sensitivity", action="store_true", help="also run the pushout sensitivity decks")
    p.add_argument("-j", "--jobs", type=int, default=2)
    p.add_argument("--out", default="reports")
    p.add_argument("--heldout", action="store_true", help="also run the held-out SPICE vs OpenSTA points")
    a = p.parse_args(argv)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    frames = []
    for n in a.netlist:
        try:
            frames.append(compare(a.corner, n))
        except FileNotFoundError as e:
            print(f"skip {n}: {e}", file=sys.stderr)
    if frames:
        df = pd.concat(frames, ignore_index=True)
        df.to_csv(out / "kit_compare_seq.csv", index=False, float_format="%.4g")
        print(df.to_string(index=False))
    if a.heldout:
        pts = pd.concat([heldout(c, a.corner, n, workers=a.jobs) for n in a.netlist
                         for c in ("dfrtp_1", "ebufn_2")], ignore_index=True)
        pts.to_csv(out / "heldout_seq_points.csv", index=False, float_format="%.5g")
        summ = (pts.groupby(["corner", "netlist", "cell", "arc_type"])["rel_err"]
                .agg(n_points="size", worst_rel_err="max").reset_index())
        summ.to_csv(out / "heldout_seq.csv", index=False, float_format="%.4g")
        print(summ.to_string(index=False))
    if a.sensitivity:
        for n in a.netlist:
            s = sensitivity(a.corner, n, workers=a.jobs)
            b = bounds(s)
            s.to_csv(out / f"seq_pushout_{n}.csv", index=False, float_format="%.4g")
            b.to_csv(out / f"seq_bounds_{n}.csv", index=False, float_format="%.4g")
            print(b.to_string(index=False))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
