"""Near-threshold sweep: cells x corners (tt at -40, 25, 125 C, 1.80 V down into subthreshold).

Each (cell, temperature) is a chain run from the highest supply down, so a corner's
windows start from a probe at that corner (``combinational.probe``) and the chain stops
at the first supply where the cell no longer switches: the probe's window grew
10 000-fold and an output edge still never crossed its threshold.  That supply is
reported as a clear message naming the deck, never as a default value, and the
lower supplies of the chain are skipped.  Chains run over a process pool; progress
(cell, corner, done/total) goes to stderr and a status table to build/sweep/status.csv.

The optional held-out check (``report.heldout``) runs right after each corner.
"""
from __future__ import annotations

import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np
import pandas as pd

from yovmin import guard, provenance
from yovmin.corners import Corner
from yovmin.spice.cache import build_dir, relative_to_build
from yovmin.spice.ngspice import SimulationError

TEMPS_C = (-40, 25, 125)
SUPPLIES_V = (1.80, 1.60, 1.40, 1.20, 1.00, 0.90, 0.80, 0.70, 0.60, 0.55, 0.50, 0.45, 0.40, 0.35,
              0.30, 0.25, 0.20, 0.15, 0.10)
STATUS_COLUMNS = ["cell", "corner", "temp_C", "vdd_V", "status", "char_s", "heldout_s", "message"]


def corners(temps=TEMPS_C, supplies=SUPPLIES_V) -> list[str]:
    """Kit-style names, supplies descending per temperature.

    >>> corners((-40,), (0.45, 1.8))
    ['tt_n40C_1v80', 'tt_n40C_0v45']
    """
    return [Corner("tt", t, v).name for t in temps for v in sorted(supplies, reverse=True)]


def stops_switching(e: SimulationError) -> bool:
    """A measure that found no crossing in a deck that ran to its end, or a probe / FO4 run whose
    window grew to its limit: the output did not cross its threshold.  A killed or crashed ngspice
    (non-zero exit, stopped as hung by ``guard``) or a convergence failure is not a cell that stops
    switching: at tt_n40C_0v60 a session ended by SIGTERM ('ngspice exited -15') was reported as
    inv_1 and nand3_1 stopping there.

    >>> from pathlib import Path
    >>> err = lambda m, why: SimulationError(Path("d.sp"), Path("d.log"), m, why)
    >>> stops_switching(err("cell_fall__3", "measurement failed (no value)"))
    True
    >>> stops_switching(err("cell_fall__16", "ngspice exited -15"))
    False
    >>> stops_switching(err(None, "probe of inv_1 at tt_025C_0v20 did not settle in 1.45e+04 s"))
    True
    >>> stops_switching(err("cell_fall__0", "doAnalyses: TRAN:  Timestep too small"))
    False
    >>> from yovmin import guard
    >>> stops_switching(err(None, guard.hung_message("the session")))
    False
    """
    if guard.HUNG in e.why:
        return False
    if e.why == "measurement failed (no value)":
        return True
    return any(k in e.why for k in ("did not settle", "does not switch", "stops switching"))


def failure_message(cell: str, corner: str, stops: bool, e: SimulationError) -> str:
    """A status row's message: where the chain stopped and the deck's error, its paths relative to
    the build folder (reports/sweep_status.csv is committed: no path of the build machine)."""
    return relative_to_build(f"{cell} {'stops switching' if stops else 'fails'} at {corner}: {e}")


