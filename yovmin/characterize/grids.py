"""Table grids below the shipped supplies: one scaling rule, written into the Liberty.

At and above the kit's lowest shipped supply (1.28 V) every arc keeps the kit's own
grid.  Below it, delays grow by orders of magnitude, so a slew grid of 10 ps-1.5 ns
would sit entirely in the fast-input corner of the table.  The rule:

    s(corner)  = FO4 output slew of a reference inv_1 at the corner
                 / the same at tt_025C_1v80 (our own ngspice runs),
                 rounded to two significant digits (s >= 1)
    index_1    = kit index_1 x s    (input_net_transition, related_pin_transition)
    index_2    = kit index_2        (total_output_net_capacitance: loads do not scale)
                 constraint tables:  constrained_pin_transition x s (it is a slew too)

The FO4 deck (``decks/fo4.sp``) drives the reference through two shaping inv_1 so its
input edge is the cell's own; its window starts from a supply-scaled guess, grows
tenfold until both output edges land, then is set to 40 FO4 slews with a ramp of one.
The library's lu_table_templates carry the scaled base grid (kit 0.01-1.5 ns x s), so
the rule is readable from every library written below the shipped supplies.

At the shipped supplies the delay tables use a superset of the kit's grid (``superset``):
every kit index_1 value is kept (so the kit comparison stays on the kit's own points) and a
wider step between neighbouring index_1 values is split geometrically into steps of at most
SUPERSET_RATIO (the kit's slews step by 2.3x: 7 -> 13 values; buf_8's by 2.8x: 7 -> 19).  Measured reason: on the
kit's 7 slews, OpenSTA's bilinear lookup missed direct SPICE at the held-out midpoints by up
to 16.6 % (a21oi_2 cell_fall) in the 0.65 -> 1.5 ns interval, where delay bends towards zero
as the slow input lets the output switch before the input's 50 % point (reports/heldout.md).
Loads (index_2) keep the kit's values except where a step is wider than LOAD_SPLIT_RATIO:
those are split the same way (inv_4's 3.2x steps: 7 -> 19 loads; buf_8's 4.6x: 7 -> 25).
Measured: on the 13-slew grid inv_4 still missed 5 % up to 8 % (38 ps) at large delays,
since at slow inputs its delay is concave in load (slew 1.5 ns: 2.5 ns/pF below 0.17 pF,
1.4 ns/pF above); with its loads split too every miss left is a delay under 7.4 ps
(worst 0.85 ps).  The other cells' load steps (2.3-2.7x) showed no load-driven miss.
"""
from __future__ import annotations

import functools
import math
from pathlib import Path

from yovmin import kit
from yovmin.corners import Corner
from yovmin.spice import cache, ngspice
from yovmin.spice.deck import num, render

DECKS = Path(__file__).parent / "decks"
REF_CORNER = "tt_025C_1v80"
REF_CELL = "inv_1"
FO4_TRIES = 8   # window up to 1e7 x the supply guess: cold subthreshold edges take seconds
REFINE = 2
FO4_WINDOW_SLEWS = 40
BASE_SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5)
CONSTRAINT_SLEWS_NS = (0.01, 0.5, 1.5)
SUPERSET_RATIO = 1.6  # insert a geometric midpoint where neighbouring slews are further apart
LOAD_SPLIT_RATIO = 3.0  # index_2 steps wider than this are split (see above)
SLEW_VARS = ("input_net_transition", "related_pin_transition", "constrained_pin_transition")


def lowest_shipped_V() -> float:
    return min(Corner.parse(c).vdd_V for c in kit.shipped_corners())


