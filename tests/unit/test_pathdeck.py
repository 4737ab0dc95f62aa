"""yovmin's own path netlist (yovmin.sta.pathdeck) for paths OpenSTA 3.1.0's write_path_spice
cannot write (it segfaults on ebufn_2 TE_B->Z: TE_B is not in Z's function "A"), and the
replay of its three_state_enable stage.  Case written by the project: tests/cases/
sta_tristate_path.txt (dfrtp_1 r0 CLK->Q, Q falling into the TE_B of ebufn_2 t0 and of a side
load t1, t0/Z rising into port y[0]) and sta_tristate_dcalc.txt (report_dcalc blocks)."""
import re
from pathlib import Path

import pytest

from yovmin import kit
from yovmin.corners import Corner
from yovmin.sta import pathdeck
from yovmin.sta import pathspice as ps
from yovmin.sta import replay

from kit_thresholds import KIT_THRESHOLDS

CASES = Path(__file__).parents[1] / "cases"
CORNER = Corner.parse("tt_025C_1v80")
DFF, TBUF = kit.cell_name("dfrtp_1"), kit.cell_name("ebufn_2")
PERIOD_S = 2e-9
LIB = replay.LibInfo(
    time_s=1e-9, cap_F=1e-12,
    thresholds=KIT_THRESHOLDS,
    cells={DFF: {"inputs": ["CLK", "D", "RESET_B"], "functions": {"Q": "IQ"}, "three_state": {},
                 "when": {}, "capacitance": {}},
           TBUF: {"inputs": ["A", "TE_B"], "functions": {"Z": "A"}, "three_state": {"Z": "TE_B"},
                  "when": {("Z", "A"): [("positive_unate", "combinational", None)],
                           ("Z", "TE_B"): [("negative_unate", "three_state_enable", None),
                                           ("positive_unate", "three_state_disable", None)]},
                  "capacitance": {}}})
PORTS = {c: kit.kit_subckt_ports(c) for c in (DFF, TBUF)}


def _case():
    path = ps.parse_paths((CASES / "sta_tristate_path.txt").read_text())[0]
    dcalc = ps.parse_dcalc((CASES / "sta_tristate_dcalc.txt").read_text())
    return path, dcalc, ps.stages(path, dcalc)


def _netlist(path=None, stages=None):
    p, _, st = _case()
    return pathdeck.write(path or p, stages or st, PORTS, {c: v["inputs"] for c, v in LIB.cells.items()},
                          CORNER.vdd_V, LIB.thresholds, LIB.time_s, "clk", PERIOD_S, "tristate case")


def _subckt(text, name):
    return re.search(rf"^\.subckt {name} .*?^\.ends$", text, re.M | re.S).group(0)


def test_load_lines_give_each_driver_its_net():
    path, _, stages = _case()
    assert path.loads == {"r0/Q": [("t0/TE_B", TBUF), ("t1/TE_B", TBUF)], "t0/Z": [("y[0]", "port")]}
    assert [s.arc for s in stages] == ["CLK^->Qv", "TE_Bv->Z^"]


def test_report_dcalc_tristate_edges_are_read_as_rise_and_fall():
    # report_dcalc (OpenSTA 3.1.0) writes a tristate arc's output edge as Z1, Z0, 0Z or 1Z
    _, dcalc, _ = _case()
    arcs = [(b["from_rf"], b["to_rf"], b["Delay"]) for b in dcalc[("t0/TE_B", "t0/Z")]]
    assert arcs == [("fall", "rise", 0.11), ("fall", "fall", 0.1), ("rise", "rise", 0.12)]


