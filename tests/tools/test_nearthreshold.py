"""Near-threshold corner from scratch (CI): tt_025C_0v45, inv_1 and nand3_1.

Characterised on the scaled grid, merged, read by OpenSTA without a warning, held-out
midpoints within 5 % of our direct SPICE, and the grid rule visible in the Liberty.
Also in CI: where the reference inverter stops switching, and the delay Monte Carlo on a
stated sample.
"""

import numpy as np
import pandas as pd
import pytest
from liberty.parser import parse_liberty

from conftest import use_build
from nt_sample import NT_CELLS, NT_CORNER, nt_sample_build
from yovmin.characterize import grids, load_frames, sweep
from yovmin.liberty.merge import merge
from yovmin.liberty.write import cell_lib_path, merged_lib_path
from yovmin.sta import opensta

pytestmark = pytest.mark.tools
CORNER = NT_CORNER
CELLS = NT_CELLS
HELDOUT_BOUND = 0.05   # the bound on the worst held-out error per corner


@pytest.fixture(scope="module")
def nt_build(tmp_path_factory):
    """The session's near-threshold sample (nt_sample), swept again in place: every deck is a
    cache hit, so this returns the per-cell status rows without characterising twice."""
    with use_build(nt_sample_build(tmp_path_factory)) as b:
        rows = sweep.run_sweep(list(CELLS), [25], [0.45], "extracted", jobs=2, heldout=True)
        yield b, rows


def test_every_cell_characterises(nt_build):
    _, rows = nt_build
    assert list(rows["status"]) == ["ok", "ok"], rows["message"].tolist()


def test_slew_grid_scaled_by_fo4_ratio(nt_build):
    s = grids.scale(CORNER)
    # inv_1 FO4 slew: ~4.6 us at 0.45 V vs ~0.10 ns at 1.8 V (extracted, combined tt, ngspice 45)
    assert 1e4 < s < 2e5
    timing, _, _ = load_frames("inv_1", CORNER, "extracted")
    i1 = np.sort(timing["index_1"].unique())
    i2 = np.sort(timing["index_2"].unique())
    assert len(i1) == 13 and len(i2) == 13
    assert i1[0] == pytest.approx(0.01 * s, rel=1e-5) and i1[-1] == pytest.approx(1.5 * s, rel=1e-5)
    assert i2[-1] == pytest.approx(0.1812842, rel=1e-4)        # kit inv_1 loads kept
    # the grid covers the slews that occur: at a fan-out-of-four load inv_1's own output
    # transitions fall inside index_1, above its first point
    fo4_load = i2[np.argmin(np.abs(i2 - 4 * 0.0024))]
    tr = timing[timing["table"].str.endswith("transition") & np.isclose(timing["index_2"], fo4_load)]
    assert i1[0] < tr["value"].min() and tr["value"].max() < i1[-1]


def test_liberty_has_the_rule_and_opensta_reads_it(nt_build):
    b, _ = nt_build
    out = merge([cell_lib_path(c, CORNER, "extracted") for c in CELLS], CORNER,
                merged_lib_path(CORNER, "extracted"))
    lib = parse_liberty(out.read_text())
    assert float(lib["nom_voltage"]) == 0.45
    t = lib.get_group("lu_table_template", "del_1_13_13")
    i1 = [float(x) for x in str(t["index_1"][0]).strip('"').split(",")]
    assert i1[-1] == pytest.approx(1.5 * grids.scale(CORNER), rel=1e-5)
    assert sorted(opensta.read_liberty([out])) == sorted(f"sky130_fd_sc_hd__{c}" for c in CELLS)


def test_heldout_within_bound(nt_build):
    b, _ = nt_build
    pts = pd.concat([pd.read_csv(b / "report" / "heldout" / CORNER / "extracted" / f"{c}.points.csv")
                     for c in CELLS])
    assert len(pts) >= 4 * 144 * 4          # 12 x 12 midpoints, 4 tables, inv_1 + nand3_1's 3 arcs
    worst = pts.groupby("cell")["rel_err"].max()
    assert (worst <= HELDOUT_BOUND).all(), worst.to_dict()


def test_reference_inverter_stops_switching_at_0v10(build):
    # With gmin 1e-15 S and 15-digit PWL times the inv_1 FO4 reference switches at 0.15 V
    # (the sweep characterises inv_1, nand2_1, nand3_1 there at 25 C); at 0.10 V it does not
    # reach a 20-80 % swing, so the run must end in an error naming its deck, never in a value.
    # The three references run over two processes: 55 s on 2 cores (one after the other 88 s).
    from concurrent.futures import ProcessPoolExecutor
    from yovmin.spice.ngspice import SimulationError
    with ProcessPoolExecutor(max_workers=2) as pool:
        fo4 = {v: pool.submit(grids.fo4, f"tt_025C_{v}") for v in ("0v10", "0v15", "0v20")}
        with pytest.raises(SimulationError, match=r"fo4_tt_025C_0v10\.sp.*stops switching"):
            fo4["0v10"].result()
        assert fo4["0v15"].result()["slew_s"] > fo4["0v20"].result()["slew_s"] > 0


