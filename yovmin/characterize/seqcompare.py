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

import re
import sys
from pathlib import Path

import numpy as np
import pandas as pd

from yovmin import kit, provenance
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


def _sig(x: float) -> float:
    """4 significant digits: the kit prints one index as 0.1224745 in one table, 0.122474 in another."""
    return float(f"{x:.4g}")


def joined(corner: str, netlist: str, cell: str) -> pd.DataFrame:
    ours = load_frames(cell, corner, netlist)[0]
    k = kit_values(corner, cell)
    # matched on the index values, not positions: a reduced grid keeps kit points 0 and n // 2
    # (its position 1 is the kit's position 3 of a 7-point table)
    for f in (ours, k):
        f["_x1"] = f["index_1"].map(_sig)
        f["_x2"] = f["index_2"].fillna(-1.0).map(_sig)
    keys = ["pin", "related_pin", "timing_type", "table", "_x1", "_x2"]
    m = ours.merge(k.drop(columns=["i", "j"]), on=keys, how="inner", suffixes=("", "_kit"))
    if m.empty:
        raise ValueError(f"{cell} {corner} {netlist}: no table point of ours on the kit's grid")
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
                jobs.append((jb.name, lambda f, ch=ch, x=i1[i], y=i2[j], p=p:
                             constraint.job(cell, corner, netlist, ch, x, y, p, tstep_factor=f)))
                meta.append((ch, i, j, i1[i], i2[j], p, jb.name))
    res = constraint.run_points(dict(jobs), workers, f"pushout sensitivity {cell} {corner}")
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


_HEAD = re.compile(r"^(\S+) ([\^v]) -> (\S+) (\S+)$")
_ENABLE_EDGE = {"Z1": "rise", "Z0": "fall", "0Z": "rise", "1Z": "fall", "^": "rise", "v": "fall"}
_STA_TYPE = {"tristate enable": "three_state_enable", "tristate disable": "three_state_disable",
             "setup": "setup_rising", "hold": "hold_rising", "Reg Clk to Q": "rising_edge",
             "combinational": "combinational"}


def sta_lookups(lib: Path, verilog: Path, points, arcs, min_arcs=()) -> pd.DataFrame:
    """OpenSTA's report_dcalc lookups, every arc type (delay and slew for delay arcs, the check
    value for setup/hold): one row per (point, arc type, table)."""
    from yovmin.sta import opensta
    env = {"YOVMIN_LIB": str(lib), "YOVMIN_VERILOG": str(verilog),
           "YOVMIN_POINTS": " ".join(f"{a:.9g} {b:.9g}" for a, b in points),
           "YOVMIN_ARCS": " ".join(f"{a} {b}" for a, b in arcs),
           "YOVMIN_MIN_ARCS": " ".join(f"{a} {b}" for a, b in min_arcs)}
    out = opensta.sta("dcalc_cell.tcl", env)
    rows, point, atype, head, k = [], None, None, None, 0
    for line in out.splitlines():
        t = line.strip()
        if t.startswith("YOVMIN_POINT"):
            point = tuple(float(x) for x in t.split()[1:3])
        elif t.startswith("Arc type:"):
            atype = t.split(":", 1)[1].strip()
        elif _HEAD.match(t):
            head, k = _HEAD.match(t).groups(), 0
        elif t.startswith("Table value ="):
            tt = _STA_TYPE.get(atype)
            if tt is None:
                raise ValueError(f"OpenSTA arc type {atype!r} not known here ({lib})")
            edge = _ENABLE_EDGE[head[3]]
            if tt in ("setup_rising", "hold_rising"):
                table = f"{edge}_constraint"
            else:
                table = f"cell_{edge}" if k == 0 else f"{edge}_transition"
            rows.append(dict(slew=point[0], load=point[1], timing_type=tt, related_pin=head[0], pin=head[2],
                             table=table, sta=float(t.split("=")[1])))
            k += 1
    return pd.DataFrame(rows)


