"""ebufn_2: A->Z data arcs (when !TE_B), TE_B->Z three_state_enable and
three_state_disable, input capacitance and leakage.

Disable (Liberty: the time for the output to leave its driven level once the driver
lets go, which a pure capacitor never shows): one run per input slew into a fixed test
load, ``C_TEST_PF`` (the smallest capacitance of the kit's grid) to ground plus
``RPULL_OHM`` to the opposite rail; the delay ends when Z has moved ``DISABLE_FRAC`` * VDD
from the level it held just before the TE_B edge.  50 kohm keeps the driven level within
10 % of the rail for this weak driver (measured: 1.646 V high, 0.050 V low at 1.8 V;
5 kohm pulls it to 0.57 V).  A load-dependent test (table capacitance plus the pull)
measures the test load's RC, not the driver (median error against the kit 150 %, growing
with load), while the kit's disable values are flat in load; so the per-slew value is
written in every index_2 column, as a function of input slew only.  cell_rise is 0->Z
(A low), cell_fall is 1->Z (A high), as Liberty defines them.  The kit writes its disable
transitions as scalar zeros; we write the measured 20-80 % swing of Z through the test
load (what a following stage sees on a released net).
"""
from __future__ import annotations

import time

import numpy as np
import pandas as pd

from yovmin import kit
from yovmin.characterize import LEAKAGE_COLUMNS, PIN_COLUMNS, TIMING_COLUMNS, seqdeck
from yovmin.characterize.sequential import grids
from yovmin.corners import Corner
from yovmin.spice import ngspice
from yovmin.spice.deck import num

CELLS = ("ebufn_2",)
RPULL_OHM = 50e3
LEVEL_FRAC = 0.25  # the driven level before the disable edge must be this close to its rail


def rpull_ohm(corner: str) -> float:
    """Test-load pull resistor: RPULL_OHM at the shipped supplies; below them x the measured FO4
    delay ratio (the driver's on-current falls by about that much).  Measured at tt_025C_0v60
    with 50 kohm: Z driven "high" sat at 0.6 mV, the pull swamped the driver."""
    return RPULL_OHM * (seqdeck.delay_ratio(corner) if seqdeck.near_threshold(corner) else 1.0)
C_TEST_PF = 0.0032537  # smallest index_2 of the kit's ebufn_2 tables
DISABLE_FRAC = 0.10


