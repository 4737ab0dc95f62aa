"""Issue 16: every Liberty entry type of the CI sample against the independent reference
(yovmin/oracle: own decks, own measurements), at a table point and an off-grid point.

A row out of its tolerance must be on the `yovmin unmet` list (reports/oracle.csv holds it
out of tolerance too): the known defects of the sequential and tristate decks are fixed by
another issue, and until then they are listed, never excused here.
"""
import pytest
from oracle_sample import check, library

from yovmin.oracle import sample
from yovmin.report import unmet

pytestmark = pytest.mark.tools
CASES = [(corner, cell) for corner in sample.CORNERS for cell in sample.CELLS]


def one_point_tables(lib, cell):
    """(timing type, table kind) whose tables hold a single point (no off-grid point exists)."""
    out = set()
    for p in lib.cells[cell].pins.values():
        for t in p.timing:
            for tb in t.tables.values():
                if len(tb.index_1) == 1 and (tb.index_2 is None or len(tb.index_2) == 1):
                    out.add(t.timing_type)
    return out


@pytest.mark.parametrize("corner,cell", CASES)
def test_every_entry_type_compared(tmp_path_factory, corner, cell):
    """Each entry type the sample's Liberty holds has a compared row, tables at a table point and an
    off-grid point.  The only gap allowed: the off-grid point of a one-point table (the reduced
    grid's constraints), and it must be on the `yovmin unmet` list."""
    rows = check(tmp_path_factory, corner, cell)
    have = {sample.key(r.arc, r.entry_type, r.point) for r in rows}
    missing = sample.required(cell) - have
    one = one_point_tables(library(tmp_path_factory, corner, cell), cell)
    assert all(k == "off-grid" and t in one for t, e, k in missing), \
        f"{cell} {corner}: not compared: {sorted(m for m in missing if m[2] != 'off-grid' or m[0] not in one)}"
    listed = unmet.items(unmet.default_rows())
    not_listed = [m for m in missing if " ".join(x for x in ("oracle", corner, cell, *m) if x) not in listed]
    assert not not_listed, f"{cell} {corner}: off-grid point not compared and not on the unmet list: {not_listed}"


@pytest.mark.parametrize("corner,cell", CASES)
def test_within_tolerance_or_listed(tmp_path_factory, corner, cell):
    rows = check(tmp_path_factory, corner, cell)
    listed = unmet.items(unmet.default_rows())
    bad = [r for r in rows if not r.ok and sample.item(corner, cell, r.arc, r.entry_type, r.point) not in listed]
    assert not bad, "\n".join(f"{r.arc} {r.entry_type} {r.point}: Liberty {r.liberty:.5g} oracle {r.oracle:.5g} "
                              f"rel {r.rel_err:+.4f} tol {r.tol:g}" for r in bad)
