"""The unmet list on a small report set (tests/cases/unmet: a one-cell brief whose reports meet
every row): each bound is moved just inside (off the list) and just past (on it), on each side it
has; each missing row appears when its report row goes and disappears when it comes back."""
import shutil
from pathlib import Path

import pandas as pd
import pytest

from yovmin.report import unmet

CASE = Path(__file__).parents[1] / "cases" / "unmet"
SHIPPED = ["tt_025C_1v80"]


@pytest.fixture
def case(tmp_path):
    d = tmp_path / "reports"
    shutil.copytree(CASE, d)
    return d


def rows(d):
    return unmet.compute(d / "brief.toml", d, SHIPPED, package=unmet.ROOT / "yovmin")


def _select(d, name, where: dict):
    f = pd.read_csv(d / name, keep_default_na=False, dtype=str)
    m = pd.Series(True, index=f.index)
    for k, v in where.items():
        m &= f[k] == v
    assert m.sum() >= 1, (name, where)
    return f, m


def edit(d, name, where: dict, **values):
    f, m = _select(d, name, where)
    for k, v in values.items():
        f.loc[m, k] = v
    f.to_csv(d / name, index=False)


def drop(d, name, where: dict):
    f, m = _select(d, name, where)
    f[~m].to_csv(d / name, index=False)


def test_case_set_meets_every_row(case):
    assert rows(case) == []


# (report, row, column, just inside, just past, item on the list)
BOUNDS = [
    ("kit_compare.csv", dict(netlist="extracted", cell="ALL", arc_type="cell_fall"), "median_rel_err",
     "0.0999", "0.1001", "kit_median extracted tt_025C_1v80 cell_fall"),
    ("kit_compare.csv", dict(netlist="schematic", cell="ALL", arc_type="rise_transition"), "median_rel_err",
     "0.2499", "0.2501", "kit_median schematic tt_025C_1v80 rise_transition"),
    ("heldout.csv", dict(arc_type="cell_fall"), "worst_rel_err",
     "0.0499", "0.0501", "heldout_worst extracted tt_025C_0v30 inv_1 cell_fall"),
    # whole paths, STA too slow (pessimistic) and too fast (optimistic)
    ("paths.csv", dict(path="1"), "rel_err", "0.0999", "0.1001", "path_worst tt_025C_0v30 fault_nand3_chain path 1"),
    ("paths.csv", dict(path="2"), "rel_err", "-0.0999", "-0.1001", "path_worst tt_025C_0v30 fault_nand3_chain path 2"),
    # the brief's nand3_1 fault must move the path by MORE than 10 % at the lowest supply: too little fails
    ("faults.csv", dict(fault="nand3_1 nMOS X5 (gate C) length doubled on the worst path"), "measured",
     "0.1001", "0.0999", "fault nand3_nmos_length_doubled_on_worst_path at tt_025C_0v30"),
    # the independent reference (issue 16): a table point too high and too low against its 1 % tolerance
    ("oracle.csv", dict(corner="tt_025C_1v80", entry_type="cell_rise", point="table (0.0151824, 0.00133517)"),
     "rel_err", "0.0099", "0.0101", "oracle tt_025C_1v80 inv_1 A->Y cell_rise table (0.0151824, 0.00133517)"),
    ("oracle.csv", dict(corner="tt_025C_0v45", entry_type="rise_capacitance"), "rel_err", "-0.0199", "-0.0201",
     "oracle tt_025C_0v45 inv_1 A rise_capacitance swing 0..VDD"),
    # 100 samples per VDDmin set: one fewer is a missing row
    ("vddmin.csv", dict(method="ring"), "samples", "100", "99", "vddmin inv_1 x11 25C ring"),
]


@pytest.mark.parametrize("name,where,col,inside,past,item", BOUNDS, ids=[b[-1] for b in BOUNDS])
def test_just_inside_is_off_and_just_past_is_on(case, name, where, col, inside, past, item):
    edit(case, name, where, **{col: inside})
    assert item not in unmet.items(rows(case))
    edit(case, name, where, **{col: past})
    got = [r for r in rows(case) if r.item == item]
    assert len(got) == 1, unmet.render(rows(case))
    assert got[0].kind in ("figure", "missing") and got[0].source.startswith("reports/")


def test_fault_not_caught_is_a_figure(case):
    edit(case, "faults.csv", dict(fault="timing_sense negative_unate -> positive_unate"), caught="false")
    (r,) = rows(case)
    assert r.kind == "figure" and r.item.startswith("fault timing_sense")