def sweep_job(cell: str, corner: str, netlist: str, slew: float, loads_pf: list[float]) -> ngspice.Job:
    v = seqdeck.base_values(cell, corner, netlist)
    vdd = Corner.parse(corner).vdd_V
    r = seqdeck.ramp_s(slew, corner)
    P = 2 * r + 3e-9 * seqdeck.slow_factor(corner)
    sf = seqdeck.step_factor(corner)
    c_F = seqdeck.cap_pf_to_F(corner)
    # A changes while Z floats (k = 2, 7).  Below the shipped supplies it changes only ``gap``
    # before the enable edge: measured at tt_025C_0v45 (ebufn_2 extracted, 3.25 fF), the floating
    # Z crept from 0.04 V to 0.19 V (41 % of VDD) in the 0.6 ms between A rising and TE_B falling,
    # so the enable edge no longer started from the opposite rail (negative 20-80 % transition).
    gap = r + 1e-9 * seqdeck.delay_ratio(corner) if seqdeck.near_threshold(corner) else None
    # ... and TE_B releases Z only 2 gaps before its enable edge: still at 0.45 V, Z crept from
    # 0 to 0.06 V in the 1.1 ms float before A changed and sat at 25 % of VDD at the edge, so the
    # 20 % crossing came before the edge (enable rise transition 43 us vs A->Z 5 us).
    te = [(0, 0)]
    for k, to in ((1, 1), (3, 0), (6, 1), (8, 0)):
        t = (k + 2) * P - 2 * gap if gap is not None and k in (1, 6) else k * P
        te += [(t, (1 - to) * vdd), (t + r, to * vdd)]
    a = [(0, 0)]
    for k, to in ((2, 1), (4, 0), (5, 1), (7, 0)):
        t = (k + 1) * P - gap if gap is not None and k in (2, 7) else k * P
        a += [(t, (1 - to) * vdd), (t + r, to * vdd)]
    te.append((9 * P, 0))
    a.append((9 * P, 0))
    v.update(a_pwl=seqdeck.pwl(a), te_pwl=seqdeck.pwl(te), c0=num(loads_pf[0] * c_F),
             loads=" ".join(num(c * c_F) for c in loads_pf), tstep=num(2e-12 * sf), tstop=num(9 * P),
             tstep_dis=num(10e-12 * sf), t_dis_end=num(2 * P), te_dis_pwl=seqdeck.pwl([(0, 0), (P, 0), (P + r, vdd)]), c_test=num(C_TEST_PF * c_F), t_dis=num(0.9 * P), t_en_r=num(2.9 * P), t_a_f=num(3.9 * P),
             t_a_r=num(4.9 * P), t_en_f=num(7.9 * P), rpull=num(rpull_ohm(corner)), dis_frac=num(DISABLE_FRAC),
             dis_pct=num(100 * DISABLE_FRAC))
    return ngspice.Job(f"{cell}_tri_{slew:g}",
                       seqdeck.deck("tristate.sp", v, f"{cell} {corner} {netlist} slew {slew:g}"),
                       expect=("disable_cell_rise_0", "disable_cell_fall_0", "disable_level_high_0", "disable_level_low_0"),
                       label=f"{cell} {corner} data/enable/disable slew {slew:g}")


def static_job(cell: str, corner: str, netlist: str) -> ngspice.Job:
    """Charge per edge of A (enabled) and TE_B (A low), then the operating-point supply
    current in the 4 (A, TE_B) states (a transient average never settles with Z floating)."""
    v = seqdeck.base_values(cell, corner, netlist)
    vdd = Corner.parse(corner).vdd_V
    r = seqdeck.ramp_s(0.1 * seqdeck.slew_scale(corner), corner)
    W = 10e-9 * seqdeck.slow_factor(corner)
    sf = seqdeck.step_factor(corner)
    # cap: A up at W, down at 2W; TE_B up at 3W, down at 4W
    a = [(0, 0), (W, 0), (W + r, vdd), (2 * W, vdd), (2 * W + r, 0), (5 * W, 0)]
    te = [(0, 0), (3 * W, 0), (3 * W + r, vdd), (4 * W, vdd), (4 * W + r, 0), (5 * W, 0)]
    v.update(a_pwl=seqdeck.pwl(a), te_pwl=seqdeck.pwl(te), cload=num(5e-15), tstep=num(10e-12 * sf),
             tstop_cap=num(5 * W), tmax_cap=num(20e-12 * sf),
             w1=num(W - r), w2=num(2 * W - r), w3=num(3 * W - r), w4=num(4 * W - r), w5=num(5 * W - r))
    return ngspice.Job(f"{cell}_tri_static", seqdeck.deck("tristate_static.sp", v, f"{cell} {corner} static"),
                       expect=("q_rise_a", "q_fall_a", "q_rise_te_b", "q_fall_te_b", "i_0", "i_1", "i_2", "i_3"),
                       label=f"{cell} {corner} pin capacitance and leakage")


LEAK_WHEN = ("!A&!TE_B", "A&!TE_B", "A&TE_B", "!A&TE_B")


def _row(cell, corner, netlist, rp, tt, sense, when, table, i, j, x1, x2, value):
    return dict(cell=cell, corner=corner, netlist=netlist, pin="Z", related_pin=rp, timing_type=tt,
                timing_sense=sense, when=when, table=table, i=i, j=j, index_1=x1, index_2=x2, value=value)


