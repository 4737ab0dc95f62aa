"""``yovmin char``: characterise cells at corners and write one Liberty per cell and corner."""
from __future__ import annotations

import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

from yovmin import kit
from yovmin.characterize import combinational, grids, kit_ref, save_frames, sequential, tristate
from yovmin.corners import Corner
from yovmin.liberty.write import write_cell


def char_one(cell: str, corner: str, netlist: str, grid: str = "full",
             ref_corner: str | None = None) -> tuple[str, dict]:
    """Characterise one cell at one corner, save its frames and write its Liberty.

    ``grid``: "full" (the kit's grids with wide slew steps split, ``grids.char_grids``; scaled
    below the shipped supplies) or "reduced" (the kit's 3 x 3 subset, for short CI runs)."""
    Corner.parse(corner)
    t0 = time.perf_counter()
    if cell in SEQ_CELLS:
        path, info = sequential.char_and_write(cell, corner, netlist, reduced=(grid == "reduced"))
        info["total_s"] = time.perf_counter() - t0
        return path, info
    setup = combinational.Setup(cell, corner, netlist, ref_corner or kit_ref(corner))
    s = grids.scale(corner)
    if grid == "reduced":
        g = combinational.reduced_grids_of(grids.comb_grids(setup, s)) if s != 1.0 else "reduced"
    else:
        g = grids.char_grids(setup, corner)
    timing, pins, leak, info = combinational.characterize(cell, corner, netlist, ref_corner, grids=g)
    save_frames(cell, corner, netlist, timing, pins, leak)
    path = write_cell(cell, corner, netlist, timing, pins, leak)
    info["total_s"] = time.perf_counter() - t0
    return str(path), info


SEQ_CELLS = tuple(sequential.CELLS) + tuple(tristate.CELLS)
ALL_CELLS = tuple(combinational.COMB_CELLS) + SEQ_CELLS


def expand(values: list[str] | None, every: list[str]) -> list[str]:
    if not values or values == ["all"]:
        return list(every)
    return values


def run(args) -> int:
    cells = expand(args.cell, combinational.COMB_CELLS)
    corners = expand(args.corner, kit.shipped_corners())
    for c in cells:
        if c not in ALL_CELLS:
            raise ValueError(f"unknown cell {c!r}: one of {', '.join(ALL_CELLS)}")
    jobs = [(c, k, n, args.grid) for k in corners for n in args.netlist for c in cells]
    done = 0
    if args.jobs <= 1 or len(jobs) == 1:
        for j in jobs:
            path, info = char_one(*j)
            done += 1
            _report(j, path, info, done, len(jobs))
    else:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            futs = {pool.submit(char_one, *j): j for j in jobs}
            for f in as_completed(futs):
                path, info = f.result()
                done += 1
                _report(futs[f], path, info, done, len(jobs))
    return 0


def _report(job, path, info, done, total):
    cell, corner, netlist, _ = job
    print(f"[yovmin] char: {cell} {corner} {netlist} done {done}/{total} "
          f"({info.get('points', '?')} points, {info['total_s']:.1f} s)", file=sys.stderr, flush=True)
    print(path, flush=True)


def add_parser(sub) -> None:
    p = sub.add_parser("char", help="characterise cells; print the Liberty written")
    p.add_argument("--cell", nargs="+", help="short cell names (default: the ten combinational cells; dfrtp_1 and ebufn_2 by name)")
    p.add_argument("--corner", nargs="+", help="kit corners (default: every shipped corner)")
    p.add_argument("--netlist", nargs="+", default=["extracted"], choices=["extracted", "schematic"])
    p.add_argument("--grid", default="full", choices=["full", "reduced"],
                   help="the kit grids with slew steps > 1.6x split (scaled below 1.28 V), or the kit 3x3 subset")
    p.add_argument("-j", "--jobs", type=int, default=1, help="cells run in parallel (ngspice processes)")
    p.set_defaults(func=run)
