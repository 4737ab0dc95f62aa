"""The oracle's CI sample (issue 16): inv_1, nand3_1, a21oi_2, dfrtp_1 and ebufn_2 at tt_025C_1v80
and tt_025C_0v45, extracted netlists, built from scratch once per pytest session.

inv_1 and nand3_1 come from the sessions' other samples (char_sample: full grid at 1.8 V;
nt_sample: the near-threshold sweep at 0.45 V); a21oi_2, dfrtp_1 and ebufn_2 are characterised
here on the reduced grid (``yovmin char --grid reduced``: the kit's 3 x 3 subset for a21oi_2;
2 x 2 delay tables and constraints at the smallest slews for the other two), one build folder
per corner.  The oracle's own runs are cached in a folder of their own, so the planted-fault
tests rerun only the decks a fault changes.

$YOVMIN_ORACLE_SAMPLE names an existing folder holding <corner>/ builds of the three (reruns by hand).
$YOVMIN_ORACLE_CSV: merge every unedited cell's rows into that CSV (``make oracle`` refreshes
reports/oracle.csv from exactly this sample).
"""
import os
import subprocess
import sys
from pathlib import Path

from char_sample import sample_build
from conftest import use_build
from nt_sample import NT_CORNER, nt_sample_build

from yovmin.oracle import sample
from yovmin.oracle.cmd import check_lib, merge_csv
from yovmin.oracle.lib import read

OWN = ("a21oi_2", "dfrtp_1", "ebufn_2")
NETLIST = "extracted"
_ROWS: dict = {}
_LIBS: dict = {}


def own_build(tmp_path_factory, corner: str) -> Path:
    given = os.environ.get("YOVMIN_ORACLE_SAMPLE")
    b = Path(given) / corner if given else tmp_path_factory.getbasetemp() / "oracle_sample" / corner
    if all((b / "lib" / NETLIST / corner / f"{c}.lib").exists() for c in OWN):
        return b
    env = dict(os.environ, YOVMIN_BUILD=str(b))
    jobs = os.environ.get("YOVMIN_TEST_JOBS", "2")
    # the sequential entry point runs one cell's decks in parallel (``yovmin char`` runs dfrtp_1's
    # nine constraint bisections one after another: 590 s against about 300 s on 2 cores at 1.8 V)
    subprocess.run([sys.executable, "-m", "yovmin.characterize.sequential", "--cell", "dfrtp_1", "ebufn_2",
                    "--corner", corner, "--netlist", NETLIST, "--reduced", "-j", jobs], env=env, check=True)
    subprocess.run([sys.executable, "-m", "yovmin", "char", "--cell", "a21oi_2", "--corner", corner, "--netlist",
                    NETLIST, "--grid", "reduced", "-j", jobs], env=env, check=True)
    return b


def paths(tmp_path_factory) -> dict[tuple[str, str], tuple[Path, Path]]:
    """{(corner, cell): (per-cell Liberty, extracted netlist)} of the whole sample."""
    builds = {("tt_025C_1v80", c): sample_build(tmp_path_factory) for c in ("inv_1", "nand3_1")}
    builds.update({(NT_CORNER, c): nt_sample_build(tmp_path_factory) for c in ("inv_1", "nand3_1")})
    for corner in sample.CORNERS:
        b = own_build(tmp_path_factory, corner)
        builds.update({(corner, c): b for c in OWN})
    return {(corner, cell): (b / "lib" / NETLIST / corner / f"{cell}.lib", b / "netlists" / NETLIST / f"{cell}.spice")
            for (corner, cell), b in builds.items()}


def cache(tmp_path_factory) -> Path:
    return tmp_path_factory.getbasetemp() / "oracle_cache"


def library(tmp_path_factory, corner: str, cell: str):
    """The sample's Liberty of one cell, read (a fresh object each call: faults edit copies)."""
    lib_path, _ = paths(tmp_path_factory)[(corner, cell)]
    return read(lib_path)


def check(tmp_path_factory, corner: str, cell: str, lib=None):
    """Oracle rows of one sample cell (the unedited Liberty's rows are computed once)."""
    lib_path, net = paths(tmp_path_factory)[(corner, cell)]
    with use_build(cache(tmp_path_factory)):
        if lib is not None:
            return check_lib(cell, lib, net)
        if (corner, cell) not in _ROWS:
            _ROWS[(corner, cell)] = check_lib(cell, read(lib_path), net)
            if os.environ.get("YOVMIN_ORACLE_CSV"):
                merge_csv(_ROWS[(corner, cell)], Path(os.environ["YOVMIN_ORACLE_CSV"]))
        return _ROWS[(corner, cell)]
