"""dfrtp_1: clock-to-q, clear, setup/hold/recovery/removal, min_pulse_width and leakage,
re-simulated with the oracle's own decks (``decks/seq_*.sp``) and compared with the Liberty.

Delays and transitions (``rising_edge`` CLK->Q, ``clear`` RESET_B->Q), Liberty's definitions
with the library's own header: delay from the related pin's ``input_threshold_pct_*``
crossing to Q's ``output_threshold_pct_*`` crossing; transition = (time between the slew
thresholds) / slew_derate_from_library; inputs are linear ramps (``comb.ramp_s``), Q drives the
table's load.  One session per point walks reset release, CLK up (Q rises), CLK up with D
low (Q falls), CLK up with D high, RESET_B down with CLK high (clear), again with CLK low;
the clear arc has no ``when``, so its table must hold for both and is compared with the
slower (CLK low at both corners, 2 % slower at 1.8 V).  Every phase must end with Q settled
within ``SETTLE_FRAC`` of its rail, else the phase grows x4 (``GROWTHS`` times); the first
phase and step come from the Liberty's own slowest/fastest entries as a window hint only.

Constraints, by pass/fail on either side of the Liberty value L (x = signed separation of
the 50 % points, larger x is safer: setup = D before CLK, hold = D after CLK, recovery =
RESET_B released before CLK, removal = RESET_B released after CLK, min_pulse_width = the
pulse's 50 %-50 % width).  The flop *behaves*, for the capture checks (setup, hold,
recovery, the three pulse widths), when Q is past 50 % towards its new level no later than
``PUSHOUT`` x the relaxed clock-to-q (or clear delay) after the reference edge's 50 % point
and stays past 50 % until the next event (clock-to-q pushout, the criterion the
characterisation states in ``characterize/constraint.py``; the relaxed run is the same deck
at separation ``G``, several clock-to-q away, and must itself behave, else the deck is an error);
for removal, when Q stays below ``NOCAPTURE_FRAC`` x VDD from the clock edge to the next event
(the clock did not capture while the reset let go).  The row passes when the run at
L + margin behaves and the run at L - margin does not; margin = ``MARGIN_FRAC`` x the
oracle's own clock-to-q at the table point (scale of the corner).  Pulse widths below the
ramp are triangles with the same 50 % width.  CLK high = min_pulse_width rise_constraint,
CLK low = fall_constraint, RESET_B low = fall_constraint (Liberty: the constraint names
the pulse's level); the RESET_B pulse comes with Q high and CLK low, the D checks with the
opposite Q before the edge, so every capture is a Q edge.  Every constraint deck starts in
reset with D at its pre-check level (an edge, not the operating point) and one clock pulse:
without them the 1.8 V removal boundary came out 20 ps later.  ``oracle`` of a pass/fail row: L
when it passed, else the bound the runs put on the true value (L + margin when the safe
side failed, L - margin when the unsafe side behaved).

Leakage per ``when`` state: a transient sets the state (reset, D, a clock edge; Q is checked),
holds it ``LEAK_HOLD_S`` with steps growing freely (gear) and reads the supply current of the
vdd source (P = VDD x I, the supply side) at the end and at a tenth of the hold, which must
agree within ``LEAK_SETTLE``.  An operating point cannot do this: it does not start from the
transient's state, and the latches came out in either state.
cell_leakage_power is the mean over the Liberty's states (equal probabilities, as
``characterize/leakage.py`` states).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
from liberty.parser import parse_liberty

from yovmin.oracle import logic, run
from yovmin.oracle.comb import pwl, ramp_s
from yovmin.oracle.dut import Dut
from yovmin.oracle.lib import Library, Table
from yovmin.oracle.rows import Row

SETTLE_FRAC = 0.02      # Q within 2 % of VDD of its rail at every phase end, else the phase grows
GROWTHS = 6             # phase x4 each time, at most this often (a count, never seconds)
PHASE_DELAYS = 4.0
"""Phase = this x (slowest measured delay + transition) + two ramps.  x12 instead moved the
1.8 V delays by <= 0.07 % and every 0.45 V constraint boundary by at most one scan step of
1 % of clock-to-q (setup fall up, removal down)."""
STEPS_PER_EDGE = 10
"""Max step = fastest measured Q transition / this.  Against /40: delays <= 0.02 % (1.8 V) and
0.06 % (0.45 V), transitions <= 0.1 %, constraint boundaries unchanged at 1.6 ps; /4 moved a
transition by 0.6 %."""
PUSHOUT = 1.10          # capture = clock-to-q at most 1.10 x relaxed: the criterion characterize/constraint.py states
NOCAPTURE_FRAC = 0.10   # removal: Q stays below 10 % of VDD, the same statement's no-capture level
MARGIN_FRAC = 0.02
"""Pass/fail margin = 2 % of the oracle's own clock-to-q (6.3 ps at tt_025C_1v80, 319 ns at
tt_025C_0v45).  Larger than the oracle's own spread: max step /10 vs /40 and the
characterisation's numerics (gear, 5 ps, gmin 1e-12) moved the 1.8 V boundaries by <= 1.6 ps
(0.5 %), the phase x3 moved 0.45 V boundaries by one 1 % scan step, the Q load 0.5 vs 5 fF by
<= 1.6 ps; the 1.8 V scans put all nine boundaries within one 3.2 ps step below the Liberty
value.  Smaller than any non-tiny value (|L| > margin), so L x 2 fails; tt_025C_0v45 hold
fall (-311 ns) is tiny by this measure."""
DELAY_TOL = 0.01
"""Table points: |rel_err| <= 1 %.  Measured: <= 0.21 % at tt_025C_1v80, <= 0.64 % at
tt_025C_0v45, of which 0.43 % is the characterisation's gmin (its own clk->q deck at gmin 1e-15
reads cell_rise 15938 ns instead of 15870 ns); the oracle's own numerics <= 0.1 %.  Rise and
fall differ by >= 6.5 % at the table points (transitions at 1.8 V), > 2 x tol."""
OFFGRID_TOL = 0.05      # used only where the off-grid point's four table points are not all run
"""Off-grid points: the release requirement on points the tables never saw (5 %); measured
<= 3.4 % (1.8 V clear fall_transition) and <= 2.0 % (0.45 V clear cell_fall), the tables'
interpolation error.  There CLK->Q cell_rise and cell_fall differ by 8 % at 1.8 V (< 2 x tol):
a swap is caught at the table point (13 %)."""
CONSTRAINT_LOAD_F = 5e-15   # Q load of the constraint and leakage decks (the Liberty states none; see MARGIN_FRAC)
LEAK_GMIN_S = 1e-17
"""gmin of the leakage deck only: at 0.45 V the states carry 13-35 fA, and gmin 1e-15 S added
18 % (1e-15 -> 1e-16 moved them 8-18 %, 1e-16 -> 1e-17 up to 4.3 %, 1e-17 -> 1e-18 <= 0.1 %;
at 1.8 V 1e-17 -> 1e-18 <= 0.03 %)."""
LEAK_HOLD_S = 100.0
"""Hold of each leakage state; read at a tenth and at the end.  The slowest nodes settle with
gmin (tau ~ C / gmin): at 0.45 V a 10 s hold still moved 3.3 % between 1 s and 10 s, from 10 s
on the readings agree to 5e-4 (also 1e3, 1e4 s)."""
LEAK_STEP_PER_RAMP = 1e9
"""Max step of the leakage deck <= this x the state-setting ramp: ngspice's smallest step is
1e-11 x the max step (breakpoints merge within 10 of those), so the ramp keeps 100 of them; at a
1e3 s max step the 17 ps ramps were lost and four of twelve states came out wrong."""
LEAK_OPTIONS = "reltol=1e-4 abstol=1e-15 method=gear"   # gear: the trapezoidal rule rang (signed pA) over 0.1 s steps
LEAK_SETTLE = 0.03
LEAK_TOL = 0.03
"""Leakage rows: the supply-side reading jumped by 1.6 % between two readings of one settled
state once (tt_025C_0v45, gmin 1e-18, !RESET_B&CLK&!D&!Q 1.2656 / 1.2856e-5 nW); the hold
and gmin changes above stay below 0.1 %.  LEAK_SETTLE is the same bound on the two readings."""

PINS = ("CLK", "D", "RESET_B")
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_AXES = ("related_pin_transition", "constrained_pin_transition")


# --------------------------------------------------------------------------- waveforms
class Wave:
    """CLK, D and RESET_B as PWL corner points: ``edge`` ramps a pin to a level with its
    50 % point at ``t50``; ``pulse`` leaves and returns (50 %-50 % width, a triangle below the ramp)."""

    def __init__(self, vdd: float, **level: int):
        self.vdd = vdd
        self.level = {p: level.get(p, 0) for p in PINS}
        self.pts = {p: [(0.0, self.level[p] * vdd)] for p in PINS}

    def _add(self, pin: str, pts) -> None:
        for t, v in pts:
            if t <= self.pts[pin][-1][0]:
                raise ValueError(f"{pin} edge at {t:.4e} s is not after its previous corner "
                                 f"{self.pts[pin][-1][0]:.4e} s")
            self.pts[pin].append((t, v))

    def edge(self, pin: str, t50: float, ramp: float, to: int) -> None:
        v0 = self.level[pin] * self.vdd
        self._add(pin, [(t50 - ramp / 2, v0), (t50 + ramp / 2, to * self.vdd)])
        self.level[pin] = to

    def pulse(self, pin: str, t50: float, ramp: float, width: float) -> None:
        a, b = self.level[pin] * self.vdd, (1 - self.level[pin]) * self.vdd
        if width > ramp:
            self._add(pin, [(t50 - ramp / 2, a), (t50 + ramp / 2, b),
                            (t50 + width - ramp / 2, b), (t50 + width + ramp / 2, a)])
        else:
            peak = a + (b - a) * (0.5 + width / (2 * ramp))
            self._add(pin, [(t50 - ramp / 2, a), (t50 + width / 2, peak), (t50 + width + ramp / 2, a)])

    def pwl(self, pin: str, tstop: float) -> str:
        pts = self.pts[pin] + ([(tstop, self.pts[pin][-1][1])] if tstop > self.pts[pin][-1][0] else [])
        return pwl(pts)


def _block(key: str, what: str, w: Wave, tstop: float, tmax: float, cload_F: float, measures: list[str]) -> str:
    return run.render("seq_run.sp", key=key, what=what, cload=f"{cload_F:.6e}", clk=w.pwl("CLK", tstop),
                      d=w.pwl("D", tstop), reset_b=w.pwl("RESET_B", tstop), tmax=f"{tmax:.4e}",
                      tstop=f"{tstop:.9e}", measures="\n".join(measures))


def _session(dut: Dut, title: str, blocks: list[str], options: str = "reltol=1e-4") -> str:
    return run.render("seq_session.sp", title=title, **dut.prelude(), dut=dut.instance({}), blocks="\n".join(blocks),
                      options=options)


# --------------------------------------------------------------------------- Liberty side
def _axes(lib: Library, cell: str) -> dict:
    """Template variables of every table: (pin, related_pin, timing_type, table) -> variables."""
    g = parse_liberty(lib.path.read_text())
    tmpl = {str(t.args[0]).strip('"'): tuple(str(t[f"variable_{k}"]).strip('"') for k in (1, 2, 3)
                                              if t[f"variable_{k}"] is not None)
            for t in g.get_groups("lu_table_template")}
    out = {}
    for c in g.get_groups("cell"):
        if str(c.args[0]).strip('"').split("__")[-1] != cell:
            continue
        for p in c.get_groups("pin"):
            for t in p.get_groups("timing"):
                for tab in t.groups:
                    if tab.args:
                        key = (str(p.args[0]).strip('"'), str(t["related_pin"]).strip('"'),
                               str(t["timing_type"]).strip('"'), tab.group_name)
                        out[key] = tmpl[str(tab.args[0]).strip('"')]
    return out


def _points(tab: Table) -> list[tuple[str, float, float | None]]:
    """The table's first point, and the midpoint of its two smallest indices on each axis
    (when an axis has two)."""
    i2 = tab.index_2
    out = [("table", float(tab.index_1[0]), None if i2 is None else float(i2[0]))]
    if len(tab.index_1) > 1 or (i2 is not None and len(i2) > 1):
        m1 = float(tab.index_1[:2].mean())
        m2 = None if i2 is None else float(i2[:2].mean())
        out.append(("off-grid", m1, m2))
        if i2 is not None and len(tab.index_1) > 1 and len(i2) > 1:   # the rest of the off-grid point's cell
            out += [("table", float(tab.index_1[a]), float(i2[b])) for a, b in ((0, 1), (1, 0), (1, 1))]
    return out


def _ptext(kind: str, x1: float, x2: float | None) -> str:
    return f"{kind} ({x1:g})" if x2 is None else f"{kind} ({x1:g}, {x2:g})"


def _timing(lib: Library, cell: str, pin: str, related: str, ttype: str):
    hits = [t for t in lib.cells[cell].pins[pin].timing if t.related_pin == related and t.timing_type == ttype]
    if len(hits) != 1:
        raise ValueError(f"{lib.path}: {cell} {related}->{pin} {ttype}: {len(hits)} timing groups, not one")
    return hits[0]


# --------------------------------------------------------------------------- CLK->Q and clear
@dataclass(frozen=True)
class EdgeRun:
    """One transient: clock edges at ``clk_slew``, the clear edge at ``rb_slew`` (library units), load ``load``."""
    kind: str
    clk_slew: float
    rb_slew: float
    load: float


def _edge_wave(lib: Library, r: EdgeRun, G: float, ra: float):
    """Reset release, Q up, Q down, Q up, clear with CLK high, Q up, clear with CLK low;
    returns the wave, tstop and the measured edges (name, related pin, input direction,
    Q direction, window start, phase end)."""
    rc, rr = ramp_s(lib, r.clk_slew, True), ramp_s(lib, r.rb_slew, False)
    w = Wave(lib.vdd_V)
    for k, pin, to, ramp in ((1, "RESET_B", 1, ra), (2, "D", 1, ra), (3, "CLK", 1, rc), (3.5, "CLK", 0, rc),
                             (4, "D", 0, ra), (5, "CLK", 1, rc), (5.5, "CLK", 0, rc), (6, "D", 1, ra),
                             (7, "CLK", 1, rc), (8, "RESET_B", 0, rr), (9, "RESET_B", 1, ra),
                             (9.5, "CLK", 0, rc), (10, "CLK", 1, rc), (10.5, "CLK", 0, rc), (11, "RESET_B", 0, rr)):
        w.edge(pin, k * G, ramp, to)
    m = 0.5 * max(rc, rr, ra)
    ends = [("rise", "clk", "rise", "rise", 3, 3.5), ("fall", "clk", "rise", "fall", 5, 5.5),
            ("clear_clk1", "reset_b", "fall", "fall", 8, 9), ("clear_clk0", "reset_b", "fall", "fall", 11, 12)]
    return w, 12 * G, [(n, rel, di, do, k * G - m, e * G - m) for n, rel, di, do, k, e in ends]


def _edge_blocks(lib: Library, runs: list[EdgeRun], G: float, ra: float, tmax: float):
    th = lib.thresholds
    vdd = lib.vdd_V
    blocks, meta = [], []
    for k, r in enumerate(runs):
        w, tstop, edges = _edge_wave(lib, r, G, ra)
        meas = []
        for name, rel, di, do, t0, t_end in edges:
            key = f"e{k}_{name}"
            meas.append(run.render("seq_edge.sp", key=key, rel=rel, in_dir=di, out_dir=do, t0=f"{t0:.9e}",
                                   t_end=f"{t_end:.9e}", vin=f"{vdd * th[f'input_threshold_pct_{di}'] / 100:g}",
                                   vmid=f"{vdd * th[f'output_threshold_pct_{do}'] / 100:g}",
                                   vlo=f"{vdd * th[f'slew_lower_threshold_pct_{do}'] / 100:g}",
                                   vhi=f"{vdd * th[f'slew_upper_threshold_pct_{do}'] / 100:g}"))
            meta.append((k, r, name, do, key))
        blocks.append(_block(f"e{k}", f"{r.kind}: CLK slew {r.clk_slew:g}, RESET_B slew {r.rb_slew:g}, "
                                      f"load {r.load:g}", w, tstop, tmax, r.load * lib.cap_F, meas))
    return blocks, meta


def measure_edges(dut: Dut, lib: Library, runs: list[EdgeRun], phase_s: float, step_s: float) -> dict:
    """Delay and transition (s) of every run's rise, fall and clear edge:
    {(run, "rise"|"fall"|"clear"): (delay_s, transition_s)}.  ``phase_s``, ``step_s``: first
    guesses only; a phase in which Q does not settle grows x4 (``GROWTHS`` times), and a run
    whose max step was above the fastest measured Q transition / ``STEPS_PER_EDGE`` is rerun at
    the measured phase and step."""
    vdd = lib.vdd_V
    derate = lib.thresholds["slew_derate_from_library"]
    ra = min(ramp_s(lib, r.clk_slew, True) for r in runs)
    ramp = max(ramp_s(lib, x, True) for r in runs for x in (r.clk_slew, r.rb_slew))
    G, step = phase_s, min(step_s, phase_s / 200)
    title = f"{dut.cell} {dut.corner.name} clk->q and clear, {' and '.join(r.kind for r in runs)} point"
    for attempt in range(GROWTHS + 1):
        blocks, meta = _edge_blocks(lib, runs, G, ra, step)
        r = run.simulate(f"{dut.cell}_seq_edges_{runs[0].kind}", _session(dut, title, blocks),
                         tuple(f"{key}_v_end" for *_, key in meta))
        out = {}
        for k, er, name, do, key in meta:
            g = {m: r.get(f"{key}_{m}") for m in ("delay", "slew", "v_end")}
            rail = vdd if do == "rise" else 0.0
            if None in g.values() or abs(g["v_end"] - rail) > SETTLE_FRAC * vdd:
                break
            out[(er, name)] = (g["delay"], g["slew"] / derate)
        else:
            fastest = min(tr for _, tr in out.values())
            if step <= fastest / STEPS_PER_EDGE:
                return out
            # the first guesses were off (a Liberty far from the truth): redo at the measured scale
            G = PHASE_DELAYS * max(d + tr for d, tr in out.values()) + 2 * ramp
            step = fastest / (2 * STEPS_PER_EDGE)
            continue
        G, step = 4 * G, 4 * step
    raise run.OracleError(f"oracle {dut.cell} {dut.corner.name} clk->q deck: Q did not settle in every phase "
                          f"after {GROWTHS} window growths (last phase {G:.3e} s; decks under {run.work_dir()})")


def edge_rows(dut: Dut, lib: Library, cell: str, axes: dict, pool) -> tuple[list[Row], dict]:
    """Rows of rising_edge and clear at their table and off-grid points (one session per point,
    run in ``pool``), and the measured edges (the scale of the constraint and leakage decks)."""
    t_re = _timing(lib, cell, "Q", "CLK", "rising_edge")
    t_cl = _timing(lib, cell, "Q", "RESET_B", "clear")
    for t in (t_re, t_cl):
        for name in t.tables:
            got = axes[("Q", t.related_pin, t.timing_type, name)]
            if got != DELAY_AXES:
                raise ValueError(f"{lib.path}: {cell} {t.related_pin}->Q {t.timing_type} {name} has axes {got}, "
                                 f"the oracle reads {DELAY_AXES}")
    pre = _points(t_re.tables["cell_rise"])
    pcl = _points(t_cl.tables["cell_fall"])
    runs = {}
    for (kind, s, c), (kind2, s2, c2) in zip(pre, pcl):
        if kind != kind2 or c != c2:
            raise ValueError(f"{lib.path}: {cell} rising_edge and clear points differ in load ({c} vs {c2})")
        runs[(kind, s, s2, c)] = EdgeRun(kind, s, s2, c)
    # window hint only (never a result): the Liberty's slowest delay + transition, its fastest transition
    big = max(float(t.tables[f"cell_{d}"].values.max() + t.tables[f"{d}_transition"].values.max())
              for t in (t_re, t_cl) for d in ("rise", "fall") if f"cell_{d}" in t.tables)
    fast = min(float(tab.values.min()) for t in (t_re, t_cl) for n, tab in t.tables.items() if "transition" in n)
    ramp = max(ramp_s(lib, x, True) for r in runs.values() for x in (r.clk_slew, r.rb_slew))
    phase, step = PHASE_DELAYS * big * lib.time_s + 2 * ramp, fast * lib.time_s / (2 * STEPS_PER_EDGE)
    edges = {}
    for got in pool.map(lambda er: measure_edges(dut, lib, [er], phase, step), runs.values()):
        edges.update(got)
    def own(er, name):
        if name == "clear":   # no when: the table must bound both CLK levels, so the slower one
            lo, hi = edges[(er, "clear_clk0")], edges[(er, "clear_clk1")]
            return max(lo[0], hi[0]), max(lo[1], hi[1])
        return edges[(er, name)]

    rows = []
    corner = dut.corner.name
    tables = [er for er in runs.values() if er.kind == "table"]
    for er in runs.values():
        for name, t, arc in (("rise", t_re, "CLK->Q rising_edge"), ("fall", t_re, "CLK->Q rising_edge"),
                             ("clear", t_cl, "RESET_B->Q clear")):
            d = "rise" if name == "rise" else "fall"
            s = er.clk_slew if name != "clear" else er.rb_slew
            for k, entry in enumerate((f"cell_{d}", f"{d}_transition")):
                val = own(er, name)[k]
                tol = DELAY_TOL
                if er.kind != "table":   # + the interpolation error of our own values over the point's cell
                    tol = OFFGRID_TOL
                    if len(tables) == 4:
                        tab = Table(np.array(sorted({x.clk_slew if name != "clear" else x.rb_slew for x in tables})),
                                    np.array(sorted({x.load for x in tables})), np.zeros((2, 2)))
                        for x in tables:
                            i = list(tab.index_1).index(x.clk_slew if name != "clear" else x.rb_slew)
                            tab.values[i, list(tab.index_2).index(x.load)] = own(x, name)[k]
                        tol = DELAY_TOL + abs(tab.at(s, er.load) - val) / abs(val)
                rows.append(Row(corner, cell, arc, entry, _ptext(er.kind, s, er.load),
                                t.tables[entry].at(s, er.load), val / lib.time_s, tol))
    return rows, {"edges": edges, "runs": runs}


# --------------------------------------------------------------------------- constraints
@dataclass(frozen=True)
class Check:
    """One constraint table: the constrained pin, its timing_type and table name."""
    pin: str
    timing_type: str
    table: str

    @property
    def related(self) -> str:
        return self.pin if self.timing_type == "min_pulse_width" else "CLK"

    @property
    def arc(self) -> str:
        if self.timing_type == "min_pulse_width":
            level = "high" if self.table == "rise_constraint" else "low"
            return f"{self.pin} min_pulse_width {level}"
        return f"{self.pin} {self.timing_type}"


# (pin, timing_type, table): what Q does after the reference edge ("rise"/"fall"; None: must stay low)
CHECKS = {
    Check("D", "setup_rising", "rise_constraint"): "rise",
    Check("D", "setup_rising", "fall_constraint"): "fall",
    Check("D", "hold_rising", "rise_constraint"): "fall",
    Check("D", "hold_rising", "fall_constraint"): "rise",
    Check("RESET_B", "recovery_rising", "rise_constraint"): "rise",
    Check("RESET_B", "removal_rising", "rise_constraint"): None,
    Check("CLK", "min_pulse_width", "rise_constraint"): "rise",
    Check("CLK", "min_pulse_width", "fall_constraint"): "rise",
    Check("RESET_B", "min_pulse_width", "fall_constraint"): "fall",
}


def _clocked_in_reset(c: Check, vdd: float, ra: float, G: float) -> Wave:
    """Every constraint deck starts in reset with one clock pulse (0.25 G to 0.75 G), D raised
    before it (0.1 G) where the check wants D high.  From the operating point alone (CLK low
    since t = 0) the tt_025C_1v80 removal boundary came out 20 ps later (RESET_B released
    0.215 ns after CLK still captured; with the pulse Q stayed at 6 mV); with D raised only
    after the pulse the recovery boundary came out 5 ps earlier (-0.157 instead of -0.153 ns)."""
    d1 = (c.pin, c.timing_type, c.table) in {("D", "setup_rising", "fall_constraint"),
                                             ("D", "hold_rising", "rise_constraint"),
                                             ("RESET_B", "recovery_rising", "rise_constraint"),
                                             ("RESET_B", "removal_rising", "rise_constraint"),
                                             ("RESET_B", "min_pulse_width", "fall_constraint")}
    w = Wave(vdd)
    if d1:
        w.edge("D", 0.1 * G, ra, 1)
    w.pulse("CLK", 0.25 * G, ra, 0.5 * G)
    return w


def check_wave(c: Check, x: float, r1: float, r2: float, ra: float, G: float, vdd: float):
    """The deck of one constraint run at separation ``x`` (s): the wave, tstop, the reference
    edge's 50 % time and start, and the check time (the next event; the run ends G/10 later).  ``r1``: ramp of the
    related pin (CLK; the pulse itself for min_pulse_width), ``r2``: of the constrained pin,
    ``ra``: of the preparing edges, ``G``: the phase; the relaxed run is x = G."""
    X = G
    kind = (c.pin, c.timing_type, c.table)
    w = _clocked_in_reset(c, vdd, ra, G)
    if kind == ("D", "setup_rising", "rise_constraint"):
        t = 2 * G + X
        w.edge("RESET_B", G, ra, 1)
        w.edge("D", t - x, r2, 1)
    elif kind == ("D", "setup_rising", "fall_constraint"):
        t = 4 * G + X
        w.edge("RESET_B", G, ra, 1)
        w.edge("CLK", 2 * G, r1, 1)
        w.edge("CLK", 3 * G, r1, 0)
        w.edge("D", t - x, r2, 0)
    elif kind == ("D", "hold_rising", "rise_constraint"):
        t = 5 * G
        w.edge("RESET_B", G, ra, 1)
        w.edge("CLK", 2 * G, r1, 1)
        w.edge("CLK", 3 * G, r1, 0)
        w.edge("D", 4 * G, ra, 0)
        w.edge("D", t + x, r2, 1)
    elif kind == ("D", "hold_rising", "fall_constraint"):
        t = 3 * G
        w.edge("RESET_B", G, ra, 1)
        w.edge("D", 2 * G, ra, 1)
        w.edge("D", t + x, r2, 0)
    elif kind == ("RESET_B", "recovery_rising", "rise_constraint"):
        t = 2 * G + X
        w.edge("RESET_B", t - x, r2, 1)
    elif kind == ("RESET_B", "removal_rising", "rise_constraint"):
        t = 2 * G
        w.edge("RESET_B", t + x, r2, 1)
    elif kind == ("CLK", "min_pulse_width", "rise_constraint"):
        t = 2 * G
        w.edge("RESET_B", G, ra, 1)
        w.edge("D", G, ra, 1)
        w.pulse("CLK", t, r1, x)
        return w, t + X + 2.1 * G, t, t - r1 / 2, t + X + 2 * G
    elif kind == ("CLK", "min_pulse_width", "fall_constraint"):
        t = 4 * G
        w.edge("RESET_B", G, ra, 1)
        w.edge("CLK", 2 * G, ra, 1)
        w.edge("D", 3 * G, ra, 1)
        w.pulse("CLK", t, r1, x)
        return w, t + X + 2.1 * G, t + x, t + x - r1 / 2, t + X + 2 * G
    elif kind == ("RESET_B", "min_pulse_width", "fall_constraint"):
        t = 4 * G
        w.edge("RESET_B", G, ra, 1)
        w.edge("CLK", 2 * G, ra, 1)
        w.edge("CLK", 3 * G, ra, 0)
        w.pulse("RESET_B", t, r1, x)
        return w, t + X + 2.1 * G, t, t - r1 / 2, t + X + 2 * G
    else:
        raise ValueError(f"no oracle deck for {c}")
    w.edge("CLK", t, r1, 1)
    w.edge("CLK", t + 2 * G, r1, 0)
    return w, t + 3.1 * G, t, t - r1 / 2, t + 3 * G


@dataclass(frozen=True)
class Probe:
    """One constraint at one point: the Liberty value and the margin, both in s."""
    check: Check
    kind: str
    s1: float
    s2: float | None
    value_s: float
    margin_s: float


def constraint_blocks(lib: Library, probes: list[Probe], G_of, ra: float, tmax: float, cload_F: float):
    """Three runs per probe: relaxed (x = G; sets the reference clock-to-q and must behave),
    safe (L + margin), unsafe (L - margin, left out when it is not a positive pulse width)."""
    vdd, th = lib.vdd_V, lib.thresholds
    blocks, sides = [], []
    for n, p in enumerate(probes):
        r1 = ramp_s(lib, p.s1, p.check.table == "rise_constraint" or p.check.pin == "CLK")
        r2 = r1 if p.s2 is None else ramp_s(lib, p.s2, p.check.table == "rise_constraint")
        q_dir = CHECKS[p.check]
        G = G_of(p, r1, r2)   # the relaxed separation G also holds L + margin
        runs = [("r", G), ("s", p.value_s + p.margin_s)]
        if not (p.check.timing_type == "min_pulse_width" and p.value_s - p.margin_s <= 0):
            runs.append(("u", p.value_s - p.margin_s))
        for side, x in runs:
            key = f"k{n}{side}"
            w, tstop, t_ref, t0, t_chk = check_wave(p.check, x, r1, r2, ra, G, vdd)
            meas = []
            if q_dir is None:
                meas.append(run.render("seq_nocapture.sp", key=key, t0=f"{t0:.9e}", t_check=f"{t_chk:.9e}"))
            else:
                vmid = f"{vdd * th[f'output_threshold_pct_{q_dir}'] / 100:g}"
                if side == "r":
                    meas.append(run.render("seq_relaxed.sp", ref=f"k{n}", vmid=vmid, out_dir=q_dir,
                                           t0=f"{t0:.9e}", t_ref=f"{t_ref:.9e}"))
                meas.append(run.render("seq_capture.sp", key=key, ref=f"k{n}", t_ref=f"{t_ref:.9e}",
                                       pushout=f"{PUSHOUT:g}", worst="min" if q_dir == "rise" else "max",
                                       t_check=f"{t_chk:.9e}"))
            what = f"{p.check.arc} {p.check.table} {p.kind} x = {x:.4e} s ({side})"
            blocks.append(_block(key, what, w, tstop, tmax, cload_F, meas))
            sides.append((n, side, key))
    return blocks, sides


def behaves(q_dir: str | None, q_worst: float, vdd: float, vmid: float) -> bool:
    """The module docstring's criterion, on the worst Q level of the run's window."""
    if q_dir is None:
        return q_worst < NOCAPTURE_FRAC * vdd
    return q_worst > vmid if q_dir == "rise" else q_worst < vmid


def constraint_probes(lib: Library, cell: str, axes: dict, edges: dict) -> list[Probe]:
    """Every setup/hold/recovery/removal/min_pulse_width table of the Liberty at its first
    point and (a second index point given) its off-grid point."""
    meas, table = edges["edges"], next(iter(edges["runs"].values()))   # the first point: the table point
    margin = MARGIN_FRAC * max(meas[(table, "rise")][0], meas[(table, "fall")][0])
    probes = []
    for pin in PINS:
        for t in lib.cells[cell].pins[pin].timing:
            if t.timing_type not in {c.timing_type for c in CHECKS}:
                continue
            for name, tab in t.tables.items():
                c = Check(pin, t.timing_type, name)
                what = f"{lib.path}: {cell} {t.related_pin}->{pin} {t.timing_type} {name}"
                if c not in CHECKS or t.related_pin != c.related:
                    raise ValueError(f"{what}: no oracle deck")
                want = CONSTRAINT_AXES[:1 if tab.index_2 is None else 2]
                got = axes[(pin, t.related_pin, t.timing_type, name)]
                if got != want:
                    raise ValueError(f"{what} has axes {got}, the oracle reads {want}")
                for kind, s1, s2 in _points(tab):
                    probes.append(Probe(c, kind, s1, s2, tab.at(s1, s2) * lib.time_s, margin))
    return probes


def constraint_rows(dut: Dut, lib: Library, cell: str, probes: list[Probe], edges: dict,
                    part: int = 0) -> list[Row]:
    """One session: the pass/fail rows of ``probes``."""
    if not probes:
        return []
    vdd, meas = lib.vdd_V, edges["edges"]
    U = max(d + tr for d, tr in meas.values())
    ra = ramp_s(lib, min(r.clk_slew for r in edges["runs"].values()), True)
    blocks, sides = constraint_blocks(lib, probes, lambda p, r1, r2: max(PHASE_DELAYS * U + 2 * max(r1, r2),
                                                                      2 * (abs(p.value_s) + p.margin_s)),
                                      ra, min(tr for _, tr in meas.values()) / STEPS_PER_EDGE, CONSTRAINT_LOAD_F)
    expect = tuple(f"{k}_q_worst" for *_, k in sides) + tuple(f"k{n}_tref" for n, p in enumerate(probes)
                                                             if CHECKS[p.check] is not None)
    title = f"{dut.cell} {dut.corner.name} constraints part {part}"
    r = run.simulate(f"{dut.cell}_seq_constraints{part}", _session(dut, title, blocks), expect)
    rows = []
    for n, p in enumerate(probes):
        q_dir = CHECKS[p.check]
        vmid = vdd * lib.thresholds[f"output_threshold_pct_{q_dir or 'rise'}"] / 100
        ok = {side: behaves(q_dir, r[f"{k}_q_worst"], vdd, vmid) for m, side, k in sides if m == n}
        if not ok["r"]:
            raise run.OracleError(f"oracle {title}: the relaxed run of {p.check.arc} {p.check.table} {p.kind} "
                                  f"does not behave (deck under {run.work_dir()})")
        safe, unsafe = ok["s"], ok.get("u", False)
        L, m = p.value_s / lib.time_s, p.margin_s / lib.time_s
        oracle = L if safe and not unsafe else (L + m if not safe else L - m)
        rows.append(Row(dut.corner.name, cell, f"{p.check.arc} {p.check.table}", p.check.timing_type,
                        _ptext(p.kind, p.s1, p.s2) + ("" if "u" in ok else " (no unsafe side: L - margin <= 0)"),
                        L, oracle, m, passed=safe and not unsafe))
    return rows


# --------------------------------------------------------------------------- leakage
LEAK_PINS = ("RESET_B", "CLK", "D", "Q")


def leak_wave(state: dict, vdd: float, ramp: float, G: float) -> tuple[Wave, float]:
    """Inputs that bring the flop into ``state`` (RESET_B, CLK, D, Q), each edge a phase ``G``
    apart after one clock pulse in reset; returns the wave and the time the state is set."""
    if state["Q"] and not state["RESET_B"]:
        raise ValueError(f"state {state}: Q high with RESET_B low is not a state of dfrtp")
    w = Wave(vdd)
    w.pulse("CLK", 0.25 * G, ramp, 0.5 * G)
    steps = []
    if state["Q"]:
        steps += [("RESET_B", 1), ("D", 1), ("CLK", 1), ("D", state["D"]), ("CLK", state["CLK"])]
    else:
        steps += [("RESET_B", state["RESET_B"]), ("CLK", state["CLK"]), ("D", state["D"])]
    t = G
    for pin, to in steps:
        if w.level[pin] != to:
            w.edge(pin, t, ramp, to)
            t += G
    return w, t


def leakage_rows(dut: Dut, lib: Library, cell: str, edges: dict) -> list[Row]:
    """leakage_power per ``when`` state and cell_leakage_power (their mean)."""
    c = lib.cells[cell]
    if not c.leakage:
        return []
    vdd, meas = lib.vdd_V, edges["edges"]
    t_re = _timing(lib, cell, "Q", "CLK", "rising_edge")
    ramp = ramp_s(lib, float(t_re.tables["cell_rise"].index_1.max()), True)
    G = PHASE_DELAYS * max(d + tr for d, tr in meas.values()) + 2 * ramp
    tmax = min(LEAK_HOLD_S / 10, ramp * LEAK_STEP_PER_RAMP)
    blocks, names = [], []
    for k, when in enumerate(sorted(c.leakage)):
        st = logic.state_of(when, list(LEAK_PINS))
        w, t_set = leak_wave(st, vdd, ramp, G)
        key = f"l{k}"
        meas_txt = run.render("seq_leak.sp", key=key, t_early=f"{t_set + LEAK_HOLD_S / 10:.9e}",
                              t_late=f"{t_set + LEAK_HOLD_S:.9e}")
        blocks.append(_block(key, f"leakage when {when}", w, t_set + 1.1 * LEAK_HOLD_S, tmax, CONSTRAINT_LOAD_F,
                             [meas_txt]))
        names.append((when, st, key))
    title = f"{dut.cell} {dut.corner.name} leakage"
    deck = run.render("seq_session.sp", title=title, **dict(dut.prelude(), gmin=f"{LEAK_GMIN_S:g}"),
                      dut=dut.instance({}), blocks="\n".join(blocks), options=LEAK_OPTIONS)
    r = run.simulate(f"{dut.cell}_seq_leakage", deck,
                     tuple(f"{k}_{m}" for *_, k in names for m in ("i_early", "i_late", "q")))
    rows, vals = [], []
    for when, st, key in names:
        q = r[f"{key}_q"]
        if (q > vdd / 2) != bool(st["Q"]) or min(q, vdd - q) > SETTLE_FRAC * vdd:
            raise run.OracleError(f"oracle {title}: Q = {q:.4g} V in state {when} (deck under {run.work_dir()})")
        early, late = -r[f"{key}_i_early"], -r[f"{key}_i_late"]
        if not late > 0 or abs(early - late) > LEAK_SETTLE * late:
            raise run.OracleError(f"oracle {title}: supply current of {when} not settled "
                                  f"({early:.4e} A at a tenth of the hold, {late:.4e} A at its end)")
        p = vdd * late / lib.leak_W
        vals.append(p)
        rows.append(Row(dut.corner.name, cell, "leakage", "leakage_power", when, c.leakage[when], p, LEAK_TOL))
    if c.cell_leakage_power is not None:
        rows.append(Row(dut.corner.name, cell, "leakage", "cell_leakage_power", f"mean over {len(vals)} states",
                        c.cell_leakage_power, sum(vals) / len(vals), LEAK_TOL))
    return rows


# --------------------------------------------------------------------------- all of it
WORKERS = 2   # ngspice sessions at once (CI has two cores)


def check(dut: Dut, lib: Library, cell: str = "dfrtp_1") -> list[Row]:
    """Every rising_edge, clear, constraint, min_pulse_width and leakage entry of ``cell`` the
    oracle re-simulates: one session per delay point, then the constraints (two sessions) and
    the leakage states (one), ``WORKERS`` at a time."""
    axes = _axes(lib, cell)
    with ThreadPoolExecutor(WORKERS) as pool:
        rows, edges = edge_rows(dut, lib, cell, axes, pool)
        probes = constraint_probes(lib, cell, axes, edges)
        parts = [pool.submit(constraint_rows, dut, lib, cell, probes[k::2], edges, k) for k in range(2)]
        leak = pool.submit(leakage_rows, dut, lib, cell, edges)
        done = [f.result() for f in parts]
        rows += [done[n % 2][n // 2] for n in range(len(probes))]   # back in the Liberty's order
        rows += leak.result()
    return rows
