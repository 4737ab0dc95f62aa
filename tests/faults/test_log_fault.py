"""Natural log for log10 in the largest-value approximation (eq. 4), caught by the exact peak.

The same fault is planted in tests/unit/test_extreme.py; here it is recorded for faults.csv.
Tolerance: the largest gap the correct eq. 4 shows from the exact peak over n = 11 .. 1e6
(measured by extreme.table); the faulty formula's smallest gap must exceed it.
"""
import math

import pytest

from faultlog import faults_csv, record  # noqa: F401
from yovmin.report.faults import Caught, measure
from yovmin.vddmin import extreme

pytestmark = pytest.mark.faults


def test_natural_log_caught_by_exact_comparison(faults_csv):
    tol = max(abs(r["gap_sigma"]) for r in extreme.table())
    f = "ln substituted for log10 in eq. 4"
    gap = measure(f, lambda: min(abs(r["gap_sigma"]) for r in extreme.table(log=math.log)))
    record(Caught(f, "|approx - exact peak| / sigma, smallest over n = 11 .. 1e6",
                  "largest of n Gaussian samples", gap, tol, baseline=tol))
