"""``yovmin correlate``: map a design, time its worst paths, replay them in ngspice, write the tables."""
from __future__ import annotations

import csv
import sys
from pathlib import Path

from yovmin.corners import Corner

REPORT_DIR = Path("reports")


def default_lib(corner: str) -> Path:
    from yovmin.liberty.write import merged_lib_path
    return merged_lib_path(corner, "extracted")


def merge_summary(rows: list[dict], path: Path) -> None:
    """Replace the rows of the same corner and design in reports/paths.csv, keep the others."""
    from yovmin.provenance import COLUMN, CURRENT
    from yovmin.sta.correlate import SUMMARY_FIELDS
    old = []
    if path.exists():
        with open(path) as f:
            old = list(csv.DictReader(f))
    keys = {(r["corner"], r["design"]) for r in rows}
    # rows written before the deck column: every replayed netlist then came from write_path_spice
    keep = [{**r, "deck": r.get("deck") or "write_path_spice", COLUMN: r.get(COLUMN) or "base"} for r in old
            if (r["corner"], r["design"]) not in keys]
    allrows = sorted(keep + [{**{k: r[k] for k in SUMMARY_FIELDS}, COLUMN: CURRENT} for r in rows],
                     key=lambda r: (r["corner"], r["design"], int(r["path"])))
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(SUMMARY_FIELDS) + [COLUMN])
        w.writeheader()
        w.writerows(allrows)


def section(corner: str, top: str, res: dict, ann: dict, kinds: tuple) -> str:
    """The reports/paths.md section of one corner and design."""
    from yovmin.sta.correlate import stats
    st = stats(res["paths"], res["stages"])
    ws = st["worst_stage"]
    lines = [f"## {corner} {top}", "",
             f"{len(res['paths'])} paths timed by OpenSTA on the yovmin Liberty, replayed in ngspice with "
             f"{' and '.join(kinds)} cell netlists in {res['wall_s']:.0f} s. Whole-path error (STA - SPICE) / "
             f"SPICE with extracted cells: worst {st['worst']:.1%}, median {st['median']:.1%}. Worst stage: "
             f"{ws['cell']} {ws['arc']} in path {ws['path']}, {float(ws['rel_err']):+.1%} "
             f"(STA {ws['sta_delay_ps']} ps, SPICE {ws['spice_delay_ps']} ps, input slew {ws['input_slew_ps']} ps, "
             f"load {ws['load_fF']} fF). SDF written and read back with no warning, "
             f"{ann['annotated']}/{ann['total']} delays annotated.", "",
             f"Replayed netlists: {_deck_count(res['paths'])}.", "",
             *_setup_checks(res["paths"], res["setup"].period * _time_ps(res)),
             "| path | from -> to | stages | STA ps | SPICE ps | rel err | netlist |", "|---|---|---|---|---|---|---|"]
    for r in res["paths"]:
        err = f"{float(r['rel_err']):+.1%}" if r["rel_err"] != "" else r.get("note", "").split(" (", 1)[-1].rstrip(")")
        lines.append(f"| {r['path']} | {r.get('note', '').split(' (')[0]} | {r['stages']} | {r['sta_ps']} | "
                     f"{r['spice_ps']} | {err} | {r.get('deck', '')} |")
    return "\n".join(lines) + "\n"


def _time_ps(res: dict) -> float:
    """The time unit of the Liberty the paths were timed with, in ps."""
    from yovmin.sta import replay
    return replay.lib_info(str(Path(res["setup"].lib).resolve()), ()).time_s * 1e12


def _setup_checks(paths: list[dict], period_ps: float) -> list[str]:
    """A sentence for the paths that end at a register data pin: OpenSTA's slack and the setup
    time it implies (ideal clock: required = period - setup).

    >>> _setup_checks([{"path": 1, "note": "_390_/Q -> _413_/D (extracted)", "sta_ps": "2125.64",
    ...                 "slack_ps": "2674.36"}], 5000.0)
    ['Setup checks (ideal clock, period 5000 ps): path 1 _413_/D slack 2674.36 ps, setup 200.00 ps.', '']
    """
    out = []
    for r in paths:
        end = r.get("note", "").split(" (")[0].split(" -> ")[-1]
        if end.endswith("/D") and r.get("slack_ps", "") != "":
            setup = period_ps - float(r["slack_ps"]) - float(r["sta_ps"])
            out.append(f"path {r['path']} {end} slack {r['slack_ps']} ps, setup {setup:.2f} ps")
    if not out:
        return []
    return [f"Setup checks (ideal clock, period {period_ps:g} ps): " + "; ".join(out) + ".", ""]


