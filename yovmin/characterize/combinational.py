"""Combinational NLDM tables, input capacitance and leakage in one ngspice session.

The session deck (``decks/comb.sp``) holds the cell, one PWL source per input and one
load per output; its ``.control`` block is a list of point blocks rendered from
``decks/point_*.sp``.  A delay point is two transients, each from the DC state: the related pin
ramps up, then (second transient) down, with the side inputs held at the arc's sensitising
state; each measures its output edge with its own window and step.

Input ramp: the kit's index_1 is the slew between its slew thresholds divided by
slew_derate_from_library, so the 0-100 % ramp is slew * derate / (upper - lower).
Windows and steps, per point: probe sessions measure every arc at the first, middle and
last slew and load of its own grid (and the quarter points on 13-point axes), first with one window for all (from a
supply-scaled guess, grown tenfold until every measure lands), then with each probe point's
own window and step until each step resolves that point's transition.  A grid point's
expected |delay| and transition per output edge are interpolated from the probe (bilinear on
log slew and log load); each edge's input ramp is followed by WINDOW_MARGIN x (delay + transition), and by no less
than WINDOW_MARGIN x the fast-input response at that load (after the input ramp ends the
output settles at least as fast), so no measurement falls outside its window.  The step is
at most (ramp + expected delay) / STEPS_PER_EDGE and the edge's expected transition
(bilinear on linear axes) / STEPS_PER_TRANSITION.  At tt_n40C_0v60 inv_1's output falls
~100x faster than it rises (fastest input, 41.5 fF: transitions 0.74 us vs 114 us), so one transient for both
edges stepped the slow edge at the fast edge's step (90 k steps at such points).  A measure that still
misses is an error naming the deck and the point's window, never a default.
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from yovmin import kit
from yovmin.characterize import TIMING_COLUMNS, arcs as arcmod, kit_ref, leakage, pincap
from yovmin.corners import Corner
from yovmin.extract import dc_netlist, netlist as cell_netlist
from yovmin.spice import cache, ngspice
from yovmin.spice.deck import fill, num, render

DECKS = Path(__file__).parent / "decks"
COMB_CELLS = ("inv_1", "nand2_1", "inv_4", "nand3_1", "a21oi_2", "o2bb2ai_1", "mux2i_1",
              "xnor2_1", "fa_1", "buf_8")
OPTIONS = "reltol=1e-4 noinit gmin=1e-15"  # ngspice default 1e-12 moved inv_1 at 0.30 V by up to 20 % (1e-15 vs 1e-18: 0.02 %)
OPTIONS_RETRY = "reltol=1e-4 noinit gmin=2e-15"
"""A session whose operating point fell back to a transient op is run once more, whole, with this
gmin.  Whether an op converges is erratic in gmin: xnor2_1 extracted at ff_n40C_1v65 and
ff_n40C_1v76, A&B high, the transient's initial op failed every method at 1e-15 and 8e-16 S and
converged at 5e-16 and 2e-15 S; that point's cell_fall read 99.779 / 99.749 ps at 5e-16 / 2e-15 S
(0.03 %).  A failure after OP_RETRIES reruns is an error naming the deck."""
OP_RETRIES = 1  # whole-session reruns at OPTIONS_RETRY after a transient-op fallback
OWN_PASSES = 4  # own-window probe passes until each probe point's step fits its transition
OWN_TOL = 1.2   # ... within 20 %: estimates converge from above (a coarse step widens a crossing)
# Uniform probe sessions: at most PROBE_TRIES, the window grown PROBE_GROWTH-fold between them (7
# growths: cold near-threshold corners need up to 1e7 x the first guess); running out is an error
# naming the last deck ("did not settle": the output never crossed inside the largest window).
PROBE_GROWTH, PROBE_TRIES = 10.0, 8
STEPS_PER_EDGE = 200   # max step = (ramp + expected delay) / 200: transitions at slow ramps need it
STEPS_PER_TRANSITION = 50  # and <= the point's unfloored transition estimate / 50 (small points)
WINDOW_MARGIN = 3.0    # each edge is followed by 3 x the point's expected |delay| + transition
TIME_DIGITS = 15  # 9 merged t1 and t1 + ramp at 0.20 V (1.45 s + 2.5 ns): probe cell_rise never landed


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
    options: str = ""  # ngspice .option line; OPTIONS unless the retry of ``characterize`` set it

    def __post_init__(self):
        self.options = self.options or OPTIONS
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

    def deck(self, blocks: list[str], dc: bool = False) -> str:
        """The session deck; ``dc``: on the R-shorted, C-free netlist (operating points only)."""
        ports = kit.kit_subckt_ports(self.cell)
        nl = (dc_netlist if dc else cell_netlist)(self.cell, self.netlist)
        loads = "\n".join(snippet("load.sp", {"pin": p.lower(), "cap": "1e-15"}) for p in self.outputs)
        sources = "\n".join(snippet("source.sp", {"pin": p.lower()}) for p in self.inputs)
        return render(DECKS / "comb.sp", {
            "temp_C": num(self.temp_C), "options": self.options, "model_lib": kit.model_lib("combined"),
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

    def pwl_edge(self, switching: str, state: dict, rising: bool, t0: float, ramp: float,
                 tend: float) -> list[str]:
        """alter lines: ``switching`` rises (or falls) at t0 from its DC level, the others hold
        ``state``."""
        out = []
        for p in self.inputs:
            if p == switching:
                lo, hi = (0.0, self.vdd) if rising else (self.vdd, 0.0)
            else:
                lo = hi = self.vdd * state.get(p, 0)
            pts = [0, lo, t0, lo, t0 + ramp, hi, tend, hi]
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


def tran_block(s: Setup, arc: arcmod.Arc, k: int, slew: float, load: float, settle_s, est_s,
               tr_s=None) -> tuple[str, dict]:
    """One point: two transients, the related pin rising from its DC state, then falling from
    its DC state.  Returns (block, {measure: table}).

    ``settle_s`` (time after the input ramp), ``est_s`` (expected delay) and ``tr_s`` (expected
    output transition, caps the step; None: no cap) are numbers for both edges or
    {"rise": x, "fall": y} per output edge, so each edge gets its own window and step.
    """
    ramp = s.ramp_s(slew)
    t0 = 0.05 * ramp + 1e-12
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
    loads = s.loads(arc.pin, load * s.c_F)
    vals = {}
    for n, (e, rising) in enumerate(((e1, True), (e2, False)), 1):
        tend = t0 + ramp + per_edge(settle_s, e)
        tmax = step_s(ramp, per_edge(est_s, e), per_edge(tr_s, e))
        alters = s.pwl_edge(arc.related_pin, arc.side_state, rising, t0, ramp, tend) + loads
        vals.update({f"alters{n}": "\n".join(alters), f"tstep{n}": num(tmax), f"tstop{n}": num(tend, TIME_DIGITS),
                     f"tmax{n}": num(tmax)})
    block = snippet("point_tran.sp", {
        "tag": f"{arc.related_pin}->{arc.pin} {arc.when or '-'} slew={slew} load={load}", **vals,
        "rel": arc.related_pin.lower(), "out": arc.pin.lower(), "e1": e1, "e2": e2,
        "vth_in1": num(s.v(h.input_threshold_pct_rise)), "vth_in2": num(s.v(h.input_threshold_pct_fall)),
        "vth_out1": num(edge[e1][2]), "vth_out2": num(edge[e2][2]),
        "vfrom1": num(edge[e1][0]), "vto1": num(edge[e1][1]),
        "vfrom2": num(edge[e2][0]), "vto2": num(edge[e2][1]),
        "td": num(t0, TIME_DIGITS), "d1": d1, "s1": s1, "d2": d2, "s2": s2})
    return block, names


def probe_guess_s(vdd: float) -> float:
    """First probe window: 20 ns at nominal supply, growing ~e-fold per 90 mV below 1 V."""
    return 20e-9 * math.exp(max(0.0, 1.0 - vdd) / 0.09)


def probe_positions(n: int) -> list[int]:
    """Grid positions a probe measures: first, middle and last, and the quarter points on a
    grid of 9 or more (13 superset/scaled slews: geometric steps of 3.5x between probes).

    >>> probe_positions(13), probe_positions(7), probe_positions(2), probe_positions(1)
    ([0, 3, 6, 9, 12], [0, 3, 6], [0, 1], [0])
    """
    if n >= 9:
        return sorted({0, n // 4, n // 2, (3 * n) // 4, n - 1})
    return sorted({0, n // 2, n - 1})


@dataclass
class Expect:
    """One arc's probe results: |delay| and transition (s) of both output edges (axis 0) at the
    probe slews (ns, axis 1) and loads (pF, axis 2), each floored at the step that measured it."""
    slews: np.ndarray
    loads: np.ndarray
    delay: np.ndarray
    tran: np.ndarray

    def _interp(self, values: np.ndarray, slew: float, load: float, log_axes: bool) -> float:
        """Piecewise bilinear in (log slew, log load) or in (slew, load); outside the probe grid
        the nearest edge's value."""
        f = np.log if log_axes else np.asarray
        xs, ys = f(self.slews), f(self.loads)
        row = [np.interp(f(load), ys, values[i]) for i in range(len(xs))]
        return float(np.interp(f(slew), xs, row))

    def at(self, slew: float, load: float, e: int) -> dict:
        """Expected values of output edge ``e`` (0 rise, 1 fall) at one point.  ``delay`` and
        ``tran`` size the window: interpolated on log axes, which over-estimates a quantity affine
        in slew or load, so the window errs long.  ``tran_step`` sizes the step: interpolated on
        linear axes, exact for an affine (NLDM-like) dependence and low for a concave one, so the
        step errs fine.  ``fast``: |delay| + transition at the smallest slew and this load (once
        the input ramp ends the output settles at least as fast)."""
        s0 = float(self.slews[0])
        return {"delay": self._interp(self.delay[e], slew, load, True),
                "tran": self._interp(self.tran[e], slew, load, True),
                "tran_step": self._interp(self.tran[e], slew, load, False),
                "fast": self._interp(self.delay[e], s0, load, True) + self._interp(self.tran[e], s0, load, True)}


