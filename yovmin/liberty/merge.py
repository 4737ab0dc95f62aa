"""Merge per-cell Liberty files of one corner into one library (``make lib``).

Each per-cell file is a complete library with the kit's header conventions; the merge
parses them with liberty-parser, checks that their headers agree, and writes one
library holding every cell, so a merged file is byte-identical to what ``write``
makes from the same cells.
"""
from __future__ import annotations

from pathlib import Path

from liberty.parser import parse_liberty

from yovmin.liberty.write import library_group, merged_lib_path, text

HEADER_KEYS = ("time_unit", "capacitive_load_unit", "nom_voltage", "nom_temperature",
               "slew_derate_from_library", "input_threshold_pct_rise", "output_threshold_pct_rise",
               "default_operating_conditions")


class MergeError(ValueError):
    """Nothing (or a file that is not there) to merge: names the corner and the folder or files."""


def merge(paths: list[Path], corner: str, out: Path) -> Path:
    """Merge the per-cell libraries ``paths`` (all at ``corner``) into ``out``."""
    if not paths:
        raise MergeError(f"no per-cell Liberty files to merge for corner {corner}")
    missing = [str(p) for p in paths if not Path(p).is_file()]
    if missing:
        raise MergeError(f"per-cell Liberty not found for corner {corner}: {', '.join(missing)}")
    cells, first = [], None
    for p in sorted(paths):
        lib = parse_liberty(Path(p).read_text())
        head = {k: str(lib[k]) for k in HEADER_KEYS}
        if first is None:
            first = (p, head)
        elif head != first[1]:
            diff = [k for k in HEADER_KEYS if head[k] != first[1][k]]
            raise ValueError(f"{p} and {first[0]} disagree on {', '.join(diff)}: not one corner")
        cells.extend(lib.get_groups("cell"))
    names = [str(c.args[0]) for c in cells]
    dup = {n for n in names if names.count(n) > 1}
    if dup:
        raise ValueError(f"cells defined twice in {corner}: {', '.join(sorted(dup))}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(library_group(corner, cells)))
    return out


def merge_corner(corner: str, netlist: str, out: Path | None = None) -> Path:
    """Merge every per-cell Liberty of ``corner`` under the build folder (what ``make lib`` does);
    an empty or missing folder is an error naming it and the command that fills it."""
    from yovmin.liberty.write import cell_lib_path
    d = cell_lib_path("x", corner, netlist).parent
    libs = sorted(d.glob("*.lib"))
    if not libs:
        raise MergeError(f"no per-cell Liberty for corner {corner} ({netlist}) in {d}: run "
                         f"`yovmin char --corner {corner} --netlist {netlist}` first")
    return merge(libs, corner, out or merged_lib_path(corner, netlist))
