"""Oracle checks of two reported figures (issue 16 item 3): the delay Monte Carlo of inv_1 at
tt_025C_0v45 (reports/delay_mc.csv) from 40 own tt_mm samples, and the subthreshold fit of
nfet_01v8 at 25 C (reports/subvt_fit.csv) from own operating points; each with planted faults
run through the same comparison.

Cost (2 cores): inv_1 extraction ~3 s, two 20-sample sessions in parallel, one I-V deck.
"""
import dataclasses
import math

import numpy as np
import pytest

from conftest import use_build
from yovmin.oracle import figures

pytestmark = pytest.mark.tools
CELL, CORNER = "inv_1", "tt_025C_0v45"
DEVICE, TEMP_C = "nfet_01v8", 25.0


@pytest.fixture(scope="module")
def mc(tmp_path_factory):
    """Rows, the own samples and the report's figures of inv_1 at tt_025C_0v45 (fresh build)."""
    from yovmin.extract import netlist
    with use_build(tmp_path_factory.mktemp("oracle_figures") / "build"):
        net = netlist(CELL, "extracted")
        rows = figures.check_delay_mc(net, CELL, CORNER)
        figs = [f for f in figures.read_mc() if f.cell == CELL and f.corner == CORNER]
        (arc,) = {f.arc for f in figs}
        dut = figures.Dut.of(CELL, net, figures.Corner.parse(CORNER))
        own = figures.own_mc(dut, arc, figs[0].slew, figs[0].load)   # the same decks: cache hits
        yield rows, own, {f.table: f for f in figs}


def test_delay_mc_rows_agree(mc):
    rows, own, figs = mc
    assert {(r.entry_type, r.arc.split()[-1]) for r in rows} == {
        (e, t) for e in ("delay_mc_mean", "delay_mc_sigma") for t in figures.MC_TABLES}
    for r in rows:
        assert r.ok, (r.entry_type, r.arc, r.liberty, r.oracle, r.rel_err, r.tol)
    # sigma bound (low, high) of sigma_R / sigma_O: within x2 either way on the rise tables (K 4.7);
    # the fall tables' measured K (50-76) leaves 40 samples unable to pin sigma within x2
    for t, f in figs.items():
        lo, hi = figures.sigma_bounds(f.n, own[t], figures.KURTOSIS_MEASURED[(CELL, CORNER, t)])
        assert (hi / lo < 4) == (t in ("cell_rise", "rise_transition")), (t, lo, hi)
    # the two seeds' sessions drew different devices: no sample repeats
    for t, v in own.items():
        assert v.size == len(figures.MC_SEEDS) * figures.MC_SAMPLES
        assert np.unique(v).size == v.size, t
        # mismatch moves the delay (sigma/mean of the report: 18-52 %)
        assert v.std(ddof=1) > 0.1 * v.mean(), t


@pytest.mark.parametrize("table", ("cell_rise", "rise_transition"))
@pytest.mark.parametrize("fault", ({"sigma": 2.0}, {"sigma": 0.5}, {"mean": 1.5}))
def test_delay_mc_planted_fault_fails(mc, table, fault):
    """The report's figure scaled (sigma x2 or /2, mean x1.5) must leave its bound.  The rise tables:
    their kurtosis (4.8) lets 40 samples bound sigma within x2 (figures.KURTOSIS_MIN)."""
    _, own, figs = mc
    f = figs[table]
    bad = dataclasses.replace(f, **{k: getattr(f, k) * x for k, x in fault.items()})
    rows = {r.entry_type: r for r in figures.compare_mc(bad, own[table])}
    which = "delay_mc_sigma" if "sigma" in fault else "delay_mc_mean"
    assert not rows[which].ok, (rows[which].rel_err, rows[which].tol)
    assert figures.compare_mc(f, own[table])[0 if which == "delay_mc_mean" else 1].ok


@pytest.fixture(scope="module")
def iv(tmp_path_factory):
    with use_build(tmp_path_factory.mktemp("oracle_iv") / "build"):
        rows = figures.check_subvt(devices=(DEVICE,), temps_C=(TEMP_C,))
        (fig,) = [f for f in figures.read_subvt() if f.device == DEVICE and f.temp_C == TEMP_C]
        yield rows, fig, figures.own_iv(fig)


def test_subvt_rows_agree(iv):
    rows, fig, own = iv
    assert len(rows) >= 9
    for r in rows:
        assert r.ok, (r.point, r.liberty, r.oracle, r.rel_err, r.tol)
    # subthreshold: a decade of current per 60-120 mV of Vgs at 25 C (n 1..2)
    hi = max(g for g, _ in own)
    lo = min(g for g, _ in own if g > 0)
    decades = math.log10(own[(hi, 0.3)] / own[(lo, 0.3)])
    assert 0.059 < (hi - lo) / decades < 0.12


@pytest.mark.parametrize("fault", ({"c2_per_V": math.log(10)}, {"c2_per_V": 1 / math.log(10)}, {"c1_A": 2.0}))
def test_subvt_planted_fault_fails(iv, fault):
    """C2 off by ln 10 (a log10 slope taken for ln) or C1 x2: every point leaves the fit's residual."""
    _, fig, own = iv
    bad = dataclasses.replace(fig, **{k: getattr(fig, k) * x for k, x in fault.items()})
    rows = figures.compare_subvt(bad, own)
    assert rows and not any(r.ok for r in rows), [(r.point, r.rel_err, r.tol) for r in rows]
