"""Experiment: is the extracted-vs-kit gap the extracted resistance?  (a study, not a test)

Copies the extracted R+C netlists into a separate build folder with every resistor set to
1 mOhm (capacitors kept), characterises them with ``yovmin char`` there, and prints per arc
type the median relative error against the kit and the median ours/kit ratio at small and
large loads for: extracted R+C, extracted C only, and the kit schematic netlist (the last
two from the main build, which must hold those runs already).

    python benchmarks/conly_compare.py [--cells inv_4 nand3_1 ...] [-j 1]
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pandas as pd

CORNER = "tt_025C_1v80"
DELAY = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="+", default=["inv_1", "nand2_1", "inv_4", "nand3_1", "a21oi_2", "xnor2_1"])
    ap.add_argument("-j", type=int, default=1)
    a = ap.parse_args()
    from yovmin.spice.cache import build_dir
    main_build = build_dir()
    conly = main_build / "conly"
    src, dst = main_build / "netlists" / "extracted", conly / "netlists" / "extracted"
    dst.mkdir(parents=True, exist_ok=True)
    for c in a.cells:
        text = (src / f"{c}.spice").read_text()
        (dst / f"{c}.spice").write_text(re.sub(r"^(R\S+ \S+ \S+) \S+", r"\1 0.001", text, flags=re.M))
        shutil.copyfile(src / f"{c}.json", dst / f"{c}.json")
    subprocess.run([sys.executable, "-m", "yovmin", "char", "--cell", *a.cells, "--corner", CORNER,
                    "--netlist", "extracted", "-j", str(a.j)], env=dict(os.environ, YOVMIN_BUILD=str(conly)),
                   check=True, stdout=subprocess.DEVNULL)
    from yovmin.report import compare
    rows = []
    for label, build, kind in (("extracted R+C", main_build, "extracted"), ("extracted C only", conly, "extracted"),
                               ("schematic", main_build, "schematic")):
        os.environ["YOVMIN_BUILD"] = str(build)
        p = pd.concat([compare.point_errors(CORNER, kind, c) for c in a.cells], ignore_index=True)
        p = p[p.arc_type.isin(DELAY)].assign(r=lambda d: d.ours / d.kit)
        for t, g in p.groupby("arc_type"):
            rows.append({"netlist": label, "arc_type": t, "median_rel_err": g.rel_err.median(),
                         "median_ours_over_kit": g.r.median(), "small_loads": g[g.j <= 1].r.median(),
                         "large_loads": g[g.j >= 5].r.median()})
    os.environ["YOVMIN_BUILD"] = str(main_build)
    print(f"cells: {' '.join(a.cells)} at {CORNER}")
    print(pd.DataFrame(rows).round(3).to_string(index=False))
    return 0


if __name__ == "__main__":
    sys.exit(main())
