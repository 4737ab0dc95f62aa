"""``yovmin compare`` (our tables vs the kit's) and ``yovmin heldout`` (direct SPICE vs OpenSTA)."""
from __future__ import annotations

import sys
from pathlib import Path

import pandas as pd

from yovmin.characterize import combinational, frame_paths
from yovmin.report import compare, heldout, plots
from yovmin.spice.cache import build_dir

BOUND = {"extracted": 0.10, "schematic": 0.25}


def _cells(args, corner, netlist):
    cells = args.cell or list(combinational.COMB_CELLS)
    have = [c for c in cells if frame_paths(c, corner, netlist)["timing"].exists()]
    missing = sorted(set(cells) - set(have))
    if missing and args.cell:
        raise FileNotFoundError(f"not characterised at {corner} {netlist}: {', '.join(missing)}")
    return have


def run_compare(args) -> int:
    summaries = []
    for corner in args.corner:
        for netlist in args.netlist:
            cells = _cells(args, corner, netlist)
            if not cells:
                print(f"[yovmin] compare: nothing characterised at {corner} {netlist}", file=sys.stderr)
                continue
            pts = pd.concat([compare.point_errors(corner, netlist, c) for c in cells], ignore_index=True)
            out = build_dir() / "report" / "kit_compare" / corner / netlist
            out.mkdir(parents=True, exist_ok=True)
            pts.to_csv(out / "points.csv", index=False)
            summ = compare.summarise(pts)
            summ.to_csv(out / "summary.csv", index=False)
            png_dir = Path(args.png_dir) / corner / netlist if args.png_dir else out
            plots.histograms(pts, png_dir, f"{corner} {netlist}", BOUND[netlist])
            summaries.append(summ)
            print(out / "summary.csv")
    if args.csv and summaries:
        allsum = pd.concat(summaries, ignore_index=True)
        Path(args.csv).parent.mkdir(parents=True, exist_ok=True)
        allsum.to_csv(args.csv, index=False)
        print(args.csv)
    return 0


def run_heldout(args) -> int:
    pts = []
    cells = args.cell or list(combinational.COMB_CELLS)
    for k, c in enumerate(cells, 1):
        pts.append(heldout.heldout_points(c, args.corner, args.netlist))
        print(f"[yovmin] heldout: {c} {args.corner} done {k}/{len(cells)}", file=sys.stderr, flush=True)
    p = pd.concat(pts, ignore_index=True)
    out = build_dir() / "report" / "heldout" / args.corner / args.netlist
    out.mkdir(parents=True, exist_ok=True)
    p.to_csv(out / "points.csv", index=False)
    summ = heldout.summarise(p)
    dest = Path(args.csv) if args.csv else out / "summary.csv"
    dest.parent.mkdir(parents=True, exist_ok=True)
    summ.to_csv(dest, index=False)
    print(dest)
    return 0


def add_parser(sub) -> None:
    p = sub.add_parser("compare", help="compare our tables with the kit's at the same grid points")
    p.add_argument("--corner", nargs="+", required=True)
    p.add_argument("--netlist", nargs="+", default=["extracted", "schematic"])
    p.add_argument("--cell", nargs="+")
    p.add_argument("--csv", help="also write the pooled summary here (e.g. reports/kit_compare.csv)")
    p.add_argument("--png-dir", help="histograms here instead of build/report/...")
    p.set_defaults(func=run_compare)
    h = sub.add_parser("heldout", help="direct SPICE at off-grid midpoints vs OpenSTA's interpolation")
    h.add_argument("--corner", default="tt_025C_1v80")
    h.add_argument("--netlist", default="extracted", choices=["extracted", "schematic"])
    h.add_argument("--cell", nargs="+")
    h.add_argument("--csv", help="summary CSV (e.g. reports/heldout.csv)")
    h.set_defaults(func=run_heldout)
