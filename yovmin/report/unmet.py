"""``yovmin unmet``: the one list of what the brief asks for and the project has not met.

Every row is computed from the spec (``spec/brief.toml``, a copy of ``../shared/spec/brief.toml``
made by ``make spec``) and the committed reports under ``reports/``; none is typed here.  Kinds:

- ``figure``: a bound of the brief missed (kit medians pooled per arc type and per cell, held-out worst, whole-path worst, a planted
  fault not caught by value);
- ``missing``: a row of the brief not built: a cell x corner x netlist x Liberty entry type that no
  committed report holds a value for, a VDDmin set with fewer samples than the brief's, a fault of
  the brief not planted (the nand3_1 one also at the lowest characterised supply), a format the
  brief names that no module writes, a timed path that was not replayed;
- ``stale``: committed results made before a fix that moves their numbers (``provenance`` column,
  yovmin/provenance.py), one row per report and result set;
- ``next``: the next release's items until a report of the same name exists.

An entry type counts as built at a cell and corner only when a committed report holds a value for
it there (a table that nothing compared is not counted).  Schematic netlists are required at the
shipped corners only (their bound is against the shipped tables); below them the extracted netlists
are the product.  Output: ``kind<TAB>item<TAB>measured<TAB>bound<TAB>source`` per row, then
``unmet: N``.
"""
from __future__ import annotations

import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from yovmin import provenance
from yovmin.corners import Corner
from yovmin.report import faults as faultmod

ROOT = Path(__file__).resolve().parents[2]
KINDS = ("figure", "missing", "stale", "next")
SHIPPED_MIN_V = 1.28  # below the kit's lowest shipped supply our own SPICE is the only reference
STEP_BELOW_V = 0.05   # the spec's plan: below its last supply, 0.05 V steps until the cell stops switching


@dataclass(frozen=True)
class Row:
    kind: str
    item: str
    measured: str
    bound: str
    source: str

    def line(self) -> str:
        return "\t".join((self.kind, self.item, self.measured, self.bound, self.source))


def load_spec(path: Path) -> dict:
    if not Path(path).exists():
        raise FileNotFoundError(f"spec not found: {path} (make spec copies ../shared/spec/brief.toml)")
    return tomllib.loads(Path(path).read_text())


def _read(reports: Path, name: str) -> pd.DataFrame | None:
    p = reports / name
    return pd.read_csv(p, keep_default_na=False, na_values=[""]) if p.exists() else None


def _pct(x: float) -> str:
    return f"{x:.1%}"


# ---------------------------------------------------------------- entry types per cell

def cell_kinds(spec: dict) -> dict[str, str]:
    """Every cell of the brief with its kind: sequential, tristate or combinational (from the
    characterisers' own cell lists)."""
    from yovmin.characterize import sequential, tristate
    cells = list(dict.fromkeys(spec["cells"]["first_release"] + spec["cells"]["also_characterised"]))
    return {c: "sequential" if c in sequential.CELLS else "tristate" if c in tristate.CELLS
            else "combinational" for c in cells}


def entry_types(spec: dict, kind: str) -> list[str]:
    a = spec["arcs"]
    own = {"combinational": a["combinational"],
           "tristate": a["combinational"] + a["tristate"],
           "sequential": a["sequential"] + a["sequential_also"]}[kind]
    return own + a["pins"] + a["leakage"]


def _report_entries(spec: dict, arc_type: str) -> list[str]:
    """Liberty entry types a report's arc_type stands for."""
    a = spec["arcs"]
    from yovmin.characterize.seqcompare import ARC_TYPE
    seq = {v: k for k, v in ARC_TYPE.items()}
    if arc_type == "pin_capacitance":
        return list(a["pins"])
    if arc_type == "leakage":
        return list(a["leakage"])
    if arc_type == "combinational":
        return list(a["combinational"])
    return [seq.get(arc_type, arc_type)]