def _deck_count(paths: list[dict]) -> str:
    """Which replayed netlists OpenSTA wrote and which yovmin's template wrote.

    >>> _deck_count([{"deck": "write_path_spice"}, {"deck": "yovmin template"}, {"deck": ""}])
    '1 from OpenSTA write_path_spice, 1 from the yovmin template (yovmin/sta/decks/path_netlist.sp)'
    """
    n_sta = sum(r.get("deck") == "write_path_spice" for r in paths)
    n_own = sum(r.get("deck") == "yovmin template" for r in paths)
    return (f"{n_sta} from OpenSTA write_path_spice, {n_own} from the yovmin template "
            "(yovmin/sta/decks/path_netlist.sp)")


def merge_md(text: str, path: Path) -> None:
    """Replace this corner and design's section of reports/paths.md, keep the others."""
    head = "# Path correlation: OpenSTA on yovmin Liberty against ngspice replay\n\n" \
           "Made by `yovmin correlate ... --report`; stage tables under build/sta/<corner>/<design>/stages.csv.\n\n"
    parts = {}
    if path.exists():
        for chunk in path.read_text().split("\n## ")[1:]:
            parts[chunk.split("\n", 1)[0]] = "## " + chunk.rstrip("\n") + "\n"
    key = text.split("\n", 1)[0][3:]
    parts[key] = text
    path.write_text(head + "\n".join(parts[k] for k in sorted(parts)))


def run(args) -> int:
    from yovmin.sta import correlate as co
    try:
        return _run(args, co)
    except co.ToolError as e:
        print(f"yovmin: error: {e}", file=sys.stderr)
        return 2


def _run(args, co) -> int:
    from yovmin.sta import sdf
    corner = Corner.parse(args.corner)
    lib = Path(args.lib) if args.lib else default_lib(corner.name)
    res = co.correlate(Path(args.design), args.top, corner, lib, n_paths=args.paths,
                       kinds=tuple(args.netlist), workers=args.jobs, sdc=args.sdc, clock_port=args.clock,
                       period=args.period, input_slew=args.input_slew, output_load=args.output_load,
                       replay_paths=args.replay, **({"cells": tuple(args.cells)} if args.cells else {}))
    ann = sdf.write_and_read(res["setup"], res["out"])
    st = co.stats(res["paths"], res["stages"])
    ws = st["worst_stage"]
    print(f"{corner.name} {args.top}: {len(res['paths'])} paths, worst |rel_err| {st['worst']:.3f}, "
          f"median {st['median']:.3f}; worst stage {ws['cell']} {ws['arc']} {float(ws['rel_err']):+.3f} "
          f"(path {ws['path']}); {res['wall_s']:.0f} s; SDF {ann['sdf']} read back, "
          f"{ann['annotated']}/{ann['total']} arcs annotated")
    if args.report:
        merge_summary([r for r in res["paths"] if r["rel_err"] != ""], REPORT_DIR / "paths.csv")
        merge_md(section(corner.name, args.top, res, ann, tuple(args.netlist)), REPORT_DIR / "paths.md")
    return 0


def add_parser(sub) -> None:
    p = sub.add_parser("correlate", help="map a design, time its worst paths with OpenSTA, replay them in ngspice")
    p.add_argument("--design", required=True, help="Verilog file")
    p.add_argument("--top", required=True, help="top module")
    p.add_argument("--corner", required=True, help="corner, e.g. tt_025C_1v80")
    p.add_argument("--paths", type=int, default=10, help="worst paths to time (default 10)")
    p.add_argument("--replay", type=int, help="replay only this many of them (default all)")
    p.add_argument("--lib", help="Liberty (default: build/lib/extracted/<merged library of the corner>)")
    p.add_argument("--netlist", nargs="+", default=["extracted", "schematic"],
                   choices=["extracted", "schematic"], help="cell netlists to replay with")
    p.add_argument("--cells", nargs="+", help="short cell names Yosys may use (default: the characterised set)")
    p.add_argument("--sdc", help="constraints (default: yovmin/sta/tcl/default.sdc)")
    p.add_argument("--clock", default="clk", help="clock port (default clk)")
    p.add_argument("--period", type=float, help="clock period in the library time unit")
    p.add_argument("--input-slew", type=float, help="input and clock transition (library time unit)")
    p.add_argument("--output-load", type=float, default=0.005, help="output load (library cap unit)")
    p.add_argument("-j", "--jobs", type=int, default=2, help="ngspice processes (default 2)")
    p.add_argument("--report", action="store_true", help="merge the summary into reports/paths.csv")
    p.set_defaults(func=run)
