"""Which fixes a committed result was made with: the `provenance` column of the reports.

A fix that changes numbers (e.g. the source/drain resistance counted once in extracted netlists)
makes every committed row made before it stale, but only the rows it applies to (a schematic-netlist
row does not move with an extraction fix).  Each writer of a report under reports/ stamps its new
rows with ``CURRENT``, the newest fix the code has; ``yovmin unmet`` lists rows whose stamp is
older than a fix that applies to them.

>>> stale("base", "extracted"), stale("base", "schematic"), stale("sd_once", "extracted")
(['sd_once'], [], [])
>>> stale("", "extracted")
['sd_once']
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Fix:
    tag: str
    commit: str            # the commit that made it
    netlists: tuple        # netlist kinds whose numbers it moves
    what: str


# Oldest first.  "base" stands for everything before the first listed fix.
FIXES = (
    Fix("sd_once", "42af9ed", ("extracted",),
        "source/drain series resistance counted once (nrd=nrs=0 where Magic's R holds it)"),
)
TAGS = ("base",) + tuple(f.tag for f in FIXES)
CURRENT = TAGS[-1]
COLUMN = "provenance"


def stale(tag: str, netlist: str = "extracted") -> list[str]:
    """The fixes newer than ``tag`` that apply to a row of ``netlist`` (empty: up to date).
    A row without a stamp (empty or missing) counts as "base"."""
    tag = tag if isinstance(tag, str) and tag else "base"
    if tag not in TAGS:
        raise ValueError(f"unknown provenance tag {tag!r}: expected one of {', '.join(TAGS)}")
    newer = FIXES[TAGS.index(tag):]
    return [f.tag for f in newer if netlist in f.netlists]


def stamp(frame):
    """``frame`` (pandas) with its rows stamped as made by the current code, unless they carry a stamp."""
    frame = frame.copy()
    if COLUMN not in frame.columns:
        frame[COLUMN] = CURRENT
    else:
        frame[COLUMN] = frame[COLUMN].fillna(CURRENT).replace("", CURRENT)
    return frame