def sweep_frame(cell, corner, netlist, slews, loads, res) -> pd.DataFrame:
    """Timing rows of the sweep decks (one per slew)."""
    tl = seqdeck.time_to_lib(corner)
    vdd = Corner.parse(corner).vdd_V
    rows = []
    for i, s in enumerate(slews):
        r = res[f"{cell}_tri_{s:g}"]
        hi, lo = r["disable_level_high_0"], r["disable_level_low_0"]
        if hi < (1 - LEVEL_FRAC) * vdd or lo > LEVEL_FRAC * vdd:
            raise ngspice.SimulationError(f"{cell} {corner} tristate deck slew {s:g}", "", "disable_level_high_0",
                                          f"driven levels {hi:.3g} V / {lo:.3g} V before the disable edge are "
                                          f"not within {LEVEL_FRAC:.0%} of the rails: test load too strong")
        for j, c in enumerate(loads):
            for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                rows.append(_row(cell, corner, netlist, "A", "combinational", "positive_unate", "!TE_B",
                                 t, i, j, s, c, r[f"data_{t}_{j}"] * tl))
                rows.append(_row(cell, corner, netlist, "TE_B", "three_state_enable", "negative_unate", "",
                                 t, i, j, s, c, r[f"enable_{t}_{j}"] * tl))
                rows.append(_row(cell, corner, netlist, "TE_B", "three_state_disable", "positive_unate", "",
                                 t, i, j, s, c, r[f"disable_{t}_0"] * tl))
    return pd.DataFrame(rows, columns=TIMING_COLUMNS)


def characterize_cell(cell: str, corner: str, netlist: str = "extracted", workers: int = 1,
                      reduced: bool = False, ref_corner: str | None = None):
    """Timing, pin and leakage frames (and no extras) of a tristate buffer at one corner."""
    if cell not in CELLS:
        raise ValueError(f"unknown tristate cell {cell!r}: one of {', '.join(CELLS)}")
    Corner.parse(corner)
    ref = ref_corner or (corner if corner in kit.shipped_corners() else "tt_025C_1v80")
    t0 = time.perf_counter()
    slews, loads = grids(cell, ref, reduced, seqdeck.slew_scale(corner))[("Z", "TE_B", "three_state_enable")]
    jobs = [sweep_job(cell, corner, netlist, s, loads) for s in slews]
    sjob = static_job(cell, corner, netlist)
    res = ngspice.run_many(jobs + [sjob], workers, what=f"char {cell} {corner}")
    timing = sweep_frame(cell, corner, netlist, slews, loads, res)
    vdd = Corner.parse(corner).vdd_V
    st = res[sjob.name]
    c_F = seqdeck.cap_pf_to_F(corner)
    pins = []
    for p in ("A", "TE_B"):
        cr, cf = abs(st[f"q_rise_{p.lower()}"]) / vdd / c_F, abs(st[f"q_fall_{p.lower()}"]) / vdd / c_F
        pins.append(dict(cell=cell, corner=corner, pin=p, direction="input", capacitance=(cr + cf) / 2,
                         rise_capacitance=cr, fall_capacitance=cf, function="", three_state="", clock=False))
    pins.append(dict(cell=cell, corner=corner, pin="Z", direction="output", capacitance=np.nan,
                     rise_capacitance=np.nan, fall_capacitance=np.nan, function="(A)",
                     three_state="(TE_B)", clock=False))
    leak = [dict(cell=cell, corner=corner, when=w, value=abs(st[f"i_{k}"]) * vdd * 1e9)
            for k, w in enumerate(LEAK_WHEN)]
    leak.insert(0, dict(cell=cell, corner=corner, when="", value=float(np.mean([x["value"] for x in leak]))))
    info = {"points": len(timing), "decks": len(jobs) + 1, "total_s": time.perf_counter() - t0,
            "disable_levels": {k: v for r in res.values() for k, v in r.items() if k.startswith("disable_level")}}
    return (timing, pd.DataFrame(pins, columns=PIN_COLUMNS), pd.DataFrame(leak, columns=LEAKAGE_COLUMNS),
            {}, info)
