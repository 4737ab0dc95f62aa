"""Model-library choice: combined vs ngspice sky130.lib.spice, measured.

For each library and each inv_1 netlist (extracted R+C, kit schematic) one ngspice run
gives the wall time (dominated by loading the models) and inv_1 tphl/tplh at 1.8 V,
25 C, 5 fF and a 20 ps (20-80 %) input slew.  Each run uses a fresh build folder so the
deck cache cannot hide the load time.

    python scripts/bench_models.py [--repeat 2]
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import statistics
import tempfile
from pathlib import Path

TEMPLATE = Path(__file__).with_name("bench_models_inv.sp")
CORNER = "tt_025C_1v80"
LOAD_fF = 5.0
SLEW_ps = 20.0


def values(lib: str, kind: str) -> dict:
    from yovmin import kit
    from yovmin.corners import Corner
    from yovmin.extract import netlist
    from yovmin.spice.deck import num

    c = Corner.parse(CORNER)
    h = kit.header(CORNER)
    frac = (h.slew_upper_threshold_pct_rise - h.slew_lower_threshold_pct_rise) / 100
    ramp_s = SLEW_ps * 1e-12 / frac
    t_rise, t_fall = 100e-12, 600e-12
    return {
        "temp_C": num(c.temp_C), "process": c.process, "vdd": num(c.vdd_V),
        "model_lib": kit.model_lib(lib), "netlist": netlist("inv_1", kind),
        "load_F": num(LOAD_fF * 1e-15), "ramp_s": num(ramp_s),
        "t_rise": num(t_rise), "t_rise_end": num(t_rise + ramp_s),
        "t_fall": num(t_fall), "t_fall_end": num(t_fall + ramp_s),
        "step_s": num(0.5e-12), "tstop_s": num(1.2e-9),
        "vin_th": num(c.vdd_V * h.input_threshold_pct_rise / 100),
        "vin_th_fall": num(c.vdd_V * h.input_threshold_pct_fall / 100),
        "vout_fall_th": num(c.vdd_V * h.output_threshold_pct_fall / 100),
        "vout_rise_th": num(c.vdd_V * h.output_threshold_pct_rise / 100),
    }


def measure(lib: str, kind: str) -> dict:
    """One fresh ngspice run; adds ngspice's own 'Netlist loading time' (from rusage) as load_s."""
    from yovmin.spice import cache, ngspice
    from yovmin.spice.deck import render

    deck = render(TEMPLATE, values(lib, kind), title=f"bench_models {lib} {kind}")
    job = ngspice.Job(f"bench_{lib}_{kind}", deck, expect=("cell_fall__A__Y", "cell_rise__A__Y"))
    r = ngspice.run(job)
    log = (cache.entry(deck) / f"{job.name}.log").read_text()
    m = re.search(r"Netlist loading time = ([\d.eE+-]+)", log)
    if not m:
        raise RuntimeError(f"no 'Netlist loading time' in {cache.entry(deck)}/{job.name}.log")
    return dict(r, load_s=float(m.group(1)))


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--repeat", type=int, default=2, help="fresh runs per case (median wall time)")
    args = ap.parse_args()
    base = Path(os.environ.get("YOVMIN_BUILD", "build")).resolve()
    from yovmin.extract import netlist
    os.environ["YOVMIN_BUILD"] = str(base)
    netlists = {k: netlist("inv_1", k) for k in ("extracted", "schematic")}
    rows = []
    for lib in ("combined", "ngspice"):
        for kind in netlists:
            runs = []
            for _ in range(args.repeat):
                with tempfile.TemporaryDirectory(dir=base) as tmp:
                    os.environ["YOVMIN_BUILD"] = tmp
                    runs.append(measure(lib, kind))
                os.environ["YOVMIN_BUILD"] = str(base)
            r = runs[0]
            assert all(x["cell_fall__A__Y"] == r["cell_fall__A__Y"] for x in runs)
            rows.append((lib, kind, statistics.median(x["_wall_s"] for x in runs),
                         statistics.median(x["load_s"] for x in runs),
                         statistics.median(x["_analysis_s"] for x in runs),
                         r["cell_fall__A__Y"] * 1e12, r["cell_rise__A__Y"] * 1e12))
            print(f"[bench] {lib} {kind} done", flush=True, file=sys.stderr)
    print(f"inv_1 {CORNER}, {LOAD_fF:g} fF, {SLEW_ps:g} ps slew (20-80 %), {args.repeat} fresh run(s) each")
    print("| model lib | netlist | wall s | load s | analysis s | tphl ps | tplh ps |")
    print("|---|---|---|---|---|---|---|")
    for lib, kind, wall, load, ana, tphl, tplh in rows:
        print(f"| {lib} | {kind} | {wall:.2f} | {load:.2f} | {ana:.3f} | {tphl:.2f} | {tplh:.2f} |")
    by = {(r[0], r[1]): r for r in rows}
    for kind in netlists:
        c, n = by[("combined", kind)], by[("ngspice", kind)]
        print(f"{kind}: ngspice lib minus combined: tphl {n[5] - c[5]:+.2f} ps ({(n[5] / c[5] - 1) * 100:+.1f} %), "
              f"tplh {n[6] - c[6]:+.2f} ps ({(n[6] / c[6] - 1) * 100:+.1f} %); load {n[3] / c[3]:.1f}x")


if __name__ == "__main__":
    main()
