"""Run one oracle deck in ngspice batch mode and read its ``.meas`` results.

Plain ``ngspice -b``: the results are ngspice's own ``.meas`` printout (``name = value``)
or lines ``ORACLE name value`` echoed from a ``.control`` block.  A result that does not
come back is an error naming the deck; nothing is defaulted.  Results are cached by the
deck's text (sha256) under ``<build>/oracle/``, so a rerun costs nothing.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import subprocess
from pathlib import Path
from string import Template

DECKS = Path(__file__).parent / "decks"
ENV = {"OMP_NUM_THREADS": "1", "OMP_WAIT_POLICY": "PASSIVE"}  # one thread per ngspice run
_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.I)
_ECHO = re.compile(r"^ORACLE\s+(\S+)\s+(\S+)\s*$")


class OracleError(RuntimeError):
    """A deck whose result did not come back (names the deck and its log)."""


def work_dir() -> Path:
    root = Path(os.environ.get("YOVMIN_BUILD", "build")).resolve()
    d = root / "oracle"
    d.mkdir(parents=True, exist_ok=True)
    return d


def render(template: str, **values) -> str:
    """Fill ``decks/<template>``; a missing value raises (string.Template.substitute)."""
    text = Template((DECKS / template).read_text()).substitute(values)
    return text


def parse(log: str) -> dict[str, float]:
    """Results of a batch run: ``.meas`` lines and ``ORACLE`` echo lines (last one wins)."""
    out: dict[str, float] = {}
    for line in log.splitlines():
        m = _ECHO.match(line.strip()) or _MEAS.match(line)
        if m:
            try:
                out[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                continue
    return out


def deck_path(name: str, deck: str) -> Path:
    """Where ``simulate`` keeps a deck (its run folder is named by ``name`` and the text's hash)."""
    return work_dir() / f"{name}_{hashlib.sha256(deck.encode()).hexdigest()[:16]}" / "deck.sp"


def simulate(name: str, deck: str, expect: tuple[str, ...]) -> dict[str, float]:
    """Run ``deck`` (text) once (cached by its hash); return every result, all of ``expect`` present."""
    d = deck_path(name, deck).parent
    done = d / "results.json"
    if done.exists():
        res = json.loads(done.read_text())
    else:
        d.mkdir(parents=True, exist_ok=True)
        (d / "deck.sp").write_text(deck)
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True,
                           env=dict(os.environ, **ENV))
        log = p.stdout + "\n" + p.stderr
        (d / "ngspice.log").write_text(log)
        res = parse(log)
        missing = [e for e in expect if e.lower() not in res]
        if p.returncode != 0 or missing:
            raise OracleError(f"oracle deck {d / 'deck.sp'}: "
                              + (f"no value for {', '.join(missing)}" if missing else f"ngspice exit {p.returncode}")
                              + f" (log: {d / 'ngspice.log'})")
        done.write_text(json.dumps(res))
    missing = [e for e in expect if e.lower() not in res]
    if missing:
        raise OracleError(f"oracle deck {d / 'deck.sp'}: no value for {', '.join(missing)}")
    return res
