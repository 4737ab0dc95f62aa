"""Static chain (inversion voltages from each stage's own transfer curve) and the mismatch models."""
import pytest

from conftest import need
from yovmin.vddmin import mismatch, montecarlo
from yovmin.vddmin.ring import Setup


@pytest.mark.tools
def test_chain_decision_follows_the_measured_margin(build):
    need("ngspice")
    rows = montecarlo.run("chain", Setup("nand2_1", 11, 25, kind="extracted"), 1, seed=3)
    for r in rows:
        steps = r["trace"]  # [supply mV, pass, worst margin mV, stage of the worst margin]
        assert all((s[2] > 0) == (s[1] > 0.5) for s in steps)
        at = {int(s[0]): s for s in steps}
        assert at[int(r["vddmin_mV"])][2] > 0 >= at[int(r["vfail_mV"])][2]
        # At 0.6 V every level sits far on its side of the next inversion voltage (> 25 % VDD).
        assert at[600][2] > 150
        assert 1 <= r["fail_stage"] <= 11


@pytest.mark.tools
def test_sigma_vth_combined_vs_ngspice_library(build):
    """sigma(Vth) of nfet_01v8 W=0.42 L=0.15 over 100 instances.

    Combined lib: 3.356 mV um / sqrt(0.063 um2) x geometry factor 4.147 = 55.4 mV
    (TOOLCHAIN_NOTES section 3); the 95 % interval of a 100-sample sigma is x0.86..1.16.
    ngspice lib: no geometry factor, measured 19.5 mV there; the ratio is the fact tested.
    """
    need("ngspice")
    res = mismatch.sigma_vth(100, seed=1)
    comb, ngs = res["combined"]["n042"][1], res["ngspice"]["n042"][1]
    assert 55.4 * 0.86 <= comb <= 55.4 * 1.16
    assert comb / ngs > 2.0
    assert 0.7 < res["combined"]["n042"][0] < 0.85 and 0.7 < res["combined"]["p042"][0] < 0.95
