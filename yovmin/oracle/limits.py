"""Pin limits: ``max_transition`` of an input pin and ``max_capacitance`` of an output pin.

A limit is right when it is the largest slew (load) the pin's tables hold and the tables are
right out there: for pins with combinational arcs the oracle simulated the last table point
(``comb.points``, "table max") and the limit counts as validated only if every such row on
the pin is within its tolerance (else the oracle value is NaN and the row fails).  For pins with
no combinational arc (flop and enable pins) the oracle value is the largest index of the pin's
tables (the axis the Liberty itself declares); stated as such in the row's point.
"""
from __future__ import annotations

import math

from yovmin.oracle.lib import Library
from yovmin.oracle.rows import Row

TOL = 1e-6  # both sides are the same grid number when right


def _axes(lib: Library, cell: str, pin: str) -> tuple[list[float], list[float]]:
    slews, loads = [], []
    for p in lib.cells[cell].pins.values():
        for t in p.timing:
            for tb in t.tables.values():
                if t.related_pin == pin:
                    slews += list(tb.index_1)
                if p.name == pin and t.timing_type.endswith(("_rising", "_falling")) and tb.index_2 is not None \
                        and t.related_pin != pin:
                    slews += list(tb.index_2)
                if p.name == pin and not t.timing_type.endswith(("_rising", "_falling", "min_pulse_width")) \
                        and tb.index_2 is not None:
                    loads += list(tb.index_2)
    return slews, loads


def check(lib: Library, cell: str, rows: list[Row]) -> list[Row]:
    """Rows for the pin limits of ``cell``, given the oracle rows already made for it."""
    out = []
    maxrows = [r for r in rows if r.cell == cell and r.point.startswith("table max")]
    for p in lib.cells[cell].pins.values():
        slews, loads = _axes(lib, cell, p.name)
        if p.direction == "input" and slews:
            mine = [r for r in maxrows if r.arc.split("->")[0] == p.name]
            valid = max(slews) if all(r.ok for r in mine) else math.nan
            how = "largest slew, simulated there" if mine else "largest slew of its tables (no combinational arc)"
            out.append(Row(lib.corner, cell, p.name, "max_transition", how,
                           p.max_transition if p.max_transition is not None else math.nan, valid, TOL))
        if p.direction == "output" and loads:
            mine = [r for r in maxrows if r.arc.split("->")[-1].split(" ")[0] == p.name]
            valid = max(loads) if all(r.ok for r in mine) else math.nan
            how = "largest load, simulated there" if mine else "largest load of its tables"
            out.append(Row(lib.corner, cell, p.name, "max_capacitance", how,
                           p.max_capacitance if p.max_capacitance is not None else math.nan, valid, TOL))
    return out
