"""The oracle's CI sample (issue 16): inv_1, nand3_1, a21oi_2, dfrtp_1 and ebufn_2 at tt_025C_1v80
and tt_025C_0v45, built once per pytest session.

- inv_1 and nand3_1 (extracted) come from the session's other samples: char_sample (full grid at
  1.8 V) and nt_sample (the near-threshold sweep at 0.45 V).
- a21oi_2 (extracted) is characterised here on the reduced grid (the kit's 3 x 3 subset, scaled
  below the shipped supplies), one build folder per corner.
- dfrtp_1 and ebufn_2 at 1.8 V: the schematic netlists on the reduced grid (2 x 2 delay tables,
  constraints at the smallest slews), the build tests/tools/test_sequential.py uses (one build for
  both: 146 s on 2 cores, against about 8 min for the extracted netlists).
- dfrtp_1 and ebufn_2 at 0.45 V: the committed Liberty samples reports/lib/tt_025C_0v45/ (the same
  reduced grid, extracted, ``make lib-samples``) against netlists extracted in the session: their
  characterisation there took 19 min on 2 cores (dfrtp_1 1094 s, its nine constraint bisections), too
  long for CI.  The oracle's runs on them are fresh every session.

The oracle's own runs are cached in a folder of their own (the sample's cells are compared
``YOVMIN_TEST_JOBS`` at a time), so the planted-fault tests rerun only
the decks a fault changes.  $YOVMIN_ORACLE_SAMPLE names an existing folder holding <corner>/ and
seq/ builds (reruns by hand).  $YOVMIN_ORACLE_CSV: merge every unedited cell's rows into that CSV
(``make oracle`` refreshes reports/oracle.csv from exactly this sample).
"""
import os
import subprocess
from concurrent.futures import ProcessPoolExecutor
import sys
from pathlib import Path

from char_sample import sample_build
from conftest import use_build
from nt_sample import NT_CORNER, nt_sample_build

from yovmin.oracle import sample
from yovmin.oracle.cmd import check_lib, merge_csv
from yovmin.oracle.lib import read

HI = "tt_025C_1v80"
SEQ = ("dfrtp_1", "ebufn_2")
REPORTS_LIB = Path(__file__).parents[2] / "reports" / "lib"
JOBS = os.environ.get("YOVMIN_TEST_JOBS", "2")
_ROWS: dict = {}


def _folder(tmp_path_factory, name: str) -> Path:
    given = os.environ.get("YOVMIN_ORACLE_SAMPLE")
    return Path(given) / name if given else tmp_path_factory.getbasetemp() / "oracle_sample" / name


def seq_build(tmp_path_factory) -> Path:
    """dfrtp_1 and ebufn_2 at 1.8 V, schematic netlists, reduced grid (shared with test_sequential)."""
    b = _folder(tmp_path_factory, "seq")
    if not all((b / "lib" / "schematic" / HI / f"{c}.lib").exists() for c in SEQ):
        subprocess.run([sys.executable, "-m", "yovmin.characterize.sequential", "--cell", *SEQ, "--corner", HI,
                        "--netlist", "schematic", "--reduced", "-j", JOBS],
                       env=dict(os.environ, YOVMIN_BUILD=str(b)), check=True)
    return b


def a21_build(tmp_path_factory, corner: str) -> Path:
    """a21oi_2 on the reduced grid (extracted); at 0.45 V the sequential cells' netlists too."""
    b = _folder(tmp_path_factory, corner)
    env = dict(os.environ, YOVMIN_BUILD=str(b))
    if not (b / "lib" / "extracted" / corner / "a21oi_2.lib").exists():
        subprocess.run([sys.executable, "-m", "yovmin", "char", "--cell", "a21oi_2", "--corner", corner,
                        "--netlist", "extracted", "--grid", "reduced", "-j", JOBS], env=env, check=True)
    if corner != HI:
        for c in SEQ:
            if not (b / "netlists" / "extracted" / f"{c}.spice").exists():
                subprocess.run([sys.executable, "-m", "yovmin", "extract", "--cell", c], env=env, check=True)
    return b


def paths(tmp_path_factory) -> dict[tuple[str, str], tuple[Path, Path]]:
    """{(corner, cell): (per-cell Liberty, netlist)} of the whole sample."""
    out = {}
    for corner, b in ((HI, sample_build(tmp_path_factory)), (NT_CORNER, nt_sample_build(tmp_path_factory))):
        for c in ("inv_1", "nand3_1"):
            out[(corner, c)] = (b / "lib" / "extracted" / corner / f"{c}.lib", b / "netlists" / "extracted" / f"{c}.spice")
    for corner in sample.CORNERS:
        b = a21_build(tmp_path_factory, corner)
        out[(corner, "a21oi_2")] = (b / "lib" / "extracted" / corner / "a21oi_2.lib",
                                    b / "netlists" / "extracted" / "a21oi_2.spice")
        for c in SEQ:
            if corner == HI:
                s = seq_build(tmp_path_factory)
                out[(corner, c)] = (s / "lib" / "schematic" / HI / f"{c}.lib", s / "netlists" / "schematic" / f"{c}.spice")
            else:
                out[(corner, c)] = (REPORTS_LIB / corner / f"{c}.lib", b / "netlists" / "extracted" / f"{c}.spice")
    return out


def cache(tmp_path_factory) -> Path:
    return tmp_path_factory.getbasetemp() / "oracle_cache"


def library(tmp_path_factory, corner: str, cell: str):
    """The sample's Liberty of one cell, read (a fresh object each call: faults edit copies)."""
    return read(paths(tmp_path_factory)[(corner, cell)][0])


def _check_one(args):
    cell, lib_path, net, build = args
    with use_build(build):
        return check_lib(cell, read(lib_path), net)


def check(tmp_path_factory, corner: str, cell: str, lib=None):
    """Oracle rows of one sample cell.  The unedited Liberty's rows of the whole sample are computed
    once, on the first call, ``JOBS`` cells at a time."""
    p = paths(tmp_path_factory)
    with use_build(cache(tmp_path_factory)) as build:
        if lib is not None:
            return check_lib(cell, lib, p[(corner, cell)][1])
        if (corner, cell) not in _ROWS:   # all or nothing: a failed cell fails every test that asks
            keys = sorted(p)
            with ProcessPoolExecutor(max_workers=int(JOBS)) as pool:
                done = dict(zip(keys, pool.map(_check_one, [(c, *p[(k, c)], build) for k, c in keys])))
            _ROWS.update(done)
            if os.environ.get("YOVMIN_ORACLE_CSV"):
                merge_csv([r for k in keys for r in _ROWS[k]], Path(os.environ["YOVMIN_ORACLE_CSV"]))
        return _ROWS[(corner, cell)]
