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
