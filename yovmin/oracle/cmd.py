"""``yovmin oracle``: compare a characterised cell's Liberty with the independent reference.

Reads the per-cell Liberty and the extracted netlist from the build folder, runs the oracle's
own decks, prints one line per compared entry and merges the rows into a CSV (replacing the
rows of the same corner and cell).  Exit 1 when a row is out of its tolerance.
"""
from __future__ import annotations

import sys
from pathlib import Path

import pandas as pd

from yovmin.corners import Corner
from yovmin.oracle import cap, comb, leak, limits, lib as libmod, run as run_mod
from yovmin.oracle.dut import Dut
from yovmin.oracle.rows import COLUMNS, Row

SEQUENTIAL = ("dfrtp_1",)
TRISTATE = ("ebufn_2",)


def check_cell(cell: str, lib_path: Path, netlist: Path) -> list[Row]:
    """Every entry type of ``cell`` in ``lib_path`` against the oracle."""
    return check_lib(cell, libmod.read(lib_path), netlist)


def check_lib(cell: str, lib: libmod.Library, netlist: Path) -> list[Row]:
    """The same on a Library already read (the planted-fault tests hand in edited copies)."""
    if cell not in lib.cells:
        raise ValueError(f"{lib.path}: no cell {cell}")
    dut = Dut.of(cell, netlist, Corner.parse(lib.corner))
    rows = cap.check(dut, lib, cell)
    if cell in SEQUENTIAL:
        from yovmin.oracle import seq
        rows += seq.check(dut, lib, cell)
    elif cell in TRISTATE:
        from yovmin.oracle import tristate
        rows += tristate.check(dut, lib, cell)
    else:
        rows += comb.check(dut, lib, cell) + leak.check(dut, lib, cell)
    rows += limits.check(lib, cell, rows)
    for r in rows:
        r.netlist = Path(netlist).parent.name
    return rows


def frame(rows: list[Row]) -> pd.DataFrame:
    return pd.DataFrame([{**r.as_dict(), "passed": "" if r.passed is None else str(bool(r.passed)).lower(),
                          "ok": str(r.ok).lower()} for r in rows], columns=list(COLUMNS) + ["passed", "ok"])


def family(entry_type: str) -> str:
    """Reported figures (delay Monte Carlo, subthreshold fit) and Liberty entries are replaced apart."""
    return "figure" if entry_type.startswith(("delay_mc", "subvt")) else "liberty"


def merge_csv(rows: list[Row], path: Path) -> pd.DataFrame:
    """Replace the (corner, cell, family) rows of ``path`` with ``rows``; stamped with the fixes applied."""
    from yovmin import provenance
    new = provenance.stamp(frame(rows))
    p = Path(path)
    if p.exists():
        old = pd.read_csv(p, keep_default_na=False, dtype=str)
        keys = set(zip(new["corner"], new["cell"], new["entry_type"].map(family)))
        old = old[[k not in keys for k in zip(old["corner"], old["cell"], old["entry_type"].map(family))]]
        new = pd.concat([old, new.astype(str)], ignore_index=True)
    new = new.sort_values(["corner", "cell", "arc", "entry_type", "point"], kind="stable")
    p.parent.mkdir(parents=True, exist_ok=True)
    new.to_csv(p, index=False, float_format="%.6g")
    return new


def figure_rows(b: Path) -> list[Row]:
    """The reported figures against their own simulations: every subthreshold fit of
    reports/subvt_fit.csv, and the delay Monte Carlo of inv_1 at tt_025C_0v45 (the CI's row)."""
    from yovmin.oracle import figures
    net = b / "netlists" / "extracted" / "inv_1.spice"
    if not net.exists():
        raise FileNotFoundError(f"netlist of inv_1 not found: {net} (yovmin extract --cell inv_1 first)")
    return figures.check_subvt() + figures.check_delay_mc(net, "inv_1", "tt_025C_0v45")


def run(args) -> int:
    b = Path(args.build) if args.build else run_mod.work_dir().parent
    rows = figure_rows(b) if args.figures else []
    for corner in args.corner:
        for cell in args.cell:
            lib_path = b / "lib" / args.netlist / corner / f"{cell}.lib"
            net = b / "netlists" / args.netlist / f"{cell}.spice"
            for p, what in ((lib_path, "Liberty"), (net, "netlist")):
                if not p.exists():
                    raise FileNotFoundError(f"{what} of {cell} at {corner} not found: {p} (yovmin char first)")
            print(f"[yovmin] oracle: {cell} {corner}", file=sys.stderr, flush=True)
            rows += check_cell(cell, lib_path, net)
    for r in rows:
        print(f"{r.corner}\t{r.cell}\t{r.arc}\t{r.entry_type}\t{r.point}\t{r.liberty:.6g}\t{r.oracle:.6g}\t"
              f"{r.rel_err:+.4f}\t{r.tol:g}\t{'ok' if r.ok else 'FAIL'}")
    if args.csv:
        merge_csv(rows, Path(args.csv))
    bad = [r for r in rows if not r.ok]
    print(f"[yovmin] oracle: {len(rows) - len(bad)} of {len(rows)} entries within tolerance", file=sys.stderr)
    return 1 if bad else 0


def add_parser(sub) -> None:
    p = sub.add_parser("oracle", help="compare characterised Liberty with an independent simulation")
    p.add_argument("--cell", nargs="+", default=[])
    p.add_argument("--corner", nargs="+", default=[])
    p.add_argument("--figures", action="store_true",
                   help="also the reported figures: subthreshold fits, inv_1 delay Monte Carlo at tt_025C_0v45")
    p.add_argument("--netlist", default="extracted", choices=("extracted", "schematic"))
    p.add_argument("--build", help="build folder holding lib/ and netlists/ (default: $YOVMIN_BUILD)")
    p.add_argument("--csv", help="merge the rows into this CSV (reports/oracle.csv)")
    p.set_defaults(func=run)
