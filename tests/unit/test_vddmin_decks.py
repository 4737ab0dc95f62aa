"""Ring and chain deck templates: strict rendering, identical instance lists (same draws), inputs."""
import re

import numpy as np
import pytest

from yovmin import provenance

from yovmin.spice import deck
from yovmin.vddmin import montecarlo, ring, static_chain
from yovmin.vddmin.ring import DECKS, Setup


def x_lines(text):
    return [l.split() for l in text.splitlines() if l.startswith("X")]


@pytest.mark.parametrize("gate", ring.GATES)
def test_ring_and_chain_have_the_same_instances_in_the_same_order(build, gate):
    """agauss is drawn per instance in netlist order: same instances + same seed = same devices."""
    s = Setup(gate, 11, 25, kind="schematic")
    r, c = x_lines(ring.ring_deck(s, 7)), x_lines(static_chain.chain_deck(s, 7))
    assert [l[0] for l in r] == [f"X{k}" for k in range(1, 12)]
    assert [(l[0], l[-1]) for l in r] == [(l[0], l[-1]) for l in c]
    # Only the signal input differs: ring stage k reads y(k-1), every chain stage reads y0.
    assert [l[1] for l in r] == [f"y{k - 1}" for k in range(1, 12)]
    assert [l[1] for l in c] == ["y0"] * 11
    assert [l[2:] for l in r] == [l[2:] for l in c]


def test_nand_unused_inputs_tied_to_vpwr(build):
    # kit port order of nand3_1: A B C VGND VNB VPB VPWR Y
    assert ring.stage_ports("nand3_1", "y0", "y1") == "y0 vpwr vpwr 0 0 vpwr vpwr y1"
    assert ring.stage_ports("inv_1", "y0", "y1") == "y0 0 0 vpwr vpwr y1"


@pytest.mark.parametrize("make", [ring.ring_deck, static_chain.chain_deck])
def test_decks_render_fully(build, make):
    text = make(Setup("nand2_1", 31, -40, kind="schematic"), 123)
    assert "${" not in text
    assert ".option temp=-40" in text and ".option seed=123" in text
    assert "tt_mm" in text


def test_chain_margin_compares_last_node_with_first_stage(build):
    """The chain is the ring cut open: y_N is checked against stage 1's inversion voltage."""
    text = static_chain.chain_deck(Setup("inv_1", 5, 25, kind="schematic"), 1)
    assert re.search(r"let yk\[1\] = yhi\[4\]\n  let mg = 1 \* pol \* \(yk - vms\[0\]\)", text)
    assert re.search(r"let yk\[1\] = yhi\[1\]\n  let mg = -1 \* pol \* \(yk - vms\[2\]\)", text)


def test_chain_levels_are_transfer_curves_cascaded(build):
    """Every stage input is on y0 (one sweep gives every stage's own curve); level k is curve k
    read at level k-1, from input 0 (ylo) and from input VDD (yhi), in stage order."""
    n = 5
    text = static_chain.chain_deck(Setup("inv_1", n, 25, kind="schematic"), 1)
    stages = re.findall(r"^X(\d+) (\S+) ", text, re.M)
    assert stages == [(str(k), "y0") for k in range(1, n + 1)]
    lo = text[text.index("let yin = 0\n"):text.index("let yin = vtop")]
    hi = text[text.index("let yin = vtop"):text.index("destroy $curplot", text.index("let yin = vtop"))]
    for part, which in ((lo, "ylo"), (hi, "yhi")):
        reads = re.findall(r"let yin = v\(y(\d+)\)\[j\] \* \(1 - f\) \+ v\(y\1\)\[j1\] \* f", part)
        assert reads == [str(k) for k in range(1, n + 1)]
        assert re.findall(rf"let {{\$st}}\.{which}\[(\d+)\] = yin", part) == [str(k) for k in range(n)]


