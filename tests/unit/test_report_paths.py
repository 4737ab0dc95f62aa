"""Committed reports carry no path of the build machine: a deck is named relative to the build
folder (build/cache/<hash>/<deck>.sp) and the kit by $PDK_ROOT, so a report reads the same from
any clone (reports/sweep_status.csv held /work/<worktree>/build/... paths before issue 15)."""
import os
import re
from pathlib import Path

from yovmin.characterize import sweep
from yovmin.spice.ngspice import SimulationError

REPO = Path(__file__).resolve().parents[2]
MACHINE_ROOTS = ["/work/", "/tmp/", "/root/", "/home/", "/opt/pdk/"]


def machine_path() -> re.Pattern:
    """An absolute path under a root of the build machine (or $PDK_ROOT's value), not a relative
    path that merely contains one of those names (``build/tmp/`` is fine)."""
    roots = list(MACHINE_ROOTS)
    pdk = os.environ.get("PDK_ROOT", "").rstrip("/")
    if len(pdk) > 1:
        roots.append(pdk + "/")
    return re.compile(rb"(?<![\w.~$-])(?:" + b"|".join(re.escape(r.encode()) for r in roots) + rb")")


def test_pattern_tells_machine_paths_from_relative_ones():
    pat = machine_path()
    for bad in ["deck /work/main/build/cache/x.sp", "(log: /tmp/b/x.log)", "/root/a", "in /home/u/b",
                "kit not found: /opt/pdk/nokit"]:
        assert pat.search(bad.encode()), bad
    for ok in ["deck build/cache/x.sp", "kit not found: $PDK_ROOT/nokit", "build/tmp/x", "0.5/work/"]:
        assert not pat.search(ok.encode()), ok


def test_no_report_holds_a_path_of_the_build_machine():
    pat = machine_path()
    hits = {}
    for p in sorted((REPO / "reports").rglob("*")):
        if p.is_file():
            found = pat.findall(p.read_bytes())
            if found:
                hits[str(p.relative_to(REPO))] = len(found)
    assert hits == {}


def test_sweep_status_message_names_the_deck_relative_to_the_build_folder(tmp_path, monkeypatch):
    build = tmp_path / "build"
    monkeypatch.setenv("YOVMIN_BUILD", str(build))
    deck = build / "cache" / "1cc241b10531b81f30bad834" / "leak_fa_1.sp"
    e = SimulationError(deck, deck.with_suffix(".log"), None,
                        "Warning: Dynamic gmin stepping failed; fell back to a transient op")
    msg = sweep.failure_message("fa_1", "tt_n40C_0v60", False, e)
    assert msg == ("fa_1 fails at tt_n40C_0v60: ngspice deck build/cache/1cc241b10531b81f30bad834/leak_fa_1.sp: "
                   "Warning: Dynamic gmin stepping failed; fell back to a transient op "
                   "(log: build/cache/1cc241b10531b81f30bad834/leak_fa_1.log)")
    assert not machine_path().search(msg.encode()) and str(tmp_path) not in msg


def test_sweep_chain_writes_the_relative_message(tmp_path, monkeypatch):
    from yovmin.characterize import cmd
    build = tmp_path / "build"
    monkeypatch.setenv("YOVMIN_BUILD", str(build))
    deck = build / "cache" / "6d1f59de488c93b8c2fe774e" / "fo4_tt_025C_0v10.sp"

    def char_one(cell, corner, netlist):
        raise SimulationError(deck, deck.with_suffix(".log"), None,
                              f"reference inv_1 FO4 at {corner} does not switch within 4.41e+03 s")
    monkeypatch.setattr(cmd, "char_one", char_one)
    (row, *_) = sweep.chain("inv_1", 25, [0.10], "extracted", heldout=False)
    assert row["status"] == "stops_switching"
    assert "deck build/cache/6d1f59de488c93b8c2fe774e/fo4_tt_025C_0v10.sp" in row["message"]
    assert str(tmp_path) not in row["message"]
