"""CI share of issue 7 (reduced, stated): inv_1 ring, 11 stages, 25 C, 10 samples, base seed 7,
extracted netlists, combined library; the static chain on the same samples.

Full runs (100 samples, 31/101 stages, three temperatures and gates) are the CLI's (``make vddmin``;
``make vddmin-check`` prints the 100-sample inv_1 x11 25 C ring/chain agreement); their numbers are
in reports/vddmin_ring.md.
"""
import numpy as np
import pytest

from conftest import need
from yovmin.vddmin import montecarlo
from yovmin.vddmin.ring import Setup

SEED = 7
SAMPLES = 10
SETUP = Setup("inv_1", 11, 25, "combined", "extracted")
# Ring (swing criterion) minus chain, per sample, inv_1 x11, 25 C, gmin 1e-15 S
# (reports/vddmin_ring.md): seed 1, 100 samples: mean -1.1, sigma 4.1, range -23..+6 mV;
# seed 7 (this test's 10 samples): mean -1.2, range -7..+6 mV.  The bound is the measured
# worst over those 110 samples (seed 1 sample 81: ring 148, chain 171 mV).  With the
# default gmin (1e-12 S) the ring read higher (mean +3.8, worst +25 mV); the bound was
# re-measured after the change, not carried over.  Results are bit-for-bit reproducible,
# so this checks that the method has not moved.
AGREE_BOUND_mV = 23
# All 110 samples above lie in 93..237 mV (ring) and 95..237 mV (chain): sigma 24 mV.
VDDMIN_RANGE_mV = (80, 260)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    need("ngspice")
    need("magic")
    mp = pytest.MonkeyPatch()
    mp.setenv("YOVMIN_BUILD", str(tmp_path_factory.mktemp("ring_a")))
    out = {m: montecarlo.run(m, SETUP, SAMPLES, SEED, workers=2) for m in ("ring", "chain")}
    mp.setenv("YOVMIN_BUILD", str(tmp_path_factory.mktemp("ring_b")))
    out["again"] = {m: montecarlo.run(m, SETUP, 2, SEED, workers=2) for m in ("ring", "chain")}
    mp.undo()
    return out


@pytest.mark.tools
def test_same_seed_gives_the_same_vddmin_bit_for_bit(runs):
    """Second run in a fresh build folder (no cache), first two samples: identical."""
    for m in ("ring", "chain"):
        a = [(r["vddmin_mV"], r["vth"], r["trace"]) for r in runs[m][:2]]
        b = [(r["vddmin_mV"], r["vth"], r["trace"]) for r in runs["again"][m]]
        assert a == b, m


@pytest.mark.tools
def test_different_samples_have_different_devices_and_vddmin(runs):
    vths = [tuple(sorted(r["vth"].items())) for r in runs["ring"]]
    assert len(set(vths)) == SAMPLES
    v = [r["vddmin_mV"] for r in runs["ring"]]
    assert len(set(v)) >= 5, v


@pytest.mark.tools
def test_ring_and_chain_of_a_sample_have_the_same_devices(runs):
    """Same seed, same instance order: vth of stage 1 and stage 11 devices agree.

    Stage 1 sees the same bias in both decks (input 0 V) and must agree to every printed digit.
    Stage 11's input is y10 in the ring (a low level some uV above 0 V) and y0 = 0 V in the chain
    (every stage input on y0), so its pfet's vth may move in the 6th digit (measured: 0.842081 vs
    0.842082 V on one CI sample); 1e-5 V is still far below the sample-to-sample spread (the
    probed vth differ by tens of mV between samples)."""
    for r, c in zip(runs["ring"], runs["chain"]):
        assert len(r["vth"]) == 4 and r["vth"].keys() == c["vth"].keys()
        for dev, v in r["vth"].items():
            if dev.startswith("x1_"):
                assert v == c["vth"][dev], dev
            else:
                assert abs(v - c["vth"][dev]) < 1e-5, dev
    lasts = {r["vth"]["x11_x1"] for r in runs["ring"]}
    assert max(lasts) - min(lasts) > 1e-3


@pytest.mark.tools
def test_bisection_closes_at_1mV_and_vddmin_is_near_threshold(runs):
    for m in ("ring", "chain"):
        for r in runs[m]:
            assert r["vddmin_mV"] - r["vfail_mV"] == 1
            # Near threshold, far below the devices' Vth (0.77 / 0.86 V at 25 C): measured range above.
            assert VDDMIN_RANGE_mV[0] <= r["vddmin_mV"] <= VDDMIN_RANGE_mV[1], (m, r)


@pytest.mark.tools
def test_ring_and_chain_agree_per_sample(runs):
    d = np.array([r["vddmin_mV"] for r in runs["ring"]]) - np.array([c["vddmin_mV"] for c in runs["chain"]])
    assert np.abs(d).max() <= AGREE_BOUND_mV, d



@pytest.mark.tools
def test_saving_only_the_read_node_changes_nothing(runs, build):
    """The ring deck keeps only v(y1) (``.save``); without that line ngspice keeps every node
    at every time point, and the same sample must give the same supplies, outcomes, periods
    and VDDmin to every printed digit (measured over inv_1 x11 -40 C, 100 samples, and
    nand2_1 x31 25 C, 4 samples: reports/vddmin_ring.md)."""
    from yovmin.spice.ngspice import Job, run
    from yovmin.vddmin import ring
    j = ring.job(SETUP, montecarlo.sample_seed(SEED, 0))
    assert j.deck.count("\n.save v(y1)\n") == 1
    full = run(Job(j.name + "_all_nodes", j.deck.replace("\n.save v(y1)\n", "\n"), j.expect))
    r = ring.parse(j.name, full)
    assert (r["vddmin_mV"], r["vth"], r["trace"]) == tuple(runs["ring"][0][k] for k in ("vddmin_mV", "vth", "trace"))
