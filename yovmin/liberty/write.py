"""Characterisation frames -> Liberty, built as liberty-parser Groups.

The header follows the kit Liberty of the same corner (units, thresholds, derate,
operating_conditions named after the corner, voltage_map, lu_table_templates); the
tables come only from our frames (schema in ``yovmin.characterize``).  Text is made
by liberty-parser's own formatter, so write -> parse -> write is the identity.

The one entry point characterisers call is ``write_cell``.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pandas as pd
from liberty.types import Attribute, EscapedString, Group

from yovmin import kit
from yovmin.characterize import kit_ref
from yovmin.corners import Corner
from yovmin.spice.cache import build_dir

LIB_PREFIX = "sky130_fd_sc_hd__yovmin"
TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
               "rise_constraint", "fall_constraint")
DELAY_VARS = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARS = ("related_pin_transition", "constrained_pin_transition")
CONSTRAINT_TYPES = {"setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                    "setup_falling", "hold_falling", "recovery_falling", "removal_falling",
                    "min_pulse_width"}
BIAS = {"VGND": "VNB", "VPWR": "VPB"}
PG_PINS = (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power"))


def cell_lib_path(cell: str, corner: str, netlist: str) -> Path:
    return build_dir() / "lib" / netlist / corner / f"{cell}.lib"


def merged_lib_path(corner: str, netlist: str) -> Path:
    return build_dir() / "lib" / netlist / f"{LIB_PREFIX}__{corner}.lib"


def q(s: str) -> EscapedString:
    return EscapedString(s)


def fnum(x: float) -> float:
    """Seven significant digits: finer than any measurement, stable through a round trip.

    >>> fnum(0.0023150000000000002)
    0.002315
    """
    return float(f"{float(x):.7g}")


def _row(xs) -> EscapedString:
    return q(", ".join(f"{fnum(x):.7g}" for x in xs))


def template_name(timing_type: str, n1: int, n2: int | None) -> str:
    """lu_table_template name in the kit's scheme (del_1_7_7, vio_3_3_1, constraint_3_0_1)."""
    if timing_type in CONSTRAINT_TYPES:
        return f"vio_{n1}_{n2}_1" if n2 else f"constraint_{n1}_0_1"
    return f"del_1_{n1}_{n2}" if n2 else f"del_1_{n1}_0"


def template_group(name: str) -> Group:
    parts = name.split("_")
    if name.startswith("del"):
        n1, n2 = int(parts[2]), int(parts[3]) or None
        var = DELAY_VARS
    else:
        n1, n2 = int(parts[1]), int(parts[2]) or None
        var = CONSTRAINT_VARS
    g = Group("lu_table_template", [q(name)])
    g["variable_1"] = q(var[0])
    if n2:
        g["variable_2"] = q(var[1])
    g["index_1"] = [_row(range(1, n1 + 1))]
    if n2:
        g["index_2"] = [_row(range(1, n2 + 1))]
    return g


def _table(name: str, tt: str, rows: pd.DataFrame) -> Group:
    rows = rows.sort_values(["i", "j"])
    i1 = rows.groupby("i")["index_1"].first().to_numpy()
    two_d = int(rows["j"].max()) >= 0
    if two_d:
        i2 = rows.groupby("j")["index_2"].first().to_numpy()
        vals = rows.pivot(index="i", columns="j", values="value").to_numpy()
    else:
        i2, vals = None, rows["value"].to_numpy()[None, :]
    if not np.all(np.isfinite(vals)):
        raise ValueError(f"table {name} of {rows['cell'].iloc[0]} has missing entries")
    tpl = rows["template"].iloc[0] if "template" in rows and isinstance(rows["template"].iloc[0], str) \
        else template_name(tt, len(i1), len(i2) if two_d else None)
    g = Group(name, [q(tpl)])
    g["index_1"] = [_row(i1)]
    if two_d:
        g["index_2"] = [_row(i2)]
    g["values"] = [_row(r) for r in vals]
    return g


def _timing_groups(timing: pd.DataFrame, pin: str) -> list[Group]:
    out = []
    rows = timing[timing["pin"] == pin]
    keys = ["related_pin", "timing_type", "timing_sense", "when"]
    for (rp, tt, sense, when), grp in sorted(rows.groupby(keys, sort=True), key=lambda kv: kv[0]):
        g = Group("timing", [])
        g["related_pin"] = q(rp)
        if sense:
            g["timing_sense"] = q(sense)
        g["timing_type"] = q(tt)
        if when:
            g["when"] = q(when)
        for name in TABLE_ORDER:
            t = grp[grp["table"] == name]
            if len(t):
                g.groups.append(_table(name, tt, t))
        out.append(g)
    return out


def pin_limits(timing: pd.DataFrame, pin: str) -> dict[str, float]:
    """``max_transition`` of an input pin (the largest slew any of its tables is indexed by: delay and
    constraint tables where it is the related pin, and its own constrained-pin axis) and
    ``max_capacitance`` of an output pin (the largest load of its delay tables): past them a timer
    would extrapolate our tables, so it flags the pin instead."""
    out = {}
    rel = timing[timing["related_pin"] == pin]
    slews = list(rel["index_1"])
    own = timing[(timing["pin"] == pin) & timing["timing_type"].isin(CONSTRAINT_TYPES)]
    slews += list(own["index_2"].dropna()) if own["related_pin"].ne(pin).any() else []
    if slews:
        out["max_transition"] = fnum(max(slews))
    loads = timing[(timing["pin"] == pin) & ~timing["timing_type"].isin(CONSTRAINT_TYPES)]["index_2"].dropna()
    if len(loads):
        out["max_capacitance"] = fnum(max(loads))
    return out


