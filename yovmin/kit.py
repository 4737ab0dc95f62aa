"""The sky130 kit where it lies: file locations and the kit Liberty's conventions.

We read thresholds, units, grids and pin functions from the kit's Liberty so that
our decks and our writer use the same conventions.  Table *values* are read only by
the comparison in ``yovmin.report`` (kit tables are a reference, never a source).
Nothing is copied out of ``$PDK_ROOT``; nothing is written into it.
"""
from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from yovmin.corners import Corner

LIB = "sky130_fd_sc_hd"
CELLS = ("inv_1", "nand3_1", "a21oi_2", "o2bb2ai_1", "mux2i_1", "xnor2_1", "fa_1",
         "ebufn_2", "buf_8", "dfrtp_1", "nand2_1", "inv_4")


class KitError(RuntimeError):
    """A kit file or cell that is not where the kit should have it."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder holding sky130A (e.g. /opt/pdk)")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(root) / pdk
    if not path.is_dir():
        raise KitError(f"kit not found: {path} (from $PDK_ROOT/$PDK)")
    return path


def _need(path: Path, what: str) -> Path:
    if not path.exists():
        raise KitError(f"{what} not found: {path}")
    return path


def lib_ref() -> Path:
    return _need(pdk_root() / "libs.ref" / LIB, f"{LIB} cell library")


def cell_name(cell: str) -> str:
    """Full kit name of a short cell name: inv_1 -> sky130_fd_sc_hd__inv_1."""
    return cell if cell.startswith(LIB + "__") else f"{LIB}__{cell}"


def short_name(cell: str) -> str:
    return cell.split("__", 1)[1] if "__" in cell else cell


def liberty_path(corner: Corner | str) -> Path:
    name = corner.name if isinstance(corner, Corner) else corner
    return _need(lib_ref() / "lib" / f"{LIB}__{name}.lib", f"kit Liberty for corner {name}")


def shipped_corners() -> list[str]:
    """Corners the kit ships a Liberty for (ccsnoise variants excluded)."""
    names = [p.stem.split("__", 1)[1] for p in (lib_ref() / "lib").glob(f"{LIB}__*.lib")]
    return sorted(n for n in names if "ccsnoise" not in n)


def spice_netlist() -> Path:
    return _need(lib_ref() / "spice" / f"{LIB}.spice", "kit spice netlist")


def mag_view(cell: str) -> Path:
    return _need(lib_ref() / "mag" / f"{cell_name(cell)}.mag", f"kit .mag view of {cell}")


def magicrc() -> Path:
    return _need(pdk_root() / "libs.tech" / "magic" / f"{pdk_root().name}.magicrc", "kit magicrc")


def netgen_setup() -> Path:
    return _need(pdk_root() / "libs.tech" / "netgen" / f"{pdk_root().name}_setup.tcl", "kit netgen setup")


def model_lib(kind: str = "combined") -> Path:
    """sky130 model library; see README for why 'combined' is the default."""
    if kind not in ("combined", "ngspice"):
        raise KitError(f"unknown model library {kind!r}: combined or ngspice")
    return _need(pdk_root() / "libs.tech" / kind / "sky130.lib.spice", f"{kind} model library")


def kit_subckt_ports(cell: str) -> list[str]:
    """Port order of the cell's subckt in the kit spice netlist."""
    full = cell_name(cell)
    for line in spice_netlist().read_text().splitlines():
        tok = line.split()
        if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1] == full:
            return tok[2:]
    raise KitError(f"cell {cell} not in kit spice netlist {spice_netlist()}")


def kit_subckt_text(cell: str) -> str:
    """The kit's transistor-level subckt of a cell, as text (read, not copied into the repo)."""
    full = cell_name(cell)
    out, inside = [], False
    for line in spice_netlist().read_text().splitlines():
        tok = line.split()
        if tok[:2] == [".subckt", full]:
            inside = True
        if inside:
            out.append(line)
            if tok[:1] == [".ends"]:
                return "\n".join(out) + "\n"
    raise KitError(f"cell {cell} not in kit spice netlist {spice_netlist()}")


# --- Liberty ---------------------------------------------------------------

@dataclass(frozen=True)
class Header:
    """Conventions of a kit Liberty, as our decks and writer need them."""
    corner: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_upper_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    default_max_transition: float
    operating_conditions: dict = field(default_factory=dict)
    templates: dict = field(default_factory=dict)

    @property
    def time_scale_s(self) -> float:
        return _unit_seconds(self.time_unit)

    @property
    def cap_scale_F(self) -> float:
        value, unit = self.capacitive_load_unit
        return float(value) * {"pf": 1e-12, "ff": 1e-15}[unit.lower()]


