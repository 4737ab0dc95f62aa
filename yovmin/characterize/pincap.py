"""Input pin capacitance from the charge an input's source delivers over one edge.

C_rise = Q(rising edge) / VDD and C_fall = Q(falling edge) / VDD, with the other
inputs in the pin's first sensitising state and the output at the grid's smallest
load, at a mid-grid slew: the charge includes the Miller share of the switching
output, as a static timer sees it.  ``capacitance`` is the mean of the two.
"""
from __future__ import annotations

import numpy as np
import pandas as pd

from yovmin.characterize import PIN_COLUMNS
from yovmin.spice.deck import num

TIME_DIGITS = 15  # as combinational.TIME_DIGITS: a ns ramp after seconds of settling


def blocks(s, slowest: dict[int, float]) -> tuple[list[str], dict]:
    from yovmin.characterize.combinational import snippet
    out, names = [], {}
    for p in s.inputs:
        k, arc = next((k, a) for k, a in enumerate(s.arcs) if a.related_pin == p)
        i1, i2 = s.grid(arc)
        slew, load = i1[len(i1) // 2], i2[0]
        ramp = s.ramp_s(slew)
        settle = ramp + 2 * slowest[k]
        t0 = 0.05 * ramp + 1e-12
        t1 = t0 + ramp + settle
        tend = t1 + ramp + settle
        tmax = (ramp + slowest[k]) / 50
        qr, qf = f"q_rise__{p.lower()}", f"q_fall__{p.lower()}"
        out.append(snippet("point_cap.sp", {
            "tag": f"{p} slew={slew} load={load}",
            "alters": "\n".join(s.pwl(p, arc.side_state, t0, ramp, t1, tend) + s.loads(arc.pin, load * s.c_F)),
            "tstep": num(tmax), "tstop": num(tend, TIME_DIGITS), "tmax": num(tmax), "rel": p.lower(),
            "td1": num(t0, TIME_DIGITS), "td2": num(t1, TIME_DIGITS), "qr": qr, "qf": qf}))
        names[qr] = (p, "rise")
        names[qf] = (p, "fall")
    return out, names


def frame(s, res: dict, names: dict) -> pd.DataFrame:
    caps = {}
    for m, (p, edge) in names.items():
        caps.setdefault(p, {})[edge] = abs(res[m]) / s.vdd / s.c_F
    rows = []
    for p in s.inputs:
        r, f = caps[p]["rise"], caps[p]["fall"]
        rows.append({"cell": s.cell, "corner": s.corner, "pin": p, "direction": "input",
                     "capacitance": (r + f) / 2, "rise_capacitance": r, "fall_capacitance": f,
                     "function": "", "three_state": "", "clock": False})
    from yovmin import kit
    fns = kit.pin_functions(s.ref_corner, s.cell)
    for p in s.outputs:
        rows.append({"cell": s.cell, "corner": s.corner, "pin": p, "direction": "output",
                     "capacitance": np.nan, "rise_capacitance": np.nan, "fall_capacitance": np.nan,
                     "function": fns.get(p, ""), "three_state": "", "clock": False})
    return pd.DataFrame(rows, columns=PIN_COLUMNS)


def measure(cell: str, corner: str, netlist: str = "extracted") -> pd.DataFrame:
    """Pin capacitances of one cell at one corner alone (probe session + one capacitance session)."""
    from yovmin.characterize import kit_ref
    from yovmin.characterize.combinational import Setup, probe
    from yovmin.spice import ngspice
    s = Setup(cell, corner, netlist, kit_ref(corner))
    out, names = blocks(s, probe(s))
    res = ngspice.run(ngspice.Job(f"pincap_{cell}", s.deck(out), tuple(names),
                                  label=f"pincap {cell} {corner} {netlist}"))
    return frame(s, res, names)
