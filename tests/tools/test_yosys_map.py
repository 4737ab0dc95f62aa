"""Yosys maps the small datapath onto the library we wrote, with only characterised cells."""
from pathlib import Path

import pytest

from char_sample import CORNER, MAP_SAMPLE, NETLIST, sample_build
from conftest import need
from yovmin import kit
from yovmin.sta import yosys

pytestmark = pytest.mark.tools
DESIGN = Path(__file__).parents[1] / "cases" / "char_datapath.v"


def test_map_onto_written_library(tmp_path_factory):
    need("yosys")
    build = sample_build(tmp_path_factory)
    lib = build / "lib" / NETLIST / f"sky130_fd_sc_hd__yovmin__{CORNER}.lib"
    allowed = list(MAP_SAMPLE)
    r = yosys.map_design(DESIGN, "char_datapath", lib, build / "map" / "char_datapath.v", allowed)
    assert set(r["cells"]) <= set(allowed), r["cells"]
    # a 16-bit ripple adder, 16 muxes, 16 xnors and 16 random-logic bits: hundreds of gates
    assert sum(r["cells"].values()) > 200
    # stat -liberty area is the sum of the cells' areas (the kit's layout areas we write)
    areas = {c: float(kit.cell_group(CORNER, c)["area"]) for c in r["cells"]}
    assert r["area"] == pytest.approx(sum(n * areas[c] for c, n in r["cells"].items()), rel=1e-6)
    assert set(MAP_SAMPLE) >= set(r["cells"])