def _fo4_job(corner: str, netlist: str, window_s: float, ramp_s: float) -> ngspice.Job:
    from yovmin.extract import netlist as cell_netlist
    c = Corner.parse(corner)
    h = kit.header("tt_025C_1v80")
    ports = kit.kit_subckt_ports(REF_CELL)
    if ports != ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]:
        raise kit.KitError(f"{kit.cell_name(REF_CELL)} ports {ports}: fo4.sp expects A VGND VNB VPB VPWR Y")
    t0, t1 = 0.05 * window_s, 0.5 * window_s
    vals = {"temp_C": num(c.temp_C), "model_lib": kit.model_lib("combined"), "section": c.model_section,
            "netlist": cell_netlist(REF_CELL, netlist), "ports": " ".join(ports),
            "subckt": kit.cell_name(REF_CELL), "vdd": num(c.vdd_V),
            "t0": num(t0), "t0_end": num(t0 + ramp_s), "t1": num(t1), "t1_end": num(t1 + ramp_s),
            "tstep": num(window_s / 4000), "tstop": num(window_s),
            "vlo": num(c.vdd_V * h.slew_lower_threshold_pct_rise / 100),
            "vhi": num(c.vdd_V * h.slew_upper_threshold_pct_rise / 100),
            "vmid": num(c.vdd_V * h.input_threshold_pct_rise / 100)}
    deck = render(DECKS / "fo4.sp", vals, title=f"fo4 {REF_CELL} {corner} {netlist}")
    return ngspice.Job(f"fo4_{corner}", deck, ("rise_transition", "fall_transition", "cell_rise", "cell_fall"),
                       label=f"fo4 {corner} {netlist}")


@functools.lru_cache(maxsize=None)
def fo4(corner: str, netlist: str = "extracted") -> dict:
    """FO4 slew and delay (s) of the reference inv_1: mean of rise and fall."""
    from yovmin.characterize.combinational import probe_guess_s
    window = probe_guess_s(Corner.parse(corner).vdd_V)
    last = None
    for _ in range(FO4_TRIES):
        job = _fo4_job(corner, netlist, window, window / 50)
        last = cache.entry(job.deck) / f"{job.name}.sp"
        try:
            r = ngspice.run(job)
        except ngspice.SimulationError as e:
            if e.measure is None:
                raise
            window *= 10
            continue
        slew = max(r["rise_transition"], r["fall_transition"])
        if slew < window / 10:
            r = ngspice.run(_fo4_job(corner, netlist, FO4_WINDOW_SLEWS * slew, slew))
            return {"slew_s": (r["rise_transition"] + r["fall_transition"]) / 2,
                    "delay_s": (r["cell_rise"] + r["cell_fall"]) / 2}
        window *= 10
    raise ngspice.SimulationError(last, last.with_suffix(".log"), None,
                                  f"reference {REF_CELL} FO4 at {corner} does not switch within "
                                  f"{window / 10:.3g} s: the inverter stops switching here")


def round2(x: float) -> float:
    """Two significant digits.

    >>> round2(1234.5), round2(1.04), round2(0.0567)
    (1200.0, 1.0, 0.057)
    """
    return float(f"{x:.2g}")


@functools.lru_cache(maxsize=None)
def scale(corner: str) -> float:
    """Slew-grid factor s of a corner (1 at and above the lowest shipped supply); the reference
    is always the extracted inv_1, so one corner has one grid whichever netlist is characterised."""
    c = Corner.parse(corner)
    if corner in kit.shipped_corners() or c.vdd_V >= lowest_shipped_V():
        return 1.0
    return max(1.0, round2(fo4(corner)["slew_s"] / fo4(REF_CORNER)["slew_s"]))


def refine(xs, k: int) -> list[float]:
    """Split every interval of a grid into ``k`` geometric steps.

    >>> refine([1.0, 4.0, 16.0], 2)
    [1.0, 2.0, 4.0, 8.0, 16.0]
    """
    out = [float(xs[0])]
    for a, b in zip(xs[:-1], xs[1:]):
        out += [float(f"{a * (b / a) ** (m / k):.7g}") for m in range(1, k + 1)]
    return out


