"""dfrtp_1: CLK->Q, RESET_B->Q clear, setup/hold/recovery/removal, min pulse width,
input capacitance and leakage, on the kit's own grids.

Decks: ``seq_clkq.sp`` (one per clock slew, a .control loop over the loads; the same
transient also gives the clear arc at that slew), ``seq_constraint.sp`` (one bisection
per constraint point, see ``constraint``), ``seq_static.sp`` (pin charge and supply
current in the twelve states the kit lists).  Every deck starts with RESET_B low: the
flop powers up with Q=1.
"""
from __future__ import annotations

import time

import numpy as np
import pandas as pd

from yovmin import kit
from yovmin.characterize import LEAKAGE_COLUMNS, PIN_COLUMNS, TIMING_COLUMNS, constraint, seqdeck
from yovmin.characterize import grids as gridrule
from yovmin.corners import Corner
from yovmin.spice import ngspice
from yovmin.spice.deck import fill, num

FF = {"IQ": "IQ", "IQN": "IQ_N", "next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"}
CELLS = ("dfrtp_1",)


def grids(cell: str, ref_corner: str, reduced: bool = False, s: float = 1.0) -> dict:
    """Kit index grids per timing type, slews scaled by ``s`` with the grid rule of
    ``characterize.grids`` below the shipped supplies; ``reduced`` keeps the smallest and the
    middle index (delay 2 slews x 2 loads, constraints and pulse widths at the smallest slews)."""
    out = {}
    for r in kit.timing_groups(ref_corner, cell):
        t = next(iter(r["tables"].values()))
        i1, i2 = t["index_1"], t.get("index_2")
        if s != 1.0:
            cons = r["timing_type"] not in ("rising_edge", "clear", "three_state_enable", "combinational",
                                            "three_state_disable")
            i1, i2 = gridrule.scaled(i1, i2, s, constraint=cons)
        if reduced:
            if r["timing_type"] in ("rising_edge", "clear", "three_state_enable", "combinational",
                                    "three_state_disable"):
                i1, i2 = [i1[0], i1[len(i1) // 2]], [i2[0], i2[len(i2) // 2]]
            else:
                i1, i2 = i1[:1], (i2[:1] if i2 else None)
        out[(r["pin"], r["related_pin"], r["timing_type"])] = (i1, i2)
    return out


def _phase(corner: str, slew: float) -> float:
    return 2 * seqdeck.ramp_s(slew, corner) + 4e-9 * seqdeck.slow_factor(corner)


def clkq_job(cell: str, corner: str, netlist: str, slew: float, loads_pf: list[float]) -> ngspice.Job:
    """Three clock edges (Q up, down, up) then a RESET_B fall at ``slew``, for every load."""
    v = seqdeck.base_values(cell, corner, netlist)
    vdd = Corner.parse(corner).vdd_V
    r, rf = seqdeck.ramp_s(slew, corner), seqdeck.ramp_s(0.01 * seqdeck.slew_scale(corner), corner)
    P = _phase(corner, slew)
    clk = [(0, 0)]
    for k in (2, 4, 6):
        clk += [(k * P, 0), (k * P + r, vdd), (k * P + P / 2, vdd), (k * P + P / 2 + r, 0)]
    c_F = seqdeck.cap_pf_to_F(corner)
    v.update(t_rel=num(0.5 * P), t_rel_end=num(0.5 * P + rf), t_clr=num(7 * P), t_clr_end=num(7 * P + r),
             t_d1=num(1.5 * P), t_d1_end=num(1.5 * P + rf), t_d2=num(3 * P), t_d2_end=num(3 * P + rf),
             t_d3=num(5 * P), t_d3_end=num(5 * P + rf), clk_pwl=seqdeck.pwl(clk)[len("0 0 "):],
             c0=num(loads_pf[0] * c_F), loads=" ".join(num(c * c_F) for c in loads_pf),
             tstep=num(2e-12 * seqdeck.step_factor(corner)), tstop=num(8 * P), td1=num(1.9 * P), td2=num(3.9 * P),
             td4=num(6.9 * P), t_chk3=num(6.9 * P))
    name = f"{cell}_clkq_{slew:g}"
    return ngspice.Job(name, seqdeck.deck("seq_clkq.sp", v, f"{cell} {corner} {netlist} clk->q slew {slew:g}"),
                       expect=tuple(f"cell_rise_{k}" for k in range(len(loads_pf))),
                       label=f"{cell} {corner} clk->q/clear slew {slew:g}")


def _row(cell, corner, netlist, pin, rp, tt, sense, table, i, j, x1, x2, value):
    return dict(cell=cell, corner=corner, netlist=netlist, pin=pin, related_pin=rp, timing_type=tt,
                timing_sense=sense, when="", table=table, i=i, j=j, index_1=x1,
                index_2=np.nan if j < 0 else x2, value=value)


def clkq_rows(cell, corner, netlist, slews, loads, results) -> list[dict]:
    tl = seqdeck.time_to_lib(corner)
    vdd = Corner.parse(corner).vdd_V
    rows = []
    for i, s in enumerate(slews):
        res = results[f"{cell}_clkq_{s:g}"]
        for j, c in enumerate(loads):
            if res[f"q_before_clear_{j}"] < 0.9 * vdd:
                raise ngspice.SimulationError(f"clk->q deck slew {s:g}", "", f"q_before_clear_{j}",
                                              "Q was not high before the clear edge")
            for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                rows.append(_row(cell, corner, netlist, "Q", "CLK", "rising_edge", "non_unate", t, i, j, s, c,
                                 res[f"{t}_{j}"] * tl))
            for t in ("cell_fall", "fall_transition"):
                rows.append(_row(cell, corner, netlist, "Q", "RESET_B", "clear", "positive_unate", t, i, j, s, c,
                                 res[f"clear_{t}_{j}"] * tl))
    return rows


def constraint_jobs(cell, corner, netlist, g, pushout=constraint.PUSHOUT, diagonal=False) -> list[tuple]:
    """(check, i, j, clk_slew, pin_slew, job) for every constraint and pulse-width point
    (``diagonal``: only i == j of the 2-D constraint tables, for the kit comparison)."""
    out = []
    for ch in constraint.CHECKS:
        i1, i2 = g[(ch.pin, "CLK", ch.timing_type)]
        for i, cs in enumerate(i1):
            for j, ps in enumerate(i2):
                if diagonal and i != j:
                    continue
                out.append((ch, i, j, cs, ps, constraint.job(cell, corner, netlist, ch, cs, ps, pushout)))
    for ch in constraint.PULSES:
        i1, _ = g[(ch.pin, ch.pin, "min_pulse_width")]
        for i, s in enumerate(i1):
            out.append((ch, i, -1, s, s, constraint.job(cell, corner, netlist, ch, s, s, pushout)))
    return out


def constraint_rows(cell, corner, netlist, cjobs, results) -> list[dict]:
    tl = seqdeck.time_to_lib(corner)
    rows = []
    for ch, i, j, cs, ps, job in cjobs:
        res = results[job.name]
        rp = ch.pin if ch.timing_type == "min_pulse_width" else "CLK"
        rows.append(_row(cell, corner, netlist, ch.pin, rp, ch.timing_type, "", ch.table, i, j,
                         cs, ps, res["x_pass"] * tl))
    return rows


STATES = [  # (RESET_B, CLK, D, Q) in the order the static deck walks them; each is measured once
    (0, 0, 0, 0), (0, 0, 1, 0), (0, 1, 1, 0), (0, 1, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0),
    (1, 0, 1, 0), (1, 0, 0, 0), (1, 0, 1, 0), (1, 1, 1, 1), (1, 1, 0, 1), (1, 0, 0, 1), (1, 0, 1, 1),
]
# Per state, so the switching currents have died out before averaging.  Measured (schematic,
# tt 1.8 V, state !RESET_B&!CLK&!D&!Q): 200 ns gave 67.7 pA, still decaying (71 -> 64 pA over
# the window), twice the operating point (.op 33.4 pA); 20 us gives 33.7 pA.  The max step
# LEAK_TMAX_NS keeps every state right (100 ns lost Q in RESET_B&CLK&!D&Q; Q is now checked).
LEAK_HOLD_NS = 20000.0
LEAK_TMAX_NS = 10.0
# The average ends hold/40 before the next state's edge: ending on the edge put its first
# current sample (0.25 uA, extracted) into the last 10 ns step and read 1.09 / 2.51 nW for
# RESET_B&CLK&D&Q / RESET_B&!CLK&!D&Q instead of ~0.07 nW.


def static_job(cell, corner, netlist) -> tuple[ngspice.Job, dict]:
    """Pin charge (each input up then down, others quiet) and the twelve leakage states."""
    v = seqdeck.base_values(cell, corner, netlist)
    vdd = Corner.parse(corner).vdd_V
    f, sf = seqdeck.slow_factor(corner), seqdeck.step_factor(corner)
    r = seqdeck.ramp_s(0.1 * seqdeck.slew_scale(corner), corner)
    W = 10e-9 * f
    wave = {"clk": [], "d": [], "reset_b": []}
    meas, names, t = [], {}, 0.0
    level = {"clk": 0, "d": 0, "reset_b": 0}

    def step(pin, to, at):
        wave[pin] += [(at, level[pin] * vdd), (at + r, to * vdd)]
        level[pin] = to

    # capacitance: RESET_B high, Q low; D toggles with CLK low, CLK toggles with D low,
    # RESET_B toggles with CLK and D low
    step("reset_b", 1, t + W)
    t += 2 * W
    for pin, src in (("d", "vd"), ("clk", "vclk"), ("reset_b", "vrb")):
        first = 0 if pin != "reset_b" else 1
        for k, to in enumerate((1 - first, first)):
            step(pin, to, t)
            name = f"q_{'rise' if to else 'fall'}_{pin}"
            meas.append(fill((seqdeck.DECKS / "seq_meas_charge.sp").read_text(),
                             {"name": name, "src": src, "t0": num(t - r), "t1": num(t + W - r)}))
            names[name] = ("cap", pin.upper(), "rise" if to else "fall")
            t += W
    step("reset_b", 0, t)
    t += W
    t_cap, n_cap = t, len(meas)
    hold = LEAK_HOLD_NS * 1e-9 * f
    for k, (rb, clk, d, q) in enumerate(STATES):
        for pin, val in (("reset_b", rb), ("d", d), ("clk", clk)):
            if level[pin] != val:
                step(pin, val, t)
                t += W / 4
        t += hold
        if STATES.index(STATES[k]) != k:
            continue
        name = f"i_state_{k}"
        meas.append(fill((seqdeck.DECKS / "seq_meas_current.sp").read_text(),
                         {"name": name, "t0": num(t - hold / 4, 9), "t1": num(t - hold / 40, 9)}))
        names[name] = ("leak", k)
        names[f"{name}_q"] = ("q", k)
    tstop = t + W
    for pin in wave:
        pts = [(0, 0)] + wave[pin] + [(tstop, level[pin] * vdd)]
        wave[pin] = seqdeck.pwl(pts)
    v.update(clk_pwl=wave["clk"], d_pwl=wave["d"], rb_pwl=wave["reset_b"], cload=num(5e-15),
             tstep=num(10e-12 * sf), tstop=num(tstop), tmax=num(LEAK_TMAX_NS * 1e-9 * sf), tstop_cap=num(t_cap),
             tmax_cap=num(20e-12 * sf), measures_cap="\n".join(meas[:n_cap]), measures_leak="\n".join(meas[n_cap:]))
    job = ngspice.Job(f"{cell}_static", seqdeck.deck("seq_static.sp", v, f"{cell} {corner} {netlist} static"),
                      expect=tuple(names), label=f"{cell} {corner} pin capacitance and leakage")
    return job, names


def when_of(state) -> str:
    rb, clk, d, q = state
    lit = lambda n, b: n if b else f"!{n}"
    return "&".join([lit("RESET_B", rb), lit("CLK", clk), lit("D", d), lit("Q", q)])


def static_frames(cell, corner, names, res) -> tuple[pd.DataFrame, pd.DataFrame]:
    vdd = Corner.parse(corner).vdd_V
    for m, key in names.items():
        if key[0] == "q" and (res[m] > 0.5 * vdd) != bool(STATES[key[1]][3]):
            raise ngspice.SimulationError(f"{cell} {corner} static deck", "", m,
                                          f"Q = {res[m]:.3g} V in leakage state {when_of(STATES[key[1]])}")
    c_F = seqdeck.cap_pf_to_F(corner)
    caps = {}
    for m, key in names.items():
        if key[0] == "cap":
            caps.setdefault(key[1], {})[key[2]] = abs(res[m]) / vdd / c_F
    pins = []
    for p in ("CLK", "D", "RESET_B"):
        r, fl = caps[p]["rise"], caps[p]["fall"]
        pins.append(dict(cell=cell, corner=corner, pin=p, direction="input", capacitance=(r + fl) / 2,
                         rise_capacitance=r, fall_capacitance=fl, function="", three_state="",
                         clock=p == "CLK"))
    pins.append(dict(cell=cell, corner=corner, pin="Q", direction="output", capacitance=np.nan,
                     rise_capacitance=np.nan, fall_capacitance=np.nan, function="IQ", three_state="",
                     clock=False))
    leak = [dict(cell=cell, corner=corner, when=when_of(STATES[key[1]]), value=abs(res[m]) * vdd * 1e9)
            for m, key in names.items() if key[0] == "leak"]
    mean = float(np.mean([x["value"] for x in leak]))
    leak.insert(0, dict(cell=cell, corner=corner, when="", value=mean))
    return pd.DataFrame(pins, columns=PIN_COLUMNS), pd.DataFrame(leak, columns=LEAKAGE_COLUMNS)


def characterize_cell(cell: str, corner: str, netlist: str = "extracted", workers: int = 1,
                      reduced: bool = False, ref_corner: str | None = None, diagonal: bool = False):
    """Timing, pin and leakage frames plus the ff extras of a flop at one corner
    (``diagonal``: constraint tables only at i == j; such frames are for comparison only)."""
    if cell not in CELLS:
        raise ValueError(f"unknown sequential cell {cell!r}: one of {', '.join(CELLS)}")
    Corner.parse(corner)
    ref = ref_corner or (corner if corner in kit.shipped_corners() else "tt_025C_1v80")
    t0 = time.perf_counter()
    g = grids(cell, ref, reduced, seqdeck.slew_scale(corner))
    slews, loads = g[("Q", "CLK", "rising_edge")]
    jobs = [clkq_job(cell, corner, netlist, s, loads) for s in slews]
    cjobs = constraint_jobs(cell, corner, netlist, g, diagonal=diagonal)
    sjob, names = static_job(cell, corner, netlist)
    res = ngspice.run_many(jobs + [sjob], workers, what=f"char {cell} {corner}")
    makers = {jb.name: (lambda f, ch=ch, cs=cs, ps=ps: constraint.job(cell, corner, netlist, ch, cs, ps,
                                                                       tstep_factor=f))
              for ch, i, j, cs, ps, jb in cjobs}
    res.update(constraint.run_points(makers, workers, f"char {cell} {corner} constraints"))
    rows = clkq_rows(cell, corner, netlist, slews, loads, res) + constraint_rows(cell, corner, netlist, cjobs, res)
    timing = pd.DataFrame(rows, columns=TIMING_COLUMNS)
    pins, leak = static_frames(cell, corner, names, res[sjob.name])
    info = {"points": len(timing), "decks": len(jobs) + len(cjobs) + 1, "total_s": time.perf_counter() - t0,
            "ngspice_s": sum(r.get("_wall_s", 0.0) for r in res.values())}
    return timing, pins, leak, {"ff": dict(FF)}, info


def char_and_write(cell: str, corner: str, netlist: str = "extracted", workers: int = 1,
                   reduced: bool = False, diagonal: bool = False) -> tuple[str, dict]:
    """Characterise dfrtp_1 or ebufn_2, save the frames, write the per-cell Liberty
    (not for ``diagonal`` frames, whose constraint tables are incomplete)."""
    from yovmin.characterize import save_frames, tristate
    from yovmin.liberty.write import write_cell
    mod = {c: m for m in (__import__(__name__, fromlist=["CELLS"]), tristate) for c in m.CELLS}
    if cell not in mod:
        raise ValueError(f"unknown sequential/tristate cell {cell!r}: one of {', '.join(mod)}")
    kw = {"diagonal": True} if diagonal and cell in CELLS else {}
    timing, pins, leak, extras, info = mod[cell].characterize_cell(cell, corner, netlist, workers, reduced, **kw)
    paths = save_frames(cell, corner, netlist, timing, pins, leak)
    if kw:
        return str(paths["timing"]), info
    path = write_cell(cell, corner, netlist, timing, pins, leak, extras or None)
    return str(path), info


def main(argv=None) -> int:
    import argparse
    import sys
    p = argparse.ArgumentParser(prog="python -m yovmin.characterize.sequential",
                                description="characterise dfrtp_1 / ebufn_2 and write their Liberty")
    p.add_argument("--cell", nargs="+", default=["dfrtp_1", "ebufn_2"])
    p.add_argument("--corner", nargs="+", default=["tt_025C_1v80"])
    p.add_argument("--netlist", default="extracted", choices=["extracted", "schematic"])
    p.add_argument("-j", "--jobs", type=int, default=2)
    p.add_argument("--reduced", action="store_true", help="grid ends only (the CI grid)")
    p.add_argument("--diagonal", action="store_true",
                   help="dfrtp_1 constraints at i == j only; frames for the kit comparison, no Liberty")
    a = p.parse_args(argv)
    corners = kit.shipped_corners() if a.corner == ["all"] else a.corner
    for corner in corners:
        for cell in a.cell:
            path, info = char_and_write(cell, corner, a.netlist, a.jobs, a.reduced, a.diagonal)
            print(f"[yovmin] char: {cell} {corner} {a.netlist} {info['points']} points "
                  f"{info['total_s']:.1f} s", file=sys.stderr, flush=True)
            print(path, flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
