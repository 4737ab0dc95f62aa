"""The ngspice runner: loud failures naming the deck, and a cache that starts no ngspice on a rerun."""
from pathlib import Path

import pytest

from yovmin import kit
from yovmin.extract import netlist
from yovmin.spice import ngspice
from yovmin.spice.deck import render

CASES = Path(__file__).parents[1] / "cases"
pytestmark = pytest.mark.tools


def _job(name, build):
    values = {"model_lib": kit.model_lib("combined"), "netlist": netlist("inv_1", "schematic")}
    return ngspice.Job(name, render(CASES / f"{name}.sp", values), expect=("cell_fall__A__Y",))


def test_good_deck_and_cache(build):
    job = _job("runner_inv_ok", build)
    before = ngspice.RUNS
    first = ngspice.run(job)
    assert ngspice.RUNS == before + 1
    # inv_1 schematic, 1.8 V, 5 fF, 50 ps ramp: TOOLCHAIN_NOTES measured 30 ps with a 37.5 ps ramp
    assert 15e-12 < first["cell_fall__A__Y"] < 60e-12
    again = ngspice.run(job)
    assert ngspice.RUNS == before + 1, "an identical deck must not start ngspice again"
    assert again["cell_fall__A__Y"] == first["cell_fall__A__Y"]


def test_cache_key_follows_included_netlist(build):
    job = _job("runner_inv_ok", build)
    ngspice.run(job)
    n = netlist("inv_1", "schematic")
    n.write_text(n.read_text().replace("w=650000u", "w=1300000u"))
    before = ngspice.RUNS
    ngspice.run(job)
    assert ngspice.RUNS == before + 1, "a changed included netlist must invalidate the cache"


def test_measure_out_of_window_names_deck(build):
    with pytest.raises(ngspice.SimulationError) as e:
        ngspice.run(_job("runner_meas_out_of_window", build))
    assert e.value.measure == "cell_fall__A__Y"
    assert "runner_meas_out_of_window" in str(e.value)
    assert not (e.value.deck.parent / "results.json").exists()


def test_nonconverging_deck_names_deck(build):
    job = _job("runner_nonconverge", build)
    job.expect = ("vy",)
    with pytest.raises(ngspice.SimulationError, match="runner_nonconverge"):
        ngspice.run(job)


def test_run_many_keeps_finished_work_when_one_deck_fails(build):
    ok, bad = _job("runner_inv_ok", build), _job("runner_meas_out_of_window", build)
    with pytest.raises(ngspice.SimulationError, match="runner_meas_out_of_window"):
        ngspice.run_many([bad, ok], workers=2)
    before = ngspice.RUNS
    assert "cell_fall__A__Y" in ngspice.run(ok)
    assert ngspice.RUNS == before, "the good deck finished in the pool and must come from the cache"
