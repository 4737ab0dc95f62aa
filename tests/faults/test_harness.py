"""The harness itself: a plant that does not apply, or a check that ends in an error, is
never counted as a caught fault."""
import math

import pytest

from yovmin.report import faults
from yovmin.report.faults import Caught, NotAValue, measure, require_caught
from yovmin.spice.ngspice import SimulationError

pytestmark = pytest.mark.faults

NETLIST = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
.ends
"""
HEADER = 'library ("x") {\n  time_unit : "1ns";\n  capacitive_load_unit ( \\\n    1.0, \\\n    "pf" \\\n  );\n}\n'


def test_simulator_error_is_not_a_catch():
    def check():
        raise SimulationError("deck.sp", "deck.log", "cell_rise__0", "measure failed")
    with pytest.raises(NotAValue, match="SimulationError"):
        measure("planted", check)


def test_parse_error_and_nan_are_not_a_catch():
    with pytest.raises(NotAValue, match="ValueError"):
        measure("planted", float, "not a number")
    with pytest.raises(NotAValue, match="NaN"):
        measure("planted", lambda: math.nan)


def test_value_inside_tolerance_is_not_caught():
    c = Caught("f", "check", "arc", measured=0.04, tolerance=0.05)
    assert not c.caught
    with pytest.raises(AssertionError, match="NOT caught"):
        require_caught(c)
    assert Caught("f", "swing", "arc", measured=-1.0, tolerance=0.5, bad_above=False).caught


def test_failing_baseline_makes_the_catch_void():
    with pytest.raises(AssertionError, match="already fails"):
        require_caught(Caught("f", "check", "arc", measured=9.0, tolerance=0.1, baseline=0.2))


def test_length_plant_doubles_one_device_only():
    out = faults.plant_length(NETLIST, "X0")
    assert [d[3] for d in faults.devices(out)] == [0.3, 0.15]
    assert [d[2] for d in faults.devices(out)] == ["A", "A"]
    with pytest.raises(ValueError, match="no transistor X9"):
        faults.plant_length(NETLIST, "X9")


def test_unit_plants_change_the_header_or_raise():
    assert 'time_unit : "1ps"' in faults.plant_time_unit(HEADER)
    assert '"ff"' in faults.plant_cap_unit(HEADER)
    with pytest.raises(ValueError, match="did not apply"):
        faults.plant_time_unit("library (x) { }")
