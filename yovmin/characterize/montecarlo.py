"""Delay distributions under mismatch: every arc of a cell at one mid-grid point, tt_mm.

One ngspice session per cell and corner (``decks/delay_mc.sp``): ``setseed`` once,
then for each sample a ``reset`` (which redraws every agauss of the tt_mm section,
TOOLCHAIN_NOTES section 3) followed by every arc's point, so all measurements of one
sample see the same devices.  The seed is fixed, so a rerun gives the same samples.

The point is the kit grid's index (3, 3) with the slew scaled by the corner's grid
rule (``grids``), i.e. a mid-grid point of the table we characterised.  Windows come
from that table's nominal delay and transition at the point: WINDOW_X times the larger
of the two after the ramp, wide enough for the slow tail of the distribution; a
sample whose edge still falls outside is an error naming the deck.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pandas as pd

from yovmin import kit
from yovmin.characterize import combinational as comb, grids, kit_ref, load_frames
from yovmin.corners import Corner
from yovmin.extract import netlist as cell_netlist
from yovmin.spice import cache, ngspice
from yovmin.spice.deck import num, render

DECKS = Path(__file__).parent / "decks"
SEED, SAMPLES = 20261216, 100
MID = 3
WINDOW_X = 10.0
MC_SECTION = "tt_mm"
COLUMNS = ["cell", "corner", "arc", "table", "slew", "load", "sample", "value"]


def arc_label(arc) -> str:
    """``A->Y`` plus the when condition if the pair has several groups."""
    return f"{arc.related_pin}->{arc.pin}" + (f" when {arc.when}" if arc.when else "")


def mid_point(s: comb.Setup, arc, scale: float) -> tuple[float, float]:
    i1, i2 = s.grid(arc)
    return float(f"{i1[MID] * scale:.7g}"), float(i2[MID])


def nominal_s(s: comb.Setup, arc, slew: float, load: float, timing: pd.DataFrame) -> float:
    """Largest nominal delay or transition (s) of an arc at a grid point of our table."""
    g = timing[(timing["pin"] == arc.pin) & (timing["related_pin"] == arc.related_pin)
               & (timing["timing_sense"] == arc.timing_sense) & (timing["when"] == arc.when)
               & np.isclose(timing["index_1"], slew, rtol=1e-5) & np.isclose(timing["index_2"], load, rtol=1e-5)]
    if g.empty:
        raise ValueError(f"{s.cell} {s.corner}: no table entry for {arc_label(arc)} at slew {slew} load {load}")
    return float(g["value"].abs().max()) * s.t_s


def job(cell: str, corner: str, netlist: str = "extracted", seed: int = SEED,
        samples: int = SAMPLES) -> tuple[ngspice.Job, dict]:
    """The session deck and {measure: (arc, table, slew, load)}."""
    s = comb.Setup(cell, corner, netlist, kit_ref(corner))
    timing, _, _ = load_frames(cell, corner, netlist)
    scale = grids.scale(corner)
    blocks, names = [], {}
    for k, arc in enumerate(s.arcs):
        slew, load = mid_point(s, arc, scale)
        est = nominal_s(s, arc, slew, load, timing)
        b, n = comb.tran_block(s, arc, k, slew, load, s.ramp_s(slew) + WINDOW_X * est, est)
        blocks.append(b)
        names.update({m: (arc, t, slew, load) for m, t in n.items()})
    c = Corner.parse(corner)
    ports = kit.kit_subckt_ports(cell)
    deck = render(DECKS / "delay_mc.sp", {
        "temp_C": num(c.temp_C), "options": comb.OPTIONS, "model_lib": kit.model_lib("combined"),
        "section": MC_SECTION, "netlist": cell_netlist(cell, netlist),
        "ports": " ".join(p.lower() for p in ports), "subckt": kit.cell_name(cell),
        "loads": "\n".join(comb.snippet("load.sp", {"pin": p.lower(), "cap": "1e-15"}) for p in s.outputs),
        "sources": "\n".join(comb.snippet("source.sp", {"pin": p.lower()}) for p in s.inputs),
        "vdd": num(c.vdd_V), "seed": str(seed), "samples": str(samples), "points": "\n".join(blocks)},
        title=f"delay_mc {cell} {corner} {netlist} seed {seed} n {samples}")
    return ngspice.Job(f"mc_{cell}", deck, tuple(names) + ("sample",),
                       label=f"mc {cell} {corner} {netlist} ({samples} samples)"), names


_LINE = re.compile(r"^YOVMIN\s+(\S+)\s+(\S+)\s*$")


def per_sample(log_text: str) -> dict[int, dict[str, float]]:
    """{sample: {measure: value}} from a session log (a sample starts at ``YOVMIN sample k``)."""
    out, k = {}, None
    for line in log_text.splitlines():
        m = _LINE.match(line.strip())
        if not m:
            continue
        if m.group(1) == "sample":
            k = int(round(float(m.group(2))))
            out[k] = {}
        elif k is not None:
            out[k][m.group(1)] = float(m.group(2))
    return out


def run(cell: str, corner: str, netlist: str = "extracted", seed: int = SEED,
        samples: int = SAMPLES) -> pd.DataFrame:
    """One row per (arc, table, sample): values in ns."""
    j, names = job(cell, corner, netlist, seed, samples)
    ngspice.run(j)
    log = cache.entry(j.deck) / f"{j.name}.log"
    got = per_sample(log.read_text())
    deck = log.with_suffix(".sp")
    if sorted(got) != list(range(samples)):
        raise ngspice.SimulationError(deck, log, None, f"{len(got)} of {samples} samples reported")
    t_s = kit.header(kit_ref(corner)).time_scale_s
    rows = []
    for k, vals in got.items():
        for m, (arc, table, slew, load) in names.items():
            if m not in vals:
                raise ngspice.SimulationError(deck, log, m, f"sample {k}: no value")
            rows.append({"cell": cell, "corner": corner, "arc": arc_label(arc), "table": table,
                         "slew": slew, "load": load, "sample": k, "value": vals[m] / t_s})
    return pd.DataFrame(rows, columns=COLUMNS)