def required_corners(spec: dict, shipped: list[str], sweep: pd.DataFrame | None) -> dict[str, list[str]]:
    """{cell: corners} the brief asks for: every shipped corner, and per temperature the spec's
    supplies, then 0.05 V steps below the last until a "stops_switching" row for that cell."""
    c = spec["corners"]
    out = {}
    for cell in cell_kinds(spec):
        names = list(shipped)
        for t in c["temps_C"]:
            vs = list(c["supplies_V"])
            stop, low = -math.inf, min(vs)
            if sweep is not None:
                s = sweep[(sweep.cell == cell) & (sweep.temp_C.astype(float) == float(t))]
                st, ok = s[s.status == "stops_switching"], s[s.status == "ok"]
                stop = float(st.vdd_V.max()) if len(st) else stop
                low = min(low, float(ok.vdd_V.min())) if len(ok) else low
            v = min(vs)
            while True:   # one step past the lowest that worked, unless a step there stopped switching
                v = round(v - STEP_BELOW_V, 2)
                if v <= stop + 1e-9 or v <= 0 or v < low - STEP_BELOW_V - 1e-9:
                    break
                vs.append(v)
            names += [Corner(c["process"], t, v).name for v in vs]
        out[cell] = list(dict.fromkeys(names))
    return out


def built_entries(spec: dict, reports: Path) -> set[tuple]:
    """(cell, corner, netlist, entry type) that a committed report holds a value for."""
    have = set()
    kinds = cell_kinds(spec)
    for name in ("kit_compare.csv", "kit_compare_seq.csv"):
        d = _read(reports, name)
        for r in ([] if d is None else d[d.cell != "ALL"].itertuples()):
            for e in _report_entries(spec, r.arc_type):
                have.add((r.cell, r.corner, r.netlist, e))
    sw = _read(reports, "sweep_status.csv")
    if sw is not None:
        for r in sw[sw.status == "ok"].itertuples():
            for e in entry_types(spec, kinds.get(r.cell, "combinational")):
                have.add((r.cell, r.corner, "extracted", e))
    return have


def missing_entries(spec: dict, reports: Path, shipped: list[str]) -> list[Row]:
    have = built_entries(spec, reports)
    sweep = _read(reports, "sweep_status.csv")
    kinds = cell_kinds(spec)
    rows = []
    for cell, corners in required_corners(spec, shipped, sweep).items():
        types = entry_types(spec, kinds[cell])
        for corner in corners:
            nets = spec["corners"]["netlists"] if corner in shipped else ["extracted"]
            for net in nets:
                for e in types:
                    if (cell, corner, net, e) not in have:
                        rows.append(Row("missing", f"liberty {cell} {corner} {net} {e}", "no value",
                                        "a table", "reports/kit_compare*.csv, sweep_status.csv"))
    return rows


# ---------------------------------------------------------------- figures

def _over(reports: Path, name: str, figure: str, col: str, bound_of) -> list[Row]:
    """A figure row for every row of ``name`` whose ``col`` exceeds its bound.  The item names the
    netlist (extracted where the report has no column: reports/heldout.md), corner, cell (none for
    the pooled "ALL" rows) and arc type."""
    d = _read(reports, name)
    rows = []
    for r in ([] if d is None else d.itertuples()):
        net = getattr(r, "netlist", "extracted")
        bound = bound_of(net)
        cell = "" if r.cell == "ALL" else f"{r.cell} "
        if getattr(r, col) > bound:
            rows.append(Row("figure", f"{figure} {net} {r.corner} {cell}{r.arc_type}", _pct(getattr(r, col)),
                            f"{bound:.0%}", f"reports/{name}"))
    return rows


def kit_figures(spec: dict, reports: Path) -> list[Row]:
    """Kit medians pooled over the cells ("ALL": the brief's bound) and per cell."""
    bound = lambda net: spec["bounds"][f"kit_median_{net}"]
    return (_over(reports, "kit_compare.csv", "kit_median", "median_rel_err", bound)
            + _over(reports, "kit_compare_seq.csv", "kit_median", "median_rel_err", bound))


def heldout_figures(spec: dict, reports: Path) -> list[Row]:
    bound = lambda net: spec["bounds"]["heldout_worst"]
    return (_over(reports, "heldout.csv", "heldout_worst", "worst_rel_err", bound)
            + _over(reports, "heldout_seq.csv", "heldout_worst", "worst_rel_err", bound))


