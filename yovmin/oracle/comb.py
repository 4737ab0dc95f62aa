"""Combinational arcs: delay and output transition at one (input slew, load) point.

Definitions (Liberty's, with the library's own header): delay from the input crossing
``input_threshold_pct_*`` to the output crossing ``output_threshold_pct_*``; transition =
(time between the slew thresholds) / slew_derate_from_library; the input is a linear ramp
whose slew-threshold time is the table's slew x derate.  The output direction (so which
table a run feeds, and the timing_sense) comes from the simulation, not the Liberty.

Two runs per input edge: the first finds the output edge with a coarse step (window grown
by ``GROWTHS`` at most), the second measures with the maximum step at 1/``STEPS_PER_EDGE``
of the shorter of the input ramp and the output transition.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from yovmin.oracle import logic, run
from yovmin.oracle.dut import Dut
from yovmin.oracle.lib import Library, Timing
from yovmin.oracle.rows import Row

GROWTHS = 8            # window x4 each time the output edge is not found
STEPS_PER_EDGE = 100   # fine pass: tmax = min(ramp, transition) / this
START_WINDOW_S = 2e-9


@dataclass
class Edge:
    out_dir: str       # "rise", "fall" or "none"
    delay_s: float
    transition_s: float


def ramp_s(lib: Library, slew: float, rising: bool) -> float:
    """Full 0-100 % ramp of a table slew (library units)."""
    th = lib.thresholds
    e = "rise" if rising else "fall"
    frac = (th[f"slew_upper_threshold_pct_{e}"] - th[f"slew_lower_threshold_pct_{e}"]) / 100
    return slew * lib.time_s * th["slew_derate_from_library"] / frac


def side_state(lib: Library, cell: str, pin: str, t: Timing, inputs: list[str]) -> dict:
    """Other inputs: the ``when`` state, else the one sensitising state of the function."""
    others = [p for p in inputs if p != t.related_pin]
    if t.when:
        return logic.state_of(t.when, others)
    fn = lib.cells[cell].pins[pin].function
    s = logic.sensitising(fn, t.related_pin, others)
    if len(s) != 1:
        raise ValueError(f"{cell} {t.related_pin}->{pin}: {len(s)} sensitising states and no when")
    return s[0]


@dataclass(frozen=True)
class EdgeSpec:
    """One input edge: ``rel`` ramps (up if ``rising``) at table slew ``slew`` into ``load`` on ``out``."""
    rel: str
    out: str
    sides: tuple          # ((pin, 0|1), ...) for the other inputs
    rising: bool
    slew: float
    load: float

    @property
    def key(self) -> str:
        return f"e{abs(hash(self)) % 10**10}"


def session(dut: Dut, lib: Library, inputs: list[str], outputs: list[str], blocks: list[str], title: str) -> str:
    """A session deck: the DUT with every input on a PWL source and a load on every output."""
    return run.render("session.sp", title=title, **dut.prelude(), dut=dut.instance({}),
                      loads="\n".join(f"c{o.lower()} {o.lower()} 0 1e-15" for o in outputs),
                      sources="\n".join(f"v{p.lower()} {p.lower()} 0 pwl(0 0 1 0)" for p in inputs),
                      blocks="\n".join(blocks))


def pwl(points) -> str:
    return " ".join(f"{t:.9e} {v:.6g}" for t, v in points)


def _block(lib: Library, e: EdgeSpec, t0: float, tstop: float, tmax: float, key: str) -> str:
    vdd = lib.vdd_V
    th = lib.thresholds
    ramp = ramp_s(lib, e.slew, e.rising)
    v0, v1 = (0, vdd) if e.rising else (vdd, 0)
    alters = [f"alter @v{e.rel.lower()}[pwl] = [ {pwl([(0, v0), (t0, v0), (t0 + ramp, v1)])} ]"]
    alters += [f"alter @v{p.lower()}[pwl] = [ {pwl([(0, vdd * b), (1, vdd * b)])} ]" for p, b in e.sides]
    d = "rise" if e.rising else "fall"
    return run.render("arc_block.sp", key=key, what=f"{e.rel} {d} slew {e.slew:g} -> {e.out} load {e.load:g}",
                      cload=f"{e.load * lib.cap_F:.6e}", tend=f"{tstop * (1 - 1e-6):.6e}",
                      alters="\n".join(alters), tmax=f"{tmax:.4e}", tstop=f"{tstop:.6e}", t0=f"{t0:.6e}",
                      rel=e.rel.lower(), out=e.out.lower(), vin=f"{vdd * th[f'input_threshold_pct_{d}'] / 100:g}",
                      vout=f"{vdd * th['output_threshold_pct_rise'] / 100:g}",
                      vlo=f"{vdd * th['slew_lower_threshold_pct_rise'] / 100:g}",
                      vhi=f"{vdd * th['slew_upper_threshold_pct_rise'] / 100:g}")


def edges(dut: Dut, lib: Library, inputs: list[str], outputs: list[str], specs: list[EdgeSpec]) -> dict:
    """Delay and transition of every edge in ``specs``: coarse sessions (window grown x4 for the edges
    not yet settled, at most ``GROWTHS`` times), then one fine session."""
    th = lib.thresholds
    if (th["slew_lower_threshold_pct_rise"], th["slew_upper_threshold_pct_rise"], th["output_threshold_pct_rise"]) \
            != (th["slew_lower_threshold_pct_fall"], th["slew_upper_threshold_pct_fall"], th["output_threshold_pct_fall"]):
        raise ValueError(f"{lib.path}: rise and fall output/slew thresholds differ; the oracle needs them equal")
    vdd = lib.vdd_V
    title = f"{dut.cell} {dut.corner.name} arcs"
    coarse: dict[EdgeSpec, dict] = {}
    todo = list(specs)
    for growth in range(GROWTHS + 1):
        blocks = []
        for k, e in enumerate(todo):
            ramp = ramp_s(lib, e.slew, e.rising)
            t0 = 0.1 * ramp + 1e-12
            w = (START_WINDOW_S + 4 * ramp) * 4 ** growth
            blocks.append(_block(lib, e, t0, t0 + ramp + w, (ramp + w) / 1000, f"c{k}"))
        r = run.simulate(f"{dut.cell}_arcs_coarse", session(dut, lib, inputs, outputs, blocks, title + " coarse"),
                         tuple(f"c{k}_{m}" for k in range(len(todo)) for m in ("vbeg", "vend", "t_in")))
        left = []
        for k, e in enumerate(todo):
            m = {x: r.get(f"c{k}_{x}") for x in ("vbeg", "vend", "t_mid", "t_lo", "t_hi")}
            # settled enough: the output crossed both slew thresholds and ends beyond the far one
            lo, hi = (vdd * th[f"slew_{k}_threshold_pct_rise"] / 100 for k in ("lower", "upper"))
            settled = None not in m.values() and (m["vend"] > hi or m["vend"] < lo)
            if settled or (abs(m["vend"] - m["vbeg"]) < 0.1 * vdd and growth >= 2):
                coarse[e] = m
            else:
                left.append(e)
        todo = left
        if not todo:
            break
    else:
        raise run.OracleError(f"oracle {title}: {len(todo)} edges did not settle in {GROWTHS} window growths "
                              f"(first: {todo[0]})")
    out: dict[EdgeSpec, Edge] = {}
    fine, blocks = [], []
    for e in specs:
        m = coarse[e]
        if abs(m["vend"] - m["vbeg"]) < 0.5 * vdd or m["t_hi"] is None:
            out[e] = Edge("none", float("nan"), float("nan"))
            continue
        ramp = ramp_s(lib, e.slew, e.rising)
        t0 = 0.1 * ramp + 1e-12
        trans1 = abs(m["t_hi"] - m["t_lo"])
        tend = max(m["t_hi"], m["t_lo"]) + 2 * trans1 + ramp
        blocks.append(_block(lib, e, t0, tend, min(ramp, trans1) / STEPS_PER_EDGE, f"f{len(fine)}"))
        fine.append(e)
    if fine:
        r = run.simulate(f"{dut.cell}_arcs_fine", session(dut, lib, inputs, outputs, blocks, title + " fine"),
                         tuple(f"f{k}_{m}" for k in range(len(fine)) for m in ("t_in", "t_mid", "t_lo", "t_hi", "vbeg", "vend")))
        derate = th["slew_derate_from_library"]
        for k, e in enumerate(fine):
            g = lambda x: r[f"f{k}_{x}"]
            out[e] = Edge("rise" if g("vend") > g("vbeg") else "fall", g("t_mid") - g("t_in"),
                          abs(g("t_hi") - g("t_lo")) / derate)
    return out


SENSE = {"positive_unate": 1.0, "negative_unate": -1.0, "non_unate": 0.0}
TOL_TABLE = 0.01
"""|rel err| at a table point: measured worst 0.3 % (ebufn_2 A->Z at 1.8 V, 8 points); set at
1 % so a swap of rise and fall tables that differ by more than 2 % fails."""
# Off-grid rows: the table tolerance plus the interpolation error the oracle's own values show
# there (its bilinear value from the four surrounding table points against its direct value).  A
# fixed bound does not fit every grid: on the CI's reduced a21oi_2 grid at 1.8 V (slews 0.01 / 0.122
# / 1.5 ns) the midpoint of the first interval is 13 % off a straight line, on the full grid 0.2 %.


def points(t: Timing) -> list[tuple[str, float, float, float]]:
    """(label, slew, load, tol): the four table points of the first interval of each axis, the
    midpoint of that interval (off-grid, tolerance set in ``check``) and the last point (largest
    slew and load: the pin limits ``max_transition`` / ``max_capacitance`` are checked there)."""
    tb = next(iter(t.tables.values()))
    i1, i2 = tb.index_1, tb.index_2
    out = [(f"table ({i1[a]:g}, {i2[b]:g})", float(i1[a]), float(i2[b]), TOL_TABLE)
           for a in range(min(2, len(i1))) for b in range(min(2, len(i2)))]
    if len(i1) > 1 and len(i2) > 1:
        out.append((f"off-grid ({(i1[0] + i1[1]) / 2:g}, {(i2[0] + i2[1]) / 2:g})",
                    float((i1[0] + i1[1]) / 2), float((i2[0] + i2[1]) / 2), math.nan))
    out.append((f"table max ({i1[-1]:g}, {i2[-1]:g})", float(i1[-1]), float(i2[-1]), TOL_TABLE))
    return list(dict.fromkeys(out))


def _bilinear(corners: dict, x1: float, x2: float) -> float:
    """Bilinear value at (x1, x2) from {(slew, load): value} at the four corners of its cell."""
    (a1, a2), (b1, b2) = min(corners), max(corners)
    u, w = (x1 - a1) / (b1 - a1), (x2 - a2) / (b2 - a2)
    return ((1 - u) * (1 - w) * corners[(a1, a2)] + (1 - u) * w * corners[(a1, b2)]
            + u * (1 - w) * corners[(b1, a2)] + u * w * corners[(b1, b2)])


def arcs(lib: Library, cell: str, timing_type: str = "combinational"):
    """(output pin, Timing) of every timing group of ``timing_type``."""
    for p in lib.cells[cell].pins.values():
        for t in p.timing:
            if t.timing_type == timing_type:
                yield p.name, t


def measure(dut: Dut, lib: Library, cell: str, extra_sides: dict | None = None) -> dict:
    """Oracle edges of every combinational arc at its ``points``: {(pin, related_pin, when, label): {
    'rise': Edge, 'fall': Edge}} keyed by the OUTPUT direction the simulation showed.
    ``extra_sides``: pins held at a fixed level that the arc's state does not name (e.g. TE_B)."""
    c = lib.cells[cell]
    inputs = [p.name for p in c.pins.values() if p.direction == "input"]
    outputs = [p.name for p in c.pins.values() if p.direction == "output"]
    specs, where = [], {}
    for pin, t in arcs(lib, cell):
        sides = side_state(lib, cell, pin, t, inputs)
        sides = tuple(sorted({**sides, **(extra_sides or {})}.items()))
        for label, slew, load, _ in points(t):
            for rising in (True, False):
                e = EdgeSpec(t.related_pin, pin, sides, rising, slew, load)
                if e not in where:
                    specs.append(e)
                where.setdefault(e, []).append((pin, t.related_pin, t.when, label))
    res = edges(dut, lib, inputs, outputs, specs)
    out: dict = {}
    for e, edge_ in res.items():
        for k in where[e]:
            d = out.setdefault(k, {})
            d[f"in_{'rise' if e.rising else 'fall'}"] = edge_
            if edge_.out_dir != "none":
                if edge_.out_dir in d:
                    raise run.OracleError(f"oracle {cell} {e.rel}->{e.out}: both input edges move the output "
                                          f"{edge_.out_dir} (non-unate under one state)")
                d[edge_.out_dir] = edge_
    return out