def chain(cell: str, temp_C: float, supplies: list[float], netlist: str, heldout: bool) -> list[dict]:
    """One cell at one temperature, supplies descending, until it stops switching."""
    from yovmin.characterize.cmd import char_one
    from yovmin.report import heldout as ho
    rows = []
    for v in sorted(supplies, reverse=True):
        corner = Corner("tt", temp_C, v).name
        row = {"cell": cell, "corner": corner, "temp_C": temp_C, "vdd_V": v, "status": "ok",
               "char_s": float("nan"), "heldout_s": float("nan"), "message": ""}
        t0 = time.perf_counter()
        try:
            char_one(cell, corner, netlist)
            row["char_s"] = time.perf_counter() - t0
            if heldout:
                t1 = time.perf_counter()
                pts = ho.heldout_points(cell, corner, netlist)
                d = build_dir() / "report" / "heldout" / corner / netlist
                d.mkdir(parents=True, exist_ok=True)
                pts.to_csv(d / f"{cell}.points.csv", index=False)
                row["heldout_s"] = time.perf_counter() - t1
        except SimulationError as e:
            # Either the cell stops switching here, or a deck failed (no value either way): the
            # row says which and names the deck, the chain stops, and the other chains go on.
            stops = stops_switching(e)
            row.update(status="stops_switching" if stops else "error", char_s=time.perf_counter() - t0,
                       message=failure_message(cell, corner, stops, e))
            print(f"[yovmin] sweep: {row['message']}", file=sys.stderr, flush=True)
            rows.append(row)
            why = "stops switching" if stops else "failed"
            for w in [w for w in supplies if w < v]:
                rows.append(dict(row, corner=Corner("tt", temp_C, w).name, vdd_V=w, status="skipped",
                                 char_s=float("nan"), message=f"below {corner}, where {cell} {why}"))
            break
        rows.append(row)
        print(f"[yovmin] sweep: {cell} {corner} {netlist} ok ({row['char_s']:.1f} s char, "
              f"{row['heldout_s']:.1f} s held-out)", file=sys.stderr, flush=True)
    return rows


def status_path() -> Path:
    return build_dir() / "sweep" / "status.csv"


def save_status(rows: list[dict]) -> Path:
    """Merge ``rows`` into the status table (a rerun replaces its own cell/corner rows)."""
    p = status_path()
    p.parent.mkdir(parents=True, exist_ok=True)
    new = provenance.stamp(pd.DataFrame(rows, columns=STATUS_COLUMNS))
    if p.exists():
        old = pd.read_csv(p, keep_default_na=False, na_values=[""])
        keep = ~old.set_index(["cell", "corner"]).index.isin(new.set_index(["cell", "corner"]).index)
        new = pd.concat([old[keep], new], ignore_index=True)
    new.sort_values(["temp_C", "vdd_V", "cell"], ascending=[True, False, True]).to_csv(p, index=False)
    return p


def run_sweep(cells: list[str], temps, supplies, netlist: str = "extracted", jobs: int = 3,
              heldout: bool = True) -> pd.DataFrame:
    """Every (cell, temperature) chain over a pool of ``jobs`` ngspice processes."""
    from yovmin.characterize import grids
    for t in temps:  # the FO4 references first, so the chains find them in the deck cache
        for v in supplies:
            try:
                grids.scale(Corner("tt", t, v).name)
            except SimulationError as e:  # the chains report it where the cells stop switching
                print(f"[yovmin] sweep: {e}", file=sys.stderr, flush=True)
    work = [(c, t) for t in temps for c in cells]
    rows, t0 = [], time.perf_counter()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(chain, c, t, list(supplies), netlist, heldout): (c, t) for c, t in work}
        for k, f in enumerate(as_completed(futs), 1):
            got = f.result()
            rows += got
            save_status(got)
            c, t = futs[f]
            print(f"[yovmin] sweep: chain {c} {t:g} C done {k}/{len(work)} "
                  f"({time.perf_counter() - t0:.0f} s elapsed)", file=sys.stderr, flush=True)
    return pd.DataFrame(rows, columns=STATUS_COLUMNS)


def lowest_supply(status: pd.DataFrame) -> pd.DataFrame:
    """Per temperature, the lowest supply at which every cell in the table characterised."""
    out = []
    for t, g in status.groupby("temp_C"):
        ok = g.pivot_table(index="vdd_V", columns="cell", values="status", aggfunc="first")
        full = [v for v, r in ok.iterrows() if (r == "ok").all()]
        out.append({"temp_C": t, "lowest_all_ok_V": min(full) if full else float("nan"),
                    "cells": ok.shape[1]})
    return pd.DataFrame(out)


def band(vdd_V: float) -> str:
    """Held-out report band of a supply.

    >>> band(1.8), band(0.6), band(0.45)
    ('shipped (>= 1.28 V)', '0.6-1.0 V', '< 0.6 V')
    """
    from yovmin.characterize.grids import lowest_shipped_V
    if vdd_V >= lowest_shipped_V():
        return "shipped (>= 1.28 V)"
    return "0.6-1.0 V" if vdd_V >= 0.6 else "< 0.6 V"


