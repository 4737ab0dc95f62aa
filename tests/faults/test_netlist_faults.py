"""One transistor's length doubled in a copy of an extracted netlist, caught by value.

- inv_1 (the CI sample): its nMOS length doubled in the netlist used for characterisation;
  inv_1 is re-characterised from that netlist on a small grid (kit index positions 0, 3, 6
  of both axes: 9 points) and its A->Y cell_fall (the edge the nMOS drives) is compared with
  the kit's table at those points.  Bound: median relative error <= 10 % (extracted), and
  the unfaulted tables must meet it on the same points.
- nand3_1 on the worst correlated path of tests/cases/sta_comb.v mapped onto the sample
  library: the nMOS whose gate is the pin the path enters by gets twice its length; the
  replay of that path must move by more than 10 % and its correlation against the unchanged
  Liberty must fail the path bound (10 %).  CI runs it at tt_025C_1v80 on sta_comb and at
  tt_025C_0v45 on the near-threshold sample (inv_1, nand3_1) with the gate-level case
  tests/cases/fault_nand3_chain.v, and on the same two cells at the lowest supply where both
  characterise (tests/tools/nt_sample.py low_sample, from reports/sweep_status.csv).
"""
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from faultlog import (CORNER, NETLIST, NT_CORNER, faults_csv, low_sample, nt_sample, record,  # noqa: F401
                      sample, use_build)
from yovmin import kit
from yovmin.characterize import combinational, kit_ref, save_frames
from yovmin.corners import Corner
from yovmin.extract import netlist as cell_netlist
from yovmin.liberty.write import cell_lib_path, merged_lib_path, write_cell
from yovmin.report import faults, libvalues as lv
from yovmin.report.faults import Caught, measure

pytestmark = [pytest.mark.faults, pytest.mark.tools]
CASES = Path(__file__).parents[1] / "cases"
SUB = (0, 3, 6)
KIT_MEDIAN = 0.10
PATH_BOUND = 0.10
MAP_SAMPLE = ("inv_1", "nand2_1", "nand3_1", "buf_8")


def near(col, xs):
    return np.isclose(col.to_numpy()[:, None], np.asarray(xs)[None, :], rtol=1e-5, atol=0).any(axis=1)


def plant_netlist(build, cell, pick):
    """Double the length of the transistor ``pick(devices)`` in build's netlist of ``cell``."""
    with use_build(build):
        path = cell_netlist(cell, NETLIST)
    text = path.read_text()
    inst = pick(faults.devices(text))
    path.write_text(faults.plant_length(text, inst, 2.0))
    return inst


def test_inv_1_length_doubled_caught_against_kit(sample, tmp_path, faults_csv):
    fb = faults.fault_build(sample, tmp_path / "build")
    inst = plant_netlist(fb, "inv_1", lambda ds: next(i for i, m, g, l in ds if "nfet" in m))
    s = combinational.Setup("inv_1", CORNER, NETLIST, kit_ref(CORNER))
    grids = {k: tuple([ax[x] for x in SUB] for ax in s.grid(a)) for k, a in enumerate(s.arcs)}
    slews, loads = grids[0]

    def median(lib):
        p = lv.vs_kit(lib, "inv_1", CORNER)
        p = p[(p.table == "cell_fall") & near(p.index_1_num, slews) & near(p.index_2_num, loads)]
        assert len(p) == len(SUB) ** 2, p
        return p["rel_err"].median()

    with use_build(sample):
        base = median(cell_lib_path("inv_1", CORNER, NETLIST))
    f = f"inv_1 nMOS {inst} length doubled in the characterisation netlist"

    def faulted():
        with use_build(fb):
            timing, pins, leak, _ = combinational.characterize("inv_1", CORNER, NETLIST, grids=grids)
            save_frames("inv_1", CORNER, NETLIST, timing, pins, leak)
            return median(write_cell("inv_1", CORNER, NETLIST, timing, pins, leak))
    record(Caught(f, "re-characterised Liberty vs kit table, median rel err (9 points)",
                  "inv_1 A->Y cell_fall", measure(f, faulted), KIT_MEDIAN, baseline=base))


