"""Combinational NLDM tables, input capacitance and leakage in one ngspice session.

The session deck (``decks/comb.sp``) holds the cell, one PWL source per input and one
load per output; its ``.control`` block is a list of point blocks rendered from
``decks/point_*.sp``.  A delay point ramps the related pin up, then down, with the side
inputs held at the arc's sensitising state, and measures both output edges.

Input ramp: the kit's index_1 is the slew between its slew thresholds divided by
slew_derate_from_library, so the 0-100 % ramp is slew * derate / (upper - lower).
Windows: a short probe session measures the slowest point of every arc (largest slew
and load), d = 2 x max(delay, transition).  A point's expected delay is d scaled by the
larger of its slew and load fractions of the grid's largest (at least 10 %); its edge
spacing is its ramp plus three times that, so no measurement falls outside the window
at any supply (a missing one is an error naming the deck, never a default).  The probe window starts
from a supply-scaled guess and grows tenfold until every probe measure lands.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from yovmin import kit
from yovmin.characterize import TIMING_COLUMNS, arcs as arcmod, kit_ref, leakage, pincap
from yovmin.corners import Corner
from yovmin.extract import netlist as cell_netlist
from yovmin.spice import ngspice
from yovmin.spice.deck import fill, num, render

DECKS = Path(__file__).parent / "decks"
COMB_CELLS = ("inv_1", "nand2_1", "inv_4", "nand3_1", "a21oi_2", "o2bb2ai_1", "mux2i_1",
              "xnor2_1", "fa_1", "buf_8")
OPTIONS = "reltol=1e-4 noinit gmin=1e-15"  # ngspice default 1e-12 moved inv_1 at 0.30 V by up to 20 % (1e-15 vs 1e-18: 0.02 %)
PROBE_GROWTH, PROBE_TRIES = 10.0, 8  # 8: cold near-threshold corners need up to 1e7 x the first guess
STEPS_PER_EDGE = 200   # max step = (ramp + expected delay) / 200: transitions at slow ramps need it
STEPS_PER_TRANSITION = 50  # and <= the point's unfloored transition estimate / 50 (small points)
WINDOW_FLOOR = 0.1     # expected delay of a point >= 10 % of the arc's slowest (delay + transition)
TIME_DIGITS = 15  # 9 merged t1 and t1 + ramp at 0.20 V (1.45 s + 2.5 ns): probe cell_rise never landed
SESSION_TIMEOUT_S = 6 * 3600  # fa_1 extracted: 882 points ran > 1 h on a loaded 8-core machine


def snippet(name: str, values: dict) -> str:
    path = DECKS / name
    return fill(path.read_text(), values, str(path)).rstrip("\n")


@dataclass
class Setup:
    """Everything a deck of one cell at one corner needs."""
    cell: str
    corner: str
    netlist: str
    ref_corner: str  # kit corner whose header conventions and grids we follow

    def __post_init__(self):
        c = Corner.parse(self.corner)
        self.vdd, self.temp_C, self.section = c.vdd_V, c.temp_C, c.model_section
        self.h = kit.header(self.ref_corner)
        self.t_s = self.h.time_scale_s
        self.c_F = self.h.cap_scale_F
        self.inputs, self.outputs = arcmod.cell_pins(self.ref_corner, self.cell)
        self.arcs = arcmod.cell_arcs(self.ref_corner, self.cell)

    def ramp_s(self, slew: float) -> float:
        """0-100 % ramp time for a library slew (rise and fall thresholds are the kit's)."""
        span = (self.h.slew_upper_threshold_pct_rise - self.h.slew_lower_threshold_pct_rise) / 100
        return slew * self.t_s * self.h.slew_derate_from_library / span

    def v(self, pct: float) -> float:
        return self.vdd * pct / 100

    def deck(self, blocks: list[str]) -> str:
        ports = kit.kit_subckt_ports(self.cell)
        nl = cell_netlist(self.cell, self.netlist)
        loads = "\n".join(snippet("load.sp", {"pin": p.lower(), "cap": "1e-15"}) for p in self.outputs)
        sources = "\n".join(snippet("source.sp", {"pin": p.lower()}) for p in self.inputs)
        return render(DECKS / "comb.sp", {
            "temp_C": num(self.temp_C), "options": OPTIONS, "model_lib": kit.model_lib("combined"),
            "section": self.section, "netlist": nl, "ports": " ".join(p.lower() for p in ports),
            "subckt": kit.cell_name(self.cell), "loads": loads, "sources": sources, "vdd": num(self.vdd),
            "points": "\n".join(blocks)}, title=f"comb {self.cell} {self.corner} {self.netlist}")

    def pwl(self, switching: str | None, state: dict, t0: float, ramp: float, t1: float,
            tend: float) -> list[str]:
        """alter lines: ``switching`` rises at t0 and falls at t1, the others hold ``state``."""
        out = []
        for p in self.inputs:
            if p == switching:
                lo, hi = 0.0, self.vdd
            else:
                lo = hi = self.vdd * state.get(p, 0)
            pts = [0, lo, t0, lo, t0 + ramp, hi, t1, hi, t1 + ramp, lo, tend, lo]
            pwl = " ".join(num(x, TIME_DIGITS) for x in pts)
            out.append(snippet("alter_pwl.sp", {"pin": p.lower(), "pwl": pwl}))
        return out

    def loads(self, out_pin: str, cap_F: float) -> list[str]:
        floor = min(self.grid(a)[1][0] for a in self.arcs) * self.c_F
        return [snippet("alter_load.sp", {"pin": p.lower(), "cap": num(cap_F if p == out_pin else floor)})
                for p in self.outputs]

    def grid(self, arc: arcmod.Arc) -> tuple[list[float], list[float]]:
        """Kit index_1 (ns) and index_2 (pF) of the matching kit timing group (grid only)."""
        rows = [r for r in kit.timing_groups(self.ref_corner, self.cell)
                if r["pin"] == arc.pin and r["related_pin"] == arc.related_pin]
        same = [r for r in rows if r["timing_sense"] == arc.timing_sense] or rows
        if not same:
            raise kit.KitError(f"kit has no timing group {arc.related_pin}->{arc.pin} for {self.cell}")
        t = same[0]["tables"]["cell_rise" if "cell_rise" in same[0]["tables"] else "cell_fall"]
        return t["index_1"], t["index_2"]


def tran_block(s: Setup, arc: arcmod.Arc, k: int, slew: float, load: float, settle_s: float,
               est_s: float, tr_s: float | None = None) -> tuple[str, dict]:
    """One point: related pin up then down.  Returns (block, {measure: (table)}).

    ``est_s``: expected delay (sizes the window); ``tr_s``: unfloored estimate of the output
    transition (caps the step so the 20-80 % crossings are resolved at the grid's small points).
    """
    ramp = s.ramp_s(slew)
    t0 = 0.05 * ramp + 1e-12
    t1 = t0 + ramp + settle_s
    tend = t1 + ramp + settle_s
    tmax = (ramp + est_s) / STEPS_PER_EDGE
    if tr_s is not None:
        tmax = min(tmax, tr_s / STEPS_PER_TRANSITION)
    h = s.h
    pos = arc.timing_sense == "positive_unate"
    e1, e2 = ("rise", "fall") if pos else ("fall", "rise")
    lo_r, hi_r = s.v(h.slew_lower_threshold_pct_rise), s.v(h.slew_upper_threshold_pct_rise)
    lo_f, hi_f = s.v(h.slew_lower_threshold_pct_fall), s.v(h.slew_upper_threshold_pct_fall)
    edge = {"rise": (lo_r, hi_r, s.v(h.output_threshold_pct_rise)),
            "fall": (hi_f, lo_f, s.v(h.output_threshold_pct_fall))}
    names = {f"cell_{e1}__{k}": f"cell_{e1}", f"{e1}_transition__{k}": f"{e1}_transition",
             f"cell_{e2}__{k}": f"cell_{e2}", f"{e2}_transition__{k}": f"{e2}_transition"}
    d1, s1, d2, s2 = names
    alters = s.pwl(arc.related_pin, arc.side_state, t0, ramp, t1, tend) + s.loads(arc.pin, load * s.c_F)
    block = snippet("point_tran.sp", {
        "tag": f"{arc.related_pin}->{arc.pin} {arc.when or '-'} slew={slew} load={load}",
        "alters": "\n".join(alters), "tstep": num(tmax), "tstop": num(tend), "tmax": num(tmax),
        "rel": arc.related_pin.lower(), "out": arc.pin.lower(), "e1": e1, "e2": e2,
        "vth_in1": num(s.v(h.input_threshold_pct_rise)), "vth_in2": num(s.v(h.input_threshold_pct_fall)),
        "vth_out1": num(edge[e1][2]), "vth_out2": num(edge[e2][2]),
        "vfrom1": num(edge[e1][0]), "vto1": num(edge[e1][1]),
        "vfrom2": num(edge[e2][0]), "vto2": num(edge[e2][1]),
        "td1": num(t0, TIME_DIGITS), "td2": num(t1, TIME_DIGITS), "d1": d1, "s1": s1, "d2": d2, "s2": s2})
    return block, names


def probe_guess_s(vdd: float) -> float:
    """First probe window: 20 ns at nominal supply, growing ~e-fold per 90 mV below 1 V."""
    return 20e-9 * math.exp(max(0.0, 1.0 - vdd) / 0.09)


def probe(s: Setup) -> dict[int, float]:
    """Slowest delay + transition (s) of every arc, from a short session at the grid's far corner."""
    return probe_both(s)[0]


def probe_both(s: Setup) -> tuple[dict[int, float], dict[int, float]]:
    """(2 x slowest delay or transition, faster of the two output transitions) per arc, in s,
    at the kit grid's largest slew and load."""
    window = probe_guess_s(s.vdd)
    for _ in range(PROBE_TRIES):
        blocks, names = [], {}
        for k, arc in enumerate(s.arcs):
            i1, i2 = s.grid(arc)
            b, n = tran_block(s, arc, k, max(i1), max(i2), window, window)
            blocks.append(b)
            names.update({m: k for m in n})
        job = ngspice.Job(f"probe_{s.cell}", s.deck(blocks), tuple(names),
                          label=f"probe {s.cell} {s.corner} {s.netlist}")
        try:
            res = ngspice.run(job, timeout_s=SESSION_TIMEOUT_S)
        except ngspice.SimulationError as e:
            if e.measure is None:
                raise
            window *= PROBE_GROWTH
            continue
        worst, tr = {}, {}
        for m, k in names.items():
            worst[k] = max(worst.get(k, 0.0), abs(res[m]))
            if "transition" in m:
                tr[k] = min(tr.get(k, math.inf), abs(res[m]))
        if max(worst.values()) < 0.5 * window:
            return {k: 2 * v for k, v in worst.items()}, tr
        window *= PROBE_GROWTH
    raise ngspice.SimulationError(Path(f"probe_{s.cell}"), Path("-"), None,
                                  f"probe of {s.cell} at {s.corner} did not settle in {window:.3g} s")


def delay_points(s: Setup, slowest: dict[int, float], grids: dict | None = None,
                 fastest_tr: dict[int, float] | None = None):
    """Point blocks for every arc and grid point; yields (block, {measure: row info}).

    ``fastest_tr`` (from probe_both): the arc's faster output transition at the far corner;
    scaled by the point's unfloored grid fraction it estimates the point's transition, which
    caps the step.  The stop time still follows the expected delay.
    """
    k = 0
    for a_idx, arc in enumerate(s.arcs):
        i1, i2 = grids[a_idx] if grids else s.grid(arc)
        d = slowest[a_idx]
        for i, slew in enumerate(i1):
            for j, load in enumerate(i2):
                frac = max(slew / max(i1), load / max(i2))
                est = d * max(frac, WINDOW_FLOOR)
                tr = fastest_tr[a_idx] * frac if fastest_tr else None
                block, names = tran_block(s, arc, k, slew, load, s.ramp_s(slew) + 3 * est, est, tr)
                yield block, {m: (arc, t, i, j, slew, load) for m, t in names.items()}
                k += 1


REDUCED = (0, 3, 6)  # kit grid positions kept by grid="reduced": first, middle, last


def reduced_grids(s: Setup) -> dict:
    """3 x 3 subset of each arc's kit grid (same points, so they compare with the kit's)."""
    return {k: tuple([g[i] for i in REDUCED] for g in s.grid(a)) for k, a in enumerate(s.arcs)}


def reduced_grids_of(grids: dict) -> dict:
    """The same 3 x 3 subset of explicit grids."""
    return {k: tuple([g[i] for i in REDUCED] for g in v) for k, v in grids.items()}


def characterize(cell: str, corner: str, netlist: str = "extracted", ref_corner: str | None = None,
                 grids: dict | str | None = None):
    """Run one cell at one corner; return (timing, pins, leakage) frames and run info.

    ``grids``: None for the kit's grids, "reduced" for their 3 x 3 subset, or
    {arc index: (index_1, index_2)} for any other points (held-out checks).
    """
    if cell not in COMB_CELLS:
        raise ValueError(f"{cell} is not a combinational cell yovmin characterises "
                         f"({', '.join(COMB_CELLS)})")
    s = Setup(cell, corner, netlist, ref_corner or kit_ref(corner))
    if grids == "reduced":
        grids = reduced_grids(s)
    slowest, fastest_tr = probe_both(s)
    blocks, rows = [], {}
    for b, info in delay_points(s, slowest, grids, fastest_tr):
        blocks.append(b)
        rows.update(info)
    cap_blocks, cap_names = pincap.blocks(s, slowest)
    leak_blocks, leak_names = leakage.blocks(s)
    expect = tuple(rows) + tuple(cap_names) + tuple(leak_names)
    job = ngspice.Job(f"comb_{cell}", s.deck(blocks + cap_blocks + leak_blocks), expect,
                      label=f"{cell} {corner} {netlist} ({len(blocks)} points)")
    res = ngspice.run(job, timeout_s=SESSION_TIMEOUT_S)
    scale = s.t_s
    derate = s.h.slew_derate_from_library
    trows = []
    for m, (arc, table, i, j, slew, load) in rows.items():
        v = res[m] / scale
        if table.endswith("transition"):
            v /= derate
        trows.append({"cell": cell, "corner": corner, "netlist": netlist, "pin": arc.pin,
                      "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                      "timing_sense": arc.timing_sense, "when": arc.when, "table": table, "i": i, "j": j,
                      "index_1": slew, "index_2": load, "value": v})
    timing = pd.DataFrame(trows, columns=TIMING_COLUMNS).sort_values(
        ["pin", "related_pin", "when", "timing_sense", "table", "i", "j"]).reset_index(drop=True)
    pins = pincap.frame(s, res, cap_names)
    leak = leakage.frame(s, res, leak_names)
    info = {"wall_s": res.get("_wall_s", float("nan")), "analysis_s": res.get("_analysis_s", float("nan")),
            "points": len(blocks)}
    return timing, pins, leak, info
