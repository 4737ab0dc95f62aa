"""Planted faults in the CI sample's Liberty (issue 16), caught by the independent reference.

Each fault edits a copy of one sample cell's Liberty (faults of one kind in one cell share a copy
and one rerun: a row is compared with its own entry only, so none hides another) as read by the oracle (values x2, rise and
fall swapped, timing_sense flipped, a minimum where a maximum belongs), reruns the oracle's
comparison on it, and must make rows fail by value: the measure is the worst |rel err| / tol
over the rows of the faulted entry that passed unfaulted (pass/fail rows: inf when the far
side fails or the near side passes).  Rows already out of tolerance unfaulted (the known
defects on the unmet list) are not used: the catch must be the fault's; where every row of an
entry fails unfaulted (three_state_enable cell_fall at 1.8 V today), the test asserts they are all on
the unmet list, and the fault is planted for real once they pass.
"""
import copy
import math

import numpy as np
import pytest
from faultlog import faults_csv, record  # noqa: F401
from oracle_sample import check, library

from yovmin.oracle import sample
from yovmin.report import unmet
from yovmin.report.faults import Caught

pytestmark = [pytest.mark.faults, pytest.mark.tools]
HI = "tt_025C_1v80"
CONSTRAINTS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
# (timing type, entry) -> the sample cell it is planted in (a cell whose unfaulted rows pass)
WHERE = {("combinational", e): "nand3_1" for e in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
WHERE.update({("", e): "inv_1" for e in ("capacitance", "rise_capacitance", "fall_capacitance", "leakage_power",
                                         "cell_leakage_power", "max_transition", "max_capacitance")})
WHERE.update({("three_state_enable", e): "ebufn_2" for e in ("cell_rise", "cell_fall", "rise_transition",
                                                             "fall_transition")})
WHERE.update({("three_state_disable", e): "ebufn_2" for e in ("cell_rise", "cell_fall")})
WHERE.update({("rising_edge", e): "dfrtp_1" for e in ("cell_rise", "cell_fall", "rise_transition",
                                                      "fall_transition")})
WHERE.update({("clear", e): "dfrtp_1" for e in ("cell_fall", "fall_transition")})
WHERE.update({(t, t): "dfrtp_1" for t in CONSTRAINTS})


def ratio(r) -> float:
    if r.passed is not None:
        return 0.0 if r.passed else math.inf
    x = abs(r.rel_err) / r.tol if r.tol else (0.0 if r.rel_err == 0 else math.inf)
    return math.inf if math.isnan(x) else x


def timings(lib, cell, timing_type):
    for p in lib.cells[cell].pins.values():
        for t in p.timing:
            if t.timing_type == timing_type:
                yield p, t


def plant_times2(lib, cell, timing_type, entry):
    c, n = lib.cells[cell], 0
    if timing_type in CONSTRAINTS:
        for _, t in timings(lib, cell, timing_type):
            for tb in t.tables.values():
                tb.values = tb.values * 2
                n += 1
    elif timing_type:
        for _, t in timings(lib, cell, timing_type):
            if entry in t.tables:
                t.tables[entry].values = t.tables[entry].values * 2
                n += 1
    elif entry == "leakage_power":
        c.leakage = {w: 2 * v for w, v in c.leakage.items()}
        n = len(c.leakage)
    elif entry == "cell_leakage_power":
        c.cell_leakage_power *= 2
        n = 1
    else:
        for p in c.pins.values():
            if getattr(p, entry) is not None:
                setattr(p, entry, 2 * getattr(p, entry))
                n += 1
    assert n, f"times2 {timing_type} {entry}: nothing to plant in {cell}"


def run_fault(tmp_path_factory, fault, corner, cell, plant, select, *args):
    """Plant, rerun, and record the worst ratio over the selected rows that passed unfaulted."""
    return run_faults(tmp_path_factory, {fault: select}, corner, cell, plant, *args)[fault]


def run_faults(tmp_path_factory, faults: dict, corner, cell, plant, *args):
    """One planted copy, one rerun of the oracle, one record per entry in ``faults`` ({name: row
    selector}): each must be caught on its own rows (the rows of one entry are compared with their
    own values only, so planting several entries in one copy hides none of them)."""
    rows0 = check(tmp_path_factory, corner, cell)
    lib = copy.deepcopy(library(tmp_path_factory, corner, cell))
    plant(lib, cell, *args)
    rows1 = {(r.arc, r.entry_type, r.point): r for r in check(tmp_path_factory, corner, cell, lib)}
    got = {}
    for fault, select in faults.items():
        sel0 = [r for r in rows0 if select(r)]
        assert sel0, f"{fault}: the oracle made no rows of this entry for {cell} {corner}"
        base = [r for r in sel0 if r.ok]
        if not base:   # every unfaulted row already fails: met-or-listed, the fault is planted once they pass
            listed = unmet.items(unmet.default_rows())
            off = [r for r in sel0 if sample.item(corner, cell, r.arc, r.entry_type, r.point) not in listed]
            assert not off, f"{fault}: unfaulted rows fail and are not on the unmet list: {off}"
            got[fault] = None
            continue
        rows = [rows1[(r.arc, r.entry_type, r.point)] for r in base if (r.arc, r.entry_type, r.point) in rows1]
        assert rows, f"{fault}: the faulted run lost every selected row"
        worst = max(rows, key=ratio)
        got[fault] = record(Caught(fault, "oracle vs Liberty, |rel err| / tol (pass/fail: inf when wrong)",
                                   f"{cell} {corner} {worst.arc} {worst.entry_type} {worst.point}", ratio(worst), 1.0,
                                   baseline=max(ratio(r) for r in base)))
    return got


def selector(timing_type, entry):
    return lambda r: sample.entry_of(r.arc, r.entry_type) == (timing_type, entry)


def plant_all_times2(lib, cell, entries):
    for timing_type, entry in entries:
        plant_times2(lib, cell, timing_type, entry)


@pytest.mark.parametrize("cell", sorted(set(WHERE.values())))
def test_values_times_two(tmp_path_factory, faults_csv, cell):  # noqa: F811
    """Every entry type planted in this cell (WHERE) x2 in one copy; each caught on its own rows."""
    entries = sorted(k for k, c in WHERE.items() if c == cell)
    run_faults(tmp_path_factory, {f"{t} {e} values x2".strip(): selector(t, e) for t, e in entries}, HI, cell,
               plant_all_times2, entries)


SWAPS = {  # (timing type, pair of Liberty names), planted where the two differ by more than 2 tol
    "combinational delay": ("nand3_1", "combinational", ("cell_rise", "cell_fall")),
    "combinational transition": ("a21oi_2", "combinational", ("rise_transition", "fall_transition")),
    "clock-to-q delay": ("dfrtp_1", "rising_edge", ("cell_rise", "cell_fall")),
    "enable delay": ("ebufn_2", "three_state_enable", ("cell_rise", "cell_fall")),
    "setup constraint": ("dfrtp_1", "setup_rising", ("rise_constraint", "fall_constraint")),
    "hold constraint": ("dfrtp_1", "hold_rising", ("rise_constraint", "fall_constraint")),
}


def plant_swap(lib, cell, timing_type, pair):
    n = 0
    for _, t in timings(lib, cell, timing_type):
        if all(k in t.tables for k in pair):
            t.tables[pair[0]], t.tables[pair[1]] = t.tables[pair[1]], t.tables[pair[0]]
            n += 1
    assert n, f"swap {pair} in {cell} {timing_type}: nothing to swap"


def _swap_selector(timing_type, pair):
    if timing_type in CONSTRAINTS:
        return lambda r: sample.entry_of(r.arc, r.entry_type)[0] == timing_type
    return lambda r: sample.entry_of(r.arc, r.entry_type) in {(timing_type, e) for e in pair}


def plant_swaps(lib, cell, names):
    for n in names:
        plant_swap(lib, cell, *SWAPS[n][1:])


@pytest.mark.parametrize("cell", sorted({v[0] for v in SWAPS.values()}))
def test_rise_fall_swapped(tmp_path_factory, faults_csv, cell):  # noqa: F811
    names = sorted(n for n, v in SWAPS.items() if v[0] == cell)
    run_faults(tmp_path_factory, {f"{n}: {SWAPS[n][2][0]} and {SWAPS[n][2][1]} swapped": _swap_selector(*SWAPS[n][1:])
                                  for n in names}, HI, cell, plant_swaps, names)


def plant_sense(lib, cell, timing_type):
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    n = 0
    for _, t in timings(lib, cell, timing_type):
        if t.timing_sense in flip:
            t.timing_sense = flip[t.timing_sense]
            n += 1
    assert n, f"no timing_sense to flip in {cell} {timing_type}"


@pytest.mark.parametrize("cell", ("inv_1", "a21oi_2"))
def test_timing_sense_flipped(tmp_path_factory, faults_csv, cell):  # noqa: F811
    """The sense row compares the stated sense with the simulated one; the delay rows then read
    the output edge the wrong input edge does not make (NaN: fails)."""
    run_fault(tmp_path_factory, "timing_sense flipped", HI, cell, plant_sense,
              lambda r: sample.entry_of(r.arc, r.entry_type)[0] == "combinational", "combinational")


def plant_leak_min(lib, cell):
    c = lib.cells[cell]
    c.cell_leakage_power = min(c.leakage.values())


def test_cell_leakage_power_as_minimum(tmp_path_factory, faults_csv):  # noqa: F811
    run_fault(tmp_path_factory, "cell_leakage_power = min over the states (not the mean)", HI, "nand3_1",
              plant_leak_min, selector("", "cell_leakage_power"))


def plant_first_failing(lib, cell, timing_type, step):
    """The constraint moved one scan step to its failing side (a scan reporting the first point
    that failed instead of the boundary): smaller setup, hold, recovery, removal or pulse width."""
    for _, t in timings(lib, cell, timing_type):
        for tb in t.tables.values():
            tb.values = tb.values - step


def plant_all_first_failing(lib, cell, steps):
    for timing_type, step in steps.items():
        plant_first_failing(lib, cell, timing_type, step)


def test_constraint_at_first_failing_point(tmp_path_factory, faults_csv):  # noqa: F811
    """Every constraint type moved to its first failing scan point (boundary - 2 x the oracle's margin)
    in one copy; each caught on its own rows."""
    rows = check(tmp_path_factory, HI, "dfrtp_1")
    sel = {t: (lambda r, t=t: sample.entry_of(r.arc, r.entry_type)[0] == t) for t in CONSTRAINTS}
    steps = {t: 2 * max(r.tol for r in rows if sel[t](r)) for t in CONSTRAINTS}
    run_faults(tmp_path_factory, {f"{t} at the first failing scan point (boundary - 2 x margin)": sel[t]
                                  for t in CONSTRAINTS}, HI, "dfrtp_1", plant_all_first_failing, steps)


def plant_max_transition_smallest(lib, cell):
    for p in lib.cells[cell].pins.values():
        if p.direction == "input" and p.max_transition is not None:
            slews = [float(np.min(tb.index_1)) for q in lib.cells[cell].pins.values() for t in q.timing
                     if t.related_pin == p.name for tb in t.tables.values()]
            p.max_transition = min(slews)


@pytest.mark.parametrize("cell", ("inv_1", "a21oi_2"))
def test_max_transition_as_smallest_slew(tmp_path_factory, faults_csv, cell):  # noqa: F811
    run_fault(tmp_path_factory, "max_transition = the grid's smallest slew", HI, cell,
              plant_max_transition_smallest, selector("", "max_transition"))