def scaled(index_1, index_2, s: float, constraint: bool = False) -> tuple[list[float], list[float] | None]:
    """Apply the rule to one kit grid: slews x s, every interval split in REFINE (s > 1 only).

    >>> scaled([0.01, 1.0], [0.0005, 0.05], 100.0)
    ([1.0, 10.0, 100.0], [0.0005, 0.005, 0.05])
    >>> scaled([0.01, 1.0], [0.01, 1.0], 100.0, constraint=True)
    ([1.0, 10.0, 100.0], [1.0, 10.0, 100.0])
    >>> scaled([0.01, 1.0], [0.0005, 0.05], 1.0)
    ([0.01, 1.0], [0.0005, 0.05])
    """
    k = REFINE if s != 1.0 else 1
    i1 = refine([x * s for x in index_1], k)
    if index_2 is None:
        return i1, None
    return i1, refine([x * s for x in index_2] if constraint else list(index_2), k)


def superset(xs, ratio: float = SUPERSET_RATIO) -> list[float]:
    """Every value of ``xs`` kept; an interval wider than ``ratio`` is split into the fewest
    geometric steps of at most ``ratio`` (7 significant digits, like ``refine``).  The kit's
    2.3x slew steps get one midpoint, buf_8's 2.8x steps two points.

    >>> superset([0.01, 0.0230506, 0.03])
    [0.01, 0.01518242, 0.0230506, 0.03]
    >>> superset([1.0, 2.8])
    [1.0, 1.40946, 1.986577, 2.8]
    """
    out = [float(xs[0])]
    for a, b in zip(xs[:-1], xs[1:]):
        k = max(1, math.ceil(math.log(b / a) / math.log(ratio) - 1e-9))
        out += [float(f"{a * (b / a) ** (m / k):.7g}") for m in range(1, k)]
        out.append(float(b))
    return out


def char_grids(setup, corner: str) -> dict[int, tuple[list[float], list[float]]]:
    """The grid ``yovmin char --grid full`` characterises, per arc of a combinational ``Setup``:
    at the shipped supplies the kit's grid with ``superset`` slews, below them the scaled rule."""
    s = scale(corner)
    if s != 1.0:
        return comb_grids(setup, s)
    out = {}
    for k, a in enumerate(setup.arcs):
        i1, i2 = setup.grid(a)
        wide = any(b / x > LOAD_SPLIT_RATIO for x, b in zip(i2[:-1], i2[1:]))
        out[k] = (superset(i1), superset(i2) if wide else list(i2))
    return out


def comb_grids(setup, s: float) -> dict[int, tuple[list[float], list[float]]]:
    """Scaled (index_1, index_2) per arc of a combinational ``Setup`` (kit grid when s == 1)."""
    return {k: scaled(*setup.grid(a), s) for k, a in enumerate(setup.arcs)}


def template_group(corner: str, name: str):
    """lu_table_template ``name`` for a library at ``corner``: below the shipped supplies one whose
    slew indices are the kit base grid x s (the rule, in the file); at the shipped supplies the
    kit's placeholder template, except a 13-slew delay template, which carries ``superset`` of
    the kit base slews (the superset rule, in the file)."""
    from yovmin.liberty.write import _row, template_group as plain
    g = plain(name)
    s = scale(corner)
    if s == 1.0:
        parts = name.split("_")
        if name.startswith("del") and int(parts[2]) == len(superset(BASE_SLEWS_NS)):
            g["index_1"] = [_row(superset(BASE_SLEWS_NS))]
        return g
    parts = name.split("_")
    sizes = (int(parts[2]), int(parts[3])) if name.startswith("del") else (int(parts[1]), int(parts[2]))
    for key, var, n in (("index_1", "variable_1", sizes[0]), ("index_2", "variable_2", sizes[1])):
        if n and str(g[var]).strip('"') in SLEW_VARS:
            base = next((b for b in (BASE_SLEWS_NS, CONSTRAINT_SLEWS_NS) if len(refine(b, REFINE)) == n), None)
            if base is not None:  # a table on an unscaled kit grid keeps the kit's placeholder template
                g[key] = [_row(refine([x * s for x in base], REFINE))]
    return g
