"""Rise and fall swapped on an a21oi_2 arc, caught on that arc by direct SPICE.

a21oi_2 is not in the CI sample, so it is characterised here on a small grid: kit index
positions 0, 3 and 6 of both axes (3 x 3 of the kit's 7 x 7 points, 45 points over its five
timing groups), in a build folder of its own.  The arc is picked by measurement: the group
whose cell_rise and cell_fall differ most, |rise - fall| / max(|rise|, |fall|) at its
least-different point, and that difference must exceed the bound before the swap.
Bound: worst relative error against direct SPICE <= 5 %.
"""
import pytest

from faultlog import CORNER, NETLIST, faults_csv, record, use_build  # noqa: F401
from yovmin.characterize import combinational, kit_ref, save_frames
from yovmin.liberty.write import write_cell
from yovmin.report import faults, libvalues as lv
from yovmin.report.faults import Caught, measure

pytestmark = [pytest.mark.faults, pytest.mark.tools]
SUB = (0, 3, 6)
SPICE_WORST = 0.05


def small_grids(cell):
    s = combinational.Setup(cell, CORNER, NETLIST, kit_ref(CORNER))
    return {k: tuple([ax[x] for x in SUB] for ax in s.grid(a)) for k, a in enumerate(s.arcs)}


@pytest.fixture(scope="module")
def a21oi_2(tmp_path_factory):
    """a21oi_2 characterised on the small grid: (build folder, Liberty path, timing frame)."""
    build = tmp_path_factory.mktemp("fault_a21oi_2") / "build"
    with use_build(build):
        timing, pins, leak, _ = combinational.characterize("a21oi_2", CORNER, NETLIST,
                                                           grids=small_grids("a21oi_2"))
        save_frames("a21oi_2", CORNER, NETLIST, timing, pins, leak)
        lib = write_cell("a21oi_2", CORNER, NETLIST, timing, pins, leak)
    return build, lib, timing


def most_different_arc(timing):
    """(related_pin, pin, when, least relative rise/fall difference over the group's points)."""
    d = timing[timing.table.isin(["cell_rise", "cell_fall"])].pivot_table(
        index=["pin", "related_pin", "when", "i", "j"], columns="table", values="value").reset_index()
    d["diff"] = (d.cell_rise - d.cell_fall).abs() / d[["cell_rise", "cell_fall"]].abs().max(axis=1)
    g = d.groupby(["pin", "related_pin", "when"])["diff"].min()
    (pin, rel, when), diff = g.idxmax(), g.max()
    return pin, rel, when, float(diff)


def test_rise_fall_swap_caught_on_that_arc(a21oi_2, tmp_path, faults_csv):
    build, lib, timing = a21oi_2
    pin, rel, when, diff = most_different_arc(timing)
    assert diff > SPICE_WORST, f"a21oi_2 {rel}->{pin}: rise and fall differ by only {diff:.1%}"
    bad = tmp_path / "a21oi_2.lib"
    bad.write_text(faults.plant_swap_rise_fall(lib.read_text(), "a21oi_2", pin, rel, when))

    def worst(path):
        p = lv.vs_spice(path, "a21oi_2", CORNER, NETLIST)
        arc = (p.pin == pin) & (p.related_pin == rel) & (p.when == when)
        assert (p[~arc]["rel_err"] < 1e-5).all(), "only the planted arc may change"
        return p[arc & p.table.isin(["cell_rise", "cell_fall"])]["rel_err"].max()

    with use_build(build):
        f = f"cell_rise and cell_fall swapped (they differ by >= {diff:.0%})"
        w = f" when {when}" if when else ""
        record(Caught(f, "Liberty vs direct SPICE, worst rel err", f"a21oi_2 {rel}->{pin}{w} cell_rise/cell_fall",
                      measure(f, worst, bad), SPICE_WORST, baseline=worst(lib)))
