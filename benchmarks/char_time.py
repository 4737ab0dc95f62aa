"""Characterisation wall time of inv_1 at one corner, -j 1 against -j 2 (a benchmark, not a test).

One cell at one corner is one ngspice session, so ``-j`` only parallelises across sessions:
the script times inv_1 on both netlist kinds (two sessions) with ``yovmin char -j 1`` and
``-j 2``, each from an empty build folder (no cached deck), and prints wall time, the
per-session times the CLI reports, and the speed-up.  The extraction of inv_1 (Magic + LVS,
< 1 s) is done once beforehand and not timed.

    python benchmarks/char_time.py [--corner tt_025C_1v80] [--cell inv_1]

Measured (tt_025C_1v80, load average ~10 from other jobs): -j 1 10.0 s extracted + 11.3 s
schematic, wall 22.9 s; -j 2 14.2 s / 10.9 s, wall 16.0 s; speed-up 1.44.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path


def run(cmd: list[str], env: dict) -> tuple[float, str]:
    t0 = time.perf_counter()
    p = subprocess.run(cmd, env=env, capture_output=True, text=True)
    if p.returncode:
        raise SystemExit(f"{' '.join(cmd)} failed ({p.returncode}):\n{p.stderr[-2000:]}")
    return time.perf_counter() - t0, p.stderr


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt_025C_1v80")
    ap.add_argument("--cell", default="inv_1")
    a = ap.parse_args()
    with tempfile.TemporaryDirectory(prefix="yovmin_bench_") as tmp:
        base = Path(tmp) / "base"
        env = dict(os.environ, YOVMIN_BUILD=str(base))
        run([sys.executable, "-m", "yovmin", "extract", "--cell", a.cell], env)
        walls = {}
        for j in (1, 2):
            b = Path(tmp) / f"j{j}"
            shutil.copytree(base, b)  # netlists only: every deck runs
            cmd = [sys.executable, "-m", "yovmin", "char", "--cell", a.cell, "--corner", a.corner,
                   "--netlist", "extracted", "schematic", "-j", str(j)]
            wall, err = run(cmd, dict(env, YOVMIN_BUILD=str(b)))
            walls[j] = wall
            for m in re.finditer(r"char: (\S+ \S+ \S+) done .*?\((\d+) points, ([\d.]+) s\)", err):
                print(f"-j {j}: {m.group(1)}: {m.group(2)} points, {m.group(3)} s")
            print(f"-j {j}: wall {wall:.1f} s for 2 sessions (includes the probe session and Python start)")
        print(f"speed-up -j 2 over -j 1: {walls[1] / walls[2]:.2f} (ideal 2.00; os.cpu_count() = {os.cpu_count()},"
              f" load average {os.getloadavg()[0]:.1f} at the end)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