def correlate(build, out, corner, design, monkeypatch):
    """Worst path of ``design`` timed on build's merged Liberty and replayed (extracted).
    A gate-level case (``fault_*.v``) is used as its own mapped netlist (no Yosys)."""
    from yovmin.sta import correlate as co
    top = design.stem
    if top.startswith("fault_"):
        def given(d, t, lib, o, cells=None):
            o.mkdir(parents=True, exist_ok=True)
            return Path(shutil.copyfile(d, o / f"{t}.mapped.v"))
        monkeypatch.setattr(co, "map_design", given)
    sdc = design.with_suffix(".sdc")   # fault_nand3_chain.sdc: the x-rising (nMOS) path
    with use_build(build):
        return co.correlate(design, top, Corner.parse(corner), merged_lib_path(corner, NETLIST), n_paths=3,
                            kinds=(NETLIST,), replay_paths=1, cells=MAP_SAMPLE, out=out,
                            sdc=sdc if sdc.exists() else None)


def test_nand3_1_length_doubled_on_worst_path(sample, tmp_path, faults_csv, monkeypatch):
    nand3_1_path_fault(sample, tmp_path, CORNER, CASES / "sta_comb.v", monkeypatch)


def test_nand3_1_length_doubled_on_worst_path_near_threshold(nt_sample, tmp_path, faults_csv, monkeypatch):
    nand3_1_path_fault(nt_sample, tmp_path, NT_CORNER, CASES / "fault_nand3_chain.v", monkeypatch)


def test_nand3_1_length_doubled_on_worst_path_lowest_supply(low_sample, tmp_path, faults_csv, monkeypatch):
    """The same at the lowest supply where inv_1 and nand3_1 both characterise, computed from
    reports/sweep_status.csv (nt_sample.lowest_corner: tt_025C_0v15), on a sample made in the
    session (low_sample: full scaled 13 x 13 grid, extracted, no held-out points).  Yosys
    cannot map onto those two cells alone, so the design is the gate-level
    tests/cases/fault_nand3_chain.v.

    The faulted path is replayed for its path delay alone (``stage_measures=False``): at
    0.15 V the nand3_1 with its C nMOS at L = 0.30 um holds Y at 107 mV (71 % of VDD, 142 mV
    unfaulted; ngspice DC, A = B = VDD, C = 0), so the stage's 80 % slew point does not exist
    and the full replay ends in an error naming s0_slew.  The longer nMOS is the stronger
    one here (lower Vth).  Measured (ngspice 45, 2 cores): unfaulted path 50.31 ms replayed,
    48.42 ms STA (-3.8 %); faulted 32.02 ms: moved 36.4 %, correlation against the unchanged
    Liberty 51.2 %.  188 s: the sample 174 s (inv_1 47 s, nand3_1 121 s), the test 14 s."""
    build, corner = low_sample
    design = CASES / "fault_nand3_chain.v"
    base, worst, fb, f, arc = plant_on_worst_path(build, tmp_path, corner, design, monkeypatch)
    ok_s = replay_path_only(build, base, corner)
    # the path-only deck is the same circuit: its path delay is the full replay's
    assert ok_s * 1e12 == pytest.approx(float(worst["spice_ps"]), rel=1e-4)
    bad_s = {}

    def moved():
        bad_s["v"] = replay_path_only(fb, base, corner)
        return abs(bad_s["v"] - ok_s) / ok_s
    record(Caught(f, "replayed path delay change (extracted netlists, path delay only)", arc,
                  measure(f, moved), PATH_BOUND))
    sta_s = float(worst["sta_ps"]) * 1e-12
    record(Caught(f, "path correlation vs unchanged Liberty, |sta - spice| / spice", arc,
                  abs(sta_s - bad_s["v"]) / bad_s["v"], PATH_BOUND, baseline=abs(float(worst["rel_err"]))))