def _unit_seconds(unit: str) -> float:
    m = re.fullmatch(r"(\d+(?:\.\d*)?)(ps|ns|us)", unit.strip())
    if not m:
        raise KitError(f"unknown time_unit {unit!r}")
    return float(m[1]) * {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[m[2]]


def _header_text(path: Path) -> str:
    text = path.read_text()
    cut = text.find("\n    cell (")
    return text[:cut] + "\n}\n" if cut > 0 else text


def _cell_text(path: Path, cell: str) -> str:
    text = _lib_text(path)
    key = f'cell ("{cell_name(cell)}")'
    start = text.find(key)
    if start < 0:
        raise KitError(f"cell {cell} not in kit Liberty {path}")
    depth, i = 0, text.index("{", start)
    while True:
        c = text[i]
        depth += (c == "{") - (c == "}")
        i += 1
        if depth == 0:
            return text[start:i]


@functools.lru_cache(maxsize=4)
def _lib_text(path: Path) -> str:
    return path.read_text()


def _s(v) -> str:
    return v.value if hasattr(v, "value") else str(v).strip('"')


@functools.lru_cache(maxsize=32)
def header(corner: str = "tt_025C_1v80") -> Header:
    """Read the header of the kit Liberty at a shipped corner."""
    path = liberty_path(corner)
    lib = parse_liberty(_header_text(path))
    f = lambda k: float(lib[k])
    ops = {}
    for g in lib.get_groups("operating_conditions"):
        ops[_s(g.args[0])] = {k: (float(g[k]) if k != "tree_type" else _s(g[k]))
                             for k in ("voltage", "process", "temperature", "tree_type")}
    templates = {}
    for g in lib.get_groups("lu_table_template"):
        t = {"variable_1": _s(g["variable_1"])}
        if g["variable_2"] is not None:
            t["variable_2"] = _s(g["variable_2"])
        templates[_s(g.args[0])] = t
    cl = lib["capacitive_load_unit"]
    return Header(
        corner=corner,
        time_unit=_s(lib["time_unit"]), voltage_unit=_s(lib["voltage_unit"]),
        current_unit=_s(lib["current_unit"]), leakage_power_unit=_s(lib["leakage_power_unit"]),
        pulling_resistance_unit=_s(lib["pulling_resistance_unit"]),
        capacitive_load_unit=(float(cl[0]), _s(cl[1])),
        **{k: f(k) for k in (
            "input_threshold_pct_rise", "input_threshold_pct_fall",
            "output_threshold_pct_rise", "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
            "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
            "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process",
            "default_max_transition")},
        operating_conditions=ops, templates=templates)


@functools.lru_cache(maxsize=256)
def cell_group(corner: str, cell: str):
    """liberty-parser Group of one kit cell (parsed alone, so it takes milliseconds)."""
    lib = parse_liberty('library ("kit") {\n' + _cell_text(liberty_path(corner), cell) + "\n}\n")
    return lib.get_groups("cell")[0]


def pin_functions(corner: str, cell: str) -> dict:
    """{pin: function} for output pins, as the kit's Liberty writes them."""
    out = {}
    for pin in cell_group(corner, cell).get_groups("pin"):
        fn = pin["function"]
        if fn is not None:
            out[_s(pin.args[0])] = _s(fn)
    return out


def timing_groups(corner: str, cell: str) -> list[dict]:
    """Every timing group of a kit cell: pin, related_pin, timing_type, timing_sense, when,
    and for each table its index_1/index_2 (grid only; values are left in the Group)."""
    rows = []
    for pin in cell_group(corner, cell).get_groups("pin"):
        for t in pin.get_groups("timing"):
            row = {"pin": _s(pin.args[0]), "related_pin": _s(t["related_pin"]),
                   "timing_type": _s(t["timing_type"]) if t["timing_type"] else "combinational",
                   "timing_sense": _s(t["timing_sense"]) if t["timing_sense"] else None,
                   "when": _s(t["when"]) if t["when"] else None, "tables": {}, "group": t}
            for tab in t.groups:
                if tab.group_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                      "rise_constraint", "fall_constraint"):
                    grid = {"template": _s(tab.args[0]) if tab.args else None}
                    if tab["index_1"] is None:  # scalar table (e.g. three_state_disable transitions)
                        row["tables"][tab.group_name] = grid
                        continue
                    grid["index_1"] = [float(x) for x in tab.get_array("index_1").ravel()]
                    if tab["index_2"] is not None:
                        grid["index_2"] = [float(x) for x in tab.get_array("index_2").ravel()]
                    row["tables"][tab.group_name] = grid
            rows.append(row)
    return rows
