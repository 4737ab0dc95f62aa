"""CI sample (inv_1, nand3_1 and the mapping helpers nand2_1, buf_8; extracted; tt_025C_1v80)
characterised from scratch: Liberty written, read back exactly, tables physically sane."""
import os
import subprocess
import sys

import numpy as np
import pytest
from liberty.parser import parse_liberty

from char_sample import CORNER, KIT_SAMPLE, MAP_SAMPLE, NETLIST, sample_env
from yovmin import kit
from yovmin.characterize import arcs, load_frames

pytestmark = pytest.mark.tools


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    yield from sample_env(tmp_path_factory)


@pytest.mark.parametrize("cell", MAP_SAMPLE)
def test_liberty_round_trip_and_arcs(build, cell):
    lib = build / "lib" / NETLIST / CORNER / f"{cell}.lib"
    text = lib.read_text()
    parsed = parse_liberty(text)
    assert str(parsed) + "\n" == text
    groups = set()
    for pin in parsed.get_groups("cell")[0].get_groups("pin"):
        for t in pin.get_groups("timing"):
            groups.add((str(pin.args[0]).strip('"'), str(t["related_pin"]).strip('"'),
                        str(t["timing_type"]).strip('"'), str(t["timing_sense"]).strip('"')))
    assert groups == arcs.kit_arc_set(CORNER, cell)


def kit_slews(cell):
    """index_1 of the kit's first delay table of ``cell`` at the sample corner."""
    return kit.timing_groups(CORNER, cell)[0]["tables"]["cell_rise"]["index_1"]


@pytest.mark.parametrize("cell", MAP_SAMPLE)
def test_tables_are_physical(build, cell):
    timing, pins, leak = load_frames(cell, CORNER, NETLIST)
    for key, g in timing.groupby(["pin", "related_pin", "when", "table"]):
        v = g.pivot(index="i", columns="j", values="value").to_numpy()
        # full grid: the kit's 7 loads and its 7 slews with each 2.3x step split in two (13)
        assert v.shape == ((13, 7) if cell in KIT_SAMPLE else (3, 3)), key
        if cell in KIT_SAMPLE:
            assert set(np.round(kit_slews(cell), 6)) <= set(np.round(g["index_1"], 6)), key
        # more load, later and slower output edge, at every input slew
        assert np.all(np.diff(v, axis=1) > 0), key
        if key[3].endswith("transition"):
            assert np.all(v > 0), key
    caps = pins[pins.direction == "input"][["rise_capacitance", "fall_capacitance"]].to_numpy()
    # a gate input of these cells is 1-30 fF (kit: inv_1 A 2.4 fF, buf_8 A 2.4 fF); pF here
    assert np.all((caps > 0.001) & (caps < 0.03)), caps
    assert (leak["value"] > 0).all()


def test_nand3_leakage_stack_effect(build):
    _, _, leak = load_frames("nand3_1", CORNER, NETLIST)
    v = dict(zip(leak["when"], leak["value"]))
    # all inputs low: three off nfets in series leak far less than three parallel off pfets
    # (kit Liberty: 2.3e-5 vs 7.2e-3 nW)
    assert v["A&B&C"] > 100 * v["!A&!B&!C"]
    assert v[""] == pytest.approx(np.mean([x for k, x in v.items() if k]))


def test_rerun_is_cached_and_prints_path(build):
    env = dict(os.environ, YOVMIN_BUILD=str(build))
    entries = sorted((build / "cache").iterdir())
    p = subprocess.run([sys.executable, "-m", "yovmin", "char", "--cell", "inv_1", "--corner", CORNER],
                       env=env, capture_output=True, text=True, check=True)
    assert p.stdout.strip() == str(build / "lib" / NETLIST / CORNER / "inv_1.lib")
    assert "done 1/1" in p.stderr
    assert sorted((build / "cache").iterdir()) == entries, "an unchanged rerun must run no new deck"


def test_unknown_cell_is_named():
    p = subprocess.run([sys.executable, "-m", "yovmin", "char", "--cell", "inv_99", "--corner", CORNER],
                       capture_output=True, text=True)
    assert p.returncode != 0 and "inv_99" in p.stderr
