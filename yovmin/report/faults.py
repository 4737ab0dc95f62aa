"""Planted faults: edit a copy of a real output (Liberty text, cell netlist), rerun a check,
and require that the check completes and returns a value outside its tolerance.

A fault that ends in a simulator error, a parse error or any other exception is NOT caught:
``measure`` turns such an ending into ``NotAValue`` naming the fault and the error.  The
same check on the unfaulted input must pass (``baseline``), so the catch is the fault's.

Plant functions take and return text (a Liberty or a netlist) and raise if the edit did not
apply, so a planted fault can never silently be a no-op.
"""
from __future__ import annotations

import csv
import math
import re
import shutil
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from yovmin import kit

FIELDS = ("fault", "check", "arc", "measured", "tolerance", "caught")


class NotAValue(AssertionError):
    """The check did not complete with a value: the fault was not caught by a value."""


@dataclass
class Caught:
    """One planted fault and the value its check returned (``bad_above``: fails when above)."""
    fault: str
    check: str
    arc: str
    measured: float
    tolerance: float
    bad_above: bool = True
    baseline: float = float("nan")

    @property
    def caught(self) -> bool:
        if not math.isfinite(self.measured):
            return self.measured == (math.inf if self.bad_above else -math.inf)
        return self.measured > self.tolerance if self.bad_above else self.measured < self.tolerance

    def row(self) -> dict:
        op = ">" if self.bad_above else "<"
        return {"fault": self.fault, "check": self.check, "arc": self.arc,
                "measured": f"{self.measured:.4g}", "tolerance": f"fail if {op} {self.tolerance:g}",
                "caught": str(self.caught).lower()}


def measure(fault: str, fn, *args, **kwargs) -> float:
    """Run a check that returns one number; any exception means the fault was not caught by a value."""
    try:
        v = fn(*args, **kwargs)
    except Exception as e:  # noqa: BLE001 - every kind of ending that is not a value
        raise NotAValue(f"{fault}: the check ended in {type(e).__name__}: {e}, not in a value") from e
    v = float(v)
    if math.isnan(v):
        raise NotAValue(f"{fault}: the check returned NaN, not a value")
    return v


def require_caught(c: Caught) -> Caught:
    """Assert the baseline passed and the planted fault failed by value; return the record."""
    op = ">" if c.bad_above else "<"
    if not math.isnan(c.baseline):
        ok = c.baseline <= c.tolerance if c.bad_above else c.baseline >= c.tolerance
        assert ok, (f"{c.fault}: the unfaulted {c.check} on {c.arc} already fails "
                    f"({c.baseline:.4g} {op} {c.tolerance:g}); the catch would not be the fault's")
    assert c.caught, (f"{c.fault} NOT caught: {c.check} on {c.arc} measured {c.measured:.4g}, "
                      f"tolerance fails only if {op} {c.tolerance:g}")
    return c


def write_csv(records: list[Caught], path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=FIELDS)
        w.writeheader()
        for r in records:
            w.writerow(r.row())
    return path


# The brief's faults (spec/brief.toml [[faults]] names), recognised in a record's "fault | arc" text.
BRIEF_FAULTS = (
    ("nand3_nmos_length_doubled_on_worst_path", r"^nand3_1 nMOS .*length doubled on the worst path"),
    ("ns_for_ps", r"^time_unit 1ns -> 1ps|ps numbers under time_unit 1ns"),
    ("rise_fall_swapped_a21oi_2", r"swapped.*\| a21oi_2 "),
    ("ln_for_log10", r"^ln substituted for log10"),
    ("ci_rise_fall_swapped", r"rise.* and .*fall.* swapped"),
    ("ci_unit_off_by_1000", r"^time_unit 1ns -> 1ps|ps numbers under time_unit 1ns|^capacitive_load_unit pf -> ff"),
    ("ci_wrong_timing_sense", r"^timing_sense \w+ -> \w+"),
    ("ci_transistor_length_doubled", r"nMOS .*length doubled|pMOS .*length doubled"),
)


def brief_faults(fault: str, arc: str = "") -> list[str]:
    """The brief's fault names a planted fault stands for.

    >>> brief_faults("cell_rise and cell_fall swapped (they differ by >= 61%)", "a21oi_2 B1->Y cell_rise/cell_fall")
    ['rise_fall_swapped_a21oi_2', 'ci_rise_fall_swapped']
    >>> brief_faults("nand3_1 nMOS X5 (gate C) length doubled on the worst path", "tt_025C_0v45 x -> y")
    ['nand3_nmos_length_doubled_on_worst_path', 'ci_transistor_length_doubled']
    >>> brief_faults("timing_sense negative_unate -> positive_unate")
    ['ci_wrong_timing_sense']
    """
    text = f"{fault} | {arc} "
    return [name for name, pat in BRIEF_FAULTS if re.search(pat, text)]


# --- copies ----------------------------------------------------------------