def write_heldout(csv: Path, netlist: str = "extracted") -> pd.DataFrame:
    """Summarise every held-out point file of the sweep into ``csv`` (rows of other corners and cells kept)."""
    from yovmin.report import heldout as ho
    files = sorted((build_dir() / "report" / "heldout").glob(f"*/{netlist}/*.points.csv"))
    if not files:
        raise FileNotFoundError(f"no held-out points under {build_dir() / 'report' / 'heldout'}")
    summ = ho.summarise(pd.concat([pd.read_csv(f, keep_default_na=False) for f in files], ignore_index=True))
    summ = provenance.stamp(summ)
    csv = Path(csv)
    if csv.exists():   # replace only the (corner, cell) pairs summarised here: a build holding some
        old = pd.read_csv(csv)   # cells of a corner must not drop the other cells' rows of that corner
        key = lambda d: d["corner"] + "/" + d["cell"]
        summ = pd.concat([old[~key(old).isin(key(summ))], summ], ignore_index=True)
    summ = summ.sort_values(["corner", "cell", "arc_type"]).reset_index(drop=True)
    csv.parent.mkdir(parents=True, exist_ok=True)
    summ.to_csv(csv, index=False)
    return summ


def bands(summary: pd.DataFrame) -> pd.DataFrame:
    """Worst held-out error per temperature and supply band."""
    s = summary.copy()
    c = s["corner"].map(Corner.parse)
    s["temp_C"], s["band"] = c.map(lambda k: k.temp_C), c.map(lambda k: band(k.vdd_V))
    return (s.groupby(["temp_C", "band"]).agg(worst_rel_err=("worst_rel_err", "max"),
                                             corners=("corner", "nunique")).reset_index())


def mc_ratio(mc: pd.DataFrame, vdd_V: float = 0.45) -> pd.DataFrame:
    """sigma/mean per cell, arc and table at one supply, a column per temperature."""
    m = mc.copy()
    c = m["corner"].map(Corner.parse)
    m["vdd_V"], m["temp_C"] = c.map(lambda k: k.vdd_V), c.map(lambda k: k.temp_C)
    m = m[np.isclose(m["vdd_V"], vdd_V)]
    return m.pivot_table(index=["cell", "arc", "table"], columns="temp_C", values="sigma_over_mean",
                         aggfunc="first").reset_index()


def _pre(text: str) -> str:
    return "```\n" + text + "\n```"


def write_report(md: Path, status: pd.DataFrame, heldout: pd.DataFrame | None,
                 mc: pd.DataFrame | None) -> Path:
    """reports/nearthreshold.md: per corner status, lowest supply per temperature, held-out worst
    per band, sigma/mean at 0.45 V and the summed run times."""
    st = status.copy()
    lines = ["# Near-threshold sweep (tt, extracted netlists)", "",
             "Generated by `python -m yovmin.characterize.sweep --report-only` from build/sweep/status.csv, "
             "reports/heldout.csv and reports/delay_mc.csv.", "",
             "## Cells characterised per corner", ""]
    piv = st.pivot_table(index=["temp_C", "vdd_V"], columns="cell", values="status", aggfunc="first")
    piv = piv.sort_index(level=[0, 1], ascending=[True, False]).fillna("not run")
    lines += [_pre(piv.to_string()), ""]
    stops = st[st["status"] == "stops_switching"]
    if len(stops):
        lines += ["Where a cell stops switching (the chain stops there, lower supplies skipped):", ""]
        lines += [f"- {r.message}" for r in stops.itertuples()] + [""]
    errs = st[st["status"] == "error"]
    if len(errs):
        lines += ["Where a deck failed (an error naming the deck, no value; the chain stops there):", ""]
        lines += [f"- {r.message}" for r in errs.itertuples()] + [""]
    lines += ["## Lowest supply at which every cell that was run characterises", "",
              _pre(lowest_supply(st).to_string(index=False)), ""]
    if heldout is not None and len(heldout):
        lines += ["## Held-out worst relative error per temperature and supply band", "",
                  _pre(bands(heldout).to_string(index=False)), "",
                  "Per corner (worst over cells and tables):", "",
                  _pre(heldout.groupby("corner").agg(worst_rel_err=("worst_rel_err", "max"),
                                               cells=("cell", "nunique")).reset_index()
                  .to_string(index=False)), ""]
    if mc is not None and len(mc):
        lines += ["## Delay sigma/mean at 0.45 V (tt_mm, 100 samples, mid-grid point)", "",
                  _pre(mc_ratio(mc).to_string(index=False)), ""]
    ch, ho = st["char_s"].sum(skipna=True), st["heldout_s"].sum(skipna=True)
    lines += ["## Run time", "",
              f"Sum over the status table: characterisation {ch / 3600:.2f} h, held-out {ho / 3600:.2f} h "
              f"(wall seconds per chain step on a shared, overloaded 8-core machine; "
              f"{len(st[st['status'] == 'ok'])} cell-corners ok).", ""]
    md = Path(md)
    md.parent.mkdir(parents=True, exist_ok=True)
    md.write_text("\n".join(lines))
    return md


