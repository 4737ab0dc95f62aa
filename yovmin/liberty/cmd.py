"""``yovmin merge``: one Liberty per corner from the per-cell files (what ``make lib`` runs)."""
from __future__ import annotations

from yovmin.liberty.merge import merge, merge_corner
from yovmin.liberty.write import merged_lib_path


def run(args) -> int:
    if args.inputs:
        print(merge(args.inputs, args.corner, args.output or merged_lib_path(args.corner, args.netlist)))
    else:
        print(merge_corner(args.corner, args.netlist, args.output))
    return 0


def add_parser(sub) -> None:
    p = sub.add_parser("merge", help="merge per-cell Liberty files of one corner into one library")
    p.add_argument("--corner", required=True)
    p.add_argument("--netlist", default="extracted", choices=["extracted", "schematic"])
    p.add_argument("-o", "--output", help="merged file (with explicit inputs)")
    p.add_argument("inputs", nargs="*", help="per-cell files (default: build/lib/<netlist>/<corner>/*.lib)")
    p.set_defaults(func=run)
