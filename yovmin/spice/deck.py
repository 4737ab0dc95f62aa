"""Deck templates: SPICE files with ``${placeholders}``, filled strictly.

A missing value raises (``string.Template.substitute``); ngspice's own ``$var`` is
written ``$$var`` in a template.  The rendered deck's second line records the values,
so every deck on disk says how it was made.
"""
from __future__ import annotations

import json
import re
import string
from pathlib import Path


class DeckError(ValueError):
    pass


def placeholders(template_text: str) -> set[str]:
    """Names a template needs."""
    names = set()
    for m in string.Template.pattern.finditer(template_text):
        n = m.group("named") or m.group("braced")
        if n:
            names.add(n)
    return names


def fill(template_text: str, values: dict, source: str = "<text>") -> str:
    """Fill a template; raise naming the template and key on a missing value.

    >>> fill("V1 a 0 ${vdd}", {"vdd": 1.8})
    'V1 a 0 1.8'
    >>> fill("V1 a 0 ${vdd}", {}, "x.sp")
    Traceback (most recent call last):
    ...
    yovmin.spice.deck.DeckError: x.sp: no value for placeholder 'vdd'
    """
    try:
        return string.Template(template_text).substitute(values)
    except KeyError as e:
        raise DeckError(f"{source}: no value for placeholder {e.args[0]!r}") from None


def render(template: Path, values: dict, title: str | None = None) -> str:
    """Render a deck template file; line 1 is the title, line 2 records the values."""
    text = Path(template).read_text()
    body = fill(text, values, str(template))
    lines = body.splitlines()
    head = f"* yovmin {title or Path(template).stem}"
    rec = "* values: " + json.dumps({k: values[k] for k in sorted(placeholders(text))}, default=str)
    rec = rec.replace("\n", " ")
    if lines and lines[0].startswith("*"):
        lines = lines[1:]
    return "\n".join([head, rec, *lines]) + "\n"


def num(x: float, digits: int = 6) -> str:
    """A SPICE number without unit letters (ngspice reads 'm' as milli, never mega).

    >>> num(1.5e-10)
    '1.5e-10'
    >>> num(0.0)
    '0'
    """
    return f"{x:.{digits}g}"


_INC = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\s\"]+)\"?", re.I | re.M)


def included_files(deck_text: str) -> list[Path]:
    """Files a deck pulls in with .include / .lib (their identity is part of the cache key)."""
    return [Path(m.group(1)) for m in _INC.finditer(deck_text)]