def merge_and_read(netlist: str = "extracted") -> pd.DataFrame:
    """Merge every near-threshold corner's per-cell Liberty (sequential/tristate included where
    characterised) into build/lib/<netlist>/sky130_fd_sc_hd__yovmin__<corner>.lib, as ``make lib``
    does, and read each in OpenSTA (any Warning or Error fails)."""
    from yovmin.liberty.merge import merge
    from yovmin.liberty.write import merged_lib_path
    from yovmin.sta import opensta
    from yovmin.characterize.grids import lowest_shipped_V
    rows = []
    for d in sorted((build_dir() / "lib" / netlist).glob("tt_*")):
        libs = sorted(d.glob("*.lib"))
        if not d.is_dir() or not libs or Corner.parse(d.name).vdd_V >= lowest_shipped_V():
            continue   # shipped supplies are merged by make lib / their own owners
        out = merge(libs, d.name, merged_lib_path(d.name, netlist))
        cells = opensta.read_liberty([out])
        rows.append({"corner": d.name, "cells": len(cells), "lib": str(out),
                     "names": " ".join(sorted(c.replace("sky130_fd_sc_hd__", "") for c in cells))})
        print(f"[yovmin] sweep: {d.name}: OpenSTA read {len(cells)} cells, no warning", file=sys.stderr,
              flush=True)
    return pd.DataFrame(rows)


def main(argv=None) -> int:
    import argparse
    from yovmin.characterize.combinational import COMB_CELLS
    p = argparse.ArgumentParser(prog="python -m yovmin.characterize.sweep",
                                description="near-threshold sweep: cells x tt corners, held-out checks")
    p.add_argument("--cell", nargs="+", default=list(COMB_CELLS))
    p.add_argument("--temp", nargs="+", type=float, default=list(TEMPS_C))
    p.add_argument("--vdd", nargs="+", type=float, default=list(SUPPLIES_V))
    p.add_argument("--netlist", default="extracted", choices=["extracted", "schematic"])
    p.add_argument("-j", "--jobs", type=int, default=3)
    p.add_argument("--no-heldout", action="store_true")
    p.add_argument("--heldout-csv", help="merge the held-out summary into this CSV (reports/heldout.csv)")
    p.add_argument("--report-only", action="store_true",
                   help="no simulation: write reports/sweep_status.csv and reports/nearthreshold.md")
    p.add_argument("--merge", action="store_true",
                   help="no simulation: merge every corner's Liberty and read it in OpenSTA")
    a = p.parse_args(argv)
    if a.merge:
        print(merge_and_read(a.netlist).to_string(index=False))
        return 0
    if a.report_only:
        st = pd.read_csv(status_path(), keep_default_na=False, na_values=[""])
        st["message"] = st["message"].fillna("").map(relative_to_build)   # rows written before the fix
        st.to_csv("reports/sweep_status.csv", index=False)
        ho = write_heldout(Path(a.heldout_csv), a.netlist) if a.heldout_csv else None
        mcp = Path("reports/delay_mc.csv")
        mc = pd.read_csv(mcp) if mcp.exists() else None
        print(write_report(Path("reports/nearthreshold.md"), st, ho, mc))
        return 0
    t0 = time.perf_counter()
    st = run_sweep(a.cell, a.temp, a.vdd, a.netlist, a.jobs, not a.no_heldout)
    print(lowest_supply(st).to_string(index=False), file=sys.stderr)
    if a.heldout_csv and not a.no_heldout:
        print(bands(write_heldout(Path(a.heldout_csv), a.netlist)).to_string(index=False), file=sys.stderr)
    print(f"[yovmin] sweep: total {time.perf_counter() - t0:.0f} s", file=sys.stderr)
    print(status_path())
    return 1 if (st["status"] == "error").any() else 0


if __name__ == "__main__":
    raise SystemExit(main())
