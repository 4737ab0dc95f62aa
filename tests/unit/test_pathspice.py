"""The fixes yovmin makes to OpenSTA 3.1.0 write_path_spice decks, on a deck of the same shape
written by the project (tests/cases/sta_path_deck.sp: dfrtp_1 CLK->Q, fa_1 A->COUT, inv_1 A->Y
to output port y[0]; its STA points and report_dcalc arcs in sta_path_deck.txt / sta_path_dcalc.txt)."""
import re
from pathlib import Path

import pytest

from yovmin import kit
from yovmin.corners import Corner
from yovmin.sta import pathspice as ps
from yovmin.sta import replay

from kit_thresholds import KIT_THRESHOLDS

CASES = Path(__file__).parents[1] / "cases"
CORNER = Corner.parse("tt_025C_1v80")
FULL = {c: kit.cell_name(c) for c in ("dfrtp_1", "fa_1", "inv_1")}
LIB = replay.LibInfo(
    time_s=1e-9, cap_F=1e-12,
    thresholds=KIT_THRESHOLDS,
    cells={FULL["dfrtp_1"]: {"inputs": ["CLK", "D", "RESET_B"], "functions": {"Q": "IQ"}, "three_state": {},
                             "when": {}, "capacitance": {}},
           FULL["fa_1"]: {"inputs": ["A", "B", "CIN"],
                          "functions": {"COUT": "(A&B) | (A&CIN) | (B&CIN)"}, "three_state": {},
                          "when": {("COUT", "A"): [("positive_unate", "combinational", None)]},
                          "capacitance": {}},
           FULL["inv_1"]: {"inputs": ["A"], "functions": {"Y": "(!A)"}, "three_state": {},
                           "when": {("Y", "A"): [("negative_unate", "combinational", None)]},
                           "capacitance": {}}})
OUTPUT_LOAD_F = 5e-15


def _case():
    path = ps.parse_paths((CASES / "sta_path_deck.txt").read_text())[0]
    dcalc = ps.parse_dcalc((CASES / "sta_path_dcalc.txt").read_text())
    return path, dcalc, (CASES / "sta_path_deck.sp").read_text()


def _build(path=None, end_cap=OUTPUT_LOAD_F):
    p, dcalc, deck = _case()
    netlists = {c: Path(f"/build/netlists/extracted/{kit.short_name(c)}.spice") for c in FULL.values()}
    ports = {c: kit.kit_subckt_ports(c) for c in FULL.values()}
    return replay.build(path or p, dcalc, deck, CORNER, LIB, netlists, "extracted", end_cap, ports)


def _opensta_subckt_names(text: str) -> list[str]:
    """What OpenSTA 3.1.0 (WriteSpice.cc findCellSubckts) takes as subckt names: the last token of X lines."""
    return [line.split()[-1] for line in text.splitlines() if line[:1] in "xX" and len(line.split()) > 1]


def test_stub_file_has_only_headers_in_the_kit_port_order():
    ports = {FULL["inv_1"]: kit.kit_subckt_ports("inv_1"), FULL["fa_1"]: kit.kit_subckt_ports("fa_1")}
    stubs = ps.subckt_stubs(ports)
    heads = [line.split() for line in stubs.splitlines() if line.startswith(".subckt")]
    assert {h[1]: h[2:] for h in heads} == ports
    # the kit netlist trips OpenSTA's last-token rule (a transistor's "l=150000u" is no subckt) ...
    assert any(not n.startswith("sky130_") for n in _opensta_subckt_names(kit.kit_subckt_text("inv_1")))
    # ... the stub file has no X line at all, so every name OpenSTA collects is defined
    assert _opensta_subckt_names(stubs) == []


def test_stub_includes_are_replaced_by_the_real_netlists():
    deck = _build().deck
    assert "path_1.subckt" not in deck and "/nonexistent/models.sp" not in deck
    includes = re.findall(r'^\.include "([^"]+)"', deck, re.M)
    assert sorted(Path(i).name for i in includes) == ["dfrtp_1.spice", "fa_1.spice", "inv_1.spice"]
    assert f'.lib "{kit.model_lib("combined")}" tt' in deck
    assert ".option temp=25" in deck
    with pytest.raises(ps.PathDeckError, match="empty deck"):
        ps.strip_control("")


