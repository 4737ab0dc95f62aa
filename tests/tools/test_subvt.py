"""CI share of issue 8: the fit at 25 C from fresh sweeps, inv_1 transfer curves at three
supplies, the cascade at 11 stages against a direct chain Monte Carlo, the largest-value table."""
import math
from pathlib import Path

import numpy as np
import pytest

from yovmin.subvt import fit as fitmod
from yovmin.subvt import montecarlo as mc
from yovmin.subvt import vtc
from yovmin.vddmin import cascade, extreme

pytestmark = pytest.mark.tools
REPORTS = Path(__file__).resolve().parents[2] / "reports"
K_B_OVER_Q = 8.617333e-5


@pytest.fixture(scope="module")
def fresh_fits(tmp_path_factory):
    mp = pytest.MonkeyPatch()
    mp.setenv("YOVMIN_BUILD", str(tmp_path_factory.mktemp("subvt_build")))
    try:
        yield fitmod.fit_all(("nfet_01v8", "pfet_01v8_hvt", "pfet_01v8"), (25,))
    finally:
        mp.undo()


def test_fit_from_fresh_sweeps(fresh_fits):
    ideal_mV_dec = 1000 * math.log(10) * K_B_OVER_Q * 298.15   # 59.2 mV/dec at 25 C
    committed = fitmod.read_csv(REPORTS / "subvt_fit.csv")
    for (dev, t), f in fresh_fits.items():
        # a MOSFET's subthreshold slope lies between kT/q ln 10 and twice that (n in 1 .. 2);
        # pfet_01v8 (not in the cells) fits 135 mV/dec over this window, so it is held to reproduction only
        if dev != "pfet_01v8":
            assert ideal_mV_dec < f.subthreshold_slope_mV_dec < 2 * ideal_mV_dec, dev
        assert f.points > 200, dev
        c = committed[(dev, 25.0)]
        for k in ("c1_A", "c2_per_V", "c3_per_V", "vth_V"):
            assert getattr(f, k) == pytest.approx(getattr(c, k), rel=1e-4), (dev, k)


def test_transfer_curve_breaks_down_at_high_supply(fresh_fits):
    """Measured (reports/vddmin.md): worst error 3.5 % of VDD at 0.3 V, 19.6 % at 0.6 V (25 C)."""
    curves = vtc.spice_vtcs((25,), (0.1, 0.3, 0.6))
    rows = {r["vdd_V"]: r for r in vtc.compare(fresh_fits, curves)}
    assert rows[0.3]["max_err_frac_vdd"] < vtc.BREAKDOWN_FRAC < rows[0.6]["max_err_frac_vdd"]
    assert vtc.breakdown_supply(list(rows.values()), 25.0) == 0.6
    inv = vtc.inverter(fresh_fits, 25.0)
    for (t, vdd), (vin, vout) in curves.items():
        assert np.all(np.diff(vout) <= 1e-6)
        # weak pfet_01v8_hvt: both curves cross Vout = Vin below VDD/2
        k = np.argmax(vout < vin)
        assert vin[k] < vdd / 2
        assert inv.vout(vdd / 2, vdd) < vdd / 2


def _boot_se(x, f, rng, n=400):
    return float(np.std([f(rng.choice(x, x.size)) for _ in range(n)], ddof=1))


def test_cascade_against_chain_monte_carlo_11_stages(fresh_fits):
    """Cascade (fitted model, sigma Vth from tt_mm) against a 100-sample chain Monte Carlo at 25 C.

    Bound: the full run measured cascade - MC = -15.7 mV at 11 stages and -15.6 mV at 31 stages
    (reports/vddmin.md): the model's transfer curve is off by 4-8 % of VDD at 0.1-0.2 V.  The
    bound is that measured gap plus 3 bootstrap standard errors of the MC quantity."""
    s = mc.sigma_vth(25.0)
    # combined models_fet.spice: pfet_01v8_hvt delvto carries 5.5e-3 agauss / sqrt(l w) with no
    # geometry factor: 14.2 mV at W=1 L=0.15; 200 samples put sigma within +-10 % (95 %), bound 15 %
    assert s["sigma_vth_p_V"] == pytest.approx(5.5e-3 / math.sqrt(0.15), rel=0.15)
    # subthreshold: sigma(ln Id) = C2 sigma(Vth) when Vth is what varies (measured 0.808 vs 0.806 (n),
    # 0.386 vs 0.399 (p)); 15 % is the same sampling bound
    for d, k in (("nfet_01v8", "n"), ("pfet_01v8_hvt", "p")):
        c2 = fresh_fits[(d, 25.0)].c2_per_V
        assert s[f"sigma_ln_id_{k}"] == pytest.approx(c2 * s[f"sigma_vth_{k}_V"], rel=0.15), d
    inv = vtc.inverter(fresh_fits, 25.0, s["sigma_vth_n_V"], s["sigma_vth_p_V"])
    casc = cascade.vddmin(lambda v: inv, 11)
    run = mc.chain_mc(25.0, 11, samples=100)
    p25 = run.vdd_at_error_fraction(0.25)
    rng = np.random.default_rng(5)
    idx = np.arange(run.err_lo.shape[0])

    def p25_of(sel):
        sub = mc.ChainMC(run.temp_C, run.stages, run.vdd_V, run.err_lo[sel], run.err_hi[sel], run.any_err[sel])
        return sub.vdd_at_error_fraction(0.25)
    se = _boot_se(idx, p25_of, rng)
    assert abs(casc - p25) < 0.0157 + 3 * se
    # the paper's symmetry argument: P_err(input 0) = 25 % is the median VDDmin of both inputs
    med = np.median(run.vddmin_V())
    se_med = _boot_se(run.vddmin_V(), np.median, rng)
    assert abs(med - p25) < mc.VDD_STEP + 3 * se_med


def test_extreme_value_table_matches_report():
    import pandas as pd
    df = pd.read_csv(REPORTS / "extreme_value.csv")
    rows = extreme.table()
    assert list(df.n) == [r["n"] for r in rows]
    assert np.allclose(df.exact_peak_sigma, [r["exact_peak_sigma"] for r in rows], atol=1e-6)