def replay_path_only(build, base, corner):
    """Path delay (s) of ``base``'s worst path replayed with ``build``'s netlists, no stage measures."""
    from yovmin.sta import correlate as co
    from yovmin.sta import pathspice as ps
    from yovmin.sta import replay
    out, setup = base["out"], base["setup"]
    idx = int(base["paths"][0]["path"])
    path = next(p for p in ps.parse_paths((out / "paths.txt").read_text()) if p.index == idx)
    dcalc = ps.parse_dcalc((out / f"dcalc_{idx}.txt").read_text())
    deck = co.write_path_spice(setup, path, out, out / "stubs.sp").read_text()
    used = tuple(sorted(set(re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s", setup.netlist.read_text(), re.M))))
    info = replay.lib_info(str(setup.lib.resolve()), used)
    ports = {c: kit.kit_subckt_ports(c) for c in used}
    with use_build(build):
        netlists = {c: cell_netlist(kit.short_name(c), NETLIST) for c in used}
        r = replay.build(path, dcalc, deck, Corner.parse(corner), info, netlists, NETLIST,
                         setup.output_load * info.cap_F, ports, stage_measures=False)
        return replay.run([r], 1)[f"path{idx}_{NETLIST}"]["path_delay"]


def plant_on_worst_path(sample, tmp_path, corner, design, monkeypatch):
    """Correlate ``design`` on the sample (its worst path within the path bound), then double the
    length of the nand3_1 nMOS of the pin the path's nand3_1 stages enter by, in a fault build.
    Returns (base result, worst path row, fault build, fault name, arc label)."""
    base = correlate(sample, tmp_path / "base", corner, design, monkeypatch)
    worst = base["paths"][0]
    assert abs(float(worst["rel_err"])) <= PATH_BOUND, (
        f"{corner}: the unfaulted worst path already misses the path bound ({worst}); "
        f"a planted fault cannot be told from that")
    stages = [r for r in base["stages"] if r["path"] == worst["path"]]
    nand3 = [r for r in stages if r["cell"] == "nand3_1"]
    assert nand3, f"the worst path {worst['note']} has no nand3_1: {[r['cell'] for r in stages]}"
    # the nMOS of the pin most of the path's nand3_1 stages enter by (arc as "C^->Yv")
    pins = [re.match(r"(\w+?)[v^]->", r["arc"])[1] for r in nand3]
    pin = max(set(pins), key=pins.count)
    fb = faults.fault_build(sample, tmp_path / "build")
    inst = plant_netlist(fb, "nand3_1", lambda ds: next(i for i, m, g, l in ds if "nfet" in m and g == pin))
    f = f"nand3_1 nMOS {inst} (gate {pin}) length doubled on the worst path"
    arc = f"{corner} {design.stem} {worst['note']} ({worst['stages']} stages, {len(nand3)} nand3_1)"
    return base, worst, fb, f, arc


def nand3_1_path_fault(sample, tmp_path, corner, design, monkeypatch):
    base, worst, fb, f, arc = plant_on_worst_path(sample, tmp_path, corner, design, monkeypatch)
    bad = {}

    def replay():
        r = correlate(fb, tmp_path / "fault", corner, design, monkeypatch)
        bad.update(r["paths"][0])
        assert bad["note"] == worst["note"], "the unchanged Liberty must time the same worst path"
        return abs(float(bad["spice_ps"]) - float(worst["spice_ps"])) / float(worst["spice_ps"])
    moved = measure(f, replay)
    record(Caught(f, "replayed path delay change (extracted netlists)", arc, moved, PATH_BOUND))
    record(Caught(f, "path correlation vs unchanged Liberty, |sta - spice| / spice", arc,
                  abs(float(bad["rel_err"])), PATH_BOUND, baseline=abs(float(worst["rel_err"]))))
