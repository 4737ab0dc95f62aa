"""Kit-table bounds on the CI sample (extracted, tt_025C_1v80) and held-out points on inv_1.

User's bounds: median relative error per arc type <= 10 % against the kit's tables with extracted
netlists; worst error <= 5 % on held-out points.  Each figure the sample computes afresh is met,
or that figure is on the `yovmin unmet` list (computed from the committed reports, never typed):
a miss nobody lists fails here.  The check is per cell: the sample's two cells pooled are not the
brief's pooled figure (all cells), which `yovmin unmet` takes from reports/kit_compare.csv.
"""

import pytest

from char_sample import CORNER, KIT_SAMPLE, NETLIST, sample_env
from conftest import need
from yovmin.report import compare, heldout, unmet

pytestmark = pytest.mark.tools
BOUND = 0.10           # brief: kit median, extracted netlists
HELDOUT_BOUND = 0.05   # brief: worst error on points the tables never saw


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    yield from sample_env(tmp_path_factory)


@pytest.fixture(scope="module")
def points(build):
    import pandas as pd
    return pd.concat([compare.point_errors(CORNER, NETLIST, c) for c in KIT_SAMPLE], ignore_index=True)


@pytest.fixture(scope="module")
def listed():
    return unmet.items(unmet.default_rows())


def met_or_listed(value, bound, item, listed):
    assert value <= bound or item in listed, (
        f"{item}: {value:.1%} misses the bound {bound:.0%} and is not on the `yovmin unmet` list")


@pytest.mark.parametrize("cell", KIT_SAMPLE)
@pytest.mark.parametrize("arc_type", compare.DELAY_TABLES + ("pin_capacitance", "leakage"))
def test_kit_bound_met_or_listed(points, listed, cell, arc_type):
    p = points[(points.cell == cell) & (points.arc_type == arc_type)]
    assert len(p) >= {"pin_capacitance": 1, "leakage": 1}.get(arc_type, 49), (cell, arc_type, len(p))
    met_or_listed(p["rel_err"].median(), BOUND, f"kit_median {NETLIST} {CORNER} {cell} {arc_type}", listed)


def test_unit_slip_would_be_caught(points):
    # the planted fault "ns written where ps belong" multiplies every value by 1000:
    # every point then misses by >99 %, far outside the bound
    p = points[points.arc_type.isin(compare.DELAY_TABLES)]
    err = ((p["ours"] * 1000 - p["kit"]).abs() / p["kit"].abs())
    assert err.min() > 10


def test_heldout_inv_1(build, listed):
    need("sta")
    p = heldout.heldout_points("inv_1", CORNER, NETLIST)
    from yovmin.characterize import load_frames
    tables, _, _ = load_frames("inv_1", CORNER, NETLIST)
    n1, n2 = tables["index_1"].nunique(), tables["index_2"].nunique()
    assert n1 >= 7 and n2 == 7                      # the kit's 7 x 7, or its slew superset (13 x 7)
    assert len(p) == 4 * (n1 - 1) * (n2 - 1)        # every midpoint, every table
    # every midpoint, each table by its worst: met, or that table is on the list (inv_1 cell_fall
    # misses at slews above 0.28 ns, where it bends towards zero: reports/heldout.md)
    for table, g in p.groupby("arc_type"):
        met_or_listed(g["rel_err"].max(), HELDOUT_BOUND, f"heldout_worst {NETLIST} {CORNER} inv_1 {table}", listed)
