"""Shared deck values for the sequential and tristate characterisers.

Thresholds come from the kit header; the input ramp is the full 0-100 % ramp of a
20-80 % slew index (ramp = slew / (0.8 - 0.2) * slew_derate).  Time windows scale with
the corner so the slow corners keep every edge inside the simulation.
"""
from __future__ import annotations

from pathlib import Path

from yovmin import kit
from yovmin.corners import Corner
from yovmin.extract import netlist as cell_netlist
from yovmin.spice.deck import num, render

DECKS = Path(__file__).parent / "decks"

NET = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}


def ramp_s(slew_ns: float, corner: str) -> float:
    """Full 0-100 % ramp time (s) of a table slew index (ns) under the kit's thresholds."""
    h = kit.header(corner)
    frac = (h.slew_upper_threshold_pct_rise - h.slew_lower_threshold_pct_rise) / 100.0
    return slew_ns * h.time_scale_s * h.slew_derate_from_library / frac


def slow_factor(corner: str) -> float:
    """Generous time-window multiplier relative to tt 1.8 V (windows only; never a result)."""
    c = Corner.parse(corner)
    proc = {"ss": 2.0, "tt": 1.0, "ff": 1.0, "sf": 1.5, "fs": 1.5}[c.process]
    return proc * max(1.0, (1.8 / c.vdd_V) ** 3)


def base_values(cell: str, corner: str, netlist_kind: str) -> dict:
    """Values every sequential/tristate template needs: models, netlist, supplies, thresholds."""
    c = Corner.parse(corner)
    h = kit.header(corner)
    vdd = c.vdd_V
    ports = kit.kit_subckt_ports(cell)
    inst = " ".join(NET.get(p, p.lower()) for p in ports)
    return {
        "model_lib": str(kit.model_lib("combined")), "section": c.model_section,
        "netlist": str(cell_netlist(cell, netlist_kind)), "temp": num(c.temp_C),
        "vdd": num(vdd), "inst": inst, "subckt": kit.cell_name(cell),
        "vmid": num(vdd * h.input_threshold_pct_rise / 100),
        "vout": num(vdd * h.output_threshold_pct_rise / 100),
        "vlo": num(vdd * h.slew_lower_threshold_pct_rise / 100),
        "vhi": num(vdd * h.slew_upper_threshold_pct_rise / 100),
    }


def deck(template: str, values: dict, title: str) -> str:
    return render(DECKS / template, values, title)


def pwl(points: list[tuple[float, float]]) -> str:
    """'t v t v ...' for a pwl() source (times strictly increasing)."""
    ts = [t for t, _ in points]
    if any(b <= a for a, b in zip(ts, ts[1:])):
        raise ValueError(f"pwl times not increasing: {ts}")
    return " ".join(f"{num(t)} {num(v)}" for t, v in points)


def cap_pf_to_F(corner: str) -> float:
    return kit.header(corner).cap_scale_F


def time_to_lib(corner: str) -> float:
    """Multiply seconds by this to get library time units."""
    return 1.0 / kit.header(corner).time_scale_s
