"""The dfrtp_1 oracle's waveforms, without ngspice: edges land where the Liberty's
definitions put them, and the leakage sequences bring a D flip-flop into every state."""
import itertools

import numpy as np
import pytest

from yovmin.oracle import run, seq
from yovmin.oracle.lib import Table

VDD = 1.8
G = 2e-9           # phase (s), about the oracle's at tt_025C_1v80
RAMP = 16.7e-12    # the 0.01 ns table slew's full ramp


def crossings(pts, level):
    """Times a PWL (list of (t, v)) crosses ``level``, by linear interpolation."""
    out = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if (v0 - level) * (v1 - level) < 0:
            out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return out


@pytest.mark.parametrize("width", [5 * RAMP, RAMP, 0.4 * RAMP])
def test_pulse_width_is_between_the_50_percent_points(width):
    """A full-swing pulse and a triangle below the ramp both have 50 %-50 % width ``width``."""
    w = seq.Wave(VDD)
    w.pulse("CLK", 1e-9, RAMP, width)
    t = crossings(w.pts["CLK"], VDD / 2)
    assert len(t) == 2
    assert t[0] == pytest.approx(1e-9, abs=1e-18)
    assert t[1] - t[0] == pytest.approx(width, rel=1e-9)
    assert max(v for _, v in w.pts["CLK"]) <= VDD


def test_edges_must_come_in_time_order():
    w = seq.Wave(VDD)
    w.edge("D", 1e-9, RAMP, 1)
    with pytest.raises(ValueError, match="not after"):
        w.edge("D", 1e-9, RAMP, 0)


# which pin moves and where its 50 % point sits relative to the reference edge, per check
MOVING = {
    ("D", "setup_rising"): ("D", -1), ("D", "hold_rising"): ("D", +1),
    ("RESET_B", "recovery_rising"): ("RESET_B", -1), ("RESET_B", "removal_rising"): ("RESET_B", +1),
}


@pytest.mark.parametrize("check, x_frac", [(c, x) for c in seq.CHECKS for x in (1.0, 0.05, 0.0, -0.3)
                                           if x > 0 or c.timing_type != "min_pulse_width"])
def test_constraint_decks_put_the_moving_edge_at_x(check, x_frac):
    """Setup/recovery: the moving edge (its pin's last) has its 50 % point x before CLK's;
    hold/removal: x after; pulse widths: the pulse is x wide; the relaxed run (x = G) too."""
    x = x_frac * G
    w, tstop, t_ref, t0, t_chk = seq.check_wave(check, x, RAMP, 2 * RAMP, RAMP, G, VDD)
    assert t0 < t_ref < t_chk < tstop
    for pin in seq.PINS:
        ts = [t for t, _ in w.pts[pin]]
        assert all(b > a for a, b in zip(ts, ts[1:])), pin
        assert ts[-1] < t_chk, f"{pin} moves after the check time"
    clk = crossings(w.pts["CLK"], VDD / 2)
    if check.timing_type == "min_pulse_width":
        t = crossings(w.pts[check.pin], VDD / 2)[-2:]
        assert t[1] - t[0] == pytest.approx(x, rel=1e-9)
        assert t_ref == pytest.approx(t[1] if check.pin == "CLK" and check.table == "fall_constraint" else t[0])
        return
    assert t_ref in [pytest.approx(c, abs=1e-18) for c in clk]
    pin, sign = MOVING[(check.pin, check.timing_type)]
    assert crossings(w.pts[pin], VDD / 2)[-1] == pytest.approx(t_ref + sign * x, abs=1e-18)


def dff(w: seq.Wave, until: float) -> int:
    """Q of an ideal dfrtp driven by ``w``: RESET_B low clears, a CLK rise takes D."""
    events = sorted((t, pin) for pin in seq.PINS for t in crossings(w.pts[pin], VDD / 2))
    level = {p: w.pts[p][0][1] > VDD / 2 for p in seq.PINS}
    q = 0
    for t, pin in events:
        if t > until:
            break
        level[pin] = not level[pin]
        if not level["RESET_B"]:
            q = 0
        elif pin == "CLK" and level["CLK"]:
            q = int(level["D"])
    return q


STATES = [dict(zip(seq.LEAK_PINS, bits)) for bits in itertools.product((0, 1), repeat=4)
          if not (bits[3] and not bits[0])]


@pytest.mark.parametrize("state", STATES, ids=lambda s: "".join(f"{k}{v}" for k, v in s.items()))
def test_leakage_waves_reach_their_state(state):
    """The twelve states of dfrtp_1's Liberty (Q high needs RESET_B high) are reached, and held."""
    w, t_set = seq.leak_wave(state, VDD, RAMP, G)
    for pin in seq.PINS:
        assert w.pts[pin][-1][0] < t_set and w.pts[pin][-1][1] == state[pin] * VDD
    assert dff(w, t_set) == state["Q"]


def test_q_high_in_reset_is_no_state():
    with pytest.raises(ValueError, match="not a state"):
        seq.leak_wave({"RESET_B": 0, "CLK": 0, "D": 1, "Q": 1}, VDD, RAMP, G)


def test_off_grid_point_is_the_index_midpoint():
    t = Table(np.array([0.01, 0.5, 1.5]), np.array([0.0005, 0.01]), np.zeros((3, 2)))
    assert seq._points(t) == [("table", 0.01, 0.0005), ("off-grid", 0.255, 0.00525), ("table", 0.01, 0.01),
                              ("table", 0.5, 0.0005), ("table", 0.5, 0.01)]   # + the rest of its cell
    one = Table(np.array([0.01]), np.array([0.01]), np.zeros((1, 1)))
    assert seq._points(one) == [("table", 0.01, 0.01)]


@pytest.mark.parametrize("name", ["seq_session.sp", "seq_run.sp", "seq_edge.sp", "seq_relaxed.sp",
                                  "seq_capture.sp", "seq_nocapture.sp", "seq_leak.sp"])
def test_templates_fill_completely(name):
    """Every placeholder of a seq deck template has a value; ngspice's own $ survives as $."""
    keys = set()
    for m in run.Template.pattern.finditer((run.DECKS / name).read_text()):
        if m.group("braced") or m.group("named"):
            keys.add(m.group("braced") or m.group("named"))
    text = run.render(name, **{k: f"<{k}>" for k in keys})
    assert "${" not in text and "$$" not in text
