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
LATCH_ORDER = {"dfrtp_1": ("RESET_B", "D", "CLK")}
"""Cells that hold state: measured by ``cap_latch.sp`` (a quasi-static transient from reset, the
pins in this order, each in its SEQ_STATES state) instead of DC bias points."""
LATCH_RAMP_DELAYS = 200.0
"""The latch deck's ramp: this x the Liberty's largest rising_edge cell_rise (a time scale only:
200x and 800x gave means within 0.1 % for every dfrtp_1 pin at 1.8 V and 0.45 V)."""


def measure_latch(dut: Dut, lib: Library, cell: str, ramp_x: float = LATCH_RAMP_DELAYS) -> dict[str, tuple]:
    """{pin: (rise, fall)} charge / VDD (library units) from one quasi-static transient."""
    c = lib.cells[cell]
    inputs = [p.name for p in c.pins.values() if p.direction == "input"]
    outputs = [p.name for p in c.pins.values() if p.direction == "output"]
    vdd = lib.vdd_V
    scale = max(float(tb.values.max()) for p in c.pins.values() for t in p.timing
                if t.timing_type == "rising_edge" for n, tb in t.tables.items() if n == "cell_rise") * lib.time_s
    ramp = ramp_x * scale
    level = {p: 0.0 for p in inputs}                 # everything low: RESET_B low holds the flop reset
    waves = {p: [(0.0, 0.0)] for p in inputs}
    t, meas = 2 * ramp, []

    def move(p, to, tag=None):
        nonlocal t
        waves[p] += [(t, level[p]), (t + ramp, to)]
        if tag:
            meas.append(f".meas tran {tag} integ i(v{p.lower()}) from={t - 0.5 * ramp:.9e} to={t + 2 * ramp:.9e}")
        level[p] = to
        t += 3 * ramp
    for pin in LATCH_ORDER[cell]:
        for p, b in SEQ_STATES[cell][pin].items():     # the pin's state (no edge measured)
            if level[p] != vdd * b:
                move(p, vdd * b)
        move(pin, vdd, f"q_{pin.lower()}_rise")
        move(pin, 0.0, f"q_{pin.lower()}_fall")
    src = "\n".join(f"v{p.lower()} {p.lower()} 0 pwl({' '.join(f'{a:.9e} {b:.6g}' for a, b in w)})"
                     for p, w in waves.items())
    deck = run.render("cap_latch.sp", title=f"{cell} {dut.corner.name}", **dut.prelude(), dut=dut.instance({}),
                      loads="\n".join(f"c{o.lower()} {o.lower()} 0 1e-15" for o in outputs), sources=src,
                      ramp=f"{ramp:.4g}", tmax=f"{ramp / 200:.4e}", tstop=f"{t:.9e}", meas="\n".join(meas))
    names = tuple(f"q_{p.lower()}_{e}" for p in LATCH_ORDER[cell] for e in ("rise", "fall"))
    r = run.simulate(f"{cell}_cap_latch", deck, names)
    return {p: tuple(abs(r[f"q_{p.lower()}_{e}"]) / vdd / lib.cap_F for e in ("rise", "fall"))
            for p in LATCH_ORDER[cell]}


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


def check(dut: Dut, lib: Library, cell: str, oracle: dict | None = None) -> list[Row]:
    if cell in LATCH_ORDER:
        got = oracle or measure_latch(dut, lib, cell)
        how = "quasi-static ramp from reset"
        # one number per pin, as for the AC method: the up and down ramps' charges split unevenly
        # where a node drifts during the slow ramp (dfrtp_1 RESET_B at 0.45 V: 3.01 / 3.99 fF at a
        # 200x ramp, 3.23 / 3.76 at 800x) while their mean held (3.499 / 3.496); at 1.8 V the two
        # ramps agree within 1 % and the mean moved 0.1 % from 200x to 800x.
        oracle = {p: dict.fromkeys(("capacitance", "rise_capacitance", "fall_capacitance"), (r + f) / 2)
                  for p, (r, f) in got.items()}
    else:
        got = oracle or measure(dut, lib, cell)
        how = "swing 0..VDD"
        oracle = {p: dict.fromkeys(("capacitance", "rise_capacitance", "fall_capacitance"), c) for p, c in got.items()}
    rows = []
    for pin, cs in oracle.items():
        p = lib.cells[cell].pins[pin]
        for entry in ("capacitance", "rise_capacitance", "fall_capacitance"):
            rows.append(Row(dut.corner.name, cell, pin, entry, how, getattr(p, entry), cs[entry], TOL))
    return rows