def test_monte_carlo_reproducible_and_spread(nt_build, tmp_path, monkeypatch):
    # Sample: inv_1 at tt_025C_0v45 (the session's nt sample), tt_mm, 8 samples at the mid-grid
    # point, seed montecarlo.SEED, run twice: 10.3 s on 2 cores.  The 100-sample runs (make mc-nt,
    # reports/delay_mc.csv) put sigma/mean of inv_1 there at 18-52 %, so 2 % is a floor that only
    # a deck without mismatch (or one sample repeated) falls under.
    from yovmin.characterize import montecarlo
    a = montecarlo.run("inv_1", CORNER, samples=8)
    # a fresh cache (same frames): the same seed gives the same samples
    monkeypatch.setattr("yovmin.spice.cache.cache_root", lambda: tmp_path / "cache")
    b = montecarlo.run("inv_1", CORNER, samples=8)
    assert np.array_equal(a["value"].to_numpy(), b["value"].to_numpy())
    for table, g in a.groupby("table"):
        v = g["value"].to_numpy()
        assert v.std() > 0.02 * v.mean(), table         # mismatch moves the delay


@pytest.fixture(scope="module")
def pin_caps(tmp_path_factory):
    """Input capacitances of inv_1 and nand3_1 at 1.8, 0.45 and 0.30 V (own build, 6 short sessions)."""
    from yovmin.characterize import pincap
    b = tmp_path_factory.mktemp("pincap") / "build"
    with use_build(b):
        return {(c, v): pincap.measure(c, f"tt_025C_{v}", "extracted").set_index("pin")
                for c in CELLS for v in ("1v80", "0v45", "0v30")}


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("low", ("0v45", "0v30"))
def test_pin_cap_near_threshold_same_order_as_nominal(pin_caps, cell, low):
    # Gate capacitance falls somewhat in weak inversion and the Miller share changes, but the
    # charge an input takes over one edge stays a few fF.  Measured (extracted, tt, 25 C): inv_1 A
    # 2.62/2.62 fF rise/fall at 1.8 V, 2.02/1.94 at 0.45 V, 2.01/1.92 at 0.30 V (ratios 0.73-0.77);
    # nand3_1 0.70-0.78.  The meas-INTEG ringing defect gave 556 fF at 0.45 V and 28 pF at 0.30 V.
    nom, lo = pin_caps[(cell, "1v80")], pin_caps[(cell, low)]
    ins = nom.index[nom["direction"] == "input"]
    assert len(ins) == {"inv_1": 1, "nand3_1": 3}[cell]
    for p in ins:
        for col in ("rise_capacitance", "fall_capacitance"):
            assert 0.0015 < nom.loc[p, col] < 0.0040, (p, col, nom.loc[p, col])   # pF
            r = lo.loc[p, col] / nom.loc[p, col]
            assert 0.3 < r < 1.5, (cell, p, col, low, r)


def test_small_point_step_converged(tmp_path, monkeypatch):
    # The step of a point follows its own transition, not the arc's slowest delay.  At 0.60 V
    # the old step (expected delay / 200) gave inv_1 fall_transition 7.62 ns at the grid's first
    # point against 7.105 ns with a 100x finer step (+7.3 %); the transition cap gives 7.109 ns.
    from yovmin.characterize import combinational as comb
    monkeypatch.setenv("YOVMIN_BUILD", str(tmp_path / "build"))
    g = {0: ([18.0, 2700.0], [0.0005, 0.181284])}   # scaled grid's first and last points at 0.60 V

    def first_point():
        t, _, _, _ = comb.characterize("inv_1", "tt_025C_0v60", "extracted", grids=g)
        t = t[(t["i"] == 0) & (t["j"] == 0)].set_index("table")["value"]
        return t

    ours = first_point()
    monkeypatch.setattr(comb, "STEPS_PER_TRANSITION", 10 * comb.STEPS_PER_TRANSITION)
    fine = first_point()
    assert 5.0 < fine["fall_transition"] < 10.0            # ns: a few ns at 0.60 V, 18 ns input
    for table in ("cell_fall", "cell_rise", "fall_transition", "rise_transition"):
        assert ours[table] == pytest.approx(fine[table], rel=0.01), table