def heldout(cell: str, corner: str, netlist: str, slew_idx=(0, 2, 4), workers: int = 2) -> pd.DataFrame:
    """Direct SPICE at geometric midpoints of the grid vs OpenSTA's interpolation of our table:
    dfrtp_1 CLK->Q (slew midpoints chosen x every load midpoint) and setup/hold (both diagonal
    midpoints, clock slew = data slew, as OpenSTA's one input transition gives); ebufn_2 A->Z
    and TE_B->Z enable and disable (disable is one value per slew, any load)."""
    from yovmin.characterize import sequential, tristate
    from yovmin.liberty.write import cell_lib_path
    from yovmin.report.heldout import midpoints
    from yovmin.spice.cache import build_dir
    flop = cell in sequential.CELLS
    g = sequential.grids(cell, corner)
    key = ("Q", "CLK", "rising_edge") if flop else ("Z", "A", "combinational")
    s_all, l_all = g[key]
    slews = [midpoints(s_all)[k] for k in slew_idx]
    loads = midpoints(l_all)
    ts = kit.header(corner).time_scale_s
    if flop:
        jobs = [sequential.clkq_job(cell, corner, netlist, x, loads) for x in slews]
        cs = midpoints(g[("D", "CLK", "setup_rising")][0])
        cjobs = [(ch, x, constraint.job(cell, corner, netlist, ch, x, x)) for ch in constraint.CHECKS[:4] for x in cs]
        res = ngspice.run_many(jobs + [c[-1] for c in cjobs], workers, what=f"held-out {cell} {corner}")
        direct = pd.DataFrame(sequential.clkq_rows(cell, corner, netlist, slews, loads, res))
        direct = direct[direct["related_pin"] == "CLK"]
        crow = [dict(timing_type=ch.timing_type, related_pin="CLK", pin="D", table=ch.table, index_1=x,
                     index_2=np.nan, value=res[jb.name]["x_pass"] / ts) for ch, x, jb in cjobs]
        direct = pd.concat([direct, pd.DataFrame(crow)], ignore_index=True)
        arcs = [("CLK", "Q"), ("CLK", "D")]
        points = [(a, b) for a in slews for b in loads] + [(x, loads[0]) for x in cs]
    else:
        jobs = [tristate.sweep_job(cell, corner, netlist, x, loads) for x in slews]
        res = ngspice.run_many(jobs, workers, what=f"held-out {cell} {corner}")
        direct = tristate.sweep_frame(cell, corner, netlist, slews, loads, res)
        arcs = [("A", "Z"), ("TE_B", "Z")]
        points = [(a, b) for a in slews for b in loads]
    pins = [p for p in kit.kit_subckt_ports(cell) if not p.startswith("V")]
    out_pin = key[0]
    from yovmin.sta import opensta
    v = opensta.one_cell_verilog(kit.cell_name(cell), pins, [out_pin], build_dir() / "sta" / "heldout" / f"{cell}.v")
    sta = sta_lookups(cell_lib_path(cell, corner, netlist), v, points, arcs,
                      [("CLK", "D")] if flop else [])
    rows = []
    for r in sta.itertuples():
        check = r.timing_type in ("setup_rising", "hold_rising")
        at_check_point = flop and any(np.isclose(r.slew, x, rtol=1e-6) and np.isclose(r.load, c, rtol=1e-6)
                                      for x, c in points[len(points) - len(cs):])
        if check != at_check_point:
            continue  # checks looked up at the CLK->Q points or CLK->Q at the check points: not held out
        sel = (direct["timing_type"] == r.timing_type) & (direct["table"] == r.table) \
            & (direct["related_pin"] == r.related_pin) & np.isclose(direct["index_1"], r.slew, rtol=1e-6)
        if not check:
            sel &= np.isclose(direct["index_2"], r.load, rtol=1e-6)
        d = direct[sel]
        if len(d) != 1:
            raise ValueError(f"{cell}: {len(d)} direct SPICE points for {r.timing_type} {r.table} "
                             f"at slew {r.slew} load {r.load}")
        spice = float(d["value"].iloc[0])
        rows.append(dict(corner=corner, netlist=netlist, cell=cell, arc_type=ARC_TYPE[r.timing_type],
                         table=r.table, slew=r.slew, load=np.nan if check else r.load, spice=spice, sta=r.sta,
                         rel_err=abs(r.sta - spice) / abs(spice), abs_err_ps=abs(r.sta - spice) * ts * 1e12))
    return pd.DataFrame(rows)


CAPTURE_ONLY = 5.0  # a pushout no capture reaches (measured: the recovery boundary is the same at 1, 2 and 5)


