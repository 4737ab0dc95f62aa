"""The one wall-clock limit of yovmin: a guard that stops a hung tool process.

Every pass/fail limit of the flow is a count (window growths, retries, passes, steps), never
seconds: a run's wall time depends on the machine's load, so a time limit would let the load
decide a value (a slow near-threshold session stopped by a clock reads like a cell that stops
switching).  The guard below only stops a process that no longer progresses; its expiry is an
error naming the deck or script and saying it was stopped as hung, never a value, and no caller
catches it to decide one.

Every tool run (ngspice, sta, yosys, magic, netgen) goes through :func:`run`, with the same
limit for all: the longest session measured is fa_1's extracted full grid (882 points, over 1 h
on a loaded 8-core machine, the reason for the 6 h per-session limit this replaces); 24 h is
far past any session run so far.
"""
from __future__ import annotations

import subprocess

HUNG_AFTER_S = 24 * 3600
HUNG = "stopped as hung"  # in every guard message; sweep.stops_switching never reads it as a value


class Hung(RuntimeError):
    """A tool process ran past HUNG_AFTER_S; callers re-raise it as their own error naming the deck."""

    def __init__(self, what: str, output: str = ""):
        self.what, self.output = what, output
        super().__init__(hung_message(what))


def hung_message(what: str) -> str:
    """The text every guard error carries.

    >>> hung_message("ngspice deck comb_inv_1.sp")
    'ngspice deck comb_inv_1.sp stopped as hung after 24 h (wall-clock guard against a hung process; no value taken)'
    """
    return f"{what} {HUNG} after {HUNG_AFTER_S / 3600:g} h (wall-clock guard against a hung process; no value taken)"


def _text(x) -> str:
    if x is None:
        return ""
    return x.decode(errors="replace") if isinstance(x, bytes) else x


def run(cmd: list[str], what: str, **kwargs) -> subprocess.CompletedProcess:
    """``subprocess.run(cmd, **kwargs)`` under the hung-process guard; ``what`` names the deck or
    script in the error.  Raises :class:`Hung` (with whatever output the process had written)."""
    try:
        return subprocess.run(cmd, timeout=HUNG_AFTER_S, **kwargs)
    except subprocess.TimeoutExpired as e:
        raise Hung(what, _text(e.stdout) + _text(e.stderr)) from None
