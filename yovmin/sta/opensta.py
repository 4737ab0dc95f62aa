"""OpenSTA as a reader and an interpolator of our Liberty.

Scripts are Tcl files in ``tcl/`` reading their inputs from the environment.  Any line
of OpenSTA output holding "Warning" or "Error" fails the call, naming the script and
its inputs: a library OpenSTA only half-reads is a defect, not a warning.
"""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pandas as pd

from yovmin import guard

TCL = Path(__file__).parent / "tcl"


class StaError(RuntimeError):
    pass


def sta(script: str, env: dict) -> str:
    """Run ``sta -no_init -no_splash -exit tcl/<script>`` with ``env`` added; return its output.
    A run past the hung-process guard is an error naming the script (``guard``)."""
    exe = shutil.which("sta")
    if exe is None:
        raise StaError("OpenSTA (sta) not on PATH")
    try:
        proc = guard.run([exe, "-no_init", "-no_splash", "-exit", str(TCL / script)], f"sta script {script}",
                         env=dict(os.environ, **env), capture_output=True, text=True)
    except guard.Hung as e:
        raise StaError(f"{e} (inputs {env})") from None
    out = proc.stdout + proc.stderr
    bad = [l for l in out.splitlines() if re.search(r"\b(Warning|Error)\b", l)]
    if proc.returncode != 0 or bad:
        raise StaError(f"sta {script} with {env}: exit {proc.returncode}: " + "; ".join(bad[:5] or [out[-500:]]))
    return out


def read_liberty(paths: list[Path]) -> list[str]:
    """Read Liberty files in OpenSTA with zero warnings; return the cells it found."""
    out = sta("read_liberty.tcl", {"YOVMIN_LIBS": " ".join(str(p) for p in paths)})
    return [l.split()[2] for l in out.splitlines() if l.startswith("YOVMIN_CELL ")]


def one_cell_verilog(cell_full: str, pins: list[str], outputs: list[str], path: Path) -> Path:
    """A design holding one instance ``u1`` of the cell, each pin on a port of the same name."""
    ins = [p for p in pins if p not in outputs]
    ports = ", ".join(p.lower() for p in pins)
    conns = ", ".join(f".{p}({p.lower()})" for p in pins)
    text = (f"module top({ports});\n  input {', '.join(p.lower() for p in ins)};\n"
            f"  output {', '.join(p.lower() for p in outputs)};\n  {cell_full} u1 ({conns});\nendmodule\n")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


_HEAD = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")


def dcalc(lib: Path, verilog: Path, points: list[tuple[float, float]], arcs: list[tuple[str, str]]) -> pd.DataFrame:
    """OpenSTA's table lookups: one row per (point, arc set, edge, delay|slew) with the value and
    the 2x2 neighbourhood it interpolated from (to tell apart groups that differ only in when)."""
    env = {"YOVMIN_LIB": str(lib), "YOVMIN_VERILOG": str(verilog),
           "YOVMIN_POINTS": " ".join(f"{s:.9g} {c:.9g}" for s, c in points),
           "YOVMIN_ARCS": " ".join(f"{a} {b}" for a, b in arcs)}
    out = sta("dcalc_cell.tcl", env)
    rows, point, sense, head, kind, corner_vals = [], None, None, None, 0, []
    for line in out.splitlines():
        s = line.strip()
        if s.startswith("YOVMIN_POINT"):
            _, slew, load, *_ = s.split()
            point = (float(slew), float(load))
        elif s.startswith("Arc sense:"):
            sense = s.split(":", 1)[1].strip()
        elif _HEAD.match(s):
            head, kind, corner_vals = _HEAD.match(s).groups(), 0, []
        elif "|" in s and re.match(r"^[\d.eE+-]+ \|", s):
            corner_vals.extend(float(x) for x in s.split("|")[1].split())
        elif s.startswith("Table value ="):
            rel, e_in, pin, e_out = head
            rows.append({"slew": point[0], "load": point[1], "related_pin": rel, "pin": pin,
                         "timing_sense": sense, "in_edge": "rise" if e_in == "^" else "fall",
                         "out_edge": "rise" if e_out == "^" else "fall",
                         "kind": ("delay", "slew")[kind], "value": float(s.split("=")[1]),
                         "neighbours": tuple(corner_vals)})
            kind, corner_vals = kind + 1, []
    return pd.DataFrame(rows)
