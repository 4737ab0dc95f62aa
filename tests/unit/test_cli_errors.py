"""Bad input on the command line (a kit that is not there, an unknown cell or corner, nothing to
merge) is one clear line naming it and a non-zero exit, never a traceback.  No tool runs: each
command stops at its input check.  ``nokit`` is a made-up kit name (no such kit on any machine)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import need

REPO = Path(__file__).resolve().parents[2]


def yovmin(args: list[str], build: Path, **env) -> subprocess.CompletedProcess:
    """``python -m yovmin ARGS`` from this checkout, with an empty build folder."""
    full = dict(os.environ, YOVMIN_BUILD=str(build), **env)
    return subprocess.run([sys.executable, "-m", "yovmin", *args], cwd=REPO, env=full,
                          capture_output=True, text=True, timeout=300)


def assert_clear(proc: subprocess.CompletedProcess, *names: str) -> None:
    assert proc.returncode != 0, proc.stdout + proc.stderr
    assert "Traceback" not in proc.stderr + proc.stdout, proc.stderr
    for n in names:
        assert n in proc.stderr, (n, proc.stderr)


@pytest.mark.parametrize("args", [
    ["char", "--cell", "inv_1", "--corner", "tt_025C_1v80"],
    ["extract", "--cell", "inv_1"],
    ["vddmin", "compare", "--gate", "inv_1", "--stages", "11", "--temp", "25", "--samples", "1"],
])
def test_wrong_kit_is_named(args, tmp_path):
    proc = yovmin(args, tmp_path / "build", PDK="nokit")
    assert_clear(proc, "nokit")


def test_unknown_cell_is_named(tmp_path):
    proc = yovmin(["char", "--cell", "nocell_1", "--corner", "tt_025C_1v80"], tmp_path / "build")
    assert_clear(proc, "unknown cell 'nocell_1'")


@pytest.mark.parametrize("corner, why", [
    ("nonsense", "unknown corner 'nonsense'"),
    ("xx_025C_1v80", "unknown corner 'xx_025C_1v80': process must be one of"),
])
def test_unknown_corner_is_named(corner, why, tmp_path):
    proc = yovmin(["char", "--cell", "inv_1", "--corner", corner], tmp_path / "build")
    assert_clear(proc, why)
    assert not (tmp_path / "build" / "cache").exists()   # stopped before any deck was written


def test_merge_with_nothing_characterised_names_the_folder(tmp_path):
    proc = yovmin(["merge", "--corner", "tt_025C_1v80"], tmp_path / "build")
    folder = tmp_path / "build" / "lib" / "extracted" / "tt_025C_1v80"
    assert_clear(proc, "no per-cell Liberty for corner tt_025C_1v80", str(folder), "yovmin char")


@pytest.mark.parametrize("how", ["BUILD", "YOVMIN_BUILD"])
def test_make_lib_on_an_empty_build_folder_is_a_clear_error(how, tmp_path):
    need("make")
    empty = tmp_path / "empty"
    empty.mkdir()
    env = {k: v for k, v in os.environ.items() if k not in ("BUILD", "YOVMIN_BUILD", "MAKEFLAGS")}
    cmd = ["make", "-C", str(REPO), "lib", f"PY={sys.executable}"]
    if how == "BUILD":
        cmd.append(f"BUILD={empty}")
    else:
        env["YOVMIN_BUILD"] = str(empty)
    proc = subprocess.run(cmd, env=env, capture_output=True, text=True, timeout=300)
    assert_clear(proc, "no per-cell Liberty for corner tt_025C_1v80",
                 str(empty / "lib" / "extracted" / "tt_025C_1v80"), "run `yovmin char")
    assert list(empty.rglob("*.lib")) == []
