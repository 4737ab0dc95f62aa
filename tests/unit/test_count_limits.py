"""Every loop that grows a window or reruns a deck stops at a named count; running out is an error
naming the deck, and a run that needs the last allowed step passes (no tool runs: the ngspice
runner is replaced by a stand-in whose output edge lands only in a window at least ``need``)."""
import re
from pathlib import Path

import pytest

from yovmin.characterize import combinational as comb
from yovmin.characterize import constraint, grids, sweep
from yovmin.spice import ngspice
from yovmin.vddmin import ring


@pytest.fixture(scope="module")
def setup():
    return comb.Setup("inv_1", "tt_025C_0v45", "extracted", "tt_025C_1v80")


def fake_probe(tmp_path, need_s, own_step_ok=True):
    """A probe session stand-in: a uniform window below ``need_s`` misses a crossing (a measure
    with no value); otherwise every delay and transition is need_s / 10.  Own-window passes
    resolve their transitions only if ``own_step_ok``."""
    calls = []

    def session(s, pts, tag):
        calls.append(tag)
        deck = tmp_path / f"probe_{s.cell}_{len(calls)}.sp"
        if tag == "uniform" and pts[0][3] < need_s:
            raise ngspice.SimulationError(deck, deck.with_suffix(".log"), "cell_rise__0",
                                          "measurement failed (no value)")
        v = need_s / 10
        step = v / comb.STEPS_PER_TRANSITION * (1 if own_step_ok or tag == "uniform" else 10)
        out = {(a, x, y): {"cell_rise": v, "cell_fall": v, "rise_transition": v, "fall_transition": v,
                           "_step_rise": step, "_step_fall": step} for a, x, y, *_ in pts}
        return out, deck
    return session, calls


def last_window(vdd):
    """The largest uniform probe window: PROBE_TRIES - 1 growths of the first guess."""
    return comb.probe_guess_s(vdd) * comb.PROBE_GROWTH ** (comb.PROBE_TRIES - 1)


def test_probe_passes_when_the_last_window_growth_lands(setup, monkeypatch, tmp_path):
    session, calls = fake_probe(tmp_path, 0.99 * last_window(setup.vdd))
    monkeypatch.setattr(comb, "_probe_session", session)
    slowest, _ = comb.probe_both(setup)
    assert calls.count("uniform") == comb.PROBE_TRIES
    # probe_both reports 2 x the slowest delay or transition: 2 x need / 10
    assert max(slowest.values()) == pytest.approx(0.2 * 0.99 * last_window(setup.vdd))


def test_probe_out_of_window_growths_is_an_error_naming_the_last_deck(setup, monkeypatch, tmp_path):
    session, calls = fake_probe(tmp_path, 1.01 * last_window(setup.vdd))
    monkeypatch.setattr(comb, "_probe_session", session)
    with pytest.raises(ngspice.SimulationError, match="did not settle") as err:
        comb.probe_both(setup)
    assert calls == ["uniform"] * comb.PROBE_TRIES
    assert err.value.deck == tmp_path / f"probe_inv_1_{comb.PROBE_TRIES}.sp"
    assert str(err.value.deck) in str(err.value)
    assert sweep.stops_switching(err.value)   # the output never crossed: the cell stops switching here


def test_probe_out_of_own_window_passes_is_an_error_naming_the_deck(setup, monkeypatch, tmp_path):
    session, calls = fake_probe(tmp_path, comb.probe_guess_s(setup.vdd) / 100, own_step_ok=False)
    monkeypatch.setattr(comb, "_probe_session", session)
    with pytest.raises(ngspice.SimulationError, match=f"after {comb.OWN_PASSES} own-window passes") as err:
        comb.probe_both(setup)
    assert len(calls) == 1 + comb.OWN_PASSES
    assert err.value.deck.name == f"probe_inv_1_{1 + comb.OWN_PASSES}.sp"


def fake_fo4(monkeypatch, need_s):
    """FO4 stand-in: the deck's window must be >= need_s for both edges to land; the transitions
    are need_s / 10 (so the sized window of FO4_WINDOW_SLEWS transitions lands too)."""
    windows = []

    def job(corner, netlist, window_s, ramp_s):
        return ngspice.Job(f"fo4_{corner}", f"* fo4 {window_s:.6g}\n", ("rise_transition",))

    def run(j):
        w = float(j.deck.split()[2])
        windows.append(w)
        if w < need_s:
            raise ngspice.SimulationError(Path(f"/b/cache/h/{j.name}.sp"), Path(f"/b/cache/h/{j.name}.log"),
                                          "cell_rise", "measurement failed (no value)")
        t = need_s / 10
        return {"rise_transition": t, "fall_transition": t, "cell_rise": t, "cell_fall": t}
    monkeypatch.setattr(grids, "_fo4_job", job)
    monkeypatch.setattr(grids.ngspice, "run", run)
    grids.fo4.cache_clear()
    return windows


