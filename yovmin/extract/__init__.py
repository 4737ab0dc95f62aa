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


def dc_netlist(cell: str, kind: str = "extracted") -> Path:
    """The netlist with every parasitic R shorted and every C dropped, for DC operating points
    (leakage): written beside it as ``<cell>.dc.spice``.  At DC the extracted resistors
    (0.023 Ohm to 3.0 kOhm over seven cells) carry only leakage currents (pA at 1.8 V, 25 C),
    so they drop nV; what they do add are conductances of up to 44 S beside the 1e-18 S of a
    node between two off devices, and with them the operating point's noise (see
    ``characterize/decks/point_leak.sp``)."""
    return _shorted_beside(netlist(cell, kind), "dc", keep_c=False)


def r_shorted_netlist(cell: str) -> Path:
    """The extracted netlist with every parasitic R shorted and every C kept on the merged nets:
    written beside it as ``<cell>.c.spice``.  Tried as a speed-up of the ring transients (inv_1
    x31, one sample, 25 C: 17.0 s of analysis instead of 27.1 s, same VDDmin) and not adopted:
    at -40 C it moved the per-sample ring and chain VDDmin by several mV (reports/vddmin_ring.md)."""
    return _shorted_beside(netlist(cell, "extracted"), "c", keep_c=True)


def _shorted_beside(src: Path, tag: str, keep_c: bool) -> Path:
    """``src`` with every R shorted (C kept or dropped), written beside it as ``<stem>.<tag>.spice``
    and rewritten only when its text changes (the deck cache keys on included files)."""
    from yovmin.extract.lvs import shorted
    out = src.with_name(f"{src.stem}.{tag}.spice")
    text = shorted(src.read_text(), keep_c=keep_c)
    if not out.exists() or out.read_text() != text:
        out.write_text(text)
    return out
