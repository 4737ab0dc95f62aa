"""Timing sense by simulation: which way the output moves when the related pin switches.

For every timing group of a written Liberty, one ngspice session (the characterisation
deck, ``characterize/decks/comb.sp``, with point blocks from ``decks/sense_point.sp``)
holds the side inputs at the group's sensitising state (its ``when``, or the state the
cell function sensitises), ramps the related pin up and later down, and reads the output
before the rise, after it settles and after the fall.

swing = (v(after rise) - v(before)) / VDD, signed by the Liberty's sense (+1 positive_unate,
-1 negative_unate): about +1 when the Liberty is right, about -1 when it is wrong.  The
check passes at swing >= 0.5 (the output crossed mid-rail in the stated direction) and
the falling edge must swing back the same way.
"""
from __future__ import annotations

from pathlib import Path

import pandas as pd
from liberty.parser import parse_liberty

from yovmin import kit
from yovmin.characterize import combinational, kit_ref
from yovmin.spice import ngspice
from yovmin.spice.deck import fill, num

DECK = Path(__file__).parent / "decks" / "sense_point.sp"
SLEW_NS = 0.05          # input ramp (library slew), well inside every grid
MIN_SWING = 0.5         # fraction of VDD the output must move in the stated sense
SIGN = {"positive_unate": 1.0, "negative_unate": -1.0}


def liberty_senses(path: Path, cell: str) -> list[dict]:
    """(pin, related_pin, when, timing_sense) of every combinational timing group of one cell."""
    lib = parse_liberty(Path(path).read_text())
    out = []
    for c in lib.get_groups("cell"):
        if kit._s(c.args[0]) != kit.cell_name(cell):
            continue
        for pin in c.get_groups("pin"):
            for t in pin.get_groups("timing"):
                tt = kit._s(t["timing_type"]) if t["timing_type"] else "combinational"
                if tt != "combinational":
                    continue
                out.append({"pin": kit._s(pin.args[0]), "related_pin": kit._s(t["related_pin"]),
                            "when": kit._s(t["when"]) if t["when"] else "",
                            "timing_sense": kit._s(t["timing_sense"]) if t["timing_sense"] else ""})
    return out


def check(path: Path, cell: str, corner: str, netlist: str = "extracted") -> pd.DataFrame:
    """One row per timing group: Liberty sense, simulated rise and fall swings, signed swing."""
    s = combinational.Setup(cell, corner, netlist, kit_ref(corner))
    arcs = {(a.pin, a.related_pin, a.when): a for a in s.arcs}
    groups = liberty_senses(path, cell)
    ramp = s.ramp_s(SLEW_NS)
    settle = combinational.probe_guess_s(s.vdd)
    t0 = 0.1 * settle
    t1 = t0 + ramp + settle
    tend = t1 + ramp + settle
    blocks, names = [], {}
    for k, g in enumerate(groups):
        a = arcs.get((g["pin"], g["related_pin"], g["when"]))
        if a is None:
            raise KeyError(f"{path}: timing group {g['related_pin']}->{g['pin']} when {g['when']!r} "
                           f"is not an arc of {cell}'s function")
        alters = s.pwl(a.related_pin, a.side_state, t0, ramp, t1, tend) + s.loads(a.pin, 0.005 * s.c_F)
        v = [f"sense_v{n}__{k}" for n in range(3)]
        blocks.append(fill(DECK.read_text(), {
            "tag": f"{a.related_pin}->{a.pin} {a.when or '-'}", "alters": "\n".join(alters),
            "tstep": num(settle / 200), "tstop": num(tend), "tmax": num(settle / 200),
            "out": a.pin.lower(), "v0": v[0], "v1": v[1], "v2": v[2],
            "t0": num(t0, 9), "t1": num(t1, 9), "t2": num(tend, 9)}, str(DECK)).rstrip("\n"))
        names[k] = v
    job = ngspice.Job(f"sense_{cell}", s.deck(blocks), tuple(m for v in names.values() for m in v),
                      label=f"sense {cell} {corner} {netlist}")
    res = ngspice.run(job)
    rows = []
    for k, g in enumerate(groups):
        v0, v1, v2 = (res[m] for m in names[k])
        rise, fall = (v1 - v0) / s.vdd, (v2 - v1) / s.vdd
        sign = SIGN.get(g["timing_sense"])
        if sign is None:
            raise ValueError(f"{path}: {g['related_pin']}->{g['pin']} when {g['when']!r} has timing_sense "
                             f"{g['timing_sense']!r}; a per-state group must be unate")
        swing = min(sign * rise, -sign * fall)
        rows.append({**g, "cell": cell, "rise_swing": rise, "fall_swing": fall, "swing": swing,
                     "ok": swing >= MIN_SWING})
    return pd.DataFrame(rows)