def path_rows(spec: dict, reports: Path) -> list[Row]:
    bound = spec["bounds"]["path_worst"]
    p = _read(reports, "paths.csv")
    rows = []
    if p is None:
        return [Row("missing", "paths (no reports/paths.csv)", "no value", "a table", "reports/paths.csv")]
    for (corner, design), g in p.groupby(["corner", "design"], sort=True):
        err = pd.to_numeric(g["rel_err"], errors="coerce")
        for r in g[err.isna()].itertuples():
            rows.append(Row("missing", f"path_replay {corner} {design} path {r.path}", "not replayed",
                            "replayed", "reports/paths.csv"))
        if err.notna().any() and err.abs().max() > bound:
            worst = g.loc[err.abs().idxmax()]
            rows.append(Row("figure", f"path_worst {corner} {design} path {worst.path}",
                            _pct(abs(float(worst.rel_err))), f"{bound:.0%}", "reports/paths.csv"))
    return rows


# ---------------------------------------------------------------- faults

def lowest_supply(reports: Path, cells=("inv_1", "nand3_1")) -> Corner | None:
    """Lowest supply at which every one of ``cells`` characterised ("ok"), at any temperature."""
    sw = _read(reports, "sweep_status.csv")
    if sw is None:
        return None
    ok = sw[sw.status == "ok"]
    both = [c for c, g in ok.groupby("corner") if set(cells) <= set(g.cell)]
    return min((Corner.parse(c) for c in both), key=lambda c: (c.vdd_V, c.temp_C), default=None)


def fault_rows(spec: dict, reports: Path) -> list[Row]:
    f = _read(reports, "faults.csv")
    rows = []
    planted: dict[str, list] = {}
    if f is not None:
        for r in f.itertuples():
            for name in faultmod.brief_faults(r.fault, r.arc):
                planted.setdefault(name, []).append(r)
            if str(r.caught).lower() != "true":
                rows.append(Row("figure", f"fault {r.fault} ({r.arc})", str(r.measured), r.tolerance,
                                "reports/faults.csv"))
    for fault in spec["faults"]:
        name = fault["name"]
        if name not in planted:
            rows.append(Row("missing", f"fault {name}", "not planted", "caught by value", "reports/faults.csv"))
        elif name == "nand3_nmos_length_doubled_on_worst_path":
            rows += _lowest_supply_fault(reports, fault, planted[name])
    return rows


def _lowest_supply_fault(reports: Path, fault: dict, got: list) -> list[Row]:
    """The brief's nand3_1 fault must move the worst path by more than its threshold at the lowest
    supply characterised for the path's cells."""
    low = lowest_supply(reports)
    moved = {}
    for r in got:
        m = re.match(r"(\w+_\d+C_\dv\d+) ", r.arc)
        if m and r.check.startswith("replayed path delay change"):
            moved[m[1]] = float(r.measured)
    if low is None:
        return [Row("missing", "lowest supply of inv_1 and nand3_1", "no sweep rows", "a corner",
                    "reports/sweep_status.csv")]
    if low.name not in moved:
        at = min(moved, key=lambda c: Corner.parse(c).vdd_V) if moved else "none"
        return [Row("missing", f"fault {fault['name']} at {low.name}", f"lowest planted: {at}",
                    "planted at the lowest supply", "reports/faults.csv")]
    if moved[low.name] <= fault["threshold"]:
        return [Row("figure", f"fault {fault['name']} at {low.name}", _pct(moved[low.name]),
                    f"> {fault['threshold']:.0%}", "reports/faults.csv")]
    return []


# ---------------------------------------------------------------- VDDmin, formats, delay distributions

def vddmin_rows(spec: dict, reports: Path) -> list[Row]:
    v = _read(reports, "vddmin.csv")
    want = spec["vddmin"]["samples"]
    rows = []
    for gate in spec["cells"]["ring"]:
        for n in spec["vddmin"]["stages"]:
            for t in spec["corners"]["temps_C"]:
                for method in ("ring", "chain"):
                    got = 0
                    if v is not None:
                        s = v[(v.gate == gate) & (v.stages == n) & (v.temp_C.astype(float) == float(t))
                              & (v.method == method)]
                        got = int(s.samples.max()) if len(s) else 0
                    if got < want:
                        rows.append(Row("missing", f"vddmin {gate} x{n} {t}C {method}", f"{got} samples",
                                        f"{want} samples", "reports/vddmin.csv"))
    return rows