EDGES = ("rise", "fall")  # Expect axis 0


def edge_of(table: str) -> str:
    """Output edge of a table name: cell_rise / rise_transition -> "rise"."""
    return table.split("_")[-1] if table.startswith("cell_") else table.split("_")[0]


def per_edge(x, edge: str):
    """``x`` for one output edge: a number for both edges or {"rise": a, "fall": b}."""
    return x[edge] if isinstance(x, dict) else x


def point_window(s: Setup, exp: Expect, slew: float, load: float) -> tuple[dict, dict, dict]:
    """({edge: settle}, {edge: expected delay}, {edge: expected transition}) in s of one point,
    per output edge, from its own probe estimate: the input ramp is followed by WINDOW_MARGIN x
    (expected |delay| + transition), and by no less than WINDOW_MARGIN x the fast-input response
    at this load."""
    settle, est, tr = {}, {}, {}
    for e, name in enumerate(EDGES):
        x = exp.at(slew, load, e)
        settle[name] = WINDOW_MARGIN * max(x["delay"] + x["tran"], x["fast"])
        est[name], tr[name] = x["delay"], x["tran_step"]
    return settle, est, tr


def _probe_session(s: Setup, pts: list[tuple[int, float, float, float, float, float]],
                   tag: str) -> tuple[dict, Path]:
    """Run probe points [(arc index, slew, load, settle, est, tr)]; ({(arc, slew, load): {measure
    table: value}} plus the step each output edge used (keys "_step_rise", "_step_fall"), the deck)."""
    blocks, names = [], {}
    for k, (a, slew, load, settle, est, tr) in enumerate(pts):
        b, n = tran_block(s, s.arcs[a], k, slew, load, settle, est, tr)
        blocks.append(b)
        for m, t in n.items():
            e = edge_of(t)
            names[m] = (a, slew, load, t, step_s(s.ramp_s(slew), per_edge(est, e), per_edge(tr, e)))
    job = ngspice.Job(f"probe_{s.cell}", s.deck(blocks), tuple(names),
                      label=f"probe {tag} {s.cell} {s.corner} {s.netlist} ({len(blocks)} points)")
    res = ngspice.run(job)
    out: dict = {}
    for m, (a, slew, load, t, step) in names.items():
        r = out.setdefault((a, slew, load), {})
        r[t] = res[m]
        r["_step_" + edge_of(t)] = step
    return out, cache.entry(job.deck) / f"{job.name}.sp"


