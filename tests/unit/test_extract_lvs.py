"""Netlist reduction used before LVS: parasitic R shorted, C dropped, devices untouched."""
from pathlib import Path

from yovmin.extract import lvs

CASE = Path(__file__).parents[1] / "cases" / "extract_rc_small.spice"


def test_counts_of_hand_written_rc_netlist():
    c = lvs.count_elements(CASE)
    assert (c.devices, c.resistors, c.capacitors) == (2, 6, 2)


def test_ports_read_across_continuation_line():
    assert lvs.subckt_ports(CASE) == ("tiny_inv", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])


def test_shorting_merges_split_nets_onto_their_port_names():
    cards = lvs.cards(lvs.shorted(CASE.read_text()))
    devices = [c for c in cards if c[0].startswith("X")]
    assert [c[1:5] for c in devices] == [["Y", "A", "VGND", "VNB"], ["Y", "A", "VPWR", "VPB"]]
    assert devices[0][5:] == "sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15".split()
    assert not [c for c in cards if c[0][0] in "RC"]


def test_a_missing_resistor_leaves_the_net_split():
    text = "\n".join(l for l in CASE.read_text().splitlines() if not l.startswith("R1 "))
    devices = [c for c in lvs.cards(lvs.shorted(text)) if c[0].startswith("X")]
    assert devices[0][1] == "Y.t0" and devices[1][1] == "Y"


def test_port_order_other_than_the_kits_is_an_error(tmp_path):
    import pytest
    from yovmin.extract import magic
    swapped = tmp_path / "inv_1.spice"
    swapped.write_text(".subckt sky130_fd_sc_hd__inv_1 Y A VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(magic.ExtractionError, match="inv_1.*A VGND VNB VPB VPWR Y"):
        magic._check_ports("inv_1", swapped)


def test_keep_c_renames_capacitors_onto_merged_nets_and_keeps_their_values():
    """The ring decks' netlist: R shorted, every C kept (C1 on Y.t0 moves to Y), devices as in LVS."""
    cards = lvs.cards(lvs.shorted(CASE.read_text(), keep_c=True))
    assert [c for c in cards if c[0][0] == "C"] == [["C0", "A", "Y", "0.0476f"], ["C1", "Y", "VNB", "0.04449f"]]
    assert not [c for c in cards if c[0][0] == "R"]
    assert [c for c in cards if c[0][0] == "X"] == [c for c in lvs.cards(lvs.shorted(CASE.read_text()))
                                                   if c[0][0] == "X"]


def test_keep_c_drops_a_capacitor_whose_ends_merge():
    text = CASE.read_text().replace("C1 Y.t0 VNB", "C1 Y.t0 Y.n0")
    caps = [c[0] for c in lvs.cards(lvs.shorted(text, keep_c=True)) if c[0][0] == "C"]
    assert caps == ["C0"]
