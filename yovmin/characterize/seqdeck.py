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


def _ref(corner: str) -> str:
    """Kit corner whose header conventions apply (tt_025C_1v80 below the shipped corners)."""
    from yovmin.characterize import kit_ref
    return kit_ref(corner)

NET = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}


def ramp_s(slew_ns: float, corner: str) -> float:
    """Full 0-100 % ramp time (s) of a table slew index (ns) under the kit's thresholds."""
    h = kit.header(_ref(corner))
    frac = (h.slew_upper_threshold_pct_rise - h.slew_lower_threshold_pct_rise) / 100.0
    return slew_ns * h.time_scale_s * h.slew_derate_from_library / frac


NT_MARGIN = 4.0  # windows below the shipped supplies: this x the measured FO4 delay ratio


def near_threshold(corner: str) -> bool:
    """Below the kit's lowest shipped supply (1.28 V): grids and windows scale by measurement."""
    from yovmin.characterize import grids
    return corner not in kit.shipped_corners() and Corner.parse(corner).vdd_V < grids.lowest_shipped_V()


def delay_ratio(corner: str) -> float:
    """FO4 delay of the extracted inv_1 at ``corner`` / the same at tt_025C_1v80 (ngspice runs)."""
    from yovmin.characterize import grids
    return grids.fo4(corner)["delay_s"] / grids.fo4(grids.REF_CORNER)["delay_s"]


def slow_factor(corner: str) -> float:
    """Time-window multiplier relative to tt 1.8 V (windows only; never a result).  At the shipped
    supplies a generous process/supply guess; below them NT_MARGIN x the measured FO4 delay ratio
    (the (1.8/V)^3 guess gave 64x at 0.45 V where the delay grows ~10^4x)."""
    c = Corner.parse(corner)
    if near_threshold(corner):
        return NT_MARGIN * delay_ratio(corner)
    proc = {"ss": 2.0, "tt": 1.0, "ff": 1.0, "sf": 1.5, "fs": 1.5}[c.process]
    return proc * max(1.0, (1.8 / c.vdd_V) ** 3)


def step_factor(corner: str) -> float:
    """Multiplier of the fixed time steps and the bisection resolution: 1 at the shipped supplies
    (decks unchanged there), the measured FO4 delay ratio below them (steps per switching event as
    at 1.8 V; the window factor, NT_MARGIN x larger, left dfrtp_1 at 0.6 V with Q = 0.6 V in
    a Q = 0 leakage state)."""
    return delay_ratio(corner) if near_threshold(corner) else 1.0


def slew_scale(corner: str) -> float:
    """Slew-grid factor of ``grids.scale`` (1 at the shipped supplies)."""
    from yovmin.characterize import grids
    return grids.scale(corner)


def base_values(cell: str, corner: str, netlist_kind: str) -> dict:
    """Values every sequential/tristate template needs: models, netlist, supplies, thresholds."""
    c = Corner.parse(corner)
    h = kit.header(_ref(corner))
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
    # 6 digits unless that merges neighbours (near-threshold windows are 1e5 x longer than a
    # fast edge: at 0.6 V a 0.17 ns ramp vanished at t = 0.32 s and a leakage state went wrong)
    for digits in (6, 9, 12, 15):
        txt = [num(t, digits) for t in ts]
        if all(float(b) > float(a) for a, b in zip(txt, txt[1:])):
            return " ".join(f"{t} {num(v)}" for t, (_, v) in zip(txt, points))
    raise ValueError(f"pwl times too close to print: {ts}")


def cap_pf_to_F(corner: str) -> float:
    return kit.header(_ref(corner)).cap_scale_F


def time_to_lib(corner: str) -> float:
    """Multiply seconds by this to get library time units."""
    return 1.0 / kit.header(_ref(corner)).time_scale_s