def _nan(x) -> bool:
    return x is None or (isinstance(x, float) and math.isnan(x))


def cell_group(cell: str, corner: str, timing: pd.DataFrame, pins: pd.DataFrame,
               leakage: pd.DataFrame, extras: dict | None = None) -> Group:
    """One Liberty ``cell`` group from the three frames (and the ff extras)."""
    kitcell = kit.cell_group(kit_ref(corner), cell)
    g = Group("cell", [q(kit.cell_name(cell))])
    g["area"] = fnum(float(kitcell["area"]))
    for _, r in leakage.sort_values("when").iterrows():
        if r["when"] == "":
            g["cell_leakage_power"] = fnum(r["value"])
    for _, r in leakage[leakage["when"] != ""].sort_values("when").iterrows():
        lp = Group("leakage_power", [])
        lp["value"] = fnum(r["value"])
        lp["when"] = q(r["when"])
        g.groups.append(lp)
    if extras and "ff" in extras:
        ff = extras["ff"]
        fg = Group("ff", [q(ff.get("IQ", "IQ")), q(ff.get("IQN", "IQN"))])
        for k in ("clear", "clocked_on", "next_state", "preset"):
            if ff.get(k):
                fg[k] = q(ff[k])
        g.groups.append(fg)
    for name, pg_type in PG_PINS:
        p = Group("pg_pin", [q(name)])
        p["pg_type"] = q(pg_type)
        if name in BIAS:
            p["related_bias_pin"] = q(BIAS[name])
        p["voltage_name"] = q(name)
        g.groups.append(p)
    for _, r in pins.sort_values("pin").iterrows():
        p = Group("pin", [q(r["pin"])])
        if r["direction"] == "input":
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if _nan(r[k]):
                    raise ValueError(f"{cell} pin {r['pin']}: {k} missing")
                p[k] = fnum(r[k])
            p["clock"] = q("true" if bool(r["clock"]) else "false")
        p["direction"] = q(r["direction"])
        lim = pin_limits(timing, r["pin"])
        if r["direction"] == "input" and "max_transition" in lim:
            p["max_transition"] = lim["max_transition"]
        if r["direction"] == "output" and "max_capacitance" in lim:
            p["max_capacitance"] = lim["max_capacitance"]
        if r.get("function"):
            p["function"] = q(r["function"])
        if r.get("three_state"):
            p["three_state"] = q(r["three_state"])
        p["related_ground_pin"] = q("VGND")
        p["related_power_pin"] = q("VPWR")
        p.groups.extend(_timing_groups(timing, r["pin"]))
        g.groups.append(p)
    return g


def templates_used(cells: list[Group]) -> list[str]:
    names = set()

    def walk(g):
        if g.group_name in TABLE_ORDER and g.args:
            names.add(str(g.args[0].value if hasattr(g.args[0], "value") else g.args[0]).strip('"'))
        for s in g.groups:
            walk(s)
    for c in cells:
        walk(c)
    return sorted(names)


def library_group(corner: str, cells: list[Group], name: str | None = None) -> Group:
    """A library group with the kit's header conventions at ``corner`` around ``cells``."""
    h = kit.header(kit_ref(corner))
    c = Corner.parse(corner)
    lib = Group("library", [q(name or f"{LIB_PREFIX}__{corner}")])
    lib["technology"] = [q("cmos")]
    lib["delay_model"] = q("table_lookup")
    for k in ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
              "pulling_resistance_unit"):
        lib[k] = q(getattr(h, k))
    lib["capacitive_load_unit"] = [fnum(h.capacitive_load_unit[0]), q(h.capacitive_load_unit[1])]
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
              "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_fall", "slew_derate_from_library", "default_max_transition"):
        lib[k] = fnum(getattr(h, k))
    lib["nom_process"] = fnum(h.nom_process)
    lib["nom_temperature"] = fnum(c.temp_C)
    lib["nom_voltage"] = fnum(c.vdd_V)
    lib["default_cell_leakage_power"] = 0.0
    lib["default_input_pin_cap"] = 0.0
    lib["default_output_pin_cap"] = 0.0
    lib["default_inout_pin_cap"] = 0.0
    lib["default_fanout_load"] = 1.0
    lib["default_operating_conditions"] = q(corner)
    for vname, v in (("VGND", 0.0), ("VNB", 0.0), ("VPB", c.vdd_V), ("VPWR", c.vdd_V)):
        lib.attributes.append(Attribute("voltage_map", [q(vname), fnum(v)]))
    oc = Group("operating_conditions", [q(corner)])
    oc["process"] = fnum(h.nom_process)
    oc["temperature"] = fnum(c.temp_C)
    oc["tree_type"] = q("balanced_tree")
    oc["voltage"] = fnum(c.vdd_V)
    lib.groups.append(oc)
    from yovmin.characterize import grids
    lib.groups.extend(grids.template_group(corner, t) for t in templates_used(cells))
    lib.groups.extend(sorted(cells, key=lambda g: str(g.args[0])))
    return lib


def text(group: Group) -> str:
    return str(group) + "\n"


def write_cell(cell: str, corner: str, netlist: str, timing: pd.DataFrame, pins: pd.DataFrame,
               leakage: pd.DataFrame, extras: dict | None = None, path: Path | None = None) -> Path:
    """Write one cell at one corner as a complete Liberty library; return its path."""
    lib = library_group(corner, [cell_group(cell, corner, timing, pins, leakage, extras)],
                        name=f"{LIB_PREFIX}__{cell}__{corner}")
    out = Path(path) if path else cell_lib_path(cell, corner, netlist)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".lib.tmp")
    tmp.write_text(text(lib))
    tmp.replace(out)
    return out
