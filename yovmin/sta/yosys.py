"""Yosys maps a design onto a written library, restricted to the cells we characterised."""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

from yovmin import guard, kit

TCL = Path(__file__).parent / "tcl"


class YosysError(RuntimeError):
    pass


def map_design(design: Path, top: str, lib: Path, out: Path, allowed: list[str]) -> dict:
    """Map ``design`` onto ``lib`` using only ``allowed`` cells (short names).

    Every other cell of the library is passed to ABC as ``-dont_use``.  Returns
    {"cells": {short name: count}, "area": chip area (um^2) from ``stat -liberty``}.
    """
    exe = shutil.which("yosys")
    if exe is None:
        raise YosysError("yosys not on PATH")
    names = re.findall(r'cell \("?([\w]+)"?\)', Path(lib).read_text())
    keep = {kit.cell_name(c) for c in allowed}
    dont = [n for n in names if n not in keep]
    out.parent.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, YOVMIN_LIB=str(lib), YOVMIN_DESIGN=str(design), YOVMIN_TOP=top,
               YOVMIN_OUT=str(out), YOVMIN_DONT_USE=" ".join(dont))
    try:
        proc = guard.run([exe, "-q", "-c", str(TCL / "yosys_map.tcl")], f"yosys script yosys_map.tcl on {design}",
                         env=env, capture_output=True, text=True)
    except guard.Hung as e:
        raise YosysError(str(e)) from None
    if proc.returncode != 0:
        raise YosysError(f"yosys map of {design} onto {lib} failed: {(proc.stdout + proc.stderr)[-800:]}")
    stat = Path(str(out) + ".stat").read_text()
    m = re.search(r"Chip area for (?:top )?module .*?:\s*([\d.]+)", stat)
    if not m:
        raise YosysError(f"no chip area in yosys stat {out}.stat")
    cells = {}
    for line in stat.splitlines():
        mm = re.search(r"(sky130_fd_sc_hd__\w+)", line)
        nums = re.findall(r"\b\d+\b", line)
        if mm and nums:
            cells[kit.short_name(mm.group(1))] = int(nums[0])
    return {"cells": cells, "area": float(m.group(1))}
