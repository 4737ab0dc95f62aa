"""Cell netlists: Magic R+C extraction from the kit layouts, or the kit's schematic netlist.

Every netlist is written under ``build/netlists/<kind>/<cell>.spice``, one subckt per
file, ports in the kit's spice order.
"""
from __future__ import annotations

from pathlib import Path

from yovmin import kit
from yovmin.spice.cache import build_dir

KINDS = ("extracted", "schematic")


def netlist_dir(kind: str) -> Path:
    if kind not in KINDS:
        raise ValueError(f"unknown netlist kind {kind!r}: one of {', '.join(KINDS)}")
    return build_dir() / "netlists" / kind


def schematic_netlist(cell: str) -> Path:
    """The kit's transistor netlist of one cell, written alone into build/ (the kit file stays where it lies)."""
    out = netlist_dir("schematic") / f"{kit.short_name(cell)}.spice"
    text = kit.kit_subckt_text(cell)
    if not out.exists() or out.read_text() != text:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    return out


def netlist(cell: str, kind: str = "extracted") -> Path:
    """Path of a cell's netlist of the given kind, making it if needed."""
    if kind == "schematic":
        return schematic_netlist(cell)
    netlist_dir(kind)
    from yovmin.extract.magic import extracted_netlist
    return extracted_netlist(cell)
