"""`make spec` keeps spec/brief.toml a copy of ../shared's; `make release` refuses while the unmet
list holds a row and goes on (version, commit, tag) only when it is empty."""
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pandas as pd

ROOT = Path(__file__).parents[2]
SHARED = ROOT.parent / "shared" / "spec" / "brief.toml"
CASE = ROOT / "tests" / "cases" / "unmet"


def test_spec_copy_is_the_shared_brief():
    ours = ROOT / "spec" / "brief.toml"
    spec = tomllib.loads(ours.read_text())
    assert spec["bounds"]["kit_median_extracted"] == 0.10 and spec["vddmin"]["samples"] == 100
    if SHARED.exists():  # CI and the developers' machines have ../shared beside the clone
        assert ours.read_bytes() == SHARED.read_bytes(), "spec/brief.toml differs from ../shared: run make spec"


def release(tmp_path, reports):
    """`make release` on the case brief and ``reports``; git and pyproject.toml replaced by a log
    and a copy, so the test tags nothing."""
    (tmp_path / "pyproject.toml").write_text('[project]\nname = "yovmin"\nversion = "0.1.0"\n')
    args = f"--spec {reports / 'brief.toml'} --reports {reports} --shipped tt_025C_1v80"
    return subprocess.run(["make", "-s", "-C", str(ROOT), "release", "VERSION=9.9.9", f"UNMET_ARGS={args}",
                           f"PYPROJECT={tmp_path / 'pyproject.toml'}", f"GIT=echo GIT"],
                          capture_output=True, text=True, env=dict(os.environ, YOVMIN_BUILD=str(tmp_path / "b")))


def test_release_refused_with_one_row(tmp_path):
    reports = tmp_path / "reports"
    shutil.copytree(CASE, reports)
    h = pd.read_csv(reports / "heldout.csv", dtype=str, keep_default_na=False)
    h.loc[h.arc_type == "cell_fall", "worst_rel_err"] = "0.0501"   # just past the 5 % bound
    h.to_csv(reports / "heldout.csv", index=False)
    r = release(tmp_path, reports)
    assert r.returncode != 0
    assert "heldout_worst extracted tt_025C_0v30 inv_1 cell_fall" in r.stdout and "unmet: 1" in r.stdout
    assert "release refused: 1 unmet rows" in r.stderr and "Traceback" not in r.stderr
    assert "GIT" not in r.stdout and 'version = "0.1.0"' in (tmp_path / "pyproject.toml").read_text()


def test_release_goes_on_with_an_empty_list(tmp_path):
    reports = tmp_path / "reports"
    shutil.copytree(CASE, reports)
    r = release(tmp_path, reports)
    assert r.returncode == 0, r.stderr
    assert 'version = "9.9.9"' in (tmp_path / "pyproject.toml").read_text()
    assert "GIT commit" in r.stdout and "GIT tag -a v9.9.9" in r.stdout
