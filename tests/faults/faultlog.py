"""Shared pieces of the planted-fault tests: the CI sample build, a fault build beside it,
and the session's record of caught faults (written as faults.csv at the end).

The CSV goes to $YOVMIN_FAULTS_CSV if set (``YOVMIN_FAULTS_CSV=reports/faults.csv`` refreshes
the committed report), else into the session's temporary folder.
"""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
from conftest import use_build  # noqa: E402,F401  (re-exported for the fault tests)
from char_sample import CORNER, NETLIST, sample_build  # noqa: E402
from nt_sample import NT_CORNER, low_sample_build, nt_sample_build  # noqa: E402,F401

from yovmin.report import faults  # noqa: E402

RECORDS: list = []


@pytest.fixture(scope="session")
def faults_csv(tmp_path_factory):
    """Session record of every caught fault; written when the session ends."""
    yield RECORDS
    if RECORDS:
        path = Path(os.environ.get("YOVMIN_FAULTS_CSV") or tmp_path_factory.getbasetemp() / "faults.csv")
        faults.write_csv(RECORDS, path)
        print(f"\nfaults: {len(RECORDS)} rows in {path}")


def record(c):
    """Assert the fault was caught by value (baseline passing) and keep its row."""
    RECORDS.append(faults.require_caught(c))
    return c


@pytest.fixture(scope="session")
def sample(tmp_path_factory):
    """The CI sample build (inv_1, nand2_1, nand3_1, buf_8 at tt_025C_1v80, extracted), made
    fresh in the session; $YOVMIN_FAULT_SAMPLE names an existing one instead (for reruns by hand)."""
    given = os.environ.get("YOVMIN_FAULT_SAMPLE")
    return Path(given) if given else sample_build(tmp_path_factory)


@pytest.fixture(scope="session")
def nt_sample(tmp_path_factory):
    """The near-threshold CI sample (inv_1 and nand3_1 at tt_025C_0v45, extracted, merged),
    shared with tests/tools/test_correlate.py; $YOVMIN_NT_SAMPLE names an existing one."""
    return nt_sample_build(tmp_path_factory)


@pytest.fixture(scope="session")
def low_sample(tmp_path_factory):
    """(build, corner) of the lowest-supply sample: inv_1 and nand3_1 (extracted, merged) at the
    lowest supply where both characterise in reports/sweep_status.csv; $YOVMIN_LOW_SAMPLE names
    an existing one."""
    return low_sample_build(tmp_path_factory)
