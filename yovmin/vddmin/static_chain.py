"""Static-chain VDDmin of one mismatch sample (reference paper, section 3.1), in one session.

The chain has the ring's instances in the ring's order (same seed, same agauss draws);
only the stage inputs differ: each is a B source ``v(sel)*v(y0) + (1-v(sel))*v(y(k-1))``
(``decks/chain_link.sp``), which draws nothing.  At each supply:

1. ``sel=1``: every stage input is y0, so one DC sweep of y0 gives every stage's own
   transfer curve with its own devices; the inversion voltage ``vm_k`` is where
   ``v(y_k) = v(y0)``.
2. ``sel=0``: the chain, DC at input 0 and at input VDD, each reached by continuation in
   the supply from ``V_TOP`` down (a DC sweep of vdd in steps of at most ``VDD_STEP_MV``),
   so only the sweep's first point, far above VDDmin, is a cold operating point.  Continuation
   in ``v(sel)`` at a fixed supply failed mid-sweep at -40 C (see ``decks/chain.sp``).  Node y_k
   drives stage k+1 (y_N drives stage 1: the ring cut open).  The margin is
   ``v(y_k) - vm_(k+1)`` signed so that positive means the level is on the right side.  The
   supply passes when every margin of both input levels is positive.

VDDmin is the lowest passing supply on a 1 mV grid (coarse descent, then bisection),
the same grid and start as the ring.
"""
from __future__ import annotations

from yovmin.spice import deck
from yovmin.spice.ngspice import Job
from yovmin.vddmin import ring
from yovmin.vddmin.ring import DECKS, Setup

SWEEP_POINTS = 400
V_TOP = ring.V_START + 0.01  # first point of every supply continuation: one step above the start
VDD_STEP_MV = 10


def _per_stage(name: str, stages: int, values) -> str:
    tmpl = (DECKS / name).read_text()
    return "".join(deck.fill(tmpl, values(k), name) for k in range(1, stages + 1))


def chain_deck(s: Setup, seed: int) -> str:
    n = s.stages
    values = ring.common_values(s, seed)
    values.update(
        stage_lines=ring.stage_lines(s.gate, n, [f"i{k}" for k in range(1, n + 1)]),
        link_lines=_per_stage("chain_link.sp", n, lambda k: {"k": k, "km1": k - 1}),
        vtc_lines=_per_stage("chain_vtc.sp", n, lambda k: {"k": k, "km1": k - 1}),
        margin_lines=_per_stage("chain_margin.sp", n, lambda k: {
            "k": k, "km1": k - 1, "knext0": k % n, "sign": "1" if k % 2 else "-1"}),
        save_lo=_per_stage("chain_save.sp", n, lambda k: {"k": k, "km1": k - 1, "which": "ylo"}),
        save_hi=_per_stage("chain_save.sp", n, lambda k: {"k": k, "km1": k - 1, "which": "yhi"}),
        sweep_points=SWEEP_POINTS, v_top=deck.num(V_TOP), vdd_step_mV=VDD_STEP_MV)
    return deck.render(DECKS / "chain.sp", values, f"chain {s.gate} x{n} {s.temp_C} C seed {seed}")


def job(s: Setup, seed: int, label: str = "") -> Job:
    return Job(name=f"chain_{s.gate}_{s.stages}_{s.temp_C:g}C_{s.lib}_{seed}", deck=chain_deck(s, seed),
               expect=("vddmin_mV", "vfail_mV", "steps"), label=label)


def parse(name: str, res: dict) -> dict:
    out = ring.parse(name, res)
    out["fail_stage"] = None
    steps = out["trace"]
    fails = [st for st in steps if isinstance(st, list) and st[1] < 0.5]
    if fails:
        out["fail_stage"] = int(min(fails, key=lambda st: -st[0])[3])
    return out
