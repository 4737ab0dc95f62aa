"""Setup, hold, recovery and removal of a flop by bisection inside one ngspice session.

One deck per constraint point: ``seq_constraint.sp`` runs the relaxed case (sets the
reference clock-to-q), checks that the far side fails, then halves the interval in a
``.control`` while-loop until it is narrower than the resolution.  Points are separate
decks so the process pool runs them in parallel; each still needs only one model load.

Criterion: Q reaches the expected level with clock-to-q at most (1 + pushout) times the
relaxed value and holds it until the next event (capture checks), or Q stays within
pushout * VDD of its low level (removal: the clock must not capture).  The reported
value is the smallest separation that passed (``x_pass``); ``x_fail`` is the largest
that failed, so the true boundary lies between them.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from yovmin.characterize import seqdeck
from yovmin.corners import Corner
from yovmin.spice.deck import num
from yovmin.spice.ngspice import Job

PUSHOUT = 0.10
RESOLUTION_PS = 1.0
TSTEP_S = 5e-12
# A bisection session whose transient dies with "Timestep too small" is run again whole with the
# next step factor (never given a value): len(TSTEP_RETRY) - 1 = 2 reruns, then an error naming the deck.  Measured: hold rise and removal at slews (1.5, 1.5)
# died at the clock's falling-edge breakpoint (t = 25.77 ns) only after an earlier transient in
# the same session (the same iteration alone passes); with tstep 4 or 4.5 ps the pair passes.
TSTEP_RETRY = (1.0, 0.8, 0.9)


@dataclass(frozen=True)
class Check:
    """One constraint: which pin moves, which way, and what Q must do."""
    timing_type: str      # setup_rising, hold_rising, recovery_rising, removal_rising
    table: str            # rise_constraint / fall_constraint (direction of the moving edge)
    pin: str              # D or RESET_B


CHECKS = (
    Check("setup_rising", "rise_constraint", "D"), Check("setup_rising", "fall_constraint", "D"),
    Check("hold_rising", "rise_constraint", "D"), Check("hold_rising", "fall_constraint", "D"),
    Check("recovery_rising", "rise_constraint", "RESET_B"),
    Check("removal_rising", "rise_constraint", "RESET_B"),
)
PULSES = (  # min_pulse_width: rise_constraint = high pulse, fall_constraint = low pulse
    Check("min_pulse_width", "rise_constraint", "CLK"), Check("min_pulse_width", "fall_constraint", "CLK"),
    Check("min_pulse_width", "fall_constraint", "RESET_B"),
)


def _ns(corner: str) -> float:
    return 1e-9 * seqdeck.slow_factor(corner)


def timeline(check: Check, corner: str, clk_slew: float, pin_slew: float) -> dict:
    """Edge times (s) of one constraint deck; every event has room for the slow corners."""
    vdd = Corner.parse(corner).vdd_V
    ns = _ns(corner)
    rcl, rm = seqdeck.ramp_s(clk_slew, corner), seqdeck.ramp_s(pin_slew, corner)
    rf = seqdeck.ramp_s(0.01 * seqdeck.slew_scale(corner), corner)
    tq = 3 * ns + rcl
    span = rcl + rm + 1.5 * ns
    t_r, t_d0, t_p = 1.0 * ns, 0.5 * ns, 1.5 * ns
    t_d1 = t_p + rcl + tq
    t_c50 = t_d1 + rf + 0.5 * ns + span + rm
    t_c = t_c50 - 0.5 * rcl
    t_cf = t_c + rcl + tq
    t_end_move = max(t_cf + rcl, t_c50 + span + rm)
    t_d3 = t_end_move + 0.2 * ns
    t_c2 = t_end_move + 1.0 * ns
    clk = [(0, 0), (t_p, 0), (t_p + rcl, vdd), (t_p + rcl + 1 * ns, vdd), (t_p + 2 * rcl + 1 * ns, 0),
           (t_c, 0), (t_c + rcl, vdd), (t_cf, vdd), (t_cf + rcl, 0), (t_c2, 0), (t_c2 + rcl, vdd)]
    kind = (check.timing_type, check.table)
    d = [(0, 0)]
    rb = [(0, 0), (t_r, 0), (t_r + rf, vdd)]
    if kind == ("setup_rising", "fall_constraint"):
        d += [(t_d0, 0), (t_d0 + rf, vdd)]
    elif kind == ("hold_rising", "rise_constraint"):
        d += [(t_d0, 0), (t_d0 + rf, vdd), (t_d1, vdd), (t_d1 + rf, 0)]
    elif kind == ("hold_rising", "fall_constraint"):
        d += [(t_d1, 0), (t_d1 + rf, vdd), (t_d3, vdd), (t_d3 + rf, 2 * vdd)]
    elif check.pin == "RESET_B":
        d += [(t_d0, 0), (t_d0 + rf, vdd)]
        rb = [(0, 0)]
    want_high = kind in {("setup_rising", "rise_constraint"), ("hold_rising", "fall_constraint"),
                         ("recovery_rising", "rise_constraint")}
    if not want_high and check.pin == "D":
        rb += [(t_c2, vdd), (t_c2 + rf, 0)]
    d.append((t_c2 + rcl + tq, d[-1][1]))
    rb.append((t_c2 + rcl + tq, rb[-1][1]))
    rising = check.table == "rise_constraint"
    return {
        "clk_pwl": seqdeck.pwl(clk), "d_pwl": seqdeck.pwl(d), "rb_pwl": seqdeck.pwl(rb),
        "t_clk50": num(t_c50, 9), "t_clk": num(t_c, 9), "t_check": num(t_c2, 9),
        "ramp_move": num(rm), "frac_move": "0.5",
        "sign": "-1" if check.timing_type in ("setup_rising", "recovery_rising") else "1",
        "move_src": "vdm" if check.pin == "D" else "vrm",
        "move_dv": num(vdd if rising else -vdd),
        "capture": "0" if check.timing_type == "removal_rising" else "1",
        "want_high": "1" if want_high else "0", "q_dir": "rise" if want_high else "fall",
        "x_lo": num(-span), "x_hi": num(span), "tstop": num(t_c2 + rcl + tq),
        "tq_shift": "0", "lo_may_pass": "0",
    }


def pulse_timeline(check: Check, corner: str, slew: float) -> dict:
    """Edge times of a min_pulse_width deck: x is the 50 %-50 % pulse width; the shortest
    pulse that still reaches both rails (width = full ramp) is the lower limit."""
    vdd = Corner.parse(corner).vdd_V
    ns = _ns(corner)
    rp, rf = seqdeck.ramp_s(slew, corner), seqdeck.ramp_s(0.01 * seqdeck.slew_scale(corner), corner)
    tq = 3 * ns + rp
    x_hi = 2 * rp + 1.5 * ns
    t_r, t_d0, t_p = 1.0 * ns, 0.5 * ns, 1.5 * ns
    t_d1 = t_p + rf + tq
    t_c = t_d1 + rf + 1.0 * ns
    t_c50 = t_c + 0.5 * rp
    t_end_move = t_c50 + x_hi + rp + tq
    t_c2 = t_end_move + 1.0 * ns
    t_stop = t_c2 + rp + tq
    d = [(0, 0)]
    rb = [(0, 0), (t_r, 0), (t_r + rf, vdd)]
    clk = [(0, 0), (t_p, 0), (t_p + rf, vdd)]
    if (check.pin, check.table) == ("CLK", "rise_constraint"):
        clk += [(t_p + rf + 1 * ns, vdd), (t_p + 2 * rf + 1 * ns, 0), (t_c, 0), (t_c + rp, vdd),
                (t_c2, vdd), (t_c2 + rp, 2 * vdd)]
        d += [(t_d1, 0), (t_d1 + rf, vdd)]
        move, dv, want_high, shift = "vcm", -vdd, True, "0"
    elif check.pin == "CLK":
        clk += [(t_c, vdd), (t_c + rp, 0), (t_end_move, 0), (t_end_move + rf, -vdd), (t_c2, -vdd),
                (t_c2 + rp, 0)]
        d += [(t_d1, 0), (t_d1 + rf, vdd)]
        move, dv, want_high, shift = "vcm", vdd, True, "1"
    else:
        clk += [(t_p + rf + 1 * ns, vdd), (t_p + 2 * rf + 1 * ns, 0)]
        d += [(t_d0, 0), (t_d0 + rf, vdd)]
        rb += [(t_c, vdd), (t_c + rp, 0), (t_c2, 0), (t_c2 + rf, -vdd)]
        move, dv, want_high, shift = "vrm", vdd, False, "0"
    for w in (clk, d, rb):
        w.append((t_stop, w[-1][1]))
    return {
        "clk_pwl": seqdeck.pwl(clk), "d_pwl": seqdeck.pwl(d), "rb_pwl": seqdeck.pwl(rb),
        "t_clk50": num(t_c50, 9), "t_clk": num(t_c, 9), "t_check": num(t_c2, 9),
        "ramp_move": num(rp), "frac_move": "0.5", "sign": "1", "move_src": move,
        "move_dv": num(dv), "capture": "1", "want_high": "1" if want_high else "0",
        "q_dir": "rise" if want_high else "fall", "x_lo": num(rp), "x_hi": num(x_hi),
        "tstop": num(t_stop), "tq_shift": shift, "lo_may_pass": "1",
    }


def job(cell: str, corner: str, netlist: str, check: Check, clk_slew: float, pin_slew: float,
        pushout: float = PUSHOUT, resolution_ps: float = RESOLUTION_PS, cload_F: float = 5e-15,
        tstep_factor: float = 1.0) -> Job:
    """The bisection deck of one constraint point (slews in library time units)."""
    v = seqdeck.base_values(cell, corner, netlist)
    if check.timing_type == "min_pulse_width":
        v.update(pulse_timeline(check, corner, pin_slew))
    else:
        v.update(timeline(check, corner, clk_slew, pin_slew))
    sf = seqdeck.step_factor(corner)
    v.update(pushout=num(pushout), resolution=num(resolution_ps * 1e-12 * sf), tstep=num(TSTEP_S * sf * tstep_factor),
             cload=num(cload_F))
    name = f"{cell}_{check.timing_type}_{check.table}_{clk_slew:g}_{pin_slew:g}_{pushout:g}"
    text = seqdeck.deck("seq_constraint.sp", v, f"{cell} {corner} {netlist} {name}")
    return Job(f"{name}_{check.pin}", text, expect=("tref", "x_pass", "x_fail"),
               label=f"{cell} {corner} {check.pin} {check.timing_type} {check.table} "
                     f"clk {clk_slew:g} pin {pin_slew:g}")


def direct_job(cell: str, corner: str, netlist: str, check: Check, clk_slew: float, pin_slew: float,
               x_s: float, pushout: float = PUSHOUT) -> Job:
    """One pass/fail simulation at separation ``x_s`` (after the relaxed reference run):
    the same criterion, no bisection (resolution wider than any interval)."""
    v = seqdeck.base_values(cell, corner, netlist)
    v.update(pulse_timeline(check, corner, pin_slew) if check.timing_type == "min_pulse_width"
             else timeline(check, corner, clk_slew, pin_slew))
    v.update(pushout=num(pushout), resolution="1", tstep=num(TSTEP_S * seqdeck.step_factor(corner)),
             cload=num(5e-15),
             x_lo=num(x_s, 9), lo_may_pass="1")
    name = f"{cell}_{check.timing_type}_{check.table}_{clk_slew:g}_{pin_slew:g}_at_{x_s:.4e}"
    text = seqdeck.deck("seq_constraint.sp", v, f"{cell} {corner} {netlist} direct {name}")
    return Job(name, text, expect=("tref", "x_pass", "x_fail"), label=f"{cell} direct {name}")


def passes(result: dict, x_s: float) -> bool:
    """Read a ``direct_job`` result: the point passed if the loop stopped on it."""
    return abs(result["x_pass"] - x_s) < 1e-15


def run_points(makers: dict, workers: int, what: str) -> dict:
    """Run bisection decks ``makers[name](tstep_factor) -> Job``; a deck that died with
    "Timestep too small" is rerun with the next factor of TSTEP_RETRY; any other failure (a
    hung session included), or the last factor failing, is raised: the deck's own error."""
    from yovmin import guard
    from yovmin.spice import ngspice
    out, pending = {}, dict(makers)
    for k, factor in enumerate(TSTEP_RETRY):
        jobs = {n: mk(factor) for n, mk in pending.items()}
        failed: dict = {}
        res = ngspice.run_many(list(jobs.values()), workers, what=what if k == 0 else f"{what} (retry {k})",
                               failures=failed)
        pending = {}
        for n, jb in jobs.items():
            if jb.name in res:
                out[n] = res[jb.name]
                continue
            e = failed[jb.name]
            log = Path(e.log)
            small = log.exists() and "timestep too small" in log.read_text().lower()
            if k + 1 < len(TSTEP_RETRY) and small and guard.HUNG not in e.why:
                pending[n] = makers[n]
            else:
                raise e
        if not pending:
            return out
    return out
