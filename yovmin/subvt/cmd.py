"""``yovmin subvt``: subthreshold fit, transfer curves, cascaded-PDF VDDmin, largest-value table."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from yovmin.subvt import fit as fitmod

TEMPS = [float(t) for t in fitmod.TEMPS_C]


def _temps(p):
    p.add_argument("--temps", type=float, nargs="+", default=TEMPS, help="temperatures (C)")
    p.add_argument("--workers", type=int, default=2, help="parallel ngspice sessions")


def add_parser(sub) -> None:
    p = sub.add_parser("subvt", help="subthreshold current fit, transfer curves, cascaded-PDF VDDmin")
    s = p.add_subparsers(dest="subvt_command", required=True)

    f = s.add_parser("fit", help="sweep the devices in ngspice and fit eq. 1; writes reports/subvt_fit.csv")
    _temps(f)
    f.add_argument("--devices", nargs="+", default=list(fitmod.DEVICES))
    f.add_argument("--out", type=Path, default=Path("reports/subvt_fit.csv"))
    f.set_defaults(func=cmd_fit)

    v = s.add_parser("vtc", help="inv_1 transfer curves: model against ngspice; breakdown supply")
    _temps(v)
    v.add_argument("--fits", type=Path, default=Path("reports/subvt_fit.csv"))
    v.add_argument("--supplies", type=float, nargs="+", default=None, help="supplies (V)")
    v.set_defaults(func=cmd_vtc)

    c = s.add_parser("cascade", help="cascaded-PDF VDDmin against chain Monte Carlo; reports/vddmin*")
    _temps(c)
    c.add_argument("--fits", type=Path, default=Path("reports/subvt_fit.csv"))
    c.add_argument("--stages", type=int, nargs="+", default=None)
    c.add_argument("--mc-stages", type=int, nargs="*", default=None)
    c.add_argument("--mc-samples", type=int, default=100)
    c.add_argument("--no-library-sensitivity", action="store_true",
                   help="skip the ngspice-library sigma run at 25 C")
    c.add_argument("--gmin-sensitivity", action="store_true",
                   help="also run the 11-stage chain MC with ngspice's default gmin (1e-12 S)")
    c.add_argument("--ring-csv", type=Path, default=Path("reports/vddmin.csv"))
    c.set_defaults(func=cmd_cascade)

    e = s.add_parser("extreme", help="largest-value peak against eq. 4; writes reports/extreme_value.csv")
    e.add_argument("--out", type=Path, default=Path("reports/extreme_value.csv"))
    e.set_defaults(func=cmd_extreme)


def cmd_fit(a) -> int:
    fits = fitmod.fit_all(tuple(a.devices), tuple(a.temps), workers=a.workers)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    fitmod.write_csv(fits, a.out)
    print(a.out)
    return 0


def _fits(path: Path) -> dict:
    if not path.exists():
        raise ValueError(f"fit table {path} not found: run `yovmin subvt fit` first")
    return fitmod.read_csv(path)


def cmd_vtc(a) -> int:
    import pandas as pd
    from yovmin.subvt import report, vtc
    fits = _fits(a.fits)
    curves = vtc.spice_vtcs(a.temps, tuple(a.supplies or vtc.SUPPLIES_V), workers=a.workers)
    rows = vtc.compare(fits, curves)
    reports, build = report.out_dirs()
    build.mkdir(parents=True, exist_ok=True)
    pd.DataFrame(rows).to_csv(build / "vtc_compare.csv", index=False, float_format="%.5g")
    for t in a.temps:
        vtc.plot(fits, curves, t, build / f"vtc_{t:g}C.png")
        print(f"{t:g} C: breakdown supply {vtc.breakdown_supply(rows, t):g} V; within 5 %: "
              f"{vtc.within_bound(rows, t)}")
    if 25.0 in a.temps:
        vtc.plot(fits, curves, 25.0, reports / "vtc_25C.png")
    return 0


def cmd_cascade(a) -> int:
    import numpy as np
    from yovmin.subvt import montecarlo as mc
    from yovmin.subvt import report, vtc
    from yovmin.vddmin import extreme
    fits = _fits(a.fits)
    reports, build = report.out_dirs()
    build.mkdir(parents=True, exist_ok=True)
    sigmas = {t: mc.sigma_vth(t) for t in a.temps}
    crows = report.cascade_rows(fits, sigmas, a.temps, tuple(a.stages or report.STAGES))
    runs = {}
    for t in a.temps:
        for n in (report.MC_STAGES if a.mc_stages is None else a.mc_stages):
            runs[(t, n)] = mc.chain_mc(t, n, a.mc_samples, workers=a.workers)
    mrows = report.mc_rows(runs)
    sweeps = fitmod.sweeps((vtc.N_DEV, vtc.P_DEV), tuple(a.temps), workers=a.workers)
    leak = {k: fitmod.fit_leak(sw) for k, sw in sweeps.items()}
    krows = report.cascade_leak_rows(leak, sigmas, a.temps, tuple(a.stages or report.STAGES))
    curves = vtc.spice_vtcs(a.temps, workers=a.workers)
    vrows = vtc.compare(fits, curves)
    lrows = vtc.compare(leak, curves, leak=True)
    report.write_csv(crows + mrows, reports / "vddmin_cascade.csv")
    report.plot_vs_stages(crows + mrows + krows, reports / "vddmin_vs_stages.png")
    if runs:
        report.plot_histograms(runs, fits, sigmas, reports / "vddmin_hist.png")
    lib_rows = []
    if not a.no_library_sensitivity and 25.0 in sigmas:
        lib_rows = report.library_sensitivity(
            fits, {"combined": sigmas[25.0], "ngspice": mc.sigma_vth(25.0, model="ngspice")}, 25.0,
            tuple(a.stages or report.STAGES))
    gmin_rows = []
    if a.gmin_sensitivity:
        for t in a.temps:
            r = mc.chain_mc(t, 11, a.mc_samples, workers=a.workers, gmin_S=1e-12)
            gmin_rows.append(dict(temp_C=t, stages=11, gmin_S=1e-12, p_err25_mV=1000 * r.vdd_at_error_fraction(),
                                  median_mV=1000 * float(np.median(r.vddmin_V()))))
    fit_rows = [fits[k] for k in sorted(fits)]
    text = report.markdown(fit_rows, vrows, sigmas, crows, mrows, extreme.table(), a.ring_csv,
                           [leak[k] for k in sorted(leak)], lrows, krows, lib_rows, gmin_rows=gmin_rows)
    (reports / "vddmin.md").write_text(text)
    print(reports / "vddmin.md", file=sys.stderr)
    return 0


def cmd_extreme(a) -> int:
    from yovmin.vddmin import extreme
    rows = extreme.table()
    extreme.write_csv(rows, a.out)
    for r in rows:
        print(f"n={r['n']}: exact {r['exact_peak_sigma']:.3f} approx {r['approx_sigma']:.3f} "
              f"gap {r['gap_sigma']:+.3f} sigma")
    return 0
