#!/usr/bin/env python
"""Benchmark the combinational characteriser on this machine.

For one cell and corner (fresh build folder, so nothing is cached):
  wall time of ``yovmin char``, ngspice analysis time, the ratio of yovmin's wall time to
  bare ``ngspice -b`` runs of the very same decks, and peak memory (RSS) of a worker.
With --speedup, a whole corner (or --cells) at -j 1 and at -j N from scratch, and the
parallel efficiency speed-up / N.

  python scripts/bench_char.py --cell inv_1 --corner tt_025C_1v80 [--speedup -j 8]
"""
from __future__ import annotations

import argparse
import os
import re
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from yovmin.spice import ngspice


def char(cells, corner, netlist, jobs, build: Path) -> float:
    env = dict(os.environ, YOVMIN_BUILD=str(build))
    t0 = time.perf_counter()
    subprocess.run([sys.executable, "-m", "yovmin", "char", "--cell", *cells, "--corner", corner,
                    "--netlist", netlist, "-j", str(jobs)], env=env, check=True, stdout=subprocess.DEVNULL)
    return time.perf_counter() - t0


def _ngspice(deck: Path) -> float:
    t0 = time.perf_counter()
    subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=dict(os.environ, **ngspice.NGSPICE_ENV),
                   capture_output=True, text=True, check=True)
    return time.perf_counter() - t0


def bare_ngspice(build: Path) -> tuple[float, float]:
    """Wall time of ngspice -b on every deck the run made, and the part spent in analyses
    (wall minus the same deck with an empty .control block: model loading and parsing)."""
    wall, load = 0.0, 0.0
    for deck in sorted((build / "cache").glob("*/*.sp")):
        wall += _ngspice(deck)
        text = deck.read_text()
        empty = deck.with_name("empty_" + deck.name)
        empty.write_text(re.sub(r"(?s)\.control\n.*?\nquit\n", ".control\nquit\n", text))
        load += _ngspice(empty)
        empty.unlink()
    return wall, wall - load


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", default="inv_1")
    ap.add_argument("--corner", default="tt_025C_1v80")
    ap.add_argument("--netlist", default="extracted")
    ap.add_argument("--speedup", action="store_true")
    ap.add_argument("--cells", nargs="+", help="cells for --speedup (default: all ten)")
    ap.add_argument("-j", "--jobs", type=int, default=8)
    a = ap.parse_args()
    with tempfile.TemporaryDirectory() as tmp:
        build = Path(tmp) / "build"
        # netlists first, so extraction time is not counted as characterisation
        subprocess.run([sys.executable, "-c", f"from yovmin.extract import netlist; netlist({a.cell!r}, {a.netlist!r})"],
                       env=dict(os.environ, YOVMIN_BUILD=str(build)), check=True)
        wall = char([a.cell], a.corner, a.netlist, 1, build)
        peak_mb = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
        bare, analysis = bare_ngspice(build)
        print(f"cell {a.cell} corner {a.corner} netlist {a.netlist}")
        print(f"yovmin char wall        {wall:8.2f} s")
        print(f"bare ngspice (same decks) {bare:6.2f} s   analysis {analysis:.2f} s")
        print(f"overhead ratio          {wall / bare:8.3f}   (target <= 1.15)")
        print(f"peak RSS of a worker    {peak_mb:8.0f} MB")
    if a.speedup:
        from yovmin.characterize.combinational import COMB_CELLS
        cells = a.cells or list(COMB_CELLS)
        times = {}
        for j in (1, a.jobs):
            with tempfile.TemporaryDirectory() as tmp:
                build = Path(tmp) / "build"
                subprocess.run([sys.executable, "-c", "from yovmin.extract import netlist\n"
                                f"for c in {cells!r}: netlist(c, {a.netlist!r})"],
                               env=dict(os.environ, YOVMIN_BUILD=str(build)), check=True)
                times[j] = char(cells, a.corner, a.netlist, j, build)
        s = times[1] / times[a.jobs]
        print(f"corner {a.corner}: -j 1 {times[1]:.1f} s, -j {a.jobs} {times[a.jobs]:.1f} s, "
              f"speed-up {s:.2f}, efficiency {s / a.jobs:.0%} (target > 75%); cores on machine {os.cpu_count()}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
