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


def test_heldout_csv_keeps_other_cells_of_a_corner(tmp_path, monkeypatch):
    import pandas as pd
    from yovmin.report import heldout as ho
    monkeypatch.setenv("YOVMIN_BUILD", str(tmp_path / "build"))
    d = tmp_path / "build" / "report" / "heldout" / "tt_n40C_0v60" / "extracted"
    d.mkdir(parents=True)
    (d / "xnor2_1.points.csv").write_text("x\n1\n")
    cols = ["corner", "cell", "arc_type", "worst_rel_err"]
    monkeypatch.setattr(ho, "summarise", lambda pts: pd.DataFrame(
        [["tt_n40C_0v60", "xnor2_1", "cell_rise", 0.02]], columns=cols))
    csv = tmp_path / "heldout.csv"
    pd.DataFrame([["tt_n40C_0v60", "inv_1", "cell_rise", 0.03], ["tt_n40C_0v60", "xnor2_1", "cell_rise", 0.9]],
                 columns=cols).to_csv(csv, index=False)
    out = sweep.write_heldout(csv)
    assert sorted(zip(out["cell"], out["worst_rel_err"])) == [("inv_1", 0.03), ("xnor2_1", 0.02)]
