"""Planted faults in a written Liberty (a copy of the CI sample's), caught by value.

Checks and their bounds (the user's, never looser):
- Liberty vs the project's direct SPICE (the frames it was written from, read in the
  Liberty's own units): worst relative error on the arc <= 5 %;
- Liberty vs the kit's shipped tables: median relative error on the arc <= 10 %
  (extracted netlists), used on arcs whose unfaulted median meets it;
- timing sense by simulation: output swing in the stated sense >= 0.5 VDD.
"""
import pytest

from faultlog import CORNER, NETLIST, faults_csv, record, sample, use_build  # noqa: F401
from yovmin.liberty.write import cell_lib_path
from yovmin.report import faults, libvalues as lv, sense
from yovmin.report.faults import Caught, measure

pytestmark = [pytest.mark.faults, pytest.mark.tools]
SPICE_WORST = 0.05
KIT_MEDIAN = 0.10


def spice_worst(lib, cell, table, pin="Y", related_pin="A", when=""):
    p = lv.vs_spice(lib, cell, CORNER, NETLIST)
    p = p[(p.table == table) & (p.pin == pin) & (p.related_pin == related_pin) & (p.when == when)]
    assert len(p), f"{cell} {related_pin}->{pin} {table}: no points"
    return p["rel_err"].max()


def kit_median(lib, cell, table, pin="Y", related_pin="A", when=""):
    p = lv.vs_kit(lib, cell, CORNER)
    p = p[(p.table == table) & (p.pin == pin) & (p.related_pin == related_pin) & (p.when == when)]
    assert len(p), f"{cell} {related_pin}->{pin} {table}: no points"
    return p["rel_err"].median()


@pytest.fixture
def planted(sample, tmp_path):
    """Write a planted copy of a sample cell's Liberty; return (original, copy)."""
    def plant(cell, fn, *args):
        with use_build(sample):
            src = cell_lib_path(cell, CORNER, NETLIST)
        dst = tmp_path / f"{cell}.lib"
        dst.write_text(fn(src.read_text(), *args))
        return src, dst
    return plant


def test_time_unit_ps_caught_against_spice_and_kit(sample, planted, faults_csv):
    """time_unit "1ps" over values written in ns: every time is 1000x too small."""
    src, bad = planted("inv_1", faults.plant_time_unit, "1ps")
    with use_build(sample):
        f = "time_unit 1ns -> 1ps (values unchanged)"
        record(Caught(f, "Liberty vs direct SPICE, worst rel err", "inv_1 A->Y cell_fall",
                      measure(f, spice_worst, bad, "inv_1", "cell_fall"), SPICE_WORST,
                      baseline=spice_worst(src, "inv_1", "cell_fall")))
        record(Caught(f, "Liberty vs kit table, median rel err", "inv_1 A->Y cell_fall",
                      measure(f, kit_median, bad, "inv_1", "cell_fall"), KIT_MEDIAN,
                      baseline=kit_median(src, "inv_1", "cell_fall")))


def test_ps_numbers_under_ns_caught_against_kit(sample, planted, faults_csv):
    """Values written in ps under time_unit 1ns: every time is 1000x too large."""
    src, bad = planted("inv_1", faults.plant_scale_times, "inv_1", 1000.0)
    with use_build(sample):
        f = "delay values x1000 (ps numbers under time_unit 1ns)"
        record(Caught(f, "Liberty vs kit table, median rel err", "inv_1 A->Y fall_transition",
                      measure(f, kit_median, bad, "inv_1", "fall_transition"), KIT_MEDIAN,
                      baseline=kit_median(src, "inv_1", "fall_transition")))
        record(Caught(f, "Liberty vs direct SPICE, worst rel err", "inv_1 A->Y cell_rise",
                      measure(f, spice_worst, bad, "inv_1", "cell_rise"), SPICE_WORST,
                      baseline=spice_worst(src, "inv_1", "cell_rise")))


def test_capacitance_unit_caught_against_spice(sample, planted, faults_csv):
    """capacitive_load_unit (1,ff) over values written in pF: every capacitance 1000x too small."""
    src, bad = planted("nand3_1", faults.plant_cap_unit, "ff")
    with use_build(sample):
        f = "capacitive_load_unit pf -> ff (values unchanged)"
        for pin in ("A", "C"):
            record(Caught(f, "Liberty vs direct SPICE, worst rel err", f"nand3_1 {pin} rise_capacitance",
                          measure(f, spice_worst, bad, "nand3_1", "pin_capacitance", pin, "", "rise_capacitance"),
                          SPICE_WORST,
                          baseline=spice_worst(src, "nand3_1", "pin_capacitance", pin, "", "rise_capacitance")))


def test_wrong_timing_sense_caught_by_simulation(sample, planted, faults_csv):
    """nand3_1 B->Y written positive_unate: the simulated output swings the other way."""
    src, bad = planted("nand3_1", faults.plant_timing_sense, "nand3_1", "Y", "B")
    with use_build(sample):
        base = sense.check(src, "nand3_1", CORNER, NETLIST)
        assert base["ok"].all(), base
        f = "timing_sense negative_unate -> positive_unate"

        def swing():
            r = sense.check(bad, "nand3_1", CORNER, NETLIST)
            r = r[(r.pin == "Y") & (r.related_pin == "B")]
            assert r.iloc[0]["timing_sense"] == "positive_unate"
            return r.iloc[0]["swing"]
        other = sense.check(bad, "nand3_1", CORNER, NETLIST)
        assert other[other.related_pin != "B"]["ok"].all(), "only the planted arc may fail"
        b = base[base.related_pin == "B"].iloc[0]["swing"]
        record(Caught(f, "simulated output swing in the Liberty's sense (fraction of VDD)",
                      "nand3_1 B->Y", measure(f, swing), sense.MIN_SWING, bad_above=False, baseline=b))


def test_opensta_lookup_alone_is_blind_to_a_time_unit_slip(sample, planted):
    """Why the Liberty checks read the header units themselves: OpenSTA takes its command and
    report units from the first library it reads, so a Liberty whose time_unit says 1ps over ns
    numbers gives the same report_dcalc numbers as the right one (held-out through OpenSTA
    alone would pass it); the value check above sees every time 1000x too small."""
    from conftest import need
    from yovmin import kit
    from yovmin.sta import opensta
    need("sta")
    src, bad = planted("inv_1", faults.plant_time_unit, "1ps")
    v = opensta.one_cell_verilog(kit.cell_name("inv_1"), ["A", "Y"], ["Y"], bad.parent / "inv_1.v")
    good, slipped = (opensta.dcalc(lib, v, [(0.05, 0.01)], [("A", "Y")])["value"].to_numpy()
                     for lib in (src, bad))
    assert len(good) == 4 and abs(slipped - good).max() <= 1e-6 * abs(good).max()
    with use_build(sample):
        assert spice_worst(bad, "inv_1", "cell_fall") > 0.99