def recovery_study(corner: str, netlist: str, workers: int = 2) -> pd.DataFrame:
    """Recovery on the whole grid under two criteria, beside our removal and the kit's values (ps):
    clock-to-q pushout PUSHOUT (the table) and capture only (Q reaches 1 and holds)."""
    from yovmin.characterize.sequential import grids
    ch = next(c for c in constraint.CHECKS if c.timing_type == "recovery_rising")
    i1, i2 = grids("dfrtp_1", corner)[("RESET_B", "CLK", "recovery_rising")]
    jobs, meta = [], []
    for i, a in enumerate(i1):
        for j, b in enumerate(i2):
            jb = constraint.job("dfrtp_1", corner, netlist, ch, a, b, CAPTURE_ONLY)
            jobs.append((jb.name, lambda f, a=a, b=b: constraint.job("dfrtp_1", corner, netlist, ch, a, b,
                                                                      CAPTURE_ONLY, tstep_factor=f)))
            meta.append((i, j, a, b, jb.name))
    res = constraint.run_points(dict(jobs), workers, f"recovery capture-only {corner} {netlist}")
    m = joined(corner, netlist, "dfrtp_1")
    ps = kit.header(corner).time_scale_s * 1e12
    rows = []
    for i, j, a, b, n in meta:
        def at(tt):
            r = m[(m.timing_type == tt) & (m.i == i) & (m.j == j)]
            return float(r["value"].iloc[0]) * ps, float(r["kit"].iloc[0]) * ps
        rec, rec_kit = at("recovery_rising")
        rem, rem_kit = at("removal_rising")
        rows.append(dict(i=i, j=j, clk_slew=a, reset_slew=b, recovery_pushout_ps=rec,
                         recovery_capture_ps=res[n]["x_pass"] * 1e12, kit_recovery_ps=rec_kit,
                         removal_ps=rem, kit_removal_ps=rem_kit))
    return pd.DataFrame(rows)


# dfrtp_1's slave storage node (the NAND RESET_B holds high while asserted, Q its inverse): kit
# schematic name; Magic's R network splits it, .n0 is one of its nodes
SLAVE_NODE = {"schematic": "a_1283_21#", "extracted": "a_1283_21.n0"}


def removal_probe(corner: str, netlist: str, clk_slew: float, reset_slew: float, xs_ps, workers: int = 1,
                  kit_ps: float | None = None) -> pd.DataFrame:
    """Direct removal runs (no bisection): RESET_B released ``x`` ps after the clock's 50 %
    point; Q's peak and the slave storage node's deepest dip after the clock edge."""
    from yovmin.characterize import seqdeck
    from yovmin.corners import Corner
    from yovmin.spice.deck import num
    ch = next(c for c in constraint.CHECKS if c.timing_type == "removal_rising")
    vdd = Corner.parse(corner).vdd_V
    jobs = []
    for x in xs_ps:
        v = seqdeck.base_values("dfrtp_1", corner, netlist)
        t = constraint.timeline(ch, corner, clk_slew, reset_slew)
        v.update(t)
        tm = float(t["t_clk50"]) + x * 1e-12 - 0.5 * float(t["ramp_move"])
        v.update(t_move=num(tm, 9), t_move_end=num(tm + float(t["ramp_move"]), 9), slave=SLAVE_NODE[netlist],
                 tstep=num(constraint.TSTEP_S), cload=num(5e-15))
        name = f"dfrtp_1_removal_probe_{clk_slew:g}_{reset_slew:g}_{x:g}"
        jobs.append(ngspice.Job(name, seqdeck.deck("seq_removal_probe.sp", v, f"dfrtp_1 {corner} {netlist} {name}"),
                                expect=("q_max", "slave_min"), label=f"removal probe x {x:g} ps"))
    res = ngspice.run_many(jobs, workers, what=f"removal probe {corner} {netlist}")
    return pd.DataFrame([dict(netlist=netlist, clk_slew=clk_slew, reset_slew=reset_slew, x_ps=x,
                              captures=bool(res[j.name]["q_max"] > 0.5 * vdd),
                              q_max_V=res[j.name]["q_max"], slave_dip_pct=100 * (vdd - res[j.name]["slave_min"]) / vdd,
                              kit_removal_ps=kit_ps)
                         for x, j in zip(xs_ps, jobs)])