@pytest.mark.parametrize("name,where,item", [
    ("kit_compare.csv", dict(netlist="schematic", cell="inv_1", arc_type="cell_rise"),
     "liberty inv_1 tt_025C_1v80 schematic cell_rise"),
    ("kit_compare.csv", dict(netlist="extracted", cell="inv_1", arc_type="pin_capacitance"),
     "liberty inv_1 tt_025C_1v80 extracted rise_capacitance"),
    ("sweep_status.csv", dict(cell="inv_1", corner="tt_025C_0v30"), "liberty inv_1 tt_025C_0v30 extracted cell_fall"),
    # no "stops switching" row: the ladder goes on one 0.05 V step below the lowest that worked
    ("sweep_status.csv", dict(cell="inv_1", corner="tt_025C_0v25"), "liberty inv_1 tt_025C_0v25 extracted leakage_power"),
    ("faults.csv", dict(fault="timing_sense negative_unate -> positive_unate"), "fault ci_wrong_timing_sense"),
    ("vddmin.csv", dict(method="chain"), "vddmin inv_1 x11 25C chain"),
    ("delay_mc.csv", dict(corner="tt_025C_0v30"), "delay_mc 25C"),
    ("oracle.csv", dict(corner="tt_025C_0v45", entry_type="cell_fall", point="off-grid (591.787, 0.000658529)"),
     "oracle tt_025C_0v45 inv_1 combinational cell_fall off-grid"),
    ("oracle.csv", dict(corner="tt_025C_1v80", entry_type="leakage_power"), "oracle tt_025C_1v80 inv_1 leakage_power"),
])
def test_missing_row_follows_its_report_row(case, name, where, item):
    assert item not in unmet.items(rows(case))
    drop(case, name, where)
    got = [r for r in rows(case) if r.item == item]
    assert len(got) == 1 and got[0].kind == "missing", unmet.render(rows(case))
    shutil.copy(CASE / name, case / name)
    assert item not in unmet.items(rows(case))


def test_a_path_not_replayed_is_missing(case):
    edit(case, "paths.csv", dict(path="2"), spice_ps="", rel_err="")
    (r,) = rows(case)
    assert (r.kind, r.item) == ("missing", "path_replay tt_025C_0v30 fault_nand3_chain path 2")


def test_fault_planted_only_above_the_lowest_supply(case):
    # the sweep reaches 0.25 V for both cells, the fault was planted at 0.30 V only
    edit(case, "sweep_status.csv", dict(corner="tt_025C_0v25"), status="ok")
    pd.concat([pd.read_csv(case / "sweep_status.csv", dtype=str, keep_default_na=False),
               pd.DataFrame([dict(cell="nand3_1", corner="tt_025C_0v25", temp_C="25.0", vdd_V="0.25", status="ok")])]
              ).to_csv(case / "sweep_status.csv", index=False)
    got = {r.item: r for r in rows(case)}
    r = got["fault nand3_nmos_length_doubled_on_worst_path at tt_025C_0v25"]
    assert r.kind == "missing" and "tt_025C_0v30" in r.measured


def test_stale_rows_follow_provenance_and_netlist(case):
    edit(case, "kit_compare.csv", dict(netlist="schematic"), provenance="base")   # no extraction fix applies
    assert rows(case) == []
    edit(case, "kit_compare.csv", dict(netlist="extracted", cell="inv_1", arc_type="cell_fall"), provenance="base")
    (r,) = rows(case)
    assert r.kind == "stale" and r.item == "kit_compare.csv tt_025C_1v80 extracted" and "1 of 12" in r.measured
    edit(case, "vddmin.csv", dict(method="ring"), provenance="")               # no stamp: made before any fix
    assert "vddmin.csv inv_1 11 25 ring" in unmet.items(rows(case))


def test_next_release_item_until_its_report_exists(case):
    (case / "inv_4_vs_inv_1_ring_slope_ratio.md").unlink()
    (r,) = rows(case)
    assert (r.kind, r.item) == ("next", "inv_4_vs_inv_1_ring_slope_ratio")


def test_format_without_a_writer_is_missing(case):
    spec = (case / "brief.toml").read_text().replace('["liberty", "sdf"]', '["liberty", "sdf", "spef"]')
    (case / "brief.toml").write_text(spec)
    (r,) = rows(case)
    assert (r.kind, r.item) == ("missing", "format spef")


def test_render_ends_with_the_count(case):
    edit(case, "heldout.csv", dict(arc_type="cell_fall"), worst_rel_err="0.2")
    text = unmet.render(rows(case))
    lines = text.splitlines()
    assert lines[-1] == "unmet: 1"
    assert lines[0].split("\t") == ["figure", "heldout_worst extracted tt_025C_0v30 inv_1 cell_fall", "20.0%", "5%",
                                    "reports/heldout.csv"]


def test_the_checkout_list(tmp_path):
    """`yovmin unmet` on this checkout: exit 0, one tab-separated row of five fields per item, the count
    last; rows the committed reports hold today are on it (rise_transition 13.6 % against 10 %,
    reports/kit_compare.csv; SPEF has no writer)."""
    import subprocess
    import sys
    r = subprocess.run([sys.executable, "-m", "yovmin", "unmet"], capture_output=True, text=True, cwd=tmp_path,
                       env={**__import__("os").environ, "YOVMIN_BUILD": str(tmp_path / "b")})
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert lines[-1] == f"unmet: {len(lines) - 1}"
    body = [l.split("\t") for l in lines[:-1]]
    assert all(len(f) == 5 and f[0] in unmet.KINDS for f in body)
    items = {f[1]: f for f in body}
    assert items["kit_median extracted tt_025C_1v80 rise_transition"][2:4] == ["13.6%", "10%"]
    assert "format spef" in items
    assert "kit_median extracted tt_025C_1v80 cell_fall" not in items        # 5.6 %: met
