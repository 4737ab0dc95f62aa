"""Path correlation: Yosys maps a design onto a Liberty, OpenSTA times its worst paths, and each
path's write_path_spice deck is replayed in ngspice.  Tables go to build/, a summary to reports/.

Tools are run as files with inputs in the environment (tcl/synth.tcl, tcl/paths.tcl,
tcl/path_spice.tcl); any ``Error`` in their output is an error here naming the script.
"""
from __future__ import annotations

import csv
import os
import re
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from yovmin import guard, kit
from yovmin.corners import Corner
from yovmin.extract import netlist as cell_netlist
from yovmin.spice.cache import build_dir
from yovmin.sta import pathdeck
from yovmin.sta import pathspice as ps
from yovmin.sta import replay

TCL = Path(__file__).parent / "tcl"
SUMMARY_FIELDS = ("corner", "design", "path", "stages", "sta_ps", "spice_ps", "rel_err", "deck")
DECK_OPENSTA = "write_path_spice"     # the replayed netlist's origin, per path
DECK_YOVMIN = "yovmin template"
STAGE_FIELDS = ("path", "stage", "instance", "cell", "arc", "input_slew_ps", "load_fF", "sta_delay_ps",
                "sta_slew_ps", "spice_delay_ps", "spice_slew_ps", "rel_err", "spice_delay_schematic_ps",
                "rel_err_schematic")


class ToolError(RuntimeError):
    """Yosys or OpenSTA failed or reported an error; names the script and its log."""


def _progress(msg: str) -> None:
    print(f"[yovmin] correlate: {msg}", file=sys.stderr, flush=True)


def run_tool(cmd: list[str], env: dict, log: Path, what: str, strict: bool = False) -> str:
    """Run yosys or sta; raise naming ``what`` and the log on a non-zero exit or an Error line
    (and, if ``strict``, on any Warning line)."""
    full = dict(os.environ, TMPDIR=os.environ.get("TMPDIR", "/tmp"), **{k: str(v) for k, v in env.items()})
    try:
        proc = guard.run(cmd, what, env=full, capture_output=True, text=True)
    except guard.Hung as e:
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(e.output)
        raise ToolError(f"{e} (log: {log})") from None
    text = proc.stdout + proc.stderr
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    bad = [l for l in text.splitlines() if re.match(r"^\s*(ERROR|Error)\b", l)
           or (strict and re.search(r"\bWarning\b", l))]
    if proc.returncode != 0 or bad:
        why = bad[0].strip() if bad else f"exit code {proc.returncode}"
        raise ToolError(f"{what}: {why} (log: {log})")
    return text


def sta(script: str, env: dict, log: Path, strict: bool = False) -> str:
    return run_tool(["sta", "-no_init", "-no_splash", "-exit", str(TCL / script)], env, log,
                    f"OpenSTA {script}", strict)


