"""CI share of issue 4: dfrtp_1 and ebufn_2 at tt_025C_1v80 on the reduced grid from
scratch (delay tables at slews index 0 and 3 x loads index 0 and 3; constraints and
pulse widths at the smallest slews), OpenSTA reads them and times a register-to-register
path, and one setup and one hold value are checked by direct pass/fail simulations."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pandas as pd
import pytest

from conftest import need, use_build
from yovmin import kit
from yovmin.characterize import constraint, load_frames
from yovmin.sta import opensta

pytestmark = pytest.mark.tools

CORNER, NETLIST = "tt_025C_1v80", os.environ.get("YOVMIN_SEQ_NETLIST", "schematic")
JOBS = os.environ.get("YOVMIN_TEST_JOBS", "2")  # ngspice processes for the reduced build
CASES = Path(__file__).parents[1] / "cases"
REPORTS = Path(__file__).parents[2] / "reports"


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    need("ngspice")
    if NETLIST == "schematic":   # the oracle's sample at 1.8 V is this same build
        from oracle_sample import seq_build
        with use_build(seq_build(tmp_path_factory)) as b:
            yield b
        return
    b = tmp_path_factory.mktemp("seq") / "build"
    env = dict(os.environ, YOVMIN_BUILD=str(b))
    subprocess.run([sys.executable, "-m", "yovmin.characterize.sequential", "--cell", "dfrtp_1", "ebufn_2",
                    "--corner", CORNER, "--netlist", NETLIST, "--reduced", "-j", JOBS], env=env, check=True)
    with use_build(b):
        yield b


def _t(frame, **kw):
    m = frame
    for k, v in kw.items():
        m = m[m[k] == v]
    return m


def test_flop_tables_are_physical(build):
    t = load_frames("dfrtp_1", CORNER, NETLIST)[0]
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        g = _t(t, timing_type="rising_edge", table=table, i=0).sort_values("j")
        assert g["value"].is_monotonic_increasing and g["value"].iloc[0] > 0, table
    clr = _t(t, timing_type="clear", table="cell_fall").sort_values("j")
    assert clr["value"].is_monotonic_increasing and clr["value"].iloc[0] > 0
    ts_ps = kit.header(CORNER).time_scale_s * 1e12
    # setup and hold at the smallest slews against our committed measurement of the same point
    # (reports/seq_bounds_<netlist>.csv, tt_025C_1v80, 0.01/0.01 ns): within its measured absolute
    # bound, the bisection interval plus half the spread between the 5 % and 20 % pushout criteria
    # (schematic: setup rise 38.93 +- 10.86 ps, fall 83.85 +- 5.99; hold rise -21.71 +- 2.25, fall
    # -38.93 +- 11.98).  A sign flip, a factor of 2 or a unit slip on any of them lands outside.
    bounds = pd.read_csv(REPORTS / f"seq_bounds_{NETLIST}.csv")
    assert len(bounds) == 4
    for b in bounds.itertuples():
        ours = _t(t, timing_type=b.timing_type, table=b.table, i=b.i, j=b.j)["value"].iloc[0] * ts_ps
        assert abs(ours - b.value_ps) <= b.bound_ps, (b.timing_type, b.table, ours, b.value_ps, b.bound_ps)
    # recovery and removal at 0.01/0.01 ns against reports/seq_recovery_<netlist>.csv (the same
    # bisection, 1 ps resolution: bound 1 ps plus the 0.75 ps interval measured in seq_bounds)
    r0 = pd.read_csv(REPORTS / f"seq_recovery_{NETLIST}.csv").query("i == 0 and j == 0").iloc[0]
    step_ps = constraint.RESOLUTION_PS + float(bounds["bisection_interval_ps"].max())
    rec = _t(t, timing_type="recovery_rising", i=0, j=0)["value"].iloc[0] * ts_ps
    rem = _t(t, timing_type="removal_rising", i=0, j=0)["value"].iloc[0] * ts_ps
    assert abs(rec - r0["recovery_pushout_ps"]) <= step_ps, (rec, r0["recovery_pushout_ps"])
    assert abs(rem - r0["removal_ps"]) <= step_ps, (rem, r0["removal_ps"])
    mpw = _t(t, timing_type="min_pulse_width")
    assert len(mpw) == 3 and (mpw["value"] >= 0.01 / 0.6 - 1e-9).all()


def test_tristate_tables_are_physical(build):
    t = load_frames("ebufn_2", CORNER, NETLIST)[0]
    for tt in ("combinational", "three_state_enable", "three_state_disable"):
        for table in ("cell_rise", "cell_fall"):
            g = _t(t, timing_type=tt, table=table, i=0).sort_values("j")
            assert g["value"].is_monotonic_increasing and g["value"].iloc[0] > 0, (tt, table)
    assert set(_t(t, timing_type="combinational")["when"]) == {"!TE_B"}


def test_sta_reads_and_times_a_register_path(build):
    need("sta")
    libs = [build / "lib" / NETLIST / CORNER / f"{c}.lib" for c in ("dfrtp_1", "ebufn_2")]
    assert sorted(opensta.read_liberty(libs)) == sorted(kit.cell_name(c) for c in ("dfrtp_1", "ebufn_2"))
    out = subprocess.run([shutil.which("sta"), "-no_init", "-no_splash", "-exit", str(CASES / "seq_reg2reg.tcl")],
                         env=dict(os.environ, YOVMIN_LIBS=" ".join(map(str, libs)),
                                  YOVMIN_VERILOG=str(CASES / "seq_reg2reg.v")),
                         capture_output=True, text=True, check=True).stdout
    assert "Warning" not in out and "Error" not in out
    for line in ("library setup time", "library hold time", "library recovery time"):
        assert line in out, line
    text = libs[0].read_text()
    assert 'next_state : "D"' in text and 'clear : "!RESET_B"' in text
    assert 'three_state : "(TE_B)"' in libs[1].read_text()


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising", "recovery_rising", "removal_rising"])
def test_constraint_agrees_with_direct_pass_fail(build, timing_type):
    """A direct simulation 1 ps beyond the reported value passes and one 1 ps inside the
    last failing separation fails (bisection interval <= 1 ps resolution).  For removal:
    RESET_B released 1 ps later than the reported time after the clock edge leaves Q low;
    1 ps earlier than the last failing time, the clock edge captures D = 1."""
    from yovmin.spice import ngspice
    t = load_frames("dfrtp_1", CORNER, NETLIST)[0]
    row = _t(t, timing_type=timing_type, table="rise_constraint").iloc[0]
    check = next(c for c in constraint.CHECKS if (c.timing_type, c.table) == (timing_type, "rise_constraint"))
    x = row["value"] * kit.header(CORNER).time_scale_s
    r = constraint.job("dfrtp_1", CORNER, NETLIST, check, row["index_1"], row["index_2"])
    res = ngspice.run(r)  # cached: the bisection that produced the table entry
    assert res["x_pass"] == pytest.approx(x, abs=1e-15)
    assert res["x_pass"] - res["x_fail"] <= constraint.RESOLUTION_PS * 1e-12
    ok = ngspice.run(constraint.direct_job("dfrtp_1", CORNER, NETLIST, check, row["index_1"], row["index_2"],
                                           res["x_pass"] + 1e-12))
    bad = ngspice.run(constraint.direct_job("dfrtp_1", CORNER, NETLIST, check, row["index_1"], row["index_2"],
                                            res["x_fail"] - 1e-12))
    assert constraint.passes(ok, res["x_pass"] + 1e-12)
    assert not constraint.passes(bad, res["x_fail"] - 1e-12)


def test_recovery_and_removal_bracket_one_capture_boundary(build):
    """Recovery (latest RESET_B release before the clock that still captures with <= 10 %
    clock-to-q pushout) and removal (earliest release after the clock that leaves Q low) are
    two sides of one capture boundary of the flop: released as late after the clock as the
    recovery allows, the clock edge captures (removal fails); released 1 ps after the removal
    time, nothing is captured (recovery fails).  The kit's pair violates this for our netlists
    (its recovery release, 229 ps after the clock at 0.01/0.01, is past our removal time,
    219 ps extracted / 120 ps schematic): reports/kit_compare_seq.md."""
    from yovmin.spice import ngspice
    t = load_frames("dfrtp_1", CORNER, NETLIST)[0]
    ts = kit.header(CORNER).time_scale_s
    val = {tt: _t(t, timing_type=tt, i=0, j=0).iloc[0]["value"] * ts for tt in ("recovery_rising", "removal_rising")}
    rec, rem = val["recovery_rising"], val["removal_rising"]
    assert -rec < rem  # the last good capture comes before the first non-capture
    chk = {c.timing_type: c for c in constraint.CHECKS}
    cs, ps = (_t(t, timing_type="removal_rising", i=0, j=0).iloc[0][k] for k in ("index_1", "index_2"))
    x_rem = -rec  # removal separation at the recovery's release time
    r = ngspice.run(constraint.direct_job("dfrtp_1", CORNER, NETLIST, chk["removal_rising"], cs, ps, x_rem))
    assert not constraint.passes(r, x_rem)
    x_rec = -(rem + 1e-12)  # recovery separation 1 ps after the removal time
    r = ngspice.run(constraint.direct_job("dfrtp_1", CORNER, NETLIST, chk["recovery_rising"], cs, ps, x_rec))
    assert not constraint.passes(r, x_rec)


def test_yosys_maps_flops_onto_dfrtp(build):
    need("yosys")
    lib = build / "lib" / NETLIST / CORNER / "dfrtp_1.lib"
    out = subprocess.run([shutil.which("yosys"), "-c", str(CASES / "seq_dfflibmap.tcl")],
                         env=dict(os.environ, YOVMIN_LIB=str(lib), YOVMIN_VERILOG=str(CASES / "seq_dff.v")),
                         capture_output=True, text=True, check=True).stdout
    counts = [l.split() for l in out.splitlines() if "sky130_fd_sc_hd__dfrtp_1" in l]
    # stat prints "<count> <area> sky130_fd_sc_hd__dfrtp_1" (Yosys 0.69) or "cell   count"
    assert any("4" in parts for parts in counts), out[-2000:]
    assert "$_DFF" not in out.split("Printing statistics")[-1]