def check(dut: Dut, lib: Library, cell: str, oracle: dict | None = None, extra_sides: dict | None = None
          ) -> list[Row]:
    oracle = oracle or measure(dut, lib, cell, extra_sides)
    rows = []
    for pin, t in arcs(lib, cell):
        arc = f"{t.related_pin}->{pin}" + (f" when {t.when}" if t.when else "")
        pts = points(t)
        grid = [(sl, ld, oracle[(pin, t.related_pin, t.when, lb)]) for lb, sl, ld, _ in pts if lb.startswith("table (")]
        for label, slew, load, tol in pts:
            o = oracle[(pin, t.related_pin, t.when, label)]
            if label.startswith("table"):
                sense = 1.0 if o["in_rise"].out_dir == "rise" else -1.0 if o["in_rise"].out_dir == "fall" else 0.0
                rows.append(Row(dut.corner.name, cell, arc, "timing_sense", "input rise -> output direction",
                                SENSE.get(t.timing_sense, 0.0), sense, 0.0))
            for table, d, attr in (("cell_rise", "rise", "delay_s"), ("cell_fall", "fall", "delay_s"),
                                   ("rise_transition", "rise", "transition_s"),
                                   ("fall_transition", "fall", "transition_s")):
                if table not in t.tables:
                    continue
                # the Liberty's sense says which input edge feeds this table; the oracle ran both
                want_in = {1.0: d, -1.0: "fall" if d == "rise" else "rise"}.get(SENSE.get(t.timing_sense))
                e = o.get(f"in_{want_in}") if want_in else None
                val = getattr(e, attr) / lib.time_s if e is not None and e.out_dir == d else float("nan")
                row_tol = tol
                if math.isnan(tol):   # off-grid: the table tolerance plus our own interpolation error there
                    own = {(sl, ld): getattr(g.get(d), attr, math.nan) / lib.time_s for sl, ld, g in grid}
                    row_tol = TOL_TABLE + abs(_bilinear(own, slew, load) - val) / abs(val)
                rows.append(Row(dut.corner.name, cell, arc, table, label, t.tables[table].at(slew, load), val,
                                row_tol))
    return rows
