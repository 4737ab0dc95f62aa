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

from dataclasses import dataclass

from yovmin.oracle import logic, run
from yovmin.oracle.dut import Dut
from yovmin.oracle.lib import Library, Timing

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
    window = START_WINDOW_S
    for growth in range(GROWTHS + 1):
        blocks = []
        for k, e in enumerate(todo):
            ramp = ramp_s(lib, e.slew, e.rising)
            t0 = 0.1 * ramp + 1e-12
            w = window + 4 * ramp
            blocks.append(_block(lib, e, t0, t0 + ramp + w, (ramp + w) / 1000, f"c{k}"))
        r = run.simulate(f"{dut.cell}_arcs_coarse", session(dut, lib, inputs, outputs, blocks, title + " coarse"),
                         tuple(f"c{k}_{m}" for k in range(len(todo)) for m in ("vbeg", "vend", "t_in")))
        left = []
        for k, e in enumerate(todo):
            m = {x: r.get(f"c{k}_{x}") for x in ("vbeg", "vend", "t_mid", "t_lo", "t_hi")}
            settled = min(m["vend"], vdd - m["vend"]) < 0.02 * vdd and None not in m.values()
            if settled or (abs(m["vend"] - m["vbeg"]) < 0.1 * vdd and growth >= 2):
                coarse[e] = m
            else:
                left.append(e)
        todo = left
        if not todo:
            break
        window *= 4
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