def removal_study(recovery_csv: Path, corner: str, netlist: str, workers: int = 1,
                  points=((0, 0), (0, 2), (2, 0), (2, 2))) -> pd.DataFrame:
    """``removal_probe`` at grid points of ``recovery_csv``: our removal -2 and +2 ps, then six
    steps up to 10 ps beyond the kit's removal."""
    rec = pd.read_csv(recovery_csv)
    out = []
    for i, j in points:
        r = rec[(rec.i == i) & (rec.j == j)].iloc[0]
        ours, k = float(r.removal_ps), float(r.kit_removal_ps)
        xs = [round(ours - 2, 1), round(ours + 2, 1)] + [round(v, 1) for v in np.linspace(ours + 2, k + 10, 7)[1:]]
        out.append(removal_probe(corner, netlist, float(r.clk_slew), float(r.reset_slew), xs, workers, kit_ps=k))
    return pd.concat(out, ignore_index=True)


def main(argv=None) -> int:
    import argparse
    p = argparse.ArgumentParser(prog="python -m yovmin.characterize.seqcompare")
    p.add_argument("--corner", default="tt_025C_1v80")
    p.add_argument("--netlist", nargs="+", default=["extracted", "schematic"])
    p.add_argument("--sensitivity", action="store_true", help="also run the pushout sensitivity decks")
    p.add_argument("-j", "--jobs", type=int, default=2)
    p.add_argument("--out", default="reports")
    p.add_argument("--heldout", action="store_true", help="also run the held-out SPICE vs OpenSTA points")
    p.add_argument("--recovery", action="store_true", help="also run recovery with the capture-only criterion")
    p.add_argument("--removal-probe", action="store_true",
                   help="direct removal runs from our removal value to the kit's (reads seq_recovery_<netlist>.csv)")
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
        dest = out / "kit_compare_seq.csv"
        if dest.exists():  # rows of other corners/netlists stay; these (corner, netlist) rows are replaced
            old = pd.read_csv(dest)
            keep = ~(old["corner"].isin(df["corner"]) & old["netlist"].isin(df["netlist"]))
            df_all = pd.concat([old[keep], provenance.stamp(df)], ignore_index=True)
        else:
            df_all = provenance.stamp(df)
        df_all.to_csv(dest, index=False, float_format="%.4g")
        print(df.to_string(index=False))
    if a.heldout:
        pts = pd.concat([heldout(c, a.corner, n, workers=a.jobs) for n in a.netlist
                         for c in ("dfrtp_1", "ebufn_2")], ignore_index=True)
        provenance.stamp(pts).to_csv(out / "heldout_seq_points.csv", index=False, float_format="%.5g")
        summ = (pts.groupby(["corner", "netlist", "cell", "arc_type"])
                .agg(n_points=("rel_err", "size"), median_rel_err=("rel_err", "median"),
                     worst_rel_err=("rel_err", "max"), worst_abs_err_ps=("abs_err_ps", "max")).reset_index())
        summ = provenance.stamp(summ)
        summ.to_csv(out / "heldout_seq.csv", index=False, float_format="%.4g")
        print(summ.to_string(index=False))
    if a.recovery:
        for n in a.netlist:
            r = recovery_study(a.corner, n, workers=a.jobs)
            provenance.stamp(r).to_csv(out / f"seq_recovery_{n}.csv", index=False, float_format="%.4g")
            print(r.to_string(index=False))
    if a.removal_probe:
        for n in a.netlist:
            r = removal_study(out / f"seq_recovery_{n}.csv", a.corner, n, workers=a.jobs)
            provenance.stamp(r).to_csv(out / f"seq_removal_probe_{n}.csv", index=False, float_format="%.4g")
            print(r.to_string(index=False))
    if a.sensitivity:
        for n in a.netlist:
            s = sensitivity(a.corner, n, workers=a.jobs)
            b = bounds(s)
            provenance.stamp(s).to_csv(out / f"seq_pushout_{n}.csv", index=False, float_format="%.4g")
            provenance.stamp(b).to_csv(out / f"seq_bounds_{n}.csv", index=False, float_format="%.4g")
            print(b.to_string(index=False))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
