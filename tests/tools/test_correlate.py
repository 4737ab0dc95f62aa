"""Path correlation with the tools: Yosys map, OpenSTA paths and write_path_spice, ngspice replay, SDF.

CI uses the characterised sample (char_sample: inv_1, nand2_1, nand3_1, buf_8 at tt_025C_1v80,
extracted, from fresh ngspice runs) and tests/cases/sta_comb.v, which maps onto those cells
only.  The default design (tests/cases/sta_datapath.v: fa_1, xnor2_1, a21oi_2, o2bb2ai_1,
dfrtp_1, ebufn_2, ...) needs the whole library (fa_1 alone ~3000 s at tt_025C_1v80): it is
``make paths-datapath`` (reports/paths.md), not a test.

The near-threshold corner in CI is tt_025C_0v45 on the near-threshold sample (nt_sample:
inv_1 and nand3_1, fresh runs): the gate-level chain tests/cases/fault_nand3_chain.v goes
through the same Yosys script, OpenSTA, write_path_spice, replay and SDF read-back.
"""
import os
import subprocess
from pathlib import Path

import pytest

from char_sample import CORNER, MAP_SAMPLE, NETLIST, sample_build
from nt_sample import NT_CELLS, NT_CORNER, nt_merged, nt_sample_build
from conftest import need, use_build

from yovmin import kit
from yovmin.corners import Corner

CASES = Path(__file__).parents[1] / "cases"
BOUND = 0.10   # user's bound on whole-path error against the replay


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    for tool in ("ngspice", "sta", "yosys"):
        need(tool)
    build = sample_build(tmp_path_factory)
    return build, build / "lib" / NETLIST / f"sky130_fd_sc_hd__yovmin__{CORNER}.lib"


@pytest.fixture(scope="module")
def comb(sample, tmp_path_factory):
    """sta_comb correlated on the sample library: worst path replayed with extracted cells."""
    from yovmin.sta.correlate import correlate
    build, lib = sample
    with use_build(build):
        return correlate(CASES / "sta_comb.v", "sta_comb", Corner.parse(CORNER), lib, n_paths=3,
                         kinds=("extracted",), replay_paths=1, cells=MAP_SAMPLE,
                         out=tmp_path_factory.mktemp("correlate"))


@pytest.fixture(scope="module")
def nt_chain(tmp_path_factory):
    """fault_nand3_chain mapped by Yosys onto the near-threshold sample and correlated at 0.45 V."""
    from yovmin.sta.correlate import correlate
    for tool in ("ngspice", "sta", "yosys"):
        need(tool)
    build = nt_sample_build(tmp_path_factory)
    with use_build(build):
        return correlate(CASES / "fault_nand3_chain.v", "fault_nand3_chain", Corner.parse(NT_CORNER),
                         nt_merged(build), n_paths=3, kinds=("extracted",), replay_paths=1, cells=NT_CELLS,
                         out=tmp_path_factory.mktemp("correlate_nt"))


@pytest.mark.tools
def test_near_threshold_worst_path_within_bound(nt_chain):
    # measured (2026-12-16, extracted, 25 C, 0.45 V): STA 25.77 us, SPICE 27.45 us, -6.1 %;
    # stages -10.0 % (nand3_1 C^->Yv after a real inv_1 edge) to +3.3 % (nand3_1 at the port ramp)
    worst = nt_chain["paths"][0]
    assert int(worst["stages"]) == 6 and worst["note"].startswith("x -> y")
    assert abs(float(worst["rel_err"])) <= BOUND, worst
    assert [r["cell"] for r in nt_chain["stages"]] == ["nand3_1", "inv_1"] * 3
    # microseconds at 0.45 V: four orders of magnitude above the 1.8 V delays, on both sides
    assert 1e6 < float(worst["sta_ps"]) < 1e8 and 1e6 < float(worst["spice_ps"]) < 1e8
    sta_sum = sum(float(r["sta_delay_ps"]) for r in nt_chain["stages"])
    sp_sum = sum(float(r["spice_delay_ps"]) for r in nt_chain["stages"])
    assert sta_sum == pytest.approx(float(worst["sta_ps"]), rel=0.01)
    assert sp_sum == pytest.approx(float(worst["spice_ps"]), rel=0.01)
    # each stage's slew, STA against the replay: the load (pin caps) and slew propagation hold
    for r in nt_chain["stages"]:
        assert float(r["sta_slew_ps"]) == pytest.approx(float(r["spice_slew_ps"]), rel=0.10), r


@pytest.mark.tools
def test_near_threshold_sdf_read_back_without_warning(nt_chain):
    from yovmin.sta.sdf import write_and_read
    ann = write_and_read(nt_chain["setup"], nt_chain["out"] / "sdf")
    assert "Warning" not in ann["log"] and "Error" not in ann["log"]
    assert ann["cell_arcs"] > 0 and ann["cell_arcs_annotated"] == ann["cell_arcs"]
    assert "(VOLTAGE 0.450::0.450)" in ann["sdf"].read_text(), "the SDF carries the corner's supply"


@pytest.mark.tools
def test_worst_path_replay_within_bound(comb):
    worst = comb["paths"][0]
    assert int(worst["stages"]) >= 5, "the comparator's worst path has several stages"
    assert abs(float(worst["rel_err"])) <= BOUND, worst
    assert {r["cell"] for r in comb["stages"]} <= set(MAP_SAMPLE)
    assert all(float(r["spice_delay_ps"]) > 0 and float(r["sta_delay_ps"]) > 0 for r in comb["stages"])
    # the stage delays add up to the path delay (wires are 1 ohm): both sides, within 1 %
    sta_sum = sum(float(r["sta_delay_ps"]) for r in comb["stages"])
    sp_sum = sum(float(r["spice_delay_ps"]) for r in comb["stages"])
    assert sta_sum == pytest.approx(float(worst["sta_ps"]), rel=0.01)
    assert sp_sum == pytest.approx(float(worst["spice_ps"]), rel=0.01)
    assert (comb["out"] / "stages.csv").exists() and (comb["out"] / "paths.csv").exists()


