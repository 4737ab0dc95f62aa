"""Our dfrtp_1 / ebufn_2 tables against the kit's at the same grid points, and the
sensitivity of setup/hold to the pushout criterion.

Relative error is (ours - kit) / |kit|.  Constraints can sit near zero, where a relative
error says nothing: for setup and hold the rows also give the absolute error in ps,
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
NEAR_ZERO_PS = 20.0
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
            for i, x1 in enumerate(grid["index_1"]):
                for j in range(vals.shape[1]):
                    x2 = grid["index_2"][j] if "index_2" in grid else np.nan
                    rows.append(dict(pin=r["pin"], related_pin=r["related_pin"], timing_type=r["timing_type"],
                                     table=name, i=i, j=j if "index_2" in grid else -1,
                                     index_1=x1, index_2=x2, kit=float(vals[i, j])))
    return pd.DataFrame(rows)


def joined(corner: str, netlist: str, cell: str) -> pd.DataFrame:
    ours = load_frames(cell, corner, netlist)[0]
    k = kit_values(corner, cell)
    keys = ["pin", "related_pin", "timing_type", "table"]
    m = ours.merge(k, on=keys + ["index_1"] + (["index_2"] if True else []), how="inner",
                   suffixes=("", "_kit"))
    ours_2d = ours[ours["j"] < 0].merge(k[k["j"] < 0], on=keys + ["index_1"], suffixes=("", "_kit"))
    m = pd.concat([m, ours_2d], ignore_index=True)
    m["rel_err"] = (m["value"] - m["kit"]) / m["kit"].abs()
    m["abs_err_ps"] = (m["value"] - m["kit"]) * kit.header(corner).time_scale_s * 1e12
    return m


def compare(corner: str, netlist: str, cells=("dfrtp_1", "ebufn_2")) -> pd.DataFrame:
    out = []
    for cell in cells:
        m = joined(corner, netlist, cell)
        for tt, g in m.groupby("timing_type"):
            near = (g["kit"].abs() * kit.header(corner).time_scale_s * 1e12) < NEAR_ZERO_PS
            rel = g.loc[~near, "rel_err"].abs() if tt in ("setup_rising", "hold_rising") else g["rel_err"].abs()
            out.append(dict(corner=corner, netlist=netlist, cell=cell, arc_type=ARC_TYPE[tt], n_points=len(g),
                            median_rel_err=float(rel.median()) if len(rel) else np.nan,
                            max_rel_err=float(rel.max()) if len(rel) else np.nan,
                            median_abs_err_ps=float(g["abs_err_ps"].abs().median()),
                            max_abs_err_ps=float(g["abs_err_ps"].abs().max()),
                            n_near_zero=int(near.sum()) if tt in ("setup_rising", "hold_rising") else 0))
    return pd.DataFrame(out, columns=COLUMNS)


def sensitivity(corner: str, netlist: str, cell: str = "dfrtp_1", pushouts=(0.05, 0.10, 0.20),
                points=((0, 0), (1, 1), (2, 2)), workers: int = 2) -> pd.DataFrame:
    """Setup/hold at a few grid points under several pushout criteria (ps)."""
    from yovmin.characterize.sequential import grids
    g = grids(cell, corner)
    jobs, meta = [], []
    for ch in constraint.CHECKS[:4]:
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


def main(argv=None) -> int:
    import argparse
    p = argparse.ArgumentParser(prog="python -m yovmin.characterize.seqcompare")
    p.add_argument("--corner", default="tt_025C_1v80")
    p.add_argument("--netlist", nargs="+", default=["extracted", "schematic"])
    p.add_argument("--sensitivity", action="store_true", help="also run the pushout sensitivity decks")
    p.add_argument("-j", "--jobs", type=int, default=2)
    p.add_argument("--out", default="reports")
    a = p.parse_args(argv)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    frames = []
    for n in a.netlist:
        try:
            frames.append(compare(a.corner, n))
        except FileNotFoundError as e:
            print(f"skip {n}: {e}", file=sys.stderr)
    df = pd.concat(frames, ignore_index=True)
    df.to_csv(out / "kit_compare_seq.csv", index=False, float_format="%.4g")
    print(df.to_string(index=False))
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
