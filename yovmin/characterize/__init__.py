"""Characterisation: ngspice runs that fill NLDM tables, pin capacitance and leakage.

Every characteriser (combinational here; sequential and tristate beside it) hands the
Liberty writer (``yovmin.liberty.write.write_cell``) the same three pandas frames and
an optional dict of cell extras.  Values are in the kit library's units as its header
states them (time_unit 1ns, capacitive_load_unit 1 pf, leakage_power_unit 1nW).

Timing frame, one row per table entry:
    cell          short name, e.g. ``inv_1``
    corner        kit-style corner name, e.g. ``tt_025C_1v80``
    netlist       ``extracted`` or ``schematic``
    pin           the timed (output or constrained) pin
    related_pin
    timing_type   combinational, rising_edge, setup_rising, hold_rising, recovery_rising,
                  removal_rising, clear, three_state_enable, three_state_disable,
                  min_pulse_width
    timing_sense  positive_unate / negative_unate / non_unate, or "" when none
    when          Liberty boolean condition, or "" when none
    table         cell_rise, cell_fall, rise_transition, fall_transition,
                  rise_constraint, fall_constraint
    i, j          table position; j = -1 for a 1-D table
    index_1       input_net_transition (delay tables) or related_pin_transition
                  (constraint tables), ns
    index_2       total_output_net_capacitance (pF) or constrained_pin_transition (ns);
                  NaN for a 1-D table
    value         ns
    template      optional: lu_table_template name; inferred from the shape otherwise

Rows with the same (pin, related_pin, timing_type, timing_sense, when) form one
``timing`` group.

Pin frame, one row per signal pin:
    cell, corner, pin, direction (input/output/inout), capacitance, rise_capacitance,
    fall_capacitance (pF, NaN for outputs), function ("" if none), three_state ("" if
    none), clock (bool)

Leakage frame:
    cell, corner, when ("" marks the cell_leakage_power row), value (nW)

Cell extras (optional dict):
    {"ff": {"IQ": "IQ", "IQN": "IQN", "next_state": "D", "clocked_on": "CLK",
            "clear": "!RESET_B"}}  -> Liberty ``ff ("IQ","IQN") { ... }``

On disk (``build/`` = ``$YOVMIN_BUILD`` or ``./build``):
    build/char/<corner>/<netlist>/<cell>.{timing,pins,leakage}.csv
    build/lib/<netlist>/<corner>/<cell>.lib                     one cell, one corner
    build/lib/<netlist>/sky130_fd_sc_hd__yovmin__<corner>.lib   merged by ``make lib``
"""
from __future__ import annotations

from pathlib import Path

import pandas as pd

from yovmin.spice.cache import build_dir

TIMING_COLUMNS = ["cell", "corner", "netlist", "pin", "related_pin", "timing_type", "timing_sense",
                  "when", "table", "i", "j", "index_1", "index_2", "value"]
PIN_COLUMNS = ["cell", "corner", "pin", "direction", "capacitance", "rise_capacitance",
               "fall_capacitance", "function", "three_state", "clock"]
LEAKAGE_COLUMNS = ["cell", "corner", "when", "value"]
KINDS = ("timing", "pins", "leakage")


def kit_ref(corner: str) -> str:
    """Kit corner whose conventions and grids a corner follows: itself if shipped, else
    tt_025C_1v80 (units, thresholds and derate are the same in every shipped hd Liberty)."""
    from yovmin import kit
    return corner if corner in kit.shipped_corners() else "tt_025C_1v80"


def char_dir(corner: str, netlist: str) -> Path:
    return build_dir() / "char" / corner / netlist


def frame_paths(cell: str, corner: str, netlist: str) -> dict[str, Path]:
    d = char_dir(corner, netlist)
    return {k: d / f"{cell}.{k}.csv" for k in KINDS}


def save_frames(cell: str, corner: str, netlist: str, timing: pd.DataFrame, pins: pd.DataFrame,
                leakage: pd.DataFrame) -> dict[str, Path]:
    """Write the three frames of one cell as CSV (sorted, so reruns diff cleanly)."""
    paths = frame_paths(cell, corner, netlist)
    paths["timing"].parent.mkdir(parents=True, exist_ok=True)
    timing.to_csv(paths["timing"], index=False)
    pins.to_csv(paths["pins"], index=False)
    leakage.to_csv(paths["leakage"], index=False)
    return paths


def load_frames(cell: str, corner: str, netlist: str) -> tuple[pd.DataFrame, pd.DataFrame, pd.DataFrame]:
    """Read the frames written by ``save_frames``; a missing file names itself."""
    paths = frame_paths(cell, corner, netlist)
    for p in paths.values():
        if not p.exists():
            raise FileNotFoundError(f"no characterisation result {p}: run yovmin char --cell {cell} "
                                    f"--corner {corner} --netlist {netlist}")
    str_cols = {"when": str, "timing_sense": str, "function": str, "three_state": str}
    out = [pd.read_csv(paths[k], dtype=str_cols, keep_default_na=False, na_values=[""])
           for k in KINDS]
    for f in out:
        for c in ("when", "timing_sense", "function", "three_state"):
            if c in f:
                f[c] = f[c].fillna("")
    for c in ("capacitance", "rise_capacitance", "fall_capacitance"):
        out[1][c] = pd.to_numeric(out[1][c])
    out[1]["clock"] = out[1]["clock"].astype(str).str.lower() == "true"
    return tuple(out)
