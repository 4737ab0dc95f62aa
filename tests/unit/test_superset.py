"""The superset slew grid at the shipped supplies (grids.superset / char_grids)."""
import numpy as np

from yovmin import kit
from yovmin.characterize import grids


def test_superset_keeps_every_kit_slew_and_closes_wide_steps():
    for cell, n in (("inv_1", 13), ("buf_8", 19)):      # kit slew steps 2.3x and 2.8x
        i1 = kit.timing_groups("tt_025C_1v80", cell)[0]["tables"]["cell_rise"]["index_1"]
        s = grids.superset(i1)
        assert all(np.isclose(s, x, rtol=1e-9, atol=0).sum() == 1 for x in i1)
        r = np.array(s[1:]) / np.array(s[:-1])
        assert r.max() <= grids.SUPERSET_RATIO and r.min() > 1
        assert len(s) == n                               # fewest steps: 1 point per 2.3x, 2 per 2.8x


def test_superset_leaves_close_steps_alone():
    assert grids.superset([1.0, 1.5, 2.0]) == [1.0, 1.5, 2.0]


def test_13_slew_template_carries_the_superset_at_shipped_supplies():
    g = grids.template_group("tt_025C_1v80", "del_1_13_7")
    i1 = [float(x) for x in str(g["index_1"][0]).strip('"').split(",")]
    assert np.allclose(i1, grids.superset(grids.BASE_SLEWS_NS), rtol=1e-7)


def test_char_grids_split_only_wide_load_steps():
    from yovmin.characterize import combinational
    shape = {}
    for cell in ("inv_1", "inv_4"):                      # kit load steps 2.67x and 3.23x
        s = combinational.Setup(cell, "tt_025C_1v80", "extracted", "tt_025C_1v80")
        i1, i2 = grids.char_grids(s, "tt_025C_1v80")[0]
        assert set(s.grid(s.arcs[0])[1]) <= set(i2)      # every kit load kept
        shape[cell] = (len(i1), len(i2))
    assert shape == {"inv_1": (13, 7), "inv_4": (13, 19)}
