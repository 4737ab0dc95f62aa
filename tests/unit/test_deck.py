"""Deck templates fill strictly and every template in the package renders with its own keys."""
from pathlib import Path

import pytest

import yovmin
from yovmin.spice.deck import DeckError, fill, placeholders, render

TEMPLATES = sorted(Path(yovmin.__file__).parent.rglob("decks/*.sp"))


def test_missing_value_names_key():
    with pytest.raises(DeckError, match="'cload'"):
        fill("C1 y 0 ${cload}", {})


def test_ngspice_dollar_survives():
    assert fill('echo "$$&x" ${a}', {"a": 1}) == 'echo "$&x" 1'


@pytest.mark.parametrize("tpl", TEMPLATES, ids=lambda p: p.name)
def test_every_template_renders_fully(tpl):
    keys = placeholders(tpl.read_text())
    text = render(tpl, {k: "1" for k in keys})
    assert "${" not in text
    assert text.splitlines()[1].startswith("* values:")
