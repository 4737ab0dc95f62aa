"""A failed deck in one chain is an error row naming the deck (no value), not the end of the sweep."""
from pathlib import Path

from yovmin.characterize import cmd, sweep
from yovmin.spice.ngspice import SimulationError


def test_failed_deck_is_an_error_row_and_stops_only_its_chain(monkeypatch):
    def char_one(cell, corner, netlist):
        if corner == "tt_n40C_0v45":
            raise SimulationError(Path("leak_x.sp"), Path("leak_x.log"), None,
                                  "Warning: Dynamic gmin stepping failed; fell back to a transient op")
        return "x.lib", {}
    monkeypatch.setattr(cmd, "char_one", char_one)
    rows = sweep.chain("mux2i_1", -40, [0.60, 0.45, 0.40], "extracted", heldout=False)
    assert [r["status"] for r in rows] == ["ok", "error", "skipped"]
    assert "leak_x.sp" in rows[1]["message"] and "fails at tt_n40C_0v45" in rows[1]["message"]
    assert rows[2]["message"] == "below tt_n40C_0v45, where mux2i_1 failed"