def _expects(s: Setup, grids: dict, got: dict) -> dict[int, Expect]:
    out = {}
    for a, arc in enumerate(s.arcs):
        i1, i2 = grids[a]
        p1 = [i1[i] for i in probe_positions(len(i1))]
        p2 = [i2[j] for j in probe_positions(len(i2))]
        d = np.zeros((2, len(p1), len(p2)))
        t = np.zeros_like(d)
        for i, x in enumerate(p1):
            for j, y in enumerate(p2):
                r = got[(a, x, y)]
                for e, edge in enumerate(EDGES):
                    d[e, i, j] = max(abs(r[f"cell_{edge}"]), r[f"_step_{edge}"])
                    t[e, i, j] = max(abs(r[f"{edge}_transition"]), r[f"_step_{edge}"])
        out[a] = Expect(np.array(p1), np.array(p2), d, t)
    return out


def probe_both(s: Setup, grids: dict | None = None) -> tuple[dict[int, float], dict[int, Expect]]:
    """(2 x slowest |delay| or transition per arc, per-arc ``Expect``), in s.

    Two probe sessions over the first, middle and last slew and load of each arc's grid: the
    first with one window for every point (from a supply-scaled guess, grown tenfold until
    every measure lands well inside it), the second with each point's own window and step
    from the first (whose coarse step can only over-estimate a small transition).  The full
    grid's windows and steps come from the second (``point_window``)."""
    grids = grids or {a: s.grid(arc) for a, arc in enumerate(s.arcs)}
    pts = [(a, grids[a][0][i], grids[a][1][j]) for a in range(len(s.arcs))
           for i in probe_positions(len(grids[a][0])) for j in probe_positions(len(grids[a][1]))]
    window = probe_guess_s(s.vdd)
    for tries in range(PROBE_TRIES):
        if tries:
            window *= PROBE_GROWTH
        try:
            got, deck = _probe_session(s, [(a, x, y, window, window, None) for a, x, y in pts], "uniform")
        except ngspice.SimulationError as e:
            if e.measure is None:   # not a missed crossing (failed op, crash, hung): the deck's own error
                raise
            deck = e.deck
            continue
        if max(abs(v) for r in got.values() for k, v in r.items() if not k.startswith("_")) < 0.5 * window:
            break
    else:
        raise ngspice.SimulationError(deck, deck.with_suffix(".log"), None,
                                      f"probe of {s.cell} at {s.corner} did not settle in {window:.3g} s "
                                      f"({PROBE_TRIES} windows, each {PROBE_GROWTH:g}x the last)")
    exp = _expects(s, grids, got)
    for n in range(OWN_PASSES):
        got, deck = _probe_session(s, [(a, x, y, *point_window(s, exp[a], x, y)) for a, x, y in pts],
                                   f"own-window {n + 1}")
        exp = _expects(s, grids, got)
        # consistent once every probe point's step resolved its own (faster) transition
        if all(r[f"_step_{e}"] <= abs(r[f"{e}_transition"]) / STEPS_PER_TRANSITION * OWN_TOL
               for r in got.values() for e in EDGES):
            break
    else:
        raise ngspice.SimulationError(deck, deck.with_suffix(".log"), None,
                                      f"probe of {s.cell} at {s.corner}: transitions still under "
                                      f"{STEPS_PER_TRANSITION} steps after {OWN_PASSES} own-window passes")
    slowest = {a: 2 * float(max(e.delay.max(), e.tran.max())) for a, e in exp.items()}
    return slowest, exp