def written_formats(package: Path) -> set[str]:
    """Formats some module of the package writes: a ``def write_<fmt>`` or a module or package named
    after it (yovmin/liberty/, yovmin/sta/sdf.py)."""
    found = set()
    for py in package.rglob("*.py"):
        found |= {py.stem.lower(), py.parent.name.lower()}
        found |= {m.lower() for m in re.findall(r"^def write_(\w+)\(", py.read_text(), re.M)}
    return found


def format_rows(spec: dict, package: Path) -> list[Row]:
    have = written_formats(package)
    return [Row("missing", f"format {f}", "no writer", "written and read by OpenSTA", "yovmin/")
            for f in spec["sta"]["formats_read_by_opensta"] if f not in have]


def delay_mc_rows(spec: dict, reports: Path) -> list[Row]:
    """Near-threshold delay distributions: at least one corner below the shipped supplies per temperature."""
    d = _read(reports, "delay_mc.csv")
    have = set() if d is None else {Corner.parse(c).temp_C for c in d.corner if Corner.parse(c).vdd_V < SHIPPED_MIN_V}
    return [Row("missing", f"delay_mc {t}C", "no distribution", "histograms per arc", "reports/delay_mc.csv")
            for t in spec["corners"]["temps_C"] if float(t) not in have]


# ---------------------------------------------------------------- stale, next

STALE_GROUPS = {  # report: columns naming one result set
    "kit_compare.csv": ["corner", "netlist"], "kit_compare_seq.csv": ["corner", "netlist"],
    "heldout.csv": ["corner", "cell"], "heldout_seq.csv": ["corner", "netlist"],
    "paths.csv": ["corner", "design"], "sweep_status.csv": ["corner"],
    "vddmin.csv": ["gate", "stages", "temp_C", "method"], "delay_mc.csv": ["corner", "cell"],
    "oracle.csv": ["corner", "cell"],
}


def oracle_rows(spec: dict, reports: Path) -> list[Row]:
    """Issue 16's independent reference: every compared entry out of its tolerance
    (reports/oracle.csv), and every entry of its CI sample (the brief's cells among them) that the
    report does not hold."""
    cells = cell_kinds(spec)
    from yovmin.oracle import sample
    d = _read(reports, "oracle.csv")
    rows, have = [], set()
    for r in ([] if d is None else d.itertuples()):
        arc = "" if pd.isna(r.arc) else str(r.arc)
        have.add((r.corner, r.cell, sample.key(arc, r.entry_type, str(r.point))))
        passfail = str(r.passed).lower() in ("true", "false")
        ok = str(r.passed).lower() == "true" if passfail else abs(float(r.rel_err)) <= float(r.tol)
        if not ok:   # NaN (no oracle value, no Liberty value) is not ok
            rows.append(Row("figure", sample.item(r.corner, r.cell, arc, r.entry_type, str(r.point)),
                            "pass/fail failed" if passfail else f"{float(r.rel_err):+.2%}",
                            f"pass/fail at margin {float(r.tol):g}" if passfail else f"|rel err| <= {float(r.tol):g}",
                            "reports/oracle.csv"))
    for corner in sample.CORNERS:
        for cell in [c for c in sample.CELLS if c in cells]:
            for t, e, k in sorted(sample.required(cell)):
                if (corner, cell, (t, e, k)) not in have:
                    rows.append(Row("missing", " ".join(x for x in ("oracle", corner, cell, t, e, k) if x),
                                    "not compared", "a row", "reports/oracle.csv"))
    return rows


def _stale(item: str, source: str, tags, nets) -> list[Row]:
    """One row per fix newer than some of a result set's rows (``tags``, each row's netlist in ``nets``)."""
    newer = [f for tag, net in zip(tags, nets) for f in provenance.stale(tag, net)]
    return [Row("stale", item, f"{newer.count(fix)} of {len(tags)} rows before {fix}", f"made with {fix}", source)
            for fix in dict.fromkeys(newer)]


