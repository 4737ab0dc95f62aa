"""Subthreshold fit: recovers known constants, drops the leakage floor, templates fill strictly."""
from pathlib import Path

import numpy as np
import pytest

from yovmin.spice import deck
from yovmin.subvt import fit as fitmod

DECKS = Path(fitmod.__file__).with_name("decks")


def _synthetic(c1=2e-5, c2=27.0, c3=11.0, vth=0.77, floor_S=5e-14):
    vg = np.arange(0, 0.81, 0.01)
    vd = np.arange(0, 0.81, 0.02)
    g, d = np.meshgrid(vg, vd)
    i = c1 * np.exp(c2 * (g - vth)) * -np.expm1(-c3 * d) + floor_S * d
    return fitmod.Sweep("nfet_01v8", 25.0, vth, vg, vd, i)


def test_fit_recovers_the_model_constants():
    sw = _synthetic(floor_S=0.0)
    f = fitmod.fit(sw)
    assert f.c1_A == pytest.approx(2e-5, rel=1e-6)
    assert f.c2_per_V == pytest.approx(27.0, rel=1e-6)
    assert f.c3_per_V == pytest.approx(11.0, rel=1e-6)
    assert f.rms_ln < 1e-8
    # the floor rule keeps I >= 10 I(Vgs=0): Vgs >= ln(10)/C2 = 0.085 V, first grid point 0.09 V
    assert f.vgs_lo_V == pytest.approx(0.09) and f.vgs_hi_V == pytest.approx(0.4)


def test_leakage_floor_is_left_out_of_the_window():
    """A floor of 5e-14 S x Vds (the order ngspice shows for these devices at -40 C) would pull
    C2 down if fitted; points within 10x of the Vgs = 0 current are dropped instead."""
    f = fitmod.fit(_synthetic())
    assert f.vgs_lo_V > 0.05
    assert f.c2_per_V == pytest.approx(27.0, rel=0.02)


def test_current_and_csv_round_trip(tmp_path):
    f = fitmod.fit(_synthetic(floor_S=0.0))
    assert float(f.current(0.3, 0.2)) == pytest.approx(2e-5 * np.exp(27 * (0.3 - 0.77)) * -np.expm1(-2.2), rel=1e-6)
    assert float(f.current(0.3, 0.2, dvth=0.03)) == pytest.approx(float(f.current(0.3, 0.2)) * np.exp(-27 * 0.03), rel=1e-6)
    fitmod.write_csv({("nfet_01v8", 25.0): f}, tmp_path / "f.csv")
    g = fitmod.read_csv(tmp_path / "f.csv")[("nfet_01v8", 25.0)]
    assert g.c2_per_V == pytest.approx(f.c2_per_V, rel=1e-5) and g.points == f.points


@pytest.mark.parametrize("name", ["iv_sweep.sp", "vtc_dc.sp", "vth_mc.sp", "chain_mc.sp", "chain_stage.sp"])
def test_templates_fill_strictly(name):
    text = (DECKS / name).read_text()
    keys = deck.placeholders(text)
    out = deck.fill(text, {k: "1" for k in keys}, name)
    assert "${" not in out
    if name != "chain_stage.sp":
        assert ".option temp=" in out
    with pytest.raises(deck.DeckError, match=name):
        deck.fill(text, {}, name)


def test_unknown_device_is_named():
    with pytest.raises(ValueError, match="nfet_bogus"):
        fitmod.sweep_deck("nfet_bogus", 25.0)


def test_leakage_fit_recovers_the_floor():
    sw = _synthetic(floor_S=0.0)
    vt = 8.617333e-5 * 298.15
    g, d = np.meshgrid(sw.vgs_V, sw.vds_V)
    i = sw.id_A + 1e-14 * -np.expm1(-d / vt)
    f = fitmod.fit_leak(fitmod.Sweep(sw.device, 25.0, sw.vth_V, sw.vgs_V, sw.vds_V, i))
    assert f.c0_A == pytest.approx(1e-14, rel=1e-4)
    assert f.c2_per_V == pytest.approx(27.0, rel=1e-4) and f.rms_ln < 1e-6
