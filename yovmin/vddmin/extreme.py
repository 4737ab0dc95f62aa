"""Largest value of n Gaussian samples: exact peak of f_max against mean + 2 sqrt(log10 n) sigma.

The reference's eq. 2 prints the normalisation as 1/sqrt(2 sigma); the Gaussian density is
f(x) = exp(-(x - m)^2 / (2 sigma^2)) / (sigma sqrt(2 pi)).  With F its CDF, the density of
the largest of n samples is f_max(x, n) = d/dx F(x)^n = n f(x) F(x)^(n-1) (eq. 3).  Its peak,
in units of sigma above the mean, solves x Phi(x) = (n - 1) phi(x) (d/dx ln f_max = 0).
"""
from __future__ import annotations

import math

import numpy as np
from scipy.optimize import brentq
from scipy.special import log_ndtr

N_VALUES = (11, 31, 101, 1_000, 10_000, 100_000, 1_000_000)


def gaussian_pdf(x, mean: float = 0.0, sigma: float = 1.0):
    """Correctly normalised Gaussian density (eq. 2 as it should read)."""
    z = (np.asarray(x, float) - mean) / sigma
    return np.exp(-0.5 * z * z) / (sigma * math.sqrt(2 * math.pi))


def fmax(x, n: float, mean: float = 0.0, sigma: float = 1.0):
    """Density of the largest of n samples (eq. 3), evaluated in log space for large n."""
    z = (np.asarray(x, float) - mean) / sigma
    return np.exp(math.log(n) + np.log(gaussian_pdf(z)) + (n - 1) * log_ndtr(z)) / sigma


def exact_peak_sigma(n: float) -> float:
    """Position of the peak of f_max(x, n), in sigma above the mean."""
    if n < 2:
        raise ValueError(f"n must be at least 2, got {n}")
    # d/dz ln f_max = -z + (n - 1) phi(z) / Phi(z), decreasing in z; root in (0, 40)
    g = lambda z: -z + (n - 1) * math.exp(-0.5 * z * z - 0.5 * math.log(2 * math.pi)
                                          - float(log_ndtr(z)))
    return float(brentq(g, 0.0, 40.0, xtol=1e-12))


def approx_peak_sigma(n: float, log=math.log10) -> float:
    """Reference eq. 4: peak ~ mean + 2 sqrt(log10 n) sigma (``log`` is a parameter so a
    wrong logarithm can be planted and caught)."""
    return 2.0 * math.sqrt(log(n))


def table(n_values=N_VALUES, log=math.log10) -> list[dict]:
    rows = []
    for n in n_values:
        e, a = exact_peak_sigma(n), approx_peak_sigma(n, log)
        rows.append(dict(n=int(n), exact_peak_sigma=e, approx_sigma=a, gap_sigma=a - e))
    return rows


def write_csv(rows: list[dict], path) -> None:
    import pandas as pd
    pd.DataFrame(rows, columns=["n", "exact_peak_sigma", "approx_sigma", "gap_sigma"]).to_csv(
        path, index=False, float_format="%.6f")