def stale_rows(reports: Path) -> list[Row]:
    rows = []
    for p in sorted(reports.glob("seq_*_*.csv")):   # one netlist per file, named in its stem
        d = pd.read_csv(p, keep_default_na=False, dtype=str)
        tags = d[provenance.COLUMN] if provenance.COLUMN in d.columns else [""] * len(d)
        rows += _stale(p.name, f"reports/{p.name}", list(tags), [p.stem.rsplit("_", 1)[1]] * len(d))
    for name, keys in STALE_GROUPS.items():
        d = _read(reports, name)
        if d is None:
            continue
        if provenance.COLUMN not in d.columns:
            d = d.assign(**{provenance.COLUMN: ""})
        for key, g in d.groupby(keys, sort=True):
            key = key if isinstance(key, tuple) else (key,)
            nets = g["netlist"] if "netlist" in g.columns else ["extracted"] * len(g)
            rows += _stale(f"{name} {' '.join(str(k) for k in key)}", f"reports/{name}",
                           list(g[provenance.COLUMN]), list(nets))
    return rows


def next_rows(spec: dict, reports: Path) -> list[Row]:
    return [Row("next", item, "not built", f"reports/{item}.csv", "spec next_release")
            for item in spec["next_release"]["items"]
            if not any((reports / f"{item}{ext}").exists() for ext in (".csv", ".md"))]


# ---------------------------------------------------------------- the list

def compute(spec_path: Path, reports: Path, shipped: list[str], package: Path | None = None) -> list[Row]:
    spec = load_spec(spec_path)
    reports = Path(reports)
    rows = (kit_figures(spec, reports) + heldout_figures(spec, reports) + path_rows(spec, reports)
            + fault_rows(spec, reports) + missing_entries(spec, reports, shipped)
            + vddmin_rows(spec, reports) + format_rows(spec, package or ROOT / "yovmin")
            + delay_mc_rows(spec, reports) + oracle_rows(spec, reports) + stale_rows(reports)
            + next_rows(spec, reports))
    return sorted(rows, key=lambda r: (KINDS.index(r.kind), r.item))


def items(rows: list[Row]) -> set[str]:
    return {r.item for r in rows}


def default_rows() -> list[Row]:
    """The list of this checkout: its spec copy, its reports, the kit's shipped corners."""
    from yovmin import kit
    return compute(ROOT / "spec" / "brief.toml", ROOT / "reports", kit.shipped_corners())


def render(rows: list[Row]) -> str:
    return "".join(r.line() + "\n" for r in rows) + f"unmet: {len(rows)}\n"


def counts(rows: list[Row]) -> dict[str, int]:
    return {k: sum(r.kind == k for r in rows) for k in KINDS}


def run(args) -> int:
    if args.spec or args.reports:
        from yovmin import kit
        shipped = args.shipped or kit.shipped_corners()
        rows = compute(Path(args.spec or ROOT / "spec" / "brief.toml"), Path(args.reports or ROOT / "reports"),
                       shipped)
    else:
        rows = default_rows()
    if args.kind:
        rows = [r for r in rows if r.kind in args.kind]
    if args.gate and rows:
        sys.stdout.write(render(rows))
        print(f"yovmin: release refused: {len(rows)} unmet rows (listed above)", file=sys.stderr)
        return 1
    if args.count:
        print("\t".join(f"{k}: {n}" for k, n in counts(rows).items()))
    try:
        sys.stdout.write(render(rows))
        sys.stdout.flush()
    except BrokenPipeError:   # `yovmin unmet | head`
        sys.stderr.close()
    return 0


def add_parser(sub) -> None:
    p = sub.add_parser("unmet", help="every figure of the brief not met and every row not built")
    p.add_argument("--spec", help="brief.toml (default: spec/brief.toml of this checkout)")
    p.add_argument("--reports", help="reports folder (default: reports/ of this checkout)")
    p.add_argument("--shipped", nargs="+", help="shipped corners (default: the kit's Liberty files)")
    p.add_argument("--kind", nargs="+", choices=KINDS, help="only these kinds")
    p.add_argument("--count", action="store_true", help="first print the count per kind")
    p.add_argument("--gate", action="store_true", help="exit 1 while the list holds a row (make release)")
    p.set_defaults(func=run)
