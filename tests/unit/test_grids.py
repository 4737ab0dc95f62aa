"""The grid rule below the shipped supplies (yovmin.characterize.grids), without ngspice."""
import numpy as np
import pytest

from yovmin.characterize import grids
from yovmin.characterize import sweep
from yovmin.liberty.write import template_group


def test_refine_keeps_every_kit_point_and_splits_geometrically():
    kit_i1 = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5]
    fine = grids.refine(kit_i1, 2)
    assert len(fine) == 13
    assert np.allclose(fine[::2], kit_i1, rtol=1e-6)
    # a midpoint is the geometric mean of its neighbours (the kit grid is log-spaced)
    assert np.allclose(np.array(fine[1::2]) ** 2, np.array(kit_i1[:-1]) * np.array(kit_i1[1:]), rtol=1e-5)


def test_scaled_grid_scales_slews_not_loads():
    i1, i2 = [0.01, 0.1, 1.5], [0.0005, 0.01, 0.18]
    s1, s2 = grids.scaled(i1, i2, 4.4e4)
    assert np.allclose(s1[::2], [440.0, 4400.0, 66000.0])
    assert np.allclose(s2[::2], i2)               # total_output_net_capacitance is kept
    c1, c2 = grids.scaled(i1, i1, 4.4e4, constraint=True)
    assert np.allclose(c2[::2], c1[::2])           # constrained_pin_transition is a slew: scaled


def test_shipped_supplies_keep_the_kit_grid():
    i1, i2 = [0.01, 1.5], [0.0005, 0.18]
    assert grids.scaled(i1, i2, 1.0) == (i1, i2)
    assert grids.scale("tt_025C_1v80") == 1.0
    assert grids.scale("tt_n40C_1v40") == 1.0      # above 1.28 V, the lowest shipped supply
    assert grids.lowest_shipped_V() == pytest.approx(1.28)
    assert str(grids.template_group("tt_025C_1v80", "del_1_7_7")) == str(template_group("del_1_7_7"))


def test_template_carries_the_rule(monkeypatch):
    monkeypatch.setattr(grids, "scale", lambda corner: 100.0)
    g = grids.template_group("tt_025C_0v45", "del_1_13_13")
    i1 = [float(x) for x in str(g["index_1"][0]).strip('"').split(",")]
    assert i1[0] == pytest.approx(1.0) and i1[-1] == pytest.approx(150.0) and len(i1) == 13
    assert str(g["index_2"][0]).strip('"').startswith("1, 2, 3")   # loads: kit placeholders
    v = grids.template_group("tt_025C_0v45", "vio_5_5_1")
    assert [float(x) for x in str(v["index_2"][0]).strip('"').split(",")][-1] == pytest.approx(150.0)


def test_round2_two_significant_digits():
    assert grids.round2(44123.0) == 44000.0
    assert grids.round2(2.46e6) == 2.5e6


def test_sweep_corner_names_and_bands():
    names = sweep.corners((-40, 125), (0.3, 1.8))
    assert names == ["tt_n40C_1v80", "tt_n40C_0v30", "tt_125C_1v80", "tt_125C_0v30"]
    assert [sweep.band(v) for v in (1.4, 1.0, 0.6, 0.55)] == \
        ["shipped (>= 1.28 V)", "0.6-1.0 V", "0.6-1.0 V", "< 0.6 V"]


def test_lowest_supply_needs_every_cell():
    import pandas as pd
    st = pd.DataFrame([
        {"cell": "inv_1", "temp_C": 25, "vdd_V": 0.3, "status": "ok"},
        {"cell": "nand3_1", "temp_C": 25, "vdd_V": 0.3, "status": "stops_switching"},
        {"cell": "inv_1", "temp_C": 25, "vdd_V": 0.35, "status": "ok"},
        {"cell": "nand3_1", "temp_C": 25, "vdd_V": 0.35, "status": "ok"}])
    assert sweep.lowest_supply(st).iloc[0]["lowest_all_ok_V"] == 0.35


def test_unscaled_table_keeps_placeholder_template(monkeypatch):
    monkeypatch.setattr(grids, "scale", lambda corner: 100.0)
    assert str(grids.template_group("tt_025C_0v45", "del_1_7_7")) == str(template_group("del_1_7_7"))