def test_fo4_passes_at_its_last_window_growth_and_fails_one_past(monkeypatch):
    last = comb.probe_guess_s(0.2) * 10 ** (grids.FO4_TRIES - 1)
    windows = fake_fo4(monkeypatch, 0.99 * last)
    assert grids.fo4("tt_025C_0v20")["slew_s"] == pytest.approx(0.99 * last / 10)
    assert len(windows) == grids.FO4_TRIES + 1      # FO4_TRIES growing windows, then the sized one
    windows = fake_fo4(monkeypatch, 1.01 * last)
    with pytest.raises(ngspice.SimulationError, match="does not switch") as err:
        grids.fo4("tt_025C_0v20")
    assert len(windows) == grids.FO4_TRIES and err.value.deck.name == "fo4_tt_025C_0v20.sp"
    grids.fo4.cache_clear()


def fake_bisection(monkeypatch, tmp_path, passing_factor, why="doAnalyses: TRAN:  Timestep too small"):
    """run_many stand-in: a deck passes only at ``passing_factor``; the others die with ``why``."""
    calls = []

    def run_many(jobs, workers, what="decks", failures=None):
        calls.append([j.name for j in jobs])
        out = {}
        for j in jobs:
            if j.name.endswith(f"_{passing_factor:g}"):
                out[j.name] = {"tref": 1e-10, "x_pass": 3e-11, "x_fail": 2e-11}
                continue
            log = tmp_path / f"{j.name}.log"
            log.write_text(f"{why}\n")
            failures[j.name] = ngspice.SimulationError(tmp_path / f"{j.name}.sp", log, None, why)
        return out
    monkeypatch.setattr(ngspice, "run_many", run_many)
    makers = {"setup_D": lambda f: ngspice.Job(f"setup_D_{f:g}", f"* tstep factor {f}\n")}
    return calls, makers


def test_constraint_rerun_passes_at_the_last_smaller_step(monkeypatch, tmp_path):
    calls, makers = fake_bisection(monkeypatch, tmp_path, constraint.TSTEP_RETRY[-1])
    out = constraint.run_points(makers, 1, "setup")
    assert out["setup_D"]["x_pass"] == 3e-11 and len(calls) == len(constraint.TSTEP_RETRY)


def test_constraint_out_of_reruns_is_the_last_decks_error(monkeypatch, tmp_path):
    calls, makers = fake_bisection(monkeypatch, tmp_path, passing_factor=99)
    with pytest.raises(ngspice.SimulationError, match="Timestep too small") as err:
        constraint.run_points(makers, 1, "setup")
    assert len(calls) == len(constraint.TSTEP_RETRY)
    assert err.value.deck.name == f"setup_D_{constraint.TSTEP_RETRY[-1]:g}.sp"


def test_constraint_hung_deck_is_not_rerun(monkeypatch, tmp_path):
    from yovmin import guard
    calls, makers = fake_bisection(monkeypatch, tmp_path, passing_factor=99,
                                   why="Timestep too small ... " + guard.hung_message("the session"))
    with pytest.raises(ngspice.SimulationError, match="hung"):
        constraint.run_points(makers, 1, "setup")
    assert len(calls) == 1


def test_ring_start_window_growths_are_the_named_count():
    text = (ring.DECKS / "ring.sp").read_text()
    assert re.findall(r"if tries gt (\d+)", text) == [str(ring.START_WINDOW_GROWTHS)]
    assert re.search(r"let tw = \$\{tw0_s\} \* 4 \^ tries", text)   # one growth (x4) per try


def test_ring_that_never_oscillates_is_an_error_naming_the_deck():
    deck = "/b/cache/h/ring_inv_1_11_25C_combined_swing_7.sp"
    with pytest.raises(ngspice.SimulationError, match="no oscillation at the start supply") as err:
        ring.parse(deck, {"no_oscillation_at_start": 1, "vddmin_mV": 0, "vfail_mV": 0, "steps": 4})
    assert str(err.value.deck) == deck
