"""The one wall-clock limit is the hung-process guard: its expiry is each tool's own error naming
the deck or script and saying "hung", never a value (no tool runs: subprocess is replaced)."""
import re
import subprocess
from pathlib import Path

import pytest

from yovmin import guard
from yovmin.characterize import sweep
from yovmin.spice import ngspice


@pytest.fixture
def hangs(monkeypatch):
    """Every guarded process runs past the guard; records the timeout each call was given."""
    seen = []

    def run(cmd, timeout=None, **kwargs):
        seen.append(timeout)
        raise subprocess.TimeoutExpired(cmd, timeout, output="partial output\n", stderr="")
    monkeypatch.setattr(guard.subprocess, "run", run)
    return seen


def test_guard_stops_a_real_process_past_its_limit_and_lets_a_quick_one_finish(monkeypatch):
    monkeypatch.setattr(guard, "HUNG_AFTER_S", 0.3)
    assert guard.run(["true"], "true").returncode == 0
    with pytest.raises(guard.Hung, match="sleep script stopped as hung"):
        guard.run(["sleep", "30"], "sleep script")


def test_ngspice_session_past_the_guard_is_an_error_naming_the_deck(build, hangs):
    job = ngspice.Job("comb_inv_1", "* a deck\n.end\n", ("cell_rise__0",))
    with pytest.raises(ngspice.SimulationError) as err:
        ngspice.run(job)
    e = err.value
    assert hangs == [guard.HUNG_AFTER_S]
    assert e.deck.name == "comb_inv_1.sp" and str(e.deck) in str(e) and "hung" in str(e)
    assert e.measure is None and "partial output" in e.log.read_text()
    assert not sweep.stops_switching(e)   # a hung session is never read as "stops switching"


def test_sta_past_the_guard_names_the_script(monkeypatch, hangs):
    from yovmin.sta import opensta
    monkeypatch.setattr(opensta.shutil, "which", lambda exe: "/usr/bin/" + exe)
    with pytest.raises(opensta.StaError, match=r"sta script dcalc_cell\.tcl stopped as hung"):
        opensta.sta("dcalc_cell.tcl", {"YOVMIN_LIB": "x.lib"})
    assert hangs == [guard.HUNG_AFTER_S]


def test_yosys_past_the_guard_names_the_script_and_design(monkeypatch, hangs, tmp_path):
    from yovmin.sta import yosys
    monkeypatch.setattr(yosys.shutil, "which", lambda exe: "/usr/bin/" + exe)
    lib = tmp_path / "x.lib"
    lib.write_text('cell ("sky130_fd_sc_hd__inv_1") {}\n')
    with pytest.raises(yosys.YosysError, match=r"yosys_map\.tcl on .*cnt\.v stopped as hung"):
        yosys.map_design(tmp_path / "cnt.v", "cnt", lib, tmp_path / "out.v", ["inv_1"])
    assert hangs == [guard.HUNG_AFTER_S]


def test_magic_past_the_guard_names_the_script_and_cell(monkeypatch, hangs, tmp_path):
    from yovmin.extract import magic
    monkeypatch.setattr(magic.kit, "magicrc", lambda: tmp_path / "sky130A.magicrc")
    with pytest.raises(magic.ExtractionError, match=r"extract\.tcl on sky130_fd_sc_hd__inv_1 stopped as hung") as err:
        magic.run_magic("inv_1", tmp_path / "work")
    assert "partial output" in Path(err.value.log).read_text()
    assert hangs == [guard.HUNG_AFTER_S]


def test_netgen_past_the_guard_names_the_netlist(monkeypatch, hangs, tmp_path):
    from yovmin.extract import lvs
    monkeypatch.setattr(lvs.kit, "spice_netlist", lambda: tmp_path / "kit.spice")
    monkeypatch.setattr(lvs.kit, "netgen_setup", lambda: tmp_path / "setup.tcl")
    with pytest.raises(lvs.LVSError, match=r"netgen lvs of inv_1_lvs\.spice stopped as hung"):
        lvs._netgen("inv_1", tmp_path / "inv_1_lvs.spice", tmp_path / "inv_1.lvs.out")
    assert hangs == [guard.HUNG_AFTER_S]


def test_no_module_but_the_guard_sets_a_time_limit():
    """Only guard.py gives a subprocess a timeout: no per-call seconds decide a run."""
    root = Path(__file__).resolve().parents[2] / "yovmin"
    limits = re.compile(r"timeout\s*=|timeout_s|TIMEOUT")
    offenders = sorted(str(p.relative_to(root)) for p in root.rglob("*.py")
                       if p.name != "guard.py" and limits.search(p.read_text()))
    assert offenders == []
