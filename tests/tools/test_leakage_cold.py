"""Leakage operating points at -40 C near threshold (nand3_1 tt_n40C_0v45, extracted).

The leakage session as the characterisation runs it (R-shorted netlist, one session, each op
starting from the previous state's) must converge in every state without ngspice's
transient-op fallback, and each state must read the same as in a session of its own: on the
R+C netlist at the default vntol the state !A&!B&C fell back to a transient op and four later
states read 1.7-6.5 % low.
"""
import pytest

from yovmin.characterize import kit_ref, leakage
from yovmin.characterize.combinational import Setup
from yovmin.spice import ngspice

pytestmark = pytest.mark.tools
CELL, CORNER = "nand3_1", "tt_n40C_0v45"
FRESH_RTOL = 1e-4   # session per state vs one session: measured equal to 6 digits


def _run(s, blocks, names, tag):
    job = ngspice.Job(f"leak_{CELL}_{tag}", s.deck(blocks, dc=True), tuple(names), label=f"{CELL} {CORNER} leakage {tag}")
    return ngspice.run(job)


def test_cold_stack_states_converge_and_do_not_depend_on_order(build):
    s = Setup(CELL, CORNER, "extracted", kit_ref(CORNER))
    blocks, names = leakage.blocks(s)
    seq = _run(s, blocks, names, "all")     # a transient-op fallback raises SimulationError
    frame = leakage.frame(s, seq, names)     # KCL and positivity per state
    v = dict(zip(frame["when"], frame["value"]))
    # output high: the fewer nfets off in the stack, the more it leaks (stack effect);
    # measured 2.45e-9 < 4.44e-9 < 1.92e-8 nW
    assert v["!A&!B&!C"] < v["!A&!B&C"] < v["!A&B&C"]
    for k, (b, (m, w)) in enumerate(zip(blocks, [(m, w) for m, w in names.items() if w is not None])):
        one = _run(s, [b], {m: w, f"{m}_supply": None}, f"state{k}")
        assert one[m] == pytest.approx(seq[m], rel=FRESH_RTOL), (w, one[m], seq[m])
