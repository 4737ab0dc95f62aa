"""OpenSTA reads every Liberty we write with no warning, and looks up our numbers in our units."""
import os

import numpy as np
import pytest

from char_sample import CORNER, MAP_SAMPLE, NETLIST, sample_build
from conftest import need
from yovmin import kit
from yovmin.characterize import load_frames
from yovmin.sta import opensta

pytestmark = pytest.mark.tools


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    need("sta")
    return sample_build(tmp_path_factory)


def test_every_per_cell_and_merged_liberty_reads_clean(build):
    per_cell = [build / "lib" / NETLIST / CORNER / f"{c}.lib" for c in MAP_SAMPLE]
    for p in per_cell:
        assert opensta.read_liberty([p]) == [kit.cell_name(p.stem)]
    merged = build / "lib" / NETLIST / f"sky130_fd_sc_hd__yovmin__{CORNER}.lib"
    assert sorted(opensta.read_liberty([merged])) == sorted(kit.cell_name(c) for c in MAP_SAMPLE)


def test_sta_reads_a_warning_as_failure(tmp_path):
    need("sta")
    bad = tmp_path / "bad.lib"
    # a timing group naming a pin the cell lacks: OpenSTA 3.1 warns (1294) and reads on
    bad.write_text('library (bad) {\n  time_unit : "1ns";\n  capacitive_load_unit (1, pf);\n  cell (x) {\n'
                   '    pin (A) { direction : input; capacitance : 0.001; }\n'
                   '    pin (Y) { direction : output; function : "!A";\n'
                   '      timing () { related_pin : "Q"; cell_rise (scalar) { values ("0.1"); } } }\n  }\n}\n')
    with pytest.raises(opensta.StaError):
        opensta.read_liberty([bad])


def test_grid_point_lookup_is_our_value(build, monkeypatch):
    monkeypatch.setenv("YOVMIN_BUILD", str(build))
    # at a grid point OpenSTA's NLDM lookup must return our table entry exactly, in ns:
    # a ps/ns slip or swapped rise/fall would show here
    timing, pins, _ = load_frames("nand3_1", CORNER, NETLIST)
    g = timing[(timing.related_pin == "B")]
    slew, load = float(g[g.i == 3].index_1.iloc[0]), float(g[g.j == 4].index_2.iloc[0])
    v = opensta.one_cell_verilog(kit.cell_name("nand3_1"), ["A", "B", "C", "Y"], ["Y"], build / "sta" / "n3.v")
    sta = opensta.dcalc(build / "lib" / NETLIST / CORNER / "nand3_1.lib", v, [(slew, load)], [("B", "Y")])
    for r in sta.itertuples():
        table = f"cell_{r.out_edge}" if r.kind == "delay" else f"{r.out_edge}_transition"
        ours = g[(g.table == table) & (g.i == 3) & (g.j == 4)]["value"].iloc[0]
        assert r.value == pytest.approx(ours, rel=1e-5), (table, r.value, ours)
    assert len(sta) == 4
