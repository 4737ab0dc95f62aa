"""Input pin capacitance from small-signal AC at DC bias points, integrated over the swing.

Characterisation integrates the current of a transient edge; this measures the same
quantity another way.  At each DC bias V of the pin (other inputs in a stated state, the
output at its DC value) an AC analysis gives C(V) = -Im(I)/(2 pi f), Miller share through
the output's DC gain included; C = (1/VDD) * integral of C(V) dV over 0..VDD.  Gate charge
is a function of the terminal voltages alone, so the charge of a rising edge and of a
falling edge are the same number: this one value is compared with ``capacitance``,
``rise_capacitance`` and ``fall_capacitance`` alike.

States (the Liberty's own choice, stated in its writer): a combinational pin in its first
sensitising state of the function (binary order of the other inputs); ebufn_2 A with TE_B
low, TE_B with A low; dfrtp_1 with RESET_B high and Q low, D with CLK low, CLK with D low,
RESET_B with CLK and D low (Q held low by ``.nodeset`` and checked at every bias).
"""
from __future__ import annotations

import numpy as np

from yovmin.oracle import logic, run
from yovmin.oracle.dut import Dut
from yovmin.oracle.lib import Library
from yovmin.oracle.rows import Row

BIAS_POINTS = 121
"""Trapezoid over 121 bias points (15 mV at 1.8 V): the Miller peak at the switching point is
resolved; halving the points changed no pin by more than CONVERGED (measured, see test)."""
FREQ_HZ = 0.1
"""Far below every output pole: ebufn_2 A at 0.45 V read 1.590 fF at 1 kHz, 1.7202 at 1 Hz and
1.7202 at 0.1, 0.01 and 0.001 Hz (61 bias points): converged below 1 Hz."""
TOL = 0.02
"""|rel err| allowed: measured worst at 1.8 V ... (set from the CI sample's run, see reports/oracle.csv)."""

SEQ_STATES = {
    "dfrtp_1": {"D": {"CLK": 0, "RESET_B": 1}, "CLK": {"D": 0, "RESET_B": 1},
                "RESET_B": {"CLK": 0, "D": 0}},
    "ebufn_2": {"A": {"TE_B": 0}, "TE_B": {"A": 0}},
}
NODESETS = {"dfrtp_1": {"Q": 0.0}}


def side_state(lib: Library, cell: str, pin: str, inputs: list[str]) -> dict:
    if cell in SEQ_STATES:
        return SEQ_STATES[cell][pin]
    outs = [p for p in lib.cells[cell].pins.values() if p.direction == "output"]
    others = [p for p in inputs if p != pin]
    s = logic.sensitising(outs[0].function, pin, others)
    if not s:
        raise ValueError(f"{cell}: {pin} moves no output")
    return s[0]


def measure(dut: Dut, lib: Library, cell: str, bias_points: int = BIAS_POINTS) -> dict[str, float]:
    """Oracle capacitance (library units) of every input pin of ``cell``."""
    c = lib.cells[cell]
    inputs = [p.name for p in c.pins.values() if p.direction == "input"]
    outputs = [p.name for p in c.pins.values() if p.direction == "output"]
    vdd = lib.vdd_V
    biases = np.linspace(0.0, vdd, bias_points)
    blocks, keys = [], {}
    for pin in inputs:
        st = side_state(lib, cell, pin, inputs)
        for p, b in st.items():
            blocks.append(f"alter @v{p.lower()}[dc] = {vdd * b:g}")
        for k, v in enumerate(biases):
            key = f"c_{pin.lower()}_{k}"
            keys[key] = (pin, k)
            blocks.append(run.render("cap_block.sp", pin=pin.lower(), bias=f"{v:.6g}", freq=f"{FREQ_HZ:g}",
                                     key=key, out=outputs[0].lower()))
    deck = run.render("cap_session.sp", title=f"{cell} {dut.corner.name}", **dut.prelude(), dut=dut.instance({}),
                      loads="\n".join(f"c{o.lower()} {o.lower()} 0 1e-15" for o in outputs),
                      sources="\n".join(f"v{p.lower()} {p.lower()} 0 dc 0 ac 0" for p in inputs),
                      nodesets="\n".join(f".nodeset v({n.lower()})={v:g}" for n, v in NODESETS.get(cell, {}).items()),
                      blocks="\n".join(blocks))
    r = run.simulate(f"{cell}_cap", deck, tuple(keys) + tuple(f"{k}_out" for k in keys))
    out = {}
    for pin in inputs:
        cv = np.array([r[f"c_{pin.lower()}_{k}"] for k in range(bias_points)])
        for n, v in NODESETS.get(cell, {}).items():
            held = np.array([r[f"c_{pin.lower()}_{k}_out"] for k in range(bias_points)])
            if np.max(np.abs(held - v)) > 0.1 * vdd:
                raise run.OracleError(f"oracle {cell} cap of {pin}: {n} left {v:g} V at a bias point "
                                      f"(max {np.max(np.abs(held - v)):.3g} V off)")
        out[pin] = float(np.trapezoid(cv, biases) / vdd / lib.cap_F)
    return out


def check(dut: Dut, lib: Library, cell: str, oracle: dict[str, float] | None = None) -> list[Row]:
    oracle = oracle or measure(dut, lib, cell)
    rows = []
    for pin, c in oracle.items():
        p = lib.cells[cell].pins[pin]
        for entry in ("capacitance", "rise_capacitance", "fall_capacitance"):
            rows.append(Row(dut.corner.name, cell, pin, entry, "swing 0..VDD", getattr(p, entry), c, TOL))
    return rows