def test_every_stage_gets_a_delay_and_slew_measure_at_the_library_thresholds():
    r = _build()
    meas = [l for l in r.deck.splitlines() if l.startswith("meas tran")]
    names = [l.split()[2] for l in meas]
    assert names == ["s0_delay", "s0_slew", "s1_delay", "s1_slew", "s2_delay", "s2_slew", "path_delay"]
    assert r.expect == tuple(names)
    # 50 % delay thresholds and 20/80 % slew thresholds of 1.8 V; nodes without '/' or '['
    s1 = meas[2]
    assert "trig v(f0_A) val=0.9 rise=1" in s1 and "targ v(f0_COUT) val=0.9 rise=1" in s1
    assert "val=1.44 fall=1" in meas[5] and "val=0.36 fall=1" in meas[5]
    assert "targ v(y_0_) val=0.9 fall=1" in meas[-1]
    assert ".meas" not in r.deck.lower().replace("meas tran", "")


def test_path_only_replay_is_the_same_deck_without_the_stage_measures():
    p, dcalc, deck = _case()
    netlists = {c: Path(f"/build/netlists/extracted/{kit.short_name(c)}.spice") for c in FULL.values()}
    ports = {c: kit.kit_subckt_ports(c) for c in FULL.values()}
    full = _build()
    only = replay.build(p, dcalc, deck, CORNER, LIB, netlists, "extracted", OUTPUT_LOAD_F, ports,
                        stage_measures=False)
    assert only.expect == ("path_delay",)
    assert [l.split()[2] for l in only.deck.splitlines() if l.startswith("meas tran")] == ["path_delay"]
    drop = lambda text: [l for l in text.splitlines() if l and not re.match(r"(meas tran|echo \"YOVMIN) s\d+_", l)]
    assert drop(only.deck)[2:] == drop(full.deck)[2:]   # past the header's placeholder values


def test_output_port_load_is_added_and_a_register_endpoint_is_instantiated():
    deck = _build(end_cap=5e-15).deck
    assert re.search(r"^Cend y_0_ 0 5e-15$", deck, re.M)
    assert "Cend" not in _build(end_cap=0.0).deck.replace("Cend y_0_ 0 0", "")
    p, _, _ = _case()
    p.points[-1] = ps.Point("r1/D", "fall", 0.6, 0.04, FULL["dfrtp_1"])
    deck = _build(path=p).deck
    xend = next(l for l in deck.splitlines() if l.startswith("xend "))
    assert xend.split()[1:] == ["0", "r1_D", "0", "0", "0", "end_vdd", "end_vdd", "end_Q", FULL["dfrtp_1"]]


def test_tran_stops_after_the_sta_arrival():
    r = _build()
    tran = next(l for l in r.deck.splitlines() if l.startswith("tran "))
    tstop = float(tran.split()[2])
    launch = 5.5e-9        # second rising clock edge of the case deck
    assert ".tran 1e-13 1.55e-08" not in r.deck
    assert tstop >= launch + 0.6e-9 * 2
    p, _, _ = _case()
    for pt in p.points:
        pt.arrival *= 10
    tran10 = next(l for l in _build(path=p).deck.splitlines() if l.startswith("tran "))
    assert float(tran10.split()[2]) - launch == pytest.approx(10 * (tstop - launch), rel=1e-3)


def test_launching_register_starts_in_reset_and_switches_on_the_second_edge():
    deck = _build().deck
    d = re.search(r"^v1 r0_D 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    t = [float(x) for x in d[0::2]]
    v = [float(x) for x in d[1::2]]
    assert v[0] == 0 and v[-1] == 1.8                 # Q rises: D low at edge 1, high at edge 2
    assert 0.5e-9 < t[-1] < 5.5e-9
    rst = re.search(r"^v2 r0_RESET_B 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    assert float(rst[1]) == 0 and float(rst[-1]) == 1.8 and float(rst[-2]) < 0.5e-9
    # the clock ramps take STA's clock slew (0.023 ns, 20-80 %) instead of OpenSTA's 16.6 ps
    clk = ps.source_pwl(deck, "clk")
    assert clk[2][0] - clk[1][0] == pytest.approx(0.023e-9 / 0.6, rel=1e-3)


def test_side_inputs_sensitise_the_arc():
    deck = _build().deck
    b = re.search(r"^v1 f0_B 0 (\S+)$", deck, re.M).group(1)
    cin = re.search(r"^v2 f0_CIN 0 (\S+)$", deck, re.M).group(1)
    # OpenSTA wrote B = CIN = 0, where COUT = maj(A, B, CIN) cannot follow A
    assert {float(b), float(cin)} == {0.0, 1.8}
    with pytest.raises(ps.PathDeckError, match="no side-input state"):
        ps.side_inputs("(A&B)", ["A", "B"], "A", "rise", "fall")


def test_wire_resistors_and_node_names():
    deck = _build().deck
    assert "1.000e-04" not in deck
    assert re.search(r"^R1 r0_Q f0_A 1$", deck, re.M)
    assert "/" not in "".join(l for l in deck.splitlines() if l[:1] in "xvRC")
