"""A written Liberty's values, read the way a timer reads them, against a reference.

Times and capacitances are converted to seconds and farads with the file's own
``time_unit`` and ``capacitive_load_unit`` (a unit slip in the header is a value slip,
not a parse error).  Two references:

- ``vs_spice``: the project's own ngspice results for the same cell (the frames under
  build/char, in the kit header's units), point by point;
- ``vs_kit``: the kit's shipped tables of the same cell, matched by table position
  (our grids are the kit's; a subset grid is matched by its index values).

Relative error = |lib - ref| / |ref|.  ``per_arc`` reduces to one value per timing
group and table (or per pin capacitance) with the median or the worst.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd
from liberty.parser import parse_liberty

from yovmin import kit
from yovmin.characterize import load_frames

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KEY = ["pin", "related_pin", "timing_sense", "when", "table"]


def _s(v) -> str:
    return "" if v is None else kit._s(v)


def units(lib) -> tuple[float, float]:
    """(seconds per time unit, farads per capacitance unit) from a parsed Liberty header."""
    cl = lib["capacitive_load_unit"]
    cap = float(cl[0]) * {"pf": 1e-12, "ff": 1e-15}[_s(cl[1]).lower()]
    return kit._unit_seconds(_s(lib["time_unit"])), cap


def liberty_values(path: Path, cell: str) -> pd.DataFrame:
    """One row per table entry and per input pin capacitance, in SI (value_si)."""
    lib = parse_liberty(Path(path).read_text())
    t_s, c_F = units(lib)
    rows = []
    for c in lib.get_groups("cell"):
        if _s(c.args[0]) != kit.cell_name(cell):
            continue
        for pin in c.get_groups("pin"):
            name = _s(pin.args[0])
            for attr in ("rise_capacitance", "fall_capacitance"):
                if pin[attr] is not None:
                    rows.append({"pin": name, "related_pin": "", "timing_sense": "", "when": attr,
                                 "table": "pin_capacitance", "index_1": np.nan, "index_2": np.nan,
                                 "index_1_num": np.nan, "index_2_num": np.nan,
                                 "value_si": float(pin[attr]) * c_F})
            for t in pin.get_groups("timing"):
                for tab in t.groups:
                    if tab.group_name not in TABLES:
                        continue
                    v = tab.get_array("values")
                    i1 = tab.get_array("index_1").ravel()
                    i2 = tab.get_array("index_2").ravel() if tab["index_2"] is not None else [np.nan]
                    v = v.reshape(len(i1), len(i2))
                    for i, a in enumerate(i1):
                        for j, b in enumerate(i2):
                            rows.append({"pin": name, "related_pin": _s(t["related_pin"]),
                                         "timing_sense": _s(t["timing_sense"]), "when": _s(t["when"]),
                                         "table": tab.group_name, "index_1": a * t_s, "index_2": b * c_F,
                                         "index_1_num": a, "index_2_num": b,
                                         "value_si": float(v[i, j]) * t_s})
    if not rows:
        raise ValueError(f"{path}: no cell {kit.cell_name(cell)}")
    return pd.DataFrame(rows)


def vs_spice(path: Path, cell: str, corner: str, netlist: str, ref_corner: str = "tt_025C_1v80") -> pd.DataFrame:
    """Liberty values against the ngspice frames of the same cell (kit header units).

    Rows are matched by table position (i, j), so a slip in an index is a slip in the value's
    meaning and shows in ``index_err`` as well."""
    h = kit.header(ref_corner)
    timing, pins, _ = load_frames(cell, corner, netlist)
    lib = liberty_values(path, cell)
    ref = []
    for _, r in timing[timing["table"].isin(TABLES)].iterrows():
        ref.append({"pin": r["pin"], "related_pin": r["related_pin"], "timing_sense": r["timing_sense"],
                    "when": r["when"], "table": r["table"], "i": int(r["i"]), "j": int(r["j"]),
                    "ref_si": r["value"] * h.time_scale_s, "ref_index_1": r["index_1"] * h.time_scale_s})
    for _, r in pins[pins["direction"] == "input"].iterrows():
        for attr in ("rise_capacitance", "fall_capacitance"):
            ref.append({"pin": r["pin"], "related_pin": "", "timing_sense": "", "when": attr,
                        "table": "pin_capacitance", "i": -1, "j": -1, "ref_si": r[attr] * h.cap_scale_F,
                        "ref_index_1": np.nan})
    ref = pd.DataFrame(ref)
    lib = _positions(lib)
    out = ref.merge(lib, on=KEY + ["i", "j"], how="left", validate="one_to_one")
    missing = out["value_si"].isna()
    if missing.any():
        raise KeyError(f"{path}: no value for {out[missing].iloc[0][KEY].to_dict()}")
    out["rel_err"] = (out["value_si"] - out["ref_si"]).abs() / out["ref_si"].abs()
    out["index_err"] = (out["index_1"] - out["ref_index_1"]).abs() / out["ref_index_1"].abs()
    out.insert(0, "cell", cell)
    return out


def vs_kit(path: Path, cell: str, kit_corner: str) -> pd.DataFrame:
    """Liberty values against the kit's tables and pin capacitances (both in SI).

    Our groups match kit groups by pin, related_pin and timing_sense (the kit has no
    per-state ``when`` groups); table entries match by their index numbers as written (to
    0.1 %; points of our superset grid between the kit's are left out, a file with no point on
    the kit's grid is an error), and the values are compared in SI,
    each file's numbers scaled by its own header units."""
    h = kit.header(kit_corner)
    lib = liberty_values(path, cell)
    kt = {}
    for r in kit.timing_groups(kit_corner, cell):
        for name in r["tables"]:
            g = r["group"].get_group(name)
            kt[(r["pin"], r["related_pin"], r["timing_sense"] or "", name)] = (
                g.get_array("index_1").ravel(), g.get_array("index_2").ravel(),
                g.get_array("values") * h.time_scale_s)
    kcell = kit.cell_group(kit_corner, cell)
    rows, skipped = [], []
    for r in lib.itertuples():
        if r.table == "pin_capacitance":
            ref = float(kcell.get_group("pin", r.pin)[r.when]) * h.cap_scale_F
        else:
            i1, i2, v = kt[(r.pin, r.related_pin, r.timing_sense, r.table)]
            i = np.flatnonzero(np.isclose(i1, r.index_1_num, rtol=1e-3, atol=0))
            j = np.flatnonzero(np.isclose(i2, r.index_2_num, rtol=1e-3, atol=0))
            if not (len(i) and len(j)):
                skipped.append(r)
                continue
            ref = float(v[i[0], j[0]])
        rows.append({**r._asdict(), "ref_si": ref})
    if not rows:
        r = skipped[0]
        raise KeyError(f"{path}: no table point is on the kit's grid (first: {r.related_pin}->{r.pin} "
                       f"{r.table} ({r.index_1_num:g}, {r.index_2_num:g}))")
    out = pd.DataFrame(rows).drop(columns="Index")
    out["rel_err"] = (out["value_si"] - out["ref_si"]).abs() / out["ref_si"].abs()
    out.insert(0, "cell", cell)
    return out


def _positions(lib: pd.DataFrame) -> pd.DataFrame:
    """Table positions (i, j) of each entry from the order of its index values."""
    lib = lib.copy()
    lib["i"], lib["j"] = -1, -1
    tab = lib["table"] != "pin_capacitance"
    for _, g in lib[tab].groupby(KEY):
        i1 = np.sort(g["index_1"].unique())
        i2 = np.sort(g["index_2"].unique())
        lib.loc[g.index, "i"] = np.searchsorted(i1, g["index_1"])
        lib.loc[g.index, "j"] = np.searchsorted(i2, g["index_2"]) if not np.isnan(i2).all() else -1
    return lib


def per_arc(points: pd.DataFrame, stat: str = "median") -> pd.DataFrame:
    """One row per (pin, related_pin, timing_sense, when, table): n and the median or worst rel_err."""
    f = {"median": "median", "worst": "max"}[stat]
    g = points.groupby(["cell"] + KEY, sort=True)["rel_err"]
    return g.agg(n="size", rel_err=f).reset_index()


def arc_name(r) -> str:
    """Short arc label: ``A->Y cell_rise [when]`` or ``A rise_capacitance``."""
    if r["table"] == "pin_capacitance":
        return f"{r['cell']} {r['pin']} {r['when']}"
    w = f" when {r['when']}" if r["when"] else ""
    return f"{r['cell']} {r['related_pin']}->{r['pin']} {r['timing_sense']}{w} {r['table']}"