def liberty_cells(lib: Path) -> list[str]:
    return sorted(set(re.findall(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)', lib.read_text(), re.M)))


def map_design(design: Path, top: str, lib: Path, out: Path, cells: tuple[str, ...] = kit.CELLS) -> Path:
    """Yosys maps ``design`` onto ``lib`` using only ``cells`` (default: the characterised set)."""
    out.mkdir(parents=True, exist_ok=True)
    dont_use = [c for c in liberty_cells(lib) if kit.short_name(c) not in cells]
    mapped = out / f"{top}.mapped.v"
    run_tool(["yosys", "-q", "-c", str(TCL / "synth.tcl")],
             {"YOVMIN_DESIGN": design.resolve(), "YOVMIN_TOP": top, "YOVMIN_LIB": lib.resolve(),
              "YOVMIN_OUT": mapped, "YOVMIN_DONT_USE": " ".join(dont_use), "YOVMIN_MAPS": TCL,
              "YOVMIN_USE_FA": int("fa_1" in cells and kit.cell_name("fa_1") in liberty_cells(lib))},
             out / "yosys.log", "Yosys synth.tcl")
    return mapped


@dataclass
class Setup:
    """Everything a run of OpenSTA needs, as environment values."""
    lib: Path
    netlist: Path
    top: str
    sdc: Path
    clock_port: str
    period: float
    input_slew: float
    output_load: float

    def env(self) -> dict:
        return {"YOVMIN_LIB": self.lib.resolve(), "YOVMIN_NETLIST": self.netlist.resolve(),
                "YOVMIN_TOP": self.top, "YOVMIN_SDC": self.sdc.resolve(),
                "YOVMIN_CLOCK_PORT": self.clock_port, "YOVMIN_PERIOD": f"{self.period:.6g}",
                "YOVMIN_INPUT_SLEW": f"{self.input_slew:.6g}", "YOVMIN_OUTPUT_LOAD": f"{self.output_load:.6g}"}


def find_paths(setup: Setup, n_paths: int, out: Path) -> list[ps.Path]:
    """Worst paths and report_dcalc of their arcs.  The clock period is raised to twice the
    worst arrival if needed, so that the replay's first clock edge settles before the second."""
    for _ in range(2):
        sta("paths.tcl", {**setup.env(), "YOVMIN_PATHS": n_paths, "YOVMIN_OUT": out.resolve()},
            out / "paths.log")
        paths = ps.parse_paths((out / "paths.txt").read_text())
        if not paths:
            raise ToolError(f"OpenSTA paths.tcl found no constrained path (log: {out / 'paths.log'})")
        worst = max(p.points[-1].arrival for p in paths)
        if worst <= setup.period / 2:
            return paths
        setup.period = float(f"{2.5 * worst:.3g}")
    return paths


def write_path_spice(setup: Setup, path: ps.Path, out: Path, stubs: Path) -> Path:
    base = out / f"path_{path.index}"
    sta("path_spice.tcl", {**setup.env(), "YOVMIN_PATH_ARGS": path.args, "YOVMIN_SPICE_FILE": base.resolve(),
                           "YOVMIN_STUBS": stubs.resolve(), "YOVMIN_MODELS": (out / "models.sp").resolve(),
                           "YOVMIN_POWER": "VPWR", "YOVMIN_GROUND": "VGND"},
        out / f"path_{path.index}.log")
    return Path(f"{base}_1.sp")


def own_deck(setup: Setup, path: ps.Path, stages: list[ps.Stage], info, ports: dict, corner: Corner,
             out: Path) -> str:
    """A path's netlist from yovmin's template (decks/path_netlist.sp), saved beside OpenSTA's."""
    text = pathdeck.write(path, stages, ports, {c: v["inputs"] for c, v in info.cells.items()},
                          corner.vdd_V, info.thresholds, info.time_s, setup.clock_port,
                          setup.period * info.time_s,
                          f"Path {path.index} from {path.start} to {path.end} (yovmin template)")
    deck = out / f"path_{path.index}_yovmin.sp"
    deck.write_text(text)
    return text


def default_input_slew(lib: Path) -> float:
    """A typical slew for this library: the second input_net_transition point of inv_1's
    first cell_rise table (the library's own grid follows its supply)."""
    text = lib.read_text()
    block = replay._cell_block(text, kit.cell_name("inv_1"))
    m = re.search(r"cell_rise\s*\([^)]*\)\s*\{[^}]*?index_1\s*\([\s\\]*\"([^\"]+)\"", block, re.S)
    if not m:
        raise ToolError(f"{lib}: no inv_1 cell_rise table to take an input slew from; give --input-slew")
    return float(m[1].split(",")[1])


def correlate(design: Path, top: str, corner: Corner, lib: Path, n_paths: int = 10,
              kinds: tuple[str, ...] = ("extracted", "schematic"), workers: int = 2,
              out: Path | None = None, sdc: Path | None = None, clock_port: str = "clk",
              period: float | None = None, input_slew: float | None = None,
              output_load: float = 0.005, replay_paths: int | None = None,
              cells: tuple[str, ...] = kit.CELLS) -> dict:
    """Map, time, write and replay the worst paths; return {"paths": [...], "stages": [...]}.

    ``replay_paths`` limits the replay to that many worst paths (all STA paths are still written).
    """
    t0 = time.perf_counter()
    design, lib = Path(design), Path(lib)
    if not design.exists():
        raise ValueError(f"design file not found: {design}")
    if not lib.exists():
        raise ValueError(f"Liberty not found: {lib}")
    out = Path(out or build_dir() / "sta" / corner.name / top)
    out.mkdir(parents=True, exist_ok=True)
    _progress(f"mapping {design.name} onto {lib.name}")
    mapped = map_design(design, top, lib, out, cells)
    setup = Setup(lib, mapped, top, Path(sdc or TCL / "default.sdc"), clock_port,
                  period or 10.0, input_slew or default_input_slew(lib), output_load)
    _progress("finding the worst paths")
    paths = find_paths(setup, n_paths, out)
    used = sorted(set(re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s", mapped.read_text(), re.M)))
    ports = {c: kit.kit_subckt_ports(c) for c in used}
    stubs = out / "stubs.sp"
    stubs.write_text(ps.subckt_stubs(ports))
    (out / "models.sp").write_text("* replaced by the model library in the replay deck\n")
    info = replay.lib_info(str(lib.resolve()), tuple(used))
    netlists = {k: {c: cell_netlist(kit.short_name(c), k) for c in used} for k in kinds}
    todo = paths[:replay_paths] if replay_paths else paths
    replays, skipped = [], {}
    for path in todo:
        dcalc = ps.parse_dcalc((out / f"dcalc_{path.index}.txt").read_text())
        source = DECK_OPENSTA
        try:
            deck = write_path_spice(setup, path, out, stubs).read_text()
        except ToolError as e:
            if "exit code -11" not in str(e):
                raise ToolError(f"path {path.index} {path.start} -> {path.end}: OpenSTA write_path_spice "
                                f"failed ({e}); no replay, no value") from None
            # write_path_spice segfaults on an arc whose input is not in the output's function
            # (ebufn_2 TE_B->Z): write the same netlist from our template (yovmin.sta.pathdeck)
            source = DECK_YOVMIN
            deck = own_deck(setup, path, ps.stages(path, dcalc), info, ports, corner, out)
            _progress(f"path {path.index}: write_path_spice segmentation fault; netlist from {DECK_YOVMIN}")
        try:
            for k in kinds:
                replays.append(replay.build(path, dcalc, deck, corner, info, netlists[k], k,
                                            setup.output_load * info.cap_F, ports, source=source))
        except ps.PathDeckError as e:
            if source != DECK_YOVMIN:
                raise
            # a disable arc has no replay (its Liberty delay is a departure into a test load): the
            # path keeps its row with no SPICE value, and `yovmin unmet` lists it as not replayed
            replays = [r for r in replays if r.path.index != path.index]
            skipped[path.index] = f"{path.start} -> {path.end} (not replayed: {e})"
            _progress(f"path {path.index}: {skipped[path.index]}")
    _progress(f"replaying {len(replays)} decks on {workers} workers")
    results = replay.run(replays, workers)
    rows, summary = tabulate(replays, results, info, corner, top)
    for idx, why in skipped.items():
        path = next(p for p in paths if p.index == idx)
        summary.append({"corner": corner.name, "design": top, "path": idx, "stages": "",
                        "sta_ps": _ps(replay.sta_path_delay(path, []) * info.time_s), "spice_ps": "",
                        "rel_err": "", "deck": "", "slack_ps": _slack_ps(path, info.time_s), "note": why})
    write_csv(out / "stages.csv", STAGE_FIELDS, rows)
    write_csv(out / "paths.csv", SUMMARY_FIELDS + ("note",), summary)
    wall = time.perf_counter() - t0
    _progress(f"{len(summary)} paths in {wall:.0f} s; tables in {out}")
    return {"paths": summary, "stages": rows, "out": out, "wall_s": wall, "setup": setup}


def _ps(x_s: float) -> str:
    return f"{x_s * 1e12:.2f}"


def _slack_ps(path: ps.Path, time_s: float) -> str:
    """OpenSTA's slack of a constrained path; empty for an unconstrained one (OpenSTA: 1e30)."""
    return _ps(path.slack * time_s) if abs(path.slack) < 1e20 else ""


def tabulate(replays, results, info, corner, top):
    """Stage rows (extracted with a schematic column) and one summary row per path."""
    by = {}
    for r in replays:
        by.setdefault(r.path.index, {})[r.kind] = r
    rows, summary = [], []
    ts, cs = info.time_s, info.cap_F
    for idx in sorted(by):
        kinds = by[idx]
        main = kinds.get("extracted") or next(iter(kinds.values()))
        res = {k: results[f"path{idx}_{k}"] for k in kinds}
        m = res[main.kind]
        for i, st in enumerate(main.stages):
            sp = m[f"s{i}_delay"]
            row = {"path": idx, "stage": i, "instance": st.instance, "cell": kit.short_name(st.cell),
                   "arc": st.arc, "input_slew_ps": _ps(st.in_slew * ts), "load_fF": f"{st.load * cs * 1e15:.3f}",
                   "sta_delay_ps": _ps(st.sta_delay * ts), "sta_slew_ps": _ps(st.sta_slew * ts),
                   "spice_delay_ps": _ps(sp), "spice_slew_ps": _ps(m[f"s{i}_slew"]),
                   "rel_err": f"{(st.sta_delay * ts - sp) / sp:.4f}",
                   "spice_delay_schematic_ps": "", "rel_err_schematic": ""}
            if "schematic" in res and main.kind != "schematic":
                sc = res["schematic"][f"s{i}_delay"]
                row["spice_delay_schematic_ps"] = _ps(sc)
                row["rel_err_schematic"] = f"{(st.sta_delay * ts - sc) / sc:.4f}"
            rows.append(row)
        sta_s = replay.sta_path_delay(main.path, main.stages) * ts
        sp = m["path_delay"]
        summary.append({"corner": corner.name, "design": top, "path": idx, "stages": len(main.stages),
                        "sta_ps": _ps(sta_s), "spice_ps": _ps(sp), "rel_err": f"{(sta_s - sp) / sp:.4f}",
                        "deck": main.source, "slack_ps": _slack_ps(main.path, ts),
                        "note": f"{main.path.start} -> {main.path.end} ({main.kind})"})
    return rows, summary


def write_csv(path: Path, fields, rows) -> None:
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(fields), extrasaction="ignore")
        w.writeheader()
        w.writerows(rows)


def stats(summary: list[dict], rows: list[dict]) -> dict:
    errs = [abs(float(r["rel_err"])) for r in summary if r["rel_err"] != ""]
    worst_stage = max(rows, key=lambda r: abs(float(r["rel_err"]))) if rows else None
    return {"worst": max(errs) if errs else float("nan"),
            "median": statistics.median(errs) if errs else float("nan"),
            "worst_stage": worst_stage}
