"""The fixed sample the oracle runs on in CI (issue 16) and the entry types it must cover.

An entry is (timing type, Liberty name): the timing type is "" for pin and cell attributes
and read from a row's ``arc`` text otherwise (the arc names its timing type where it is not
combinational).  ``yovmin unmet`` lists every (corner, cell, entry) of the sample that
reports/oracle.csv does not hold, and every row there that is out of its tolerance.
"""
from __future__ import annotations

CORNERS = ("tt_025C_1v80", "tt_025C_0v45")
CELLS = ("inv_1", "nand3_1", "a21oi_2", "dfrtp_1", "ebufn_2")
TIMING_TYPES = ("rising_edge", "clear", "three_state_enable", "three_state_disable", "setup_rising",
                "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")

_DELAY = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
_PINS = tuple(("", e) for e in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition"))
_LEAK = (("", "leakage_power"), ("", "cell_leakage_power"))
_COMB = tuple(("combinational", e) for e in _DELAY + ("timing_sense",)) + (("", "max_capacitance"),)
ENTRIES = {
    "combinational": _COMB + _PINS + _LEAK,
    "ebufn_2": _COMB + _PINS + _LEAK + tuple(("three_state_enable", e) for e in _DELAY)
    + (("three_state_disable", "cell_rise"), ("three_state_disable", "cell_fall")),
    "dfrtp_1": _PINS + _LEAK + (("", "max_capacitance"),)
    + tuple(("rising_edge", e) for e in _DELAY) + (("clear", "cell_fall"), ("clear", "fall_transition"))
    + tuple((t, t) for t in ("setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                             "min_pulse_width")),
}


TABLED = ("cell_rise", "cell_fall", "rise_transition", "fall_transition") + TIMING_TYPES[4:]


def entries(cell: str) -> tuple[tuple[str, str], ...]:
    return ENTRIES.get(cell, ENTRIES["combinational"])


def required(cell: str) -> set[tuple[str, str, str]]:
    """(timing type, entry type, point kind) the sample must hold for ``cell``: tables at a table
    point and an off-grid point, everything else once."""
    out = set()
    for t, e in entries(cell):
        kinds = ("table", "off-grid") if e in TABLED and t != "three_state_disable" else ("",)
        out |= {(t, e, k) for k in kinds}
    return out


def key(arc: str, entry_type: str, point: str) -> tuple[str, str, str]:
    t, e = entry_of(arc, entry_type)
    kind = point.split()[0] if point.split() and point.split()[0] in ("table", "off-grid") else ""
    return t, e, kind if e in TABLED and t != "three_state_disable" else ""


def item(corner: str, cell: str, arc: str, entry_type: str, point: str) -> str:
    """A compared entry's name on the unmet list."""
    return " ".join(x for x in ("oracle", corner, cell, arc, entry_type, point) if x)


def entry_of(arc: str, entry_type: str) -> tuple[str, str]:
    """(timing type, entry type) of a row: the timing type named in the arc text, else
    "combinational" for a table or sense row on an arc, else ""."""
    for t in TIMING_TYPES:
        if t in arc.split() or entry_type == t:
            return t, entry_type
    if "->" in arc:
        return "combinational", entry_type
    return "", entry_type