@pytest.mark.tools
def test_sdf_written_and_read_back_without_warning(comb):
    from yovmin.sta.sdf import write_and_read
    ann = write_and_read(comb["setup"], comb["out"] / "sdf")   # raises on any Error or Warning line
    assert "Warning" not in ann["log"] and "Error" not in ann["log"]
    assert ann["cell_arcs"] > 50 and ann["cell_arcs_annotated"] == ann["cell_arcs"]


@pytest.mark.tools
def test_write_path_spice_needs_the_stub_file(comb, tmp_path):
    """OpenSTA 3.1.0 refuses the kit netlist as -lib_subckt_file (error 1605: it reads the
    'l=150000u' of transistor lines as subckt names) and accepts our stub file."""
    from yovmin.sta import correlate as co
    from yovmin.sta.pathspice import parse_paths
    path = parse_paths((comb["out"] / "paths.txt").read_text())[0]
    assert "YOVMIN written" in (comb["out"] / f"path_{path.index}.log").read_text()
    stubs = (comb["out"] / "stubs.sp").read_text()
    assert stubs and all(l.startswith((".subckt", ".ends")) for l in stubs.splitlines())
    (tmp_path / "m.sp").write_text("* models\n")
    env = {**os.environ, **{k: str(v) for k, v in comb["setup"].env().items()},
           "YOVMIN_PATH_ARGS": path.args, "YOVMIN_SPICE_FILE": str(tmp_path / "kit"),
           "YOVMIN_STUBS": str(kit.spice_netlist()), "YOVMIN_MODELS": str(tmp_path / "m.sp"),
           "YOVMIN_POWER": "VPWR", "YOVMIN_GROUND": "VGND"}
    bad = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(co.TCL / "path_spice.tcl")],
                         env=env, capture_output=True, text=True)
    assert "1605" in bad.stdout + bad.stderr


@pytest.mark.tools
def test_own_netlist_replays_as_write_path_spice(sample, comb):
    """The netlist yovmin writes where write_path_spice cannot (ebufn_2 TE_B) is the same circuit
    OpenSTA writes: on the worst sta_comb path, which write_path_spice does write, every stage of
    its replay lands on the write_path_spice replay (1.8 V, extracted)."""
    from yovmin.extract import netlist as cell_netlist
    from yovmin.sta import correlate as co
    from yovmin.sta import pathspice as ps
    from yovmin.sta import replay
    build, lib = sample
    out = comb["out"]
    path = ps.parse_paths((out / "paths.txt").read_text())[0]
    assert path.loads, "paths.tcl writes the load pins of each driver's net"
    dcalc = ps.parse_dcalc((out / f"dcalc_{path.index}.txt").read_text())
    stages = ps.stages(path, dcalc)
    used = sorted({s.cell for s in stages} | {c for loads in path.loads.values() for _, c in loads if c != "port"})
    info = replay.lib_info(str(lib.resolve()), tuple(used))
    ports = {c: kit.kit_subckt_ports(c) for c in used}
    with use_build(build):
        text = co.own_deck(comb["setup"], path, stages, info, ports, Corner.parse(CORNER), out)
        netlists = {c: cell_netlist(kit.short_name(c), "extracted") for c in used}
        r = replay.build(path, dcalc, text, Corner.parse(CORNER), info, netlists, "extracted",
                         comb["setup"].output_load * info.cap_F, ports, source=co.DECK_YOVMIN)
        res = replay.run([r], 1)[f"path{path.index}_extracted"]
    ref = [row for row in comb["stages"] if int(row["path"]) == path.index]
    assert len(ref) == len(stages) >= 5
    for i, row in enumerate(ref):
        assert res[f"s{i}_delay"] * 1e12 == pytest.approx(float(row["spice_delay_ps"]), rel=0.005), row
    worst = comb["paths"][0]
    assert worst["deck"] == co.DECK_OPENSTA
    assert res["path_delay"] * 1e12 == pytest.approx(float(worst["spice_ps"]), rel=0.005)


@pytest.mark.tools
def test_path_slews_are_at_most_the_graph_slews(sample, comb):
    """OpenSTA keeps per pin the largest slew of every arc into the net; along the path's own
    arcs each stage's input slew is at most that, and its looked-up delay then at most STA's
    (the tables rise with input slew on these arcs).  The first stage keeps the port's slew."""
    from yovmin.sta import pathslew, replay
    build, lib = sample
    info = replay.lib_info(str(lib.resolve()), tuple(kit.cell_name(c) for c in MAP_SAMPLE))
    cells = {kit.short_name(c): (v["inputs"], list(v["functions"])) for c, v in info.cells.items()}
    st = pathslew.relookup(comb["out"] / "stages.csv", lib, cells, comb["out"] / "pathslew")
    first = st[st["stage"] == 0].iloc[0]
    assert first["own_slew_ps"] == first["input_slew_ps"]
    assert first["sta_delay_own_slew_ps"] == pytest.approx(first["sta_delay_ps"], rel=1e-3)
    assert (st["own_slew_ps"] <= st["input_slew_ps"] * (1 + 1e-3)).all()
    assert (st["sta_delay_own_slew_ps"] <= st["sta_delay_ps"] * (1 + 1e-3)).all()
    assert st["sta_delay_own_slew_ps"].sum() > 0.5 * st["sta_delay_ps"].sum()
