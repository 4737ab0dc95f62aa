"""Results cached by the exact deck text plus the identity of every file it includes.

An unchanged rerun starts no ngspice; results are written atomically, so an
interrupted sweep keeps every finished deck.
"""
from __future__ import annotations

import hashlib
import json
import os
from pathlib import Path

from yovmin.spice.deck import included_files


def build_dir() -> Path:
    return Path(os.environ.get("YOVMIN_BUILD", "build")).resolve()


def relative_to_build(text: str, build: Path | None = None, pdk_root: str | None = None) -> str:
    """``text`` with the build folder (default ``build_dir()``) written ``build`` and $PDK_ROOT's value
    written ``$PDK_ROOT``: a committed report names a deck where any clone finds it, not a path of
    the build machine.

    >>> relative_to_build("ngspice deck /w/b/cache/6d1f/fo4.sp: ... (log: /w/b/cache/6d1f/fo4.log); "
    ...                   "kit not found: /opt/pdk/nokit", Path("/w/b"), "/opt/pdk")
    'ngspice deck build/cache/6d1f/fo4.sp: ... (log: build/cache/6d1f/fo4.log); kit not found: $PDK_ROOT/nokit'
    """
    text = text.replace(str(build or build_dir()) + os.sep, "build/")
    root = (os.environ.get("PDK_ROOT", "") if pdk_root is None else pdk_root).rstrip("/")
    if root:
        text = text.replace(root + "/", "$PDK_ROOT/")
    return text


def cache_root() -> Path:
    return build_dir() / "cache"


def _file_identity(p: Path) -> str:
    """Content hash for small files (our netlists); path+size+mtime for the kit's big model tree."""
    if not p.exists():
        return f"{p}:missing"
    st = p.stat()
    if st.st_size < 4_000_000:
        return f"{p}:{hashlib.sha256(p.read_bytes()).hexdigest()}"
    return f"{p}:{st.st_size}:{int(st.st_mtime)}"


def deck_key(deck_text: str) -> str:
    h = hashlib.sha256(deck_text.encode())
    for p in included_files(deck_text):
        h.update(_file_identity(p).encode())
    return h.hexdigest()[:24]


def entry(deck_text: str) -> Path:
    return cache_root() / deck_key(deck_text)


def load(deck_text: str) -> dict | None:
    f = entry(deck_text) / "results.json"
    return json.loads(f.read_text()) if f.exists() else None


def store(deck_text: str, results: dict) -> None:
    d = entry(deck_text)
    d.mkdir(parents=True, exist_ok=True)
    tmp = d / "results.json.tmp"
    tmp.write_text(json.dumps(results, sort_keys=True))
    tmp.replace(d / "results.json")
