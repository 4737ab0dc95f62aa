"""Magic R+C extraction from the kit layouts, checked by netgen LVS against the kit netlist."""
import re
import shutil

import pytest

from conftest import need
from yovmin import kit
from yovmin.extract import lvs, magic

pytestmark = pytest.mark.tools

# Device counts of the kit's own transistor netlist (sky130A sky130_fd_sc_hd.spice, X lines
# of each subckt), measured 2026-12-16; Magic 8.3 rev 629 extracts the same number.
KIT_DEVICES = {"inv_1": 2, "dfrtp_1": 28}


def _kit_listing():
    return {d: sorted(p.name for p in d.iterdir())
            for d in (kit.mag_view("inv_1").parent, kit.spice_netlist().parent)}


def _kit_device_lines(cell):
    return [l for l in kit.kit_subckt_text(cell).splitlines() if l.startswith("X")]


@pytest.mark.parametrize("cell", ["inv_1", "dfrtp_1"])
def test_extraction_from_scratch_passes_lvs(cell, build):
    need("magic"), need("netgen")
    before = _kit_listing()
    e = magic.extract(cell)
    assert not e.reused
    assert e.netlist == build / "netlists" / "extracted" / f"{cell}.spice"
    assert _kit_listing() == before, "nothing may be written beside the kit's layouts or netlist"
    name, ports = lvs.subckt_ports(e.netlist)
    assert (name, ports) == (kit.cell_name(cell), kit.kit_subckt_ports(cell))
    assert e.counts.devices == KIT_DEVICES[cell] == len(_kit_device_lines(cell))
    assert e.counts.resistors > 0 and e.counts.capacitors > 0, "R and C parasitics must be extracted"
    assert e.lvs.startswith("match")


def test_inv_1_sizes_equal_the_kit_netlist(build):
    need("magic"), need("netgen")
    text = magic.extracted_netlist("inv_1").read_text()
    got = sorted(re.findall(r"(sky130_fd_pr__\w+) .*w=([\d.]+) l=([\d.]+)", text))
    # kit netlist: nfet_01v8 w=650000u l=150000u, pfet_01v8_hvt w=1e+06u l=150000u (scale 1u)
    assert got == [("sky130_fd_pr__nfet_01v8", "0.65", "0.15"), ("sky130_fd_pr__pfet_01v8_hvt", "1", "0.15")]


def test_rerun_reuses_and_force_reextracts(build):
    need("magic"), need("netgen")
    first = magic.extract("inv_1")
    mtime = first.netlist.stat().st_mtime_ns
    again = magic.extract("inv_1")
    assert again.reused and again.netlist.stat().st_mtime_ns == mtime
    forced = magic.extract("inv_1", force=True)
    assert not forced.reused and forced.netlist.stat().st_mtime_ns > mtime


def test_planted_length_change_fails_lvs(build, tmp_path):
    need("magic"), need("netgen")
    good = magic.extracted_netlist("inv_1")
    text = good.read_text()
    bad_text = re.sub(r"^(X0 .* l=)0\.15$", r"\g<1>0.3", text, count=1, flags=re.M)
    assert bad_text != text
    bad = tmp_path / "inv_1_long.spice"
    bad.write_text(bad_text)
    with pytest.raises(lvs.LVSError, match=r"inv_1.*l circuit1: 0\.3 +circuit2: 0\.15"):
        lvs.check("inv_1", bad)


def test_missing_parasitic_resistor_splits_a_net_and_fails_lvs(build, tmp_path):
    need("magic"), need("netgen")
    text = magic.extracted_netlist("inv_1").read_text()
    # drop the resistor that joins the nfet drain piece Y.t0 to Y
    line = next(l for l in text.splitlines() if re.fullmatch(r"R\d+ Y Y\.t0 \S+", l))
    bad = tmp_path / "inv_1_open.spice"
    bad.write_text(text.replace(line + "\n", ""))
    with pytest.raises(lvs.LVSError, match="inv_1"):
        lvs.check("inv_1", bad)


def test_missing_cell_is_named(build):
    with pytest.raises(kit.KitError, match="nosuch_1"):
        magic.extract("nosuch_1")


def test_magic_script_failure_is_detected(build):
    need("magic")
    with pytest.raises(magic.ExtractionError, match=r"nosuch_1.*step load"):
        magic.run_magic("nosuch_1", build / "extract" / "nosuch_1")


# Series R from each inv_1 source/drain to its port computed from the layout itself: the kit
# .mag rasterised (5 nm) into diffusion/li1/met1 sheets joined by licon/mcon cuts, with the
# sky130A.tech ngspice() values (ndiff 120, pdiff 197, li 12.8 ohm/sq; ndc 185, pdc 585,
# mcon 9.3 ohm per cut), current injected along the channel edge, 2-D finite-difference solve
# (benchmarks/rx_geometry.py, 2026-12-16).  Magic 8.3 rev 629 gives 167.0 / 152.9 / 264.9 /
# 236.5 ohm for the same paths (+15 / +13 / +3 / +4 %: it lumps the terminal at the middle of
# the channel edge), hence 20 %.
LAYOUT_SD_OHM = {("sky130_fd_pr__nfet_01v8", "s"): 145.8, ("sky130_fd_pr__nfet_01v8", "d"): 135.6,
                 ("sky130_fd_pr__pfet_01v8_hvt", "s"): 258.1, ("sky130_fd_pr__pfet_01v8_hvt", "d"): 226.7}


def _model_rsh(model, w_um):
    """The BSIM rsh of the combined library's cards (models_fet.spice: swx_nrds)."""
    return {"sky130_fd_pr__nfet_01v8": 89.1 / w_um + 443.5,
            "sky130_fd_pr__pfet_01v8_hvt": 361.0 / w_um + 1489.0}[model]


def test_inv_1_source_drain_resistance_is_the_layouts_counted_once(build):
    """Extracted R to the port plus the model's own rsh*nrs (nrs default 0.14/w) must equal the
    layout's resistance, not twice it (before the fix: 292 ohm on the nfet source for 146)."""
    need("magic"), need("netgen")
    from yovmin.extract.rnet import parse_netlist, terminal_resistance
    net = parse_netlist(magic.extracted_netlist("inv_1").read_text())
    assert len(net.devices) == 2
    for dev in net.devices:
        w = float(dev.params["w"])
        for term in "sd":
            node = getattr(dev, term)
            n_sq = float(dev.params.get(f"nr{term}", 0.14 / w))
            total = terminal_resistance(net, node, node.split(".")[0]) + _model_rsh(dev.model, w) * n_sq
            assert total == pytest.approx(LAYOUT_SD_OHM[dev.model, term], rel=0.20), (dev.name, term, total)
