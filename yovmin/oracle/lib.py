"""The Liberty under test, read into plain objects the checks and the planted faults use.

Read with liberty-parser directly (not through ``yovmin.kit`` or ``yovmin.liberty``), and
interpolated here as OpenSTA does for a table_lookup model: linear in each index,
extrapolated linearly past the ends.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

_UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _s(v) -> str:
    return str(getattr(v, "value", v)).strip().strip('"')


def unit(text: str, base: str) -> float:
    """'1ns' -> 1e-9, '1nW' -> 1e-9, '1kohm' -> 1e3 (base: the SI unit's letters)."""
    m = re.fullmatch(rf"\s*([0-9.]+)\s*([fpnumk]?){base}\s*", _s(text), re.I)
    if not m:
        raise ValueError(f"unit {text!r} is not a multiple of {base}")
    return float(m.group(1)) * _UNIT[m.group(2)]


@dataclass
class Table:
    index_1: np.ndarray
    index_2: np.ndarray | None
    values: np.ndarray  # shape (len(index_1), len(index_2) or 1)

    def at(self, x1: float, x2: float | None = None) -> float:
        """Bilinear interpolation (linear extrapolation past the ends), OpenSTA's table_lookup."""
        def weights(axis, x):
            if len(axis) == 1:
                return 0, 0, 0.0
            k = int(np.clip(np.searchsorted(axis, x) - 1, 0, len(axis) - 2))
            return k, k + 1, (x - axis[k]) / (axis[k + 1] - axis[k])
        i0, i1, u = weights(self.index_1, x1)
        if self.index_2 is None:
            v = self.values[:, 0]
            return float(v[i0] + u * (v[i1] - v[i0]))
        j0, j1, w = weights(self.index_2, x2)
        v = self.values
        lo = v[i0, j0] + w * (v[i0, j1] - v[i0, j0])
        hi = v[i1, j0] + w * (v[i1, j1] - v[i1, j0])
        return float(lo + u * (hi - lo))


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    tables: dict[str, Table] = field(default_factory=dict)

    @property
    def arc(self) -> str:
        w = f" when {self.when}" if self.when else ""
        return f"{self.related_pin}->{{pin}} {self.timing_type}{w}"


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    three_state: str = ""
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    timing: list[Timing] = field(default_factory=list)


@dataclass
class Cell:
    name: str
    pins: dict[str, Pin]
    leakage: dict[str, float]           # when -> leakage_power value (library units)
    cell_leakage_power: float | None


@dataclass
class Library:
    path: Path
    corner: str            # default_operating_conditions (our libraries name it after the corner)
    vdd_V: float
    temp_C: float
    time_s: float          # one time unit in s
    cap_F: float           # one capacitance unit in F
    leak_W: float          # one leakage power unit in W
    thresholds: dict[str, float]  # Liberty's *_pct_* and slew_derate_from_library
    cells: dict[str, Cell]


def _num(g, k):
    v = g[k]
    return None if v is None else float(v)


def _table(tab) -> Table:
    i1 = np.asarray(tab.get_array("index_1"), float).ravel()
    i2 = np.asarray(tab.get_array("index_2"), float).ravel() if tab["index_2"] is not None else None
    vals = np.asarray(tab.get_array("values"), float)
    vals = vals.reshape(len(i1), len(i2) if i2 is not None else 1)
    return Table(i1, i2, vals)


def read(path: Path) -> Library:
    lib = parse_liberty(Path(path).read_text())
    th = {k: float(lib[k]) for k in (
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library")}
    cl = lib["capacitive_load_unit"]
    cap_F = float(cl[0]) * unit(f"1{_s(cl[1])}", "f")
    cells = {}
    for c in lib.get_groups("cell"):
        pins = {}
        for p in c.get_groups("pin"):
            pin = Pin(_s(p.args[0]), _s(p["direction"]), _s(p["function"] or ""), _s(p["three_state"] or ""),
                      *(_num(p, k) for k in ("capacitance", "rise_capacitance", "fall_capacitance",
                                             "max_transition", "max_capacitance")))
            for t in p.get_groups("timing"):
                tm = Timing(_s(t["related_pin"]), _s(t["timing_type"] or "combinational"),
                            _s(t["timing_sense"] or ""), _s(t["when"] or ""))
                for tab in t.groups:
                    if tab["values"] is not None and tab["index_1"] is not None:
                        tm.tables[tab.group_name] = _table(tab)
                pin.timing.append(tm)
            pins[pin.name] = pin
        leak = {_s(g["when"] or ""): float(g["value"]) for g in c.get_groups("leakage_power")}
        cells[_s(c.args[0]).split("__")[-1]] = Cell(_s(c.args[0]), pins, leak, _num(c, "cell_leakage_power"))
    return Library(Path(path), _s(lib["default_operating_conditions"]), float(lib["nom_voltage"]), float(lib["nom_temperature"]),
                   unit(lib["time_unit"], "s"), cap_F, unit(lib["leakage_power_unit"], "W"), th, cells)
