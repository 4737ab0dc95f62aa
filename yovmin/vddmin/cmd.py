"""``yovmin vddmin``: ring / chain VDDmin over mismatch samples, their agreement, sigma(Vth), plots."""
from __future__ import annotations

import sys

import numpy as np

from yovmin.spice.cache import build_dir
from yovmin.vddmin.ring import CRITERIA, GATES, LIBS, PARASITICS, Setup


def _common(p) -> None:
    p.add_argument("--gate", required=True, help=f"one of {', '.join(GATES)}")
    p.add_argument("--stages", type=int, required=True, help="odd stage count")
    p.add_argument("--temp", type=float, required=True, help="temperature in C")
    p.add_argument("--samples", type=int, default=100)
    p.add_argument("--seed", type=int, default=1, help="base seed; sample i uses montecarlo.sample_seed(seed, i)")
    p.add_argument("-j", type=int, default=1, help="parallel ngspice sessions (one per sample)")
    p.add_argument("--lib", default="combined", choices=LIBS, help="sky130 model library (tt_mm corner)")
    p.add_argument("--kind", default="extracted", choices=("extracted", "schematic"), help="cell netlists")
    p.add_argument("--parasitics", default="rc", choices=PARASITICS,
                   help="extracted cells: rc = full R+C extraction (default); c = R shorted, C kept")
    p.add_argument("--criterion", default="swing", choices=tuple(CRITERIA), help="ring oscillation criterion")
    p.add_argument("--no-summary", action="store_true", help="do not update reports/vddmin.csv")


def add_parser(subparsers) -> None:
    p = subparsers.add_parser("vddmin", help="logic VDDmin by ring oscillators and static chains (Monte Carlo)")
    sub = p.add_subparsers(dest="vddmin_command", required=True)
    for name, helptext in (("ring", "ring-oscillator VDDmin per sample"),
                           ("chain", "static-chain VDDmin per sample"),
                           ("compare", "ring and chain on the same samples, with their agreement")):
        q = sub.add_parser(name, help=helptext)
        _common(q)
        q.set_defaults(func=run)
    q = sub.add_parser("sigma-vth", help="sigma(Vth) of single devices with both model libraries")
    q.add_argument("--samples", type=int, default=100)
    q.add_argument("--seed", type=int, default=1)
    q.add_argument("--temp", type=float, default=25)
    q.set_defaults(func=run_sigma)
    q = sub.add_parser("plot", help="mean VDDmin vs log10(stages) from reports/vddmin.csv")
    q.add_argument("--method", default="ring")
    q.add_argument("--temp", default="25")
    q.set_defaults(func=run_plot)
    q = sub.add_parser("tables", help="ring-vs-chain agreement and run-time tables from build/vddmin/*.csv")
    q.set_defaults(func=run_tables)


def _report(method: str, s: Setup, rows: list[dict], summary: bool) -> np.ndarray:
    from yovmin.vddmin import montecarlo
    v = np.array([r["vddmin_mV"] for r in rows])
    row = montecarlo.summary_row(method, s, v)
    steps = sum(r["steps"] for r in rows)
    wall = sum(r["wall_s"] for r in rows)
    print(f"{row['method']:<22} {s.gate:<8} {s.stages:4d} {s.temp_C:5g} C  n={len(v):3d}  "
          f"mean {row['mean_mV']} sigma {row['sigma_mV']} min {row['min_mV']} max {row['max_mV']} mV  "
          f"| {wall / len(v):.1f} s/sample, {wall / steps:.2f} s/step, total {rows[0]['_total_wall_s']:.0f} s")
    print(f"  per-sample CSV: {montecarlo.per_sample_csv(method, s, rows[0]['seed'] // 1_000_003, len(v))}")
    if summary:
        montecarlo.update_summary(row)
    return v


def run(args) -> int:
    from yovmin.vddmin import montecarlo, plots
    s = Setup(args.gate, args.stages, args.temp, args.lib, args.kind, args.criterion, args.parasitics)
    methods = ("ring", "chain") if args.vddmin_command == "compare" else (args.vddmin_command,)
    series = {}
    for m in methods:
        rows = montecarlo.run(m, s, args.samples, args.seed, args.j)
        series[montecarlo.method_name(m, s)] = _report(m, s, rows, not args.no_summary)
    if len(series) == 2:
        a = montecarlo.agreement(*series.values())
        print(f"  ring - chain per sample: mean {a['mean_mV']:+.1f} sigma {a['sigma_mV']:.1f} "
              f"min {a['min_mV']:+.0f} max {a['max_mV']:+.0f} worst |d| {a['worst_abs_mV']:.0f} mV (n={a['n']})")
    tag = "_".join(series) + f"_{s.gate}_{s.stages}_{s.temp_C:g}C_s{args.seed}_n{args.samples}"
    out = plots.histogram(series, f"{s.gate} x{s.stages}, {s.temp_C:g} C, {args.samples} samples",
                          build_dir() / "vddmin" / f"hist_{tag}.png")
    print(f"  histogram: {out}")
    return 0


def run_sigma(args) -> int:
    from yovmin.vddmin import mismatch
    res = mismatch.sigma_vth(args.samples, args.seed, args.temp)
    print(f"{'lib':<9} {'device':<28} {'W_um':>5} {'L_um':>5} {'mean_vth_V':>10} {'sigma_vth_mV':>12}")
    for lib, d in res.items():
        for tag, (mean, sig, w, l, model) in d.items():
            print(f"{lib:<9} {model:<28} {w:5.2f} {l:5.2f} {mean:10.4f} {sig:12.1f}")
    return 0


def run_plot(args) -> int:
    from yovmin.vddmin import montecarlo, plots
    out = plots.vs_stages(montecarlo.REPORTS / "vddmin.csv",
                          build_dir() / "vddmin" / f"vddmin_vs_stages_{args.method}_{args.temp}C.png",
                          args.method, args.temp)
    print(out, file=sys.stdout)
    return 0


def run_tables(args) -> int:
    from yovmin.vddmin import tables
    sets = tables.per_sample_sets()
    print(tables.agreement_table(sets))
    print()
    print(tables.timing_table(sets))
    return 0