def test_cascade_index_rule_reads_the_sweep_grid():
    """The deck's index rule (sweep VDD -> 0 in SWEEP_POINTS steps, j = floor((VDD - y)/step),
    clamped) interpolates a curve exactly where it is linear, at both ends and inside."""
    v, n = 0.25, static_chain.SWEEP_POINTS
    vin = v - np.arange(n + 1) * (v / n)
    curve = 0.3 - 0.7 * vin
    for y in (0.0, v, 0.1234, v / n * 17):
        jr = (vin[0] - y) / (vin[0] - vin[1])
        j = min(max(int(np.floor(jr)), 0), n - 1)
        f = jr - j
        assert abs(curve[j] * (1 - f) + curve[j + 1] * f - (0.3 - 0.7 * y)) < 1e-12


def test_every_per_stage_template_has_only_declared_keys():
    keys = {"stage.sp": {"k", "ports", "subckt"}, "chain_vtc.sp": {"k", "km1"}, "chain_margin.sp": {"k", "km1", "knext0", "sign"},
            "chain_cascade.sp": {"k", "km1", "which"},
            "vth_probe.sp": {"k", "dev", "model", "tag"}}
    for name, want in keys.items():
        assert deck.placeholders((DECKS / name).read_text()) == want, name


@pytest.mark.parametrize("bad", [dict(gate="nor2_1"), dict(stages=10), dict(stages=1), dict(lib="bsim"),
                                 dict(criterion="half"), dict(parasitics="r")])
def test_bad_setup_is_named(bad):
    args = dict(gate="inv_1", stages=11, temp_C=25) | bad
    with pytest.raises(ValueError, match=str(list(bad.values())[0])):
        Setup(**args)


def test_sample_seeds_are_distinct_and_positive():
    seeds = [montecarlo.sample_seed(b, i) for b in (1, 2, 3) for i in range(1000)]
    assert len(set(seeds)) == len(seeds) and min(seeds) > 0


def test_parse_refuses_changed_devices():
    res = {"vddmin_mV": 200, "vfail_mV": 199, "steps": 9, "vth_first_x1_x0": 0.77, "vth_last_x1_x0": 0.78}
    with pytest.raises(Exception, match="devices changed"):
        ring.parse("d", res)
    res["vth_last_x1_x0"] = 0.77
    assert ring.parse("d", res)["vddmin_mV"] == 200


def test_agreement_and_summary(tmp_path):
    a = montecarlo.agreement(np.array([200, 210, 190]), np.array([198, 211, 180]))
    assert a["mean_mV"] == pytest.approx(11 / 3) and a["worst_abs_mV"] == 10 and a["min_mV"] == -1
    s = Setup("inv_1", 11, 25, kind="extracted")
    p = tmp_path / "v.csv"
    montecarlo.update_summary(montecarlo.summary_row("ring", s, np.array([200, 204])), p)
    montecarlo.update_summary(montecarlo.summary_row("ring", s, np.array([210, 214])), p)
    montecarlo.update_summary(montecarlo.summary_row("chain", s, np.array([190])), p)
    lines = p.read_text().splitlines()
    assert lines[0] == "gate,stages,temp_C,method,samples,mean_mV,sigma_mV,min_mV,max_mV,provenance"
    cur = provenance.CURRENT   # each row stamped with the fixes of the code that made it
    assert lines[1:] == [f"inv_1,11,25,chain,1,190.0,nan,190,190,{cur}", f"inv_1,11,25,ring,2,212.0,2.8,210,214,{cur}"]


# Per-stage / per-device fragments, rendered into the full decks; every other template is a deck.
FRAGMENTS = {"stage.sp", "chain_cascade.sp", "chain_vtc.sp", "chain_margin.sp", "vth_probe.sp",
             "mismatch_device.sp", "mismatch_probe.sp"}


