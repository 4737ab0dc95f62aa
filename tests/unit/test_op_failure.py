"""Operating-point convergence read from ngspice's own log lines (ngspice 45 wording)."""
import pytest

from yovmin.spice.ngspice import op_failure

RESCUED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""
PSEUDO = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_failed_method_rescued_by_the_next_is_converged():
    assert op_failure(RESCUED) is None
    assert op_failure("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") is None


def test_pseudo_transient_fallback_is_a_failure_even_after_a_good_point():
    why = op_failure("Note: Dynamic gmin stepping completed\n" + PSEUDO + RESCUED)
    assert why is not None and "transient op" in why and "Dynamic gmin stepping failed" in why


def test_failed_stepping_with_nothing_after_is_a_failure():
    assert op_failure("Warning: source stepping failed\n") == "Warning: source stepping failed"


def test_session_with_pseudo_transient_op_is_rerun_once_with_the_retry_gmin(monkeypatch, tmp_path):
    from yovmin.characterize import combinational as comb
    from yovmin.spice.ngspice import SimulationError
    seen = []

    def fake(s, grids):
        seen.append(s.options)
        if len(seen) < 4:  # calls 1-2: both attempts fail; call 3 fails, call 4 (retry) succeeds
            raise SimulationError(tmp_path / "d.sp", tmp_path / "d.log", None,
                                  "Warning: Dynamic gmin stepping failed; fell back to a transient op")
        return None, None, None, {}

    monkeypatch.setattr(comb, "_characterize", fake)
    with pytest.raises(SimulationError, match="transient op"):  # second failure: an error, no value
        comb.characterize("inv_1", "tt_025C_1v80")
    assert seen == [comb.OPTIONS, comb.OPTIONS_RETRY]
    assert comb.characterize("inv_1", "tt_025C_1v80")[3]["options"] == comb.OPTIONS_RETRY
