"""Static-chain VDDmin of one mismatch sample (reference paper, section 3.1), in one session.

The deck has the ring's instances in the ring's order (same seed, same agauss draws), every
input on one source y0.  At each supply one DC sweep of y0 gives every stage's own transfer
curve with its own devices; the inversion voltage ``vm_k`` is where ``v(y_k) = v(y0)``.  The
chain's levels at input 0 and at input VDD are those curves cascaded (stage k's output at
stage k-1's output, by linear interpolation on the sweep grid): the paper's figure 13 method,
and the chain's DC solution, since a stage's only load in the chain is the next gate and each
curve is taken with no load at all.  (A DC operating point of the 31-stage chain at -40 C gave
levels that depended on the solver tolerances near VDDmin; see ``decks/chain.sp``.)  Node y_k
drives stage k+1 (y_N drives stage 1: the ring cut open).  The margin is ``v(y_k) - vm_(k+1)``
signed so that positive means the level is on the right side.  The supply passes when every
margin of both input levels is positive.

VDDmin is the lowest passing supply on a 1 mV grid (coarse descent, then bisection),
the same grid and start as the ring.
"""
from __future__ import annotations

from yovmin.spice import deck
from yovmin.spice.ngspice import Job
from yovmin.vddmin import ring
from yovmin.vddmin.ring import DECKS, Setup

SWEEP_POINTS = 400


def _per_stage(name: str, stages: int, values) -> str:
    tmpl = (DECKS / name).read_text()
    return "".join(deck.fill(tmpl, values(k), name) for k in range(1, stages + 1))


def chain_deck(s: Setup, seed: int) -> str:
    n = s.stages
    values = ring.common_values(s, seed)
    values.update(
        stage_lines=ring.stage_lines(s.gate, n, ["y0"] * n),
        vtc_lines=_per_stage("chain_vtc.sp", n, lambda k: {"k": k, "km1": k - 1}),
        margin_lines=_per_stage("chain_margin.sp", n, lambda k: {
            "k": k, "km1": k - 1, "knext0": k % n, "sign": "1" if k % 2 else "-1"}),
        cascade_lo=_per_stage("chain_cascade.sp", n, lambda k: {"k": k, "km1": k - 1, "which": "ylo"}),
        cascade_hi=_per_stage("chain_cascade.sp", n, lambda k: {"k": k, "km1": k - 1, "which": "yhi"}),
        sweep_points=SWEEP_POINTS)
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
