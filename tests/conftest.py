import shutil

import pytest


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A fresh build folder for one test (cache and netlists start empty)."""
    monkeypatch.setenv("YOVMIN_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


def need(tool: str) -> None:
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} not on PATH: the tools tests need it")
