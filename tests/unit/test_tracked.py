"""Every file under tests/ is tracked by git: a case or fixture that only exists on one machine
(e.g. a .spef, .def or .log that .gitignore hides, added without ``git add -f``) passes there and
fails on a clean clone."""
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
IGNORED_PARTS = {"__pycache__", ".pytest_cache"}


def untracked(repo: Path, folder: str = "tests") -> list[str]:
    """Files under ``repo/folder`` that git does not track (bytecode and pytest caches aside).
    Not a git checkout: an AssertionError saying so (the check cannot be made, so it fails)."""
    top = subprocess.run(["git", "-C", str(repo), "rev-parse", "--show-toplevel"], capture_output=True, text=True)
    assert top.returncode == 0 and Path(top.stdout.strip()).resolve() == Path(repo).resolve(), (
        f"{repo} is not a git checkout ({(top.stderr or top.stdout).strip()}); "
        "the tests/ tracking check needs one: run the tests from a clone")
    proc = subprocess.run(["git", "-C", str(repo), "ls-files", "-z", "--", folder],
                          capture_output=True, text=True, check=True)
    tracked = set(proc.stdout.split("\0")) - {""}
    found = []
    for p in sorted((repo / folder).rglob("*")):
        rel = p.relative_to(repo)
        if p.is_file() and not IGNORED_PARTS & set(rel.parts) and p.suffix != ".pyc":
            found.append(rel.as_posix())
    return [f for f in found if f not in tracked]


def test_every_file_under_tests_is_tracked():
    missing = untracked(REPO)
    assert missing == [], f"not tracked by git (git add -f a hidden .spef/.def/.log fixture): {missing}"


def _git(repo: Path, *args: str) -> None:
    subprocess.run(["git", "-C", str(repo), *args], check=True, capture_output=True)


def test_check_finds_an_untracked_fixture_hidden_by_gitignore(tmp_path):
    _git(tmp_path, "init", "-q")
    (tmp_path / ".gitignore").write_text((REPO / ".gitignore").read_text())
    cases = tmp_path / "tests" / "cases"
    cases.mkdir(parents=True)
    (cases / "tracked.v").write_text("module m; endmodule\n")
    (cases / "chain.spef").write_text("*SPEF \"IEEE 1481-1998\"\n")
    (tmp_path / "tests" / "__pycache__").mkdir()
    (tmp_path / "tests" / "__pycache__" / "x.cpython-311.pyc").write_bytes(b"\0")
    _git(tmp_path, "add", ".gitignore", "tests/cases/tracked.v")
    assert untracked(tmp_path) == ["tests/cases/chain.spef"]
    _git(tmp_path, "add", "-f", "tests/cases/chain.spef")
    assert untracked(tmp_path) == []


def test_check_fails_outside_a_git_checkout(tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "a.sp").write_text("* deck\n")
    with pytest.raises(AssertionError, match="not a git checkout"):
        untracked(tmp_path)
