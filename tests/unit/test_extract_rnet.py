"""Series R from a device terminal to its port, and the S/D resistance counted once."""
from pathlib import Path

import pytest

from yovmin.extract import lvs
from yovmin.extract.magic import layout_sd_resistance_only
from yovmin.extract.rnet import parse_netlist, terminal_resistance

CASE = Path(__file__).parents[1] / "cases" / "extract_rc_small.spice"


def test_series_and_parallel_paths_of_the_hand_written_case():
    net = parse_netlist(CASE.read_text())
    # Y.t1 -R0 235.56- Y.n0 -R2 2.22659- Y ; A.t0 -R5 158.275- A.n0 -R4 158.667- A
    assert terminal_resistance(net, "Y.t1", "Y") == pytest.approx(235.56 + 2.22659, rel=1e-9)
    assert terminal_resistance(net, "A.t0", "A") == pytest.approx(158.275 + 158.667, rel=1e-9)
    assert terminal_resistance(net, "Y", "Y") == 0.0
    loop = CASE.read_text().replace("R5 A.n0 A.t0 158.275", "R5 A.n0 A.t0 158.275\nR6 A A.t0 100")
    # 100 ohm in parallel with the 316.942 ohm series path
    assert terminal_resistance(parse_netlist(loop), "A.t0", "A") == pytest.approx(
        1 / (1 / 100 + 1 / 316.942), rel=1e-9)


def test_unjoined_terminal_is_an_error():
    with pytest.raises(ValueError, match="VGND"):
        terminal_resistance(parse_netlist(CASE.read_text()), "VGND", "Y")


def test_model_sd_resistance_off_only_where_extresist_put_layout_r():
    text = layout_sd_resistance_only(CASE.read_text())
    fets = {d.name: d.params for d in parse_netlist(text).devices}
    # drains Y.t0/Y.t1 hang on R elements; the sources VGND/VPWR have none in this case
    assert fets["X0"].get("nrd") == "0" and "nrs" not in fets["X0"]
    assert fets["X1"].get("nrd") == "0" and "nrs" not in fets["X1"]
    reduced = [c for c in lvs.cards(lvs.shorted(text)) if c[0].startswith("X")]
    assert [c[1:6] for c in reduced] == [["Y", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8"],
                                         ["Y", "A", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt"]]
    assert reduced[0][-2:] == ["w=0.65", "l=0.15"]


def test_nrd_already_written_is_refused():
    with pytest.raises(ValueError, match="nrd/nrs"):
        layout_sd_resistance_only(CASE.read_text().replace("w=0.65 l=0.15", "w=0.65 l=0.15 nrd=0.2"))