def fault_build(src: Path, dst: Path) -> Path:
    """A copy of a build folder's results (char, lib, netlists) to plant into; the deck cache
    is shared by a link (it is keyed by deck text and included files, so a planted netlist
    misses it and unchanged decks hit it)."""
    src, dst = Path(src), Path(dst)
    dst.mkdir(parents=True, exist_ok=True)
    for d in ("char", "lib", "netlists"):
        if (src / d).exists():
            shutil.copytree(src / d, dst / d, dirs_exist_ok=True)
    (src / "cache").mkdir(parents=True, exist_ok=True)
    if not (dst / "cache").exists():
        (dst / "cache").symlink_to((src / "cache").resolve(), target_is_directory=True)
    return dst


# --- Liberty plants --------------------------------------------------------

def _sub_once(pattern: str, repl: str, text: str, what: str) -> str:
    new, n = re.subn(pattern, repl, text, count=1, flags=re.M)
    if n != 1 or new == text:
        raise ValueError(f"planting {what}: pattern {pattern!r} did not apply")
    return new


def plant_time_unit(text: str, unit: str = "1ps") -> str:
    """Header says ``unit`` while the values stay as written (ns values under a ps unit)."""
    return _sub_once(r'^(\s*time_unit\s*:\s*)"[^"]*"', rf'\g<1>"{unit}"', text, "time_unit")


def plant_cap_unit(text: str, unit: str = "ff") -> str:
    """capacitive_load_unit's unit word replaced (pf -> ff is a factor of 1000)."""
    return _sub_once(r'(capacitive_load_unit\s*\(\s*\\?\s*[\d.]+\s*,\s*\\?\s*)"[a-z]+"', rf'\g<1>"{unit}"',
                     text, "capacitive_load_unit")


def _timing_groups(lib, cell: str):
    for c in lib.get_groups("cell"):
        if kit._s(c.args[0]) == kit.cell_name(cell):
            for pin in c.get_groups("pin"):
                for t in pin.get_groups("timing"):
                    yield kit._s(pin.args[0]), t


def _group(lib, cell: str, pin: str, related_pin: str, when: str):
    for p, t in _timing_groups(lib, cell):
        w = kit._s(t["when"]) if t["when"] else ""
        if p == pin and kit._s(t["related_pin"]) == related_pin and w == when:
            return t
    raise ValueError(f"planting: {cell} has no timing group {related_pin}->{pin} when {when!r}")


def plant_scale_times(text: str, cell: str, factor: float = 1000.0) -> str:
    """Every delay and transition value of a cell multiplied (ps numbers written under 1ns)."""
    lib = parse_liberty(text)
    n = 0
    for _, t in _timing_groups(lib, cell):
        for tab in t.groups:
            if tab.group_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                tab.set_array("values", np.atleast_2d(tab.get_array("values")) * factor)
                n += 1
    if not n:
        raise ValueError(f"planting: {cell} has no delay tables")
    return str(lib) + "\n"


def plant_swap_rise_fall(text: str, cell: str, pin: str, related_pin: str, when: str = "") -> str:
    """cell_rise and cell_fall values exchanged in one timing group."""
    lib = parse_liberty(text)
    t = _group(lib, cell, pin, related_pin, when)
    r, f = t.get_group("cell_rise"), t.get_group("cell_fall")
    vr, vf = r.get_array("values"), f.get_array("values")
    r.set_array("values", np.atleast_2d(vf))
    f.set_array("values", np.atleast_2d(vr))
    return str(lib) + "\n"


def plant_timing_sense(text: str, cell: str, pin: str, related_pin: str, when: str = "") -> str:
    """The timing_sense of one group flipped (positive_unate <-> negative_unate)."""
    lib = parse_liberty(text)
    t = _group(lib, cell, pin, related_pin, when)
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    old = kit._s(t["timing_sense"])
    from liberty.types import EscapedString
    t["timing_sense"] = EscapedString(flip[old])
    return str(lib) + "\n"


# --- netlist plants --------------------------------------------------------

def devices(netlist_text: str) -> list[tuple[str, str, str, float]]:
    """(instance, model, gate net, l in um) of every transistor line in a Magic netlist."""
    out = []
    for line in netlist_text.splitlines():
        m = re.match(r"^(X\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet\S*)\s.*\bl=([\d.]+)", line)
        if m:
            out.append((m[1], m[4], m[3].split(".")[0], float(m[5])))
    return out


def plant_length(netlist_text: str, instance: str, factor: float = 2.0) -> str:
    """One transistor's channel length multiplied by ``factor``."""
    d = {i: l for i, _, _, l in devices(netlist_text)}
    if instance not in d:
        raise ValueError(f"planting: no transistor {instance} in the netlist")
    return _sub_once(rf"^({re.escape(instance)}\s.*\bl=)[\d.]+", rf"\g<1>{d[instance] * factor:g}",
                     netlist_text, f"l of {instance}")
