"""Cascaded-PDF math: the closed-form stage kernel and the chain error probability against
sampling of the same model, grid convergence, and input checks."""
from pathlib import Path

import numpy as np
import pytest

from yovmin.subvt import fit as fitmod
from yovmin.subvt import vtc
from yovmin.vddmin import cascade

FITS = Path(__file__).resolve().parents[2] / "reports" / "subvt_fit.csv"
# sigma Vth of the inv_1 devices from the tt_mm Monte Carlo (yovmin subvt cascade, 200 samples, seed 1)
SIGMA_N_V, SIGMA_P_V = 0.0298, 0.0138


@pytest.fixture(scope="module")
def inv():
    return vtc.inverter(fitmod.read_csv(FITS), 25.0, SIGMA_N_V, SIGMA_P_V)


def test_vout_equates_the_two_currents(inv):
    vdd = 0.2
    vin = np.linspace(0, vdd, 21)
    for u in (-1.0, 0.0, 1.5):
        vo = inv.vout(vin, vdd, u)
        n, p = inv.n, inv.p
        # u = C2n dVthn - C2p dVthp: put it all on the nMOS (dVthn = u / C2n)
        i_n = n.c1_A * np.exp(n.c2_per_V * (vin - n.vth_V - u / n.c2_per_V)) * -np.expm1(-n.c3_per_V * vo)
        i_p = p.c1_A * np.exp(p.c2_per_V * (vdd - vin - p.vth_V)) * -np.expm1(-p.c3_per_V * (vdd - vo))
        assert np.allclose(i_n, i_p, rtol=1e-9)
        assert np.all(np.diff(vo) < 0)


def test_output_cdf_matches_sampled_vth(inv):
    """Closed-form P(Vout <= v | Vin) against Vout of 50k sampled (dVthn, dVthp) pairs."""
    rng = np.random.default_rng(3)
    vdd, vin = 0.15, 0.04
    dn = rng.normal(0, SIGMA_N_V, 50_000)
    dp = rng.normal(0, SIGMA_P_V, 50_000)
    u = inv.n.c2_per_V * dn - inv.p.c2_per_V * dp
    vo = np.sort(inv.vout(np.full_like(u, vin), vdd, u))
    emp = np.arange(1, vo.size + 1) / vo.size
    assert np.max(np.abs(inv.out_cdf(vo, vin, vdd) - emp)) < 1.63 / np.sqrt(vo.size) * 1.5


def _sampled_p_err(inv, stages, vdd, samples, rng):
    """Chain of the same model with one random u per stage; stage n wrong when V(n) < V(n-1)."""
    v = np.zeros(samples)
    for _ in range(stages - 1):
        v = inv.vout(v, vdd, rng.normal(0, inv.sigma_u, samples))
    last = inv.vout(v, vdd, rng.normal(0, inv.sigma_u, samples))
    return float(np.mean(last < v))


@pytest.mark.parametrize("stages", [3, 11])
def test_error_probability_matches_sampled_chain(inv, stages):
    rng = np.random.default_rng(11)
    vdd = cascade.vddmin(lambda v: inv, stages)
    for v in (vdd - 0.01, vdd, vdd + 0.01):
        p = cascade.error_probability(inv, stages, v)
        n = 40_000
        ps = _sampled_p_err(inv, stages, v, n, rng)
        assert abs(ps - p) < 4 * np.sqrt(p * (1 - p) / n) + 0.005  # 4 sigma binomial + grid (halving shift < 0.5 %)


def test_pdf_normalised_and_vddmin_grows_with_stages(inv):
    x, prob = cascade.chain_pdf(inv, 31, 0.15)
    assert prob.sum() == pytest.approx(1, abs=1e-12) and np.all(prob >= -1e-15)
    v = [cascade.vddmin(lambda s: inv, n) for n in (11, 31, 101, 1001)]
    assert all(b > a for a, b in zip(v, v[1:]))
    pe = [cascade.error_probability(inv, 11, s) for s in (0.08, 0.12, 0.16, 0.2)]
    assert all(b < a for a, b in zip(pe, pe[1:]))


@pytest.mark.parametrize("stages", [11, 1_000_001])
def test_grid_convergence(inv, stages):
    """Halving the 400-cell grid moves VDDmin by under 1 mV (measured up to 0.8 mV at 1M stages, -40 C)."""
    a = cascade.vddmin(lambda v: inv, stages)
    b = cascade.vddmin(lambda v: inv, stages, cells=cascade.GRID_CELLS // 2)
    assert abs(a - b) < 1e-3


def test_quantiles_bracket_the_median(inv):
    q = cascade.vddmin_quantiles(lambda v: inv, 11)
    assert q[0.1] < q[0.5] < q[0.9]
    assert q[0.5] == pytest.approx(cascade.vddmin(lambda v: inv, 11), abs=1e-6)


def test_bad_input(inv):
    with pytest.raises(ValueError, match="odd"):
        cascade.chain_pdf(inv, 10, 0.2)
    with pytest.raises(ValueError, match="Vth spread"):
        cascade.chain_pdf(vtc.inverter(fitmod.read_csv(FITS), 25.0), 11, 0.2)
    with pytest.raises(ValueError, match="supply"):
        cascade.chain_pdf(inv, 11, 0.0)


def _leaky(c0n, c0p, nodes=24):
    return cascade.LeakyInverter(cascade.LeakDevice(1.6e-5, 27.0, 11.0, 0.77, SIGMA_N_V, c0n, 0.0257),
                                 cascade.LeakDevice(6e-5, 29.0, 15.0, 0.86, SIGMA_P_V, c0p, 0.0257), nodes)


def test_leaky_inverter_without_floor_is_the_plain_one():
    plain = cascade.Inverter(cascade.Device(1.6e-5, 27.0, 11.0, 0.77, SIGMA_N_V),
                             cascade.Device(6e-5, 29.0, 15.0, 0.86, SIGMA_P_V))
    v = np.linspace(0.001, 0.149, 15)
    assert np.allclose(_leaky(0.0, 0.0, 40).out_cdf(v, 0.05, 0.15), plain.out_cdf(v, 0.05, 0.15), atol=1e-9)


def test_leaky_output_cdf_matches_sampled_vth():
    """Gauss-Hermite over dVthp against 50k sampled (dVthn, dVthp) pairs, floor 1e-14 A."""
    inv = _leaky(1e-14, 1e-14)
    rng = np.random.default_rng(4)
    vdd, vin = 0.15, 0.03
    dn, dp = rng.normal(0, SIGMA_N_V, 50_000), rng.normal(0, SIGMA_P_V, 50_000)
    lo, hi = np.zeros(dn.size), np.full(dn.size, vdd)
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        up = inv.n.current(vin, mid, dn) < inv.p.current(vdd - vin, vdd - mid, dp)
        lo, hi = np.where(up, mid, lo), np.where(up, hi, mid)
    vo = np.sort(0.5 * (lo + hi))
    emp = np.arange(1, vo.size + 1) / vo.size
    assert np.max(np.abs(inv.out_cdf(vo, vin, vdd) - emp)) < 1.63 / np.sqrt(vo.size) * 1.5