def probe(s: Setup) -> dict[int, float]:
    """Slowest delay + transition (s) of every arc, from the probe sessions on the kit grid."""
    return probe_both(s)[0]


def step_s(ramp: float, est_s: float, tr_s: float | None) -> float:
    """Transient step cap of a point: (ramp + expected delay) / STEPS_PER_EDGE, and at most its
    expected transition / STEPS_PER_TRANSITION."""
    tmax = (ramp + est_s) / STEPS_PER_EDGE
    return min(tmax, tr_s / STEPS_PER_TRANSITION) if tr_s is not None else tmax


def delay_points(s: Setup, expects: dict[int, Expect], grids: dict | None = None):
    """Point blocks for every arc and grid point; yields (block, {measure: row info}, window).

    Each point's window and step come from its own probe estimate (``point_window``)."""
    k = 0
    for a_idx, arc in enumerate(s.arcs):
        i1, i2 = grids[a_idx] if grids else s.grid(arc)
        for i, slew in enumerate(i1):
            for j, load in enumerate(i2):
                settle, est, tr = point_window(s, expects[a_idx], slew, load)
                block, names = tran_block(s, arc, k, slew, load, settle, est, tr)
                win = {"ramp_s": s.ramp_s(slew)}
                for m, t in names.items():
                    e = edge_of(t)
                    win[m] = {"settle_s": settle[e], "est_s": est[e], "tr_s": tr[e]}
                yield block, {m: (arc, t, i, j, slew, load) for m, t in names.items()}, win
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
    ref = ref_corner or kit_ref(corner)
    for k in range(OP_RETRIES + 1):
        options = OPTIONS_RETRY if k else OPTIONS
        try:
            timing, pins, leak, info = _characterize(Setup(cell, corner, netlist, ref, options), grids)
        except ngspice.SimulationError as e:
            if "transient op" not in e.why or k == OP_RETRIES:
                raise   # names the deck; after OP_RETRIES reruns a transient op is an error, no value
            print(f"[yovmin] char: {cell} {corner} {netlist}: {e.why} in {e.deck}; rerun whole with "
                  f"{OPTIONS_RETRY}", file=sys.stderr, flush=True)
            continue
        if k:
            info["options"] = options
        return timing, pins, leak, info


