"""Leakage is read on the return rails; the supply side must agree where it is above its float floor."""
import pytest

from yovmin.characterize import leakage


def test_return_side_below_supply_floor_is_taken():
    # nand2_1 tt_n40C_0v60, inputs low (ngspice 45, extracted): I(VGND) 1.06e-17 A, supply side at
    # its floor (I(VPWR) -2.22045e-16 A, I(VPB) -1.51788e-17 A): the sides differ 13x and it is not an error
    leakage.check_kcl("nand2_1 !A&!B", 0.6, 0.6 * 1.0591e-17 * 1e9, 0.6 * 2.37224e-16 * 1e9)


def test_sides_disagreeing_above_the_floor_is_an_error():
    # nand2_1 tt_025C_1v80 A&B: supply 3.0086e-12 A, return 3.0075e-12 A agree (0.04 %); a 10 % gap is refused
    leakage.check_kcl("ok", 1.8, 1.8 * 3.0075e-12 * 1e9, 1.8 * 3.0086e-12 * 1e9)
    with pytest.raises(ValueError, match="disagree"):
        leakage.check_kcl("bad", 1.8, 1.8 * 2.7e-12 * 1e9, 1.8 * 3.0086e-12 * 1e9)


def test_non_positive_return_current_is_an_error():
    with pytest.raises(ValueError, match="not positive"):
        leakage.check_kcl("neg", 0.6, -1e-9, 1e-7)


def test_every_state_echoes_both_sides():
    class S:
        inputs = ["a", "b"]
        vdd = 0.6

        @staticmethod
        def pwl(arc, st, *t):
            return [f"alter @v_{p}[pwl] = [ 0 {v} ]" for p, v in st.items()]
    out, names = leakage.blocks(S)
    assert len(out) == 4
    for block in out:
        assert "i(vvgnd) + i(vvnb)" in block and "i(vvpwr) + i(vvpb)" in block and "${" not in block
    assert sorted(n for n, w in names.items() if w is None) == [f"leakage__{k}_supply" for k in range(4)]


def test_constant_supply_offset_is_allowed_but_a_real_gap_is_not():
    # xnor2_1 extracted ss_n40C_1v44 !A&B: supply 1.65702e-4 nW, return 1.75871e-4 nW (the same
    # -1.02e-5 nW supply-side offset as the deck's other three states): accepted
    leakage.check_kcl("xnor2_1 !A&B", 1.44, 1.75871e-4, 1.65702e-4)
    # a 10 % gap on a state 10x larger is still refused
    with pytest.raises(ValueError, match="disagree"):
        leakage.check_kcl("bad", 1.44, 1.1 * 1.65702e-3, 1.65702e-3)