def test_every_deck_template_sets_gmin():
    """ngspice's default gmin (1e-12 S) raised the 11-stage chain VDDmin by 54 mV at 25 C and
    169 mV at -40 C: every full deck in decks/ must lower it (1e-15 S, as the subvt decks)."""
    decks = sorted(p for p in DECKS.glob("*.sp") if p.name not in FRAGMENTS)
    assert {p.name for p in decks} >= {"ring.sp", "chain.sp", "mismatch_vth.sp"}
    for p in decks:
        text = p.read_text()
        assert re.search(r"^\.end\s*$", text, re.M), f"{p.name}: not a full deck; list it in FRAGMENTS"
        assert re.search(r"^\.option gmin=\$\{gmin\}\s*$", text, re.M), p.name
    for p in (DECKS / f for f in FRAGMENTS):
        assert not re.search(r"^\.end\b", p.read_text(), re.M), p.name
    assert float(ring.GMIN_S) == 1e-15


@pytest.mark.parametrize("make", [ring.ring_deck, static_chain.chain_deck])
def test_rendered_decks_carry_gmin_1e_15(build, make):
    text = make(Setup("inv_1", 11, 25, kind="schematic"), 1)
    assert re.findall(r"^\.option gmin=(\S+)", text, re.M) == ["1e-15"]
    assert re.findall(r"^\.option vntol=(\S+)", text, re.M) == ["0.0001"]


def test_mismatch_deck_carries_gmin_1e_15(build):
    from yovmin.vddmin import mismatch
    assert re.findall(r"^\.option gmin=(\S+)", mismatch.deck_text("combined", 2), re.M) == ["1e-15"]


def test_tables_read_back_the_per_sample_csv_names(tmp_path, monkeypatch):
    """tables.py pairs ring and chain files of one sample set by the names montecarlo writes."""
    from yovmin.vddmin import tables
    monkeypatch.setenv("YOVMIN_BUILD", str(tmp_path))
    rows = [dict(sample=i, seed=i, vddmin_mV=v, vfail_mV=v - 1, steps=10, wall_s=2.0, analysis_s=1.0)
            for i, v in enumerate((150, 170, 160))]
    for m, shift in (("ring", 0), ("chain", 4)):
        s = Setup("nand2_1", 31, -40, kind="extracted")
        montecarlo._write_samples(montecarlo.per_sample_csv(m, s, 5, 3),
                                  [r | {"vddmin_mV": r["vddmin_mV"] - shift} for r in rows])
    sets = tables.per_sample_sets(tmp_path / "vddmin")
    assert list(sets) == [("nand2_1", 31, -40.0, "combined", "extracted", 5, 3)]
    assert "| nand2_1 x31 -40 C combined s5 n3 | 3 | +4.0 | 0.0 | +4 | +4 | 4 |" in tables.agreement_table(sets)
    assert "| ring | 3 | 2.0 | 0.20 | 10.0 | 6 |" in tables.timing_table(sets)


def test_ring_control_reads_only_the_saved_node(build):
    """``.save v(y1)``: the control block may read no other node voltage (it would be missing)."""
    text = ring.ring_deck(Setup("nand2_1", 5, 25, kind="schematic"), 1)
    assert re.findall(r"^\.save (.*)$", text, re.M) == ["v(y1)"]
    control = text[text.index(".control"):text.index(".endc")]
    assert set(re.findall(r"\bv\(\w+\)", control)) == {"v(y1)"}


def test_parasitics_choice_names_its_rows_and_files(build):
    """The rejected R-shorted netlist ("c") never mixes with the default R+C rows."""
    rc, c = Setup("inv_1", 11, -40, kind="extracted"), Setup("inv_1", 11, -40, kind="extracted", parasitics="c")
    assert montecarlo.method_name("ring", rc) == "ring" and montecarlo.method_name("ring", c) == "ring-c"
    assert montecarlo.per_sample_csv("ring", rc, 1, 100).name == "ring_inv_1_11_-40C_combined_extracted_swing_s1_n100.csv"
    assert montecarlo.per_sample_csv("chain", c, 1, 100).name == "chain_inv_1_11_-40C_combined_extracted-c_s1_n100.csv"
