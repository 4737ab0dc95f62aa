"""Liberty boolean expressions (``function``, ``when``) evaluated on pin states.

>>> ev("!((A1&A2)|B1)", {"A1": 1, "A2": 1, "B1": 0})
0
>>> sensitising("!((A1&A2)|B1)", "B1", ["A1", "A2"])
[{'A1': 0, 'A2': 0}, {'A1': 0, 'A2': 1}, {'A1': 1, 'A2': 0}]
>>> state_of("A1&!A2", ["A1", "A2"])
{'A1': 1, 'A2': 0}
"""
from __future__ import annotations

import itertools
import re

_TOK = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[!&|*+^()']|\s+")


def ev(expr: str, state: dict[str, int]) -> int:
    py = []
    for t in _TOK.findall(expr):
        if t.isspace():
            continue
        py.append({"!": " not ", "&": " and ", "*": " and ", "|": " or ", "+": " or ", "^": " != ",
                   "(": "(", ")": ")"}.get(t, f" bool({state[t]}) " if t in state else None))
        if py[-1] is None:
            raise ValueError(f"cannot evaluate {expr!r}: {t!r} has no state")
    return int(bool(eval("".join(py), {"__builtins__": {"bool": bool}})))


def states(pins: list[str]):
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def sensitising(function: str, pin: str, others: list[str]) -> list[dict]:
    """Side-input states in which ``pin`` alone moves the output (binary order)."""
    return [s for s in states(others) if ev(function, {**s, pin: 0}) != ev(function, {**s, pin: 1})]


def state_of(when: str, pins: list[str]) -> dict:
    """The one state of ``pins`` a ``when`` names (it must name exactly one)."""
    hits = [s for s in states(pins) if ev(when, s)]
    if len(hits) != 1:
        raise ValueError(f"when {when!r} names {len(hits)} states of {', '.join(pins)}, not one")
    return hits[0]