def test_netlist_has_the_shape_of_a_write_path_spice_deck():
    text = _netlist()
    inst = [l for l in text.splitlines() if l.startswith("xstage")]
    assert inst == ["xstage1 clk r0/CLK stage1", "xstage2 r0/CLK r0/Q t0/TE_B stage2",
                    "xstage3 t0/TE_B t0/Z y[0] stage3"]
    s2, s3 = _subckt(text, "stage2"), _subckt(text, "stage3")
    # the flop in the kit's port order, every pin on an inst/PIN node as OpenSTA names them
    assert f"xr0 {' '.join('r0/' + p for p in PORTS[DFF])} {DFF}" in s2
    # the side load t1 on r0/Q: its other input low, no source on the pin the net drives
    assert f"xt1 {' '.join('t1/' + p for p in PORTS[TBUF])} {TBUF}" in s2
    assert re.search(r"^v\d+ t1/A 0 0\.000$", s2, re.M) and "t1/TE_B 0" not in s2
    assert re.findall(r"^R\d+ r0/Q (\S+) 1\.000e-04$", s2, re.M) == ["t0/TE_B", "t1/TE_B"]
    # the stage gate: sources on its side input and supplies, none on the path input
    assert re.search(r"^v\d+ t0/A 0 0\.000$", s3, re.M) and "t0/TE_B 0" not in s3
    assert re.search(r"^v\d+ t0/VPWR 0 1\.800$", s3, re.M) and re.search(r"^v\d+ t0/VNB 0 0\.000$", s3, re.M)
    for s in (s2, s3):   # source names unique inside each subckt, as ngspice needs
        names = re.findall(r"^(v\d+) ", s, re.M)
        assert len(names) == len(set(names)) > 0
    # the clock: three cycles, rising at period/10 + k * period
    rises = ps.edges(ps.source_pwl(text, "clk"), 1.8, "rise")
    assert rises == pytest.approx([0.2e-9, 2.2e-9, 4.2e-9], rel=1e-6)


def test_replay_of_the_enable_stage_switches_its_data_input_while_the_output_is_released():
    path, dcalc, _ = _case()
    netlists = {c: Path(f"/build/netlists/extracted/{kit.short_name(c)}.spice") for c in (DFF, TBUF)}
    r = replay.build(path, dcalc, _netlist(), CORNER, LIB, netlists, "extracted", 5e-15, PORTS,
                     source="yovmin template")
    assert r.source == "yovmin template" and "netlist: yovmin template" in r.deck.splitlines()[0]
    assert [m.split()[2] for m in r.deck.splitlines() if m.startswith("meas tran")] == \
        ["s0_delay", "s0_slew", "s1_delay", "s1_slew", "path_delay"]
    assert re.search(r"^Cend y_0_ 0 5e-15$", r.deck, re.M)
    # Q falls at the second clock edge (2.2 ns): D high at the first edge, low at the second
    d = re.search(r"^v\d+ r0_D 0 pwl\((.*)\)$", r.deck, re.M).group(1).split()
    assert float(d[1]) == 1.8 and float(d[-1]) == 0
    # Z rises when TE_B falls, so A is high at that edge; it is low while t0 drives Z (before the
    # first edge, in reset), so that Z floats low when A rises between the two edges
    a = re.search(r"^v\d+ t0_A 0 pwl\((.*)\)$", r.deck, re.M).group(1).split()
    t, v = [float(x) for x in a[0::2]], [float(x) for x in a[1::2]]
    assert v[0] == 0 and v[-1] == 1.8
    assert 0.2e-9 < t[-2] < t[-1] < 2.2e-9
    # the side load's data input stays a constant low
    assert not re.search(r"t1_A 0 pwl", r.deck)
    # and Z starts at the low rail whether or not t0 drove it before the first edge
    assert re.findall(r"^\.ic .*$", r.deck, re.M) == [".ic v(t0_Z)=0"]


def test_disable_arcs_are_refused_and_enable_edges_set_the_data_input():
    path, _, stages = _case()
    st = stages[1]
    deck = ps.rename_nodes(_netlist())
    disable = ps.Stage(st.instance, st.cell, st.from_pin, st.to_pin, "rise", "fall", st.in_slew, st.load,
                       st.sta_delay, st.sta_slew)
    with pytest.raises(ps.PathDeckError, match="three_state_disable"):
        replay._sensitise(deck, disable, LIB, 1.8, 1e-9)
    # launched by a port, Z is released from the start (its .ic sets it): A holds its final value
    port = replay._sensitise(deck, st, LIB, 1.8, None)
    assert re.search(r"^v\d+ t0_A 0 1\.8$", port, re.M)
    # the enable edge to a low output (Z0) drives A low
    z0 = ps.Stage(st.instance, st.cell, st.from_pin, st.to_pin, "fall", "fall", st.in_slew, st.load,
                  st.sta_delay, st.sta_slew)
    assert re.search(r"^v\d+ t0_A 0 pwl\(0 1\.8 \S+ 1\.8 \S+ 0\)$", replay._sensitise(deck, z0, LIB, 1.8, 1e-9), re.M)


def test_a_stage_that_drives_no_later_point_is_an_error():
    path, _, stages = _case()
    path.points = path.points[:3]     # ends at t0/Z, the last stage's driver
    with pytest.raises(ps.PathDeckError, match="drives no later point"):
        _netlist(path, stages)
