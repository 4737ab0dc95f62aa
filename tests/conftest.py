import os
import shutil
from contextlib import contextmanager
from pathlib import Path

import pytest


@contextmanager
def use_build(path):
    """Point YOVMIN_BUILD at a folder for the duration of a with-block (restored after, also on error)."""
    old = os.environ.get("YOVMIN_BUILD")
    os.environ["YOVMIN_BUILD"] = str(path)
    try:
        yield Path(path)
    finally:
        if old is None:
            os.environ.pop("YOVMIN_BUILD", None)
        else:
            os.environ["YOVMIN_BUILD"] = old


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A fresh build folder for one test (cache and netlists start empty)."""
    monkeypatch.setenv("YOVMIN_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


def need(tool: str) -> None:
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} not on PATH: the tools tests need it")


STAGES = {
    "test_extract": "extract",
    "test_char": "characterize",
    "test_nearthreshold": "characterize (near-threshold)",
    "test_leakage_cold": "characterize (near-threshold)",
    "test_sequential": "characterize (sequential)",
    "test_compare": "kit tables and held-out",
    "test_liberty_sta": "liberty / OpenSTA",
    "test_yosys_map": "Yosys map",
    "test_correlate": "paths (STA vs SPICE)",
    "test_ring": "vddmin ring",
    "test_chain": "vddmin chain",
    "test_subvt": "subvt",
    "test_runner": "ngspice runner",
}
_stage_seconds: dict[str, float] = {}


def _stage(nodeid: str) -> str:
    path = nodeid.split("::")[0]
    folder, _, name = path.rpartition("/")
    stem = name.removesuffix(".py")
    if folder.endswith("unit"):
        return "unit"
    if folder.endswith("faults"):
        return "planted faults"
    return STAGES.get(stem, stem)


def pytest_runtest_logreport(report):
    """Add each phase's time (set-up holds the shared sample builds) to its flow stage."""
    stage = _stage(report.nodeid)
    _stage_seconds[stage] = _stage_seconds.get(stage, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    """Print the time per flow stage, the table issue #9 asks CI to end with."""
    if not _stage_seconds:
        return
    tr = terminalreporter
    tr.section("time per stage")
    total = sum(_stage_seconds.values())
    for stage, seconds in sorted(_stage_seconds.items(), key=lambda kv: -kv[1]):
        tr.write_line(f"{stage:32s} {seconds:8.1f} s  {100 * seconds / total:5.1f} %")
    tr.write_line(f"{'total (tests)':32s} {total:8.1f} s")