def _characterize(s: Setup, grids):
    cell, corner, netlist = s.cell, s.corner, s.netlist
    if grids == "reduced":
        grids = reduced_grids(s)
    if not isinstance(grids, dict):
        grids = {a: s.grid(arc) for a, arc in enumerate(s.arcs)}
    leak_blocks, leak_names = leakage.blocks(s)
    leak_job = ngspice.Job(f"leak_{cell}", s.deck(leak_blocks, dc=True), tuple(leak_names),
                           label=f"{cell} {corner} {netlist} leakage ({len(leak_blocks)} states)")
    try:   # the short leakage session first: a failed operating point stops the cell before its probes
        leak = leakage.frame(s, ngspice.run(leak_job), leak_names)
    except ValueError as e:
        d = cache.entry(leak_job.deck)
        raise ngspice.SimulationError(d / f"{leak_job.name}.sp", d / f"{leak_job.name}.log", None, str(e)) from None
    slowest, expects = probe_both(s, grids)
    blocks, rows, windows = [], {}, {}
    for b, info, win in delay_points(s, expects, grids):
        blocks.append(b)
        rows.update(info)
        windows.update({m: win for m in info})
    cap_blocks, cap_names = pincap.blocks(s, slowest)
    expect = tuple(rows) + tuple(cap_names)
    job = ngspice.Job(f"comb_{cell}", s.deck(blocks + cap_blocks), expect,
                      label=f"{cell} {corner} {netlist} ({len(blocks)} points)")
    try:
        res = ngspice.run(job)
    except ngspice.SimulationError as e:
        if e.measure in rows:   # the probes switched: a miss here is the window, not the cell
            arc, table, i, j, slew, load = rows[e.measure]
            w = windows[e.measure]
            x = w[e.measure]
            raise ngspice.SimulationError(
                e.deck, e.log, e.measure,
                f"{e.why}: point {arc.related_pin}->{arc.pin} slew={slew} load={load} fell outside its "
                f"window (ramp {w['ramp_s']:.3g} s + settle {x['settle_s']:.3g} s, expected delay "
                f"{x['est_s']:.3g} s, transition {x['tr_s']:.3g} s)") from None
        raise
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
    info = {"wall_s": res.get("_wall_s", float("nan")), "analysis_s": res.get("_analysis_s", float("nan")),
            "points": len(blocks)}
    return timing, pins, leak, info
