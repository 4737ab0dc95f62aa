"""Largest-value distribution: normalisation, exact peak, and the log10 approximation (eq. 4)."""
import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from scipy.integrate import quad

from yovmin.vddmin import extreme

REPORT = Path(__file__).resolve().parents[2] / "reports" / "extreme_value.csv"


def test_gaussian_is_normalised_and_eq2_as_printed_is_not():
    for sigma in (0.5, 1.0, 3.0):
        assert quad(lambda x: extreme.gaussian_pdf(x, 1.0, sigma), -np.inf, np.inf)[0] == pytest.approx(1, abs=1e-9)
        # eq. 2 as printed: 1/sqrt(2 sigma) in front; its integral is sigma sqrt(pi/sigma), not 1
        printed = quad(lambda x: math.exp(-(x - 1) ** 2 / (2 * sigma ** 2)) / math.sqrt(2 * sigma), -np.inf, np.inf)[0]
        assert abs(printed - 1) > 0.2


@pytest.mark.parametrize("n", [11, 1000, 1_000_000])
def test_fmax_is_a_density(n):
    assert quad(lambda x: extreme.fmax(x, n), -10, 12, points=[extreme.exact_peak_sigma(n)], limit=200)[0] == \
        pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("n", extreme.N_VALUES)
def test_exact_peak_is_the_argmax_of_fmax(n):
    x = np.linspace(0, 7, 700_001)
    assert x[np.argmax(extreme.fmax(x, n))] == pytest.approx(extreme.exact_peak_sigma(n), abs=2e-5)


def test_largest_of_n_samples_by_sampling():
    """Mode of the max of n = 31 normal samples (histogram of 400k draws) sits at the exact peak."""
    rng = np.random.default_rng(7)
    m = rng.standard_normal((400_000, 31)).max(axis=1)
    h, e = np.histogram(m, bins=np.arange(0.5, 3.5, 0.1))
    c = 0.5 * (e[1:] + e[:-1])
    k = np.argmax(h)
    fitp = np.polyfit(c[k - 3:k + 4], h[k - 3:k + 4], 2)
    assert -fitp[1] / (2 * fitp[0]) == pytest.approx(extreme.exact_peak_sigma(31), abs=0.05)


def test_natural_log_in_eq4_is_caught_by_the_exact_comparison():
    """Planted fault: ln for log10.  The tolerance is the largest gap the correct formula shows
    over n = 11 .. 1e6 (measured here, 0.575 sigma at n = 11); the faulty formula must land
    outside it at every n."""
    good = extreme.table()
    tol = max(abs(r["gap_sigma"]) for r in good)
    bad = extreme.table(log=math.log)
    assert all(abs(r["gap_sigma"]) > tol for r in bad)
    assert tol < 0.6   # the correct eq. 4 stays within 0.6 sigma of the exact peak


def test_gap_shrinks_with_n_and_report_is_current():
    gaps = [r["gap_sigma"] for r in extreme.table()]
    assert all(g > 0 for g in gaps) and all(a > b for a, b in zip(gaps, gaps[1:]))
    df = pd.read_csv(REPORT)
    assert list(df.columns) == ["n", "exact_peak_sigma", "approx_sigma", "gap_sigma"]
    assert np.allclose(df.gap_sigma, gaps, atol=1e-6)


def test_bad_n():
    with pytest.raises(ValueError, match="n must be"):
        extreme.exact_peak_sigma(1)
