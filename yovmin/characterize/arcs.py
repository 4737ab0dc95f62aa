"""Timing arcs from a cell's logic function (the Liberty ``function`` attribute).

An arc related_pin -> pin exists where some state of the other inputs makes the output
follow the related pin; that state *sensitises* the arc.  Its sense in that state is
positive_unate when the output follows, negative_unate when it inverts.  An arc whose
states disagree is non_unate; an arc with more than one sensitising state (non-unate,
or several paths as in mux2i's S or fa_1) gets one timing group per state, each with a
``when`` naming the side-input state, so no path is left out.

>>> f = parse_function("(!A&!B) | (A&B)")
>>> f({"A": 1, "B": 1}), f({"A": 1, "B": 0})
(1, 0)
>>> [(a.related_pin, a.timing_sense, a.when) for a in arcs_of({"Y": "(!A&!B) | (A&B)"}, ["A", "B"])]
[('A', 'negative_unate', '!B'), ('A', 'positive_unate', 'B'), ('B', 'negative_unate', '!A'), ('B', 'positive_unate', 'A')]
>>> [(a.related_pin, a.when) for a in arcs_of({"Y": "(!A) | (!B)"}, ["A", "B"])]
[('A', ''), ('B', '')]
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from yovmin import kit

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


def parse_function(text: str):
    """Liberty boolean function -> callable(dict pin->0/1) -> 0/1.

    Operators: ! and ' (not), & * and juxtaposition-free (and), | + (or), ^ (xor).
    """
    toks = [(m[1], m[2]) for m in _TOKEN.finditer(text) if (m[1] or (m[2] and m[2].strip()))]
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else (None, None)

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        name, op = take()
        if name:
            node = lambda e, n=name: e[n]
        elif op == "!":
            inner = atom()
            node = lambda e, f=inner: 1 - f(e)
        elif op == "(":
            node = expr_or()
            if take()[1] != ")":
                raise ValueError(f"unbalanced parentheses in function {text!r}")
        elif op in ("0", "1"):
            node = lambda e, v=int(op): v
        else:
            raise ValueError(f"cannot parse function {text!r} at {op!r}")
        while peek()[1] == "'":
            take()
            node = lambda e, f=node: 1 - f(e)
        return node

    def expr_and():
        node = atom()
        while peek()[1] in ("&", "*"):
            take()
            rhs = atom()
            node = lambda e, a=node, b=rhs: a(e) & b(e)
        return node

    def expr_xor():
        node = expr_and()
        while peek()[1] == "^":
            take()
            rhs = expr_and()
            node = lambda e, a=node, b=rhs: a(e) ^ b(e)
        return node

    def expr_or():
        node = expr_xor()
        while peek()[1] in ("|", "+"):
            take()
            rhs = expr_xor()
            node = lambda e, a=node, b=rhs: a(e) | b(e)
        return node

    fn = expr_or()
    if pos != len(toks):
        raise ValueError(f"trailing tokens in function {text!r}")
    return fn


def function_inputs(text: str) -> list[str]:
    return sorted({m[1] for m in _TOKEN.finditer(text) if m[1]})


def when_text(state: dict) -> str:
    """Liberty condition for a side-input state, pins in the given order: {'A':0,'B':1} -> '!A&B'."""
    return "&".join(("" if v else "!") + p for p, v in state.items())


@dataclass(frozen=True)
class Arc:
    """One timing group to characterise: related_pin -> pin in one side-input state."""
    pin: str
    related_pin: str
    timing_sense: str
    when: str
    side: tuple  # ((pin, 0/1), ...) side-input values while related_pin switches
    timing_type: str = "combinational"

    @property
    def side_state(self) -> dict:
        return dict(self.side)


def arcs_of(functions: dict, input_pins: list[str]) -> list[Arc]:
    """Every combinational arc of a cell, one Arc per sensitising side-input state."""
    out = []
    for pin, text in sorted(functions.items()):
        f = parse_function(text)
        for rel in input_pins:
            others = [p for p in input_pins if p != rel]
            states = []
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                lo, hi = f({**side, rel: 0}), f({**side, rel: 1})
                if lo != hi:
                    sense = "positive_unate" if hi else "negative_unate"
                    states.append((side, sense))
            if not states:
                continue
            used = [p for p in others if p in function_inputs(text)]
            for side, sense in states:
                when = when_text({p: side[p] for p in used}) if len(states) > 1 else ""
                out.append(Arc(pin, rel, sense, when, tuple(sorted(side.items()))))
    return sorted(out, key=lambda a: (a.pin, a.related_pin, a.when, a.timing_sense))


def arc_sense(arcs: list[Arc], pin: str, related_pin: str) -> str:
    """Sense of the whole arc: unate if every state agrees, non_unate otherwise."""
    senses = {a.timing_sense for a in arcs if a.pin == pin and a.related_pin == related_pin}
    return senses.pop() if len(senses) == 1 else "non_unate"


def cell_pins(corner: str, cell: str) -> tuple[list[str], list[str]]:
    """(input pins, output pins) of a kit cell, in the kit's order."""
    ins, outs = [], []
    for p in kit.cell_group(corner, cell).get_groups("pin"):
        name = kit._s(p.args[0])
        (outs if kit._s(p["direction"]) == "output" else ins).append(name)
    return ins, outs


def cell_arcs(corner: str, cell: str) -> list[Arc]:
    """Arcs of a kit cell from its Liberty function attribute (pin names and functions only)."""
    ins, _ = cell_pins(corner, cell)
    return arcs_of(kit.pin_functions(corner, cell), ins)


def arc_set(arcs: list[Arc]) -> set[tuple]:
    """(pin, related_pin, timing_type, timing_sense) of every group."""
    return {(a.pin, a.related_pin, a.timing_type, a.timing_sense) for a in arcs}


def kit_arc_set(corner: str, cell: str, timing_types=("combinational",)) -> set[tuple]:
    return {(r["pin"], r["related_pin"], r["timing_type"], r["timing_sense"])
            for r in kit.timing_groups(corner, cell) if r["timing_type"] in timing_types}


def missing_arcs(corner: str, cell: str) -> set[tuple]:
    """Kit timing groups (pin, related_pin, timing_type, timing_sense) our arcs do not cover."""
    return kit_arc_set(corner, cell) - arc_set(cell_arcs(corner, cell))
