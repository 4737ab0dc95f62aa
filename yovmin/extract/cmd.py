"""``yovmin extract``: Magic R+C extraction of kit cells with netgen LVS."""
from __future__ import annotations

import os
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from yovmin import kit


def add_parser(subparsers) -> None:
    p = subparsers.add_parser("extract", help="extract cells with R and C from the kit layouts (LVS-checked)")
    p.add_argument("--cell", required=True, help="short cell name (inv_1) or 'all' for the twelve cells")
    p.add_argument("--out", default=None, help="build folder (default: $YOVMIN_BUILD or build/)")
    p.add_argument("-j", type=int, default=1, help="parallel Magic runs")
    p.add_argument("--force", action="store_true", help="re-extract even when the netlist is up to date")
    p.set_defaults(func=run)


def run(args) -> int:
    if args.out:
        os.environ["YOVMIN_BUILD"] = str(Path(args.out).resolve())
    from yovmin.extract import magic
    from yovmin.extract.lvs import LVSError

    cells = list(kit.CELLS) if args.cell == "all" else [args.cell]
    print(f"{'cell':<10} {'wall_s':>7} {'X':>4} {'R':>5} {'C':>5}  LVS", flush=True)
    failed = []
    with ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
        futs = {pool.submit(magic.extract, c, args.force): c for c in cells}
        for done, f in enumerate(as_completed(futs), 1):
            cell = futs[f]
            try:
                e = f.result()
            except (magic.ExtractionError, LVSError, kit.KitError) as err:
                failed.append(f"{cell} ({err})")
                print(f"{cell:<10} {'-':>7} {'-':>4} {'-':>5} {'-':>5}  FAILED: {err}", flush=True)
            else:
                note = " (up to date)" if e.reused else ""
                print(f"{cell:<10} {e.wall_s:7.2f} {e.counts.devices:4d} {e.counts.resistors:5d} "
                      f"{e.counts.capacitors:5d}  {e.lvs}{note}", flush=True)
            print(f"[yovmin] extract: {cell} done {done}/{len(cells)}", file=sys.stderr, flush=True)
    if failed:
        print(f"yovmin: error: extraction failed for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0
