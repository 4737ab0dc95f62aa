"""Subthreshold current model I = C1 exp(C2 (Vgs - Vth)) (1 - exp(-C3 Vds)) fitted to ngspice sweeps.

Vth and C1 are degenerate in the model (only C1 exp(-C2 Vth) is identifiable), so Vth is
fixed to the BSIM ``vth`` ngspice reports for the device at Vgs = 0, |Vds| = ``VDS_REF_V``
and only C1, C2, C3 are fitted.  Vth then is the place where a mismatch shift enters:
a device with Vth + dVth carries a current exp(-C2 dVth) times the nominal.

The fit is a least-squares fit of ln(I) (every decade weighs the same) over a stated
subthreshold window: |Vgs| in [vgs_lo, vgs_hi], |Vds| in [vds_lo, vds_hi].
"""
from __future__ import annotations

import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from yovmin import kit
from yovmin.spice import cache, deck, ngspice

DECK = Path(__file__).with_name("decks") / "iv_sweep.sp"

# Devices at the sizes inv_1 uses in the kit netlist (W, L in um); pfet_01v8 is the user's name.
DEVICES = {
    "nfet_01v8": dict(w_um=0.65, l_um=0.15, sign=1),
    "pfet_01v8_hvt": dict(w_um=1.0, l_um=0.15, sign=-1),
    "pfet_01v8": dict(w_um=1.0, l_um=0.15, sign=-1),
}
TEMPS_C = (-40, 25, 125)
VDS_REF_V = 0.1
GMIN_S = 1e-15
STEP_VG_V, STEP_VD_V, STOP_V = 0.01, 0.02, 0.8
# Fit window: the supplies of the reference (0.05 .. 0.4 V), where VDDmin lies.
# Points within FLOOR_RATIO of the Vgs = 0 current are junction leakage, which eq. 1 has no term for.
WINDOW = dict(vgs_lo=0.0, vgs_hi=0.4, vds_lo=0.02, vds_hi=0.4)
FLOOR_RATIO = 10.0


@dataclass(frozen=True)
class Sweep:
    device: str
    temp_C: float
    vth_V: float
    vgs_V: np.ndarray   # magnitudes, shape (nvg,)
    vds_V: np.ndarray   # magnitudes, shape (nvd,)
    id_A: np.ndarray    # magnitudes, shape (nvd, nvg)


@dataclass(frozen=True)
class Fit:
    """Fitted constants of one device and temperature (magnitudes; a pFET uses |Vgs|, |Vds|)."""
    device: str
    temp_C: float
    vth_V: float
    c1_A: float
    c2_per_V: float
    c3_per_V: float
    rms_ln: float
    max_abs_ln: float
    vgs_lo_V: float
    vgs_hi_V: float
    vds_lo_V: float
    vds_hi_V: float
    points: int

    def current(self, vgs, vds, dvth=0.0):
        """Drain current magnitude (A); arrays broadcast."""
        vgs, vds = np.asarray(vgs, float), np.asarray(vds, float)
        return (self.c1_A * np.exp(self.c2_per_V * (vgs - self.vth_V - dvth))
                * -np.expm1(-self.c3_per_V * vds))

    @property
    def subthreshold_slope_mV_dec(self) -> float:
        return 1000 * np.log(10) / self.c2_per_V


def sweep_deck(device: str, temp_C: float, model: str = "combined", corner: str = "tt") -> str:
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}: one of {', '.join(DEVICES)}")
    d = DEVICES[device]
    s = d["sign"]
    values = dict(temp_C=deck.num(temp_C), gmin=deck.num(GMIN_S), model_lib=kit.model_lib(model), corner=corner,
                  device=device, w_um=deck.num(d["w_um"]), l_um=deck.num(d["l_um"]), sign=s,
                  vds_ref=deck.num(s * VDS_REF_V), vg_stop=deck.num(s * STOP_V),
                  vg_step=deck.num(s * STEP_VG_V), vd_stop=deck.num(s * STOP_V),
                  vd_step=deck.num(s * STEP_VD_V))
    return deck.render(DECK, values, title=f"iv_sweep {device} {temp_C} C")


def _read(device: str, temp_C: float, text: str, res: dict) -> Sweep:
    f = cache.entry(text) / "iv.dat"
    if not f.exists():
        raise ngspice.SimulationError(cache.entry(text) / "iv.sp", cache.entry(text) / "iv.log",
                                      "iv.dat", "sweep data file missing")
    data = np.loadtxt(f)
    nvg = int(round(STOP_V / STEP_VG_V)) + 1
    nvd = int(round(STOP_V / STEP_VD_V)) + 1
    if data.shape[0] != nvg * nvd or int(res["points"]) != nvg * nvd:
        raise ngspice.SimulationError(cache.entry(text) / "iv.sp", cache.entry(text) / "iv.log",
                                      "iv.dat", f"expected {nvg * nvd} points, got {data.shape[0]}")
    return Sweep(device, temp_C, abs(float(res["vth_V"])), np.abs(data[:nvg, 0]),
                 np.arange(nvd) * STEP_VD_V, data[:, 1].reshape(nvd, nvg))


def sweeps(devices=tuple(DEVICES), temps=TEMPS_C, model: str = "combined",
           workers: int = 2) -> dict[tuple[str, float], Sweep]:
    """Id(Vgs, Vds) per device and temperature: one ngspice session each."""
    texts = {(d, t): sweep_deck(d, t, model) for d in devices for t in temps}
    keys = list(texts)
    jobs = [ngspice.Job(f"iv_{i}", texts[k], ("vth_V", "points"), f"{k[0]} {k[1]} C")
            for i, k in enumerate(keys)]
    done = ngspice.run_many(jobs, workers=workers, what="iv sweeps")
    out = {}
    for i, k in enumerate(keys):
        out[k] = _read(k[0], k[1], texts[k], done[f"iv_{i}"])
    return out


def fit(sw: Sweep, window: dict = WINDOW) -> Fit:
    """Fit C1, C2, C3 in log space over the window; Vth fixed to the BSIM vth."""
    vg, vd = np.meshgrid(sw.vgs_V, sw.vds_V)
    w = window
    m = ((vg >= w["vgs_lo"] - 1e-9) & (vg <= w["vgs_hi"] + 1e-9)
         & (vd >= w["vds_lo"] - 1e-9) & (vd <= w["vds_hi"] + 1e-9))
    m &= sw.id_A >= FLOOR_RATIO * sw.id_A[:, :1]
    i = sw.id_A[m]
    if np.any(i <= 0):
        raise ValueError(f"{sw.device} {sw.temp_C} C: non-positive current in the fit window")
    x, y, li = vg[m], vd[m], np.log(i)

    def resid(p):
        lnc1, c2, c3 = p
        return lnc1 + c2 * (x - sw.vth_V) + np.log(-np.expm1(-c3 * y)) - li

    a = np.polyfit(x, li, 1)
    p0 = [a[1] + a[0] * sw.vth_V, float(np.clip(a[0], 2.0, 100.0)), 20.0]
    r = least_squares(resid, p0, bounds=([-np.inf, 1.0, 0.1], [np.inf, 200.0, 500.0]))
    if not r.success:
        raise ValueError(f"{sw.device} {sw.temp_C} C: fit did not converge ({r.message})")
    e = resid(r.x)
    return Fit(sw.device, float(sw.temp_C), sw.vth_V, float(np.exp(r.x[0])), float(r.x[1]),
               float(r.x[2]), float(np.sqrt(np.mean(e ** 2))), float(np.max(np.abs(e))),
               float(x.min()), float(x.max()), w["vds_lo"], w["vds_hi"], int(m.sum()))


def fit_all(devices=tuple(DEVICES), temps=TEMPS_C, model: str = "combined",
            workers: int = 2) -> dict[tuple[str, float], Fit]:
    sws = sweeps(devices, temps, model, workers)
    fits = {}
    for k, s in sws.items():
        fits[k] = fit(s)
        f = fits[k]
        print(f"[yovmin] fit {f.device} {f.temp_C:g} C: C2 {f.c2_per_V:.2f}/V "
              f"({f.subthreshold_slope_mV_dec:.0f} mV/dec) rms ln {f.rms_ln:.3f}", file=sys.stderr)
    return fits


@dataclass(frozen=True)
class LeakFit:
    """Eq. 1 plus a junction-leakage floor: I = C1 e^{C2 (Vgs - Vth)} (1 - e^{-C3 Vds}) + C0 (1 - e^{-Vds/VT}).

    Not the reference's model: a sensitivity variant, because at -40 C the pfet_01v8_hvt's
    subthreshold current at |Vgs| < 0.3 V lies below the ~1e-14 A drain leakage ngspice shows."""
    device: str
    temp_C: float
    vth_V: float
    c1_A: float
    c2_per_V: float
    c3_per_V: float
    c0_A: float
    vt_V: float
    rms_ln: float
    max_abs_ln: float

    def current(self, vgs, vds, dvth=0.0):
        vgs, vds = np.asarray(vgs, float), np.asarray(vds, float)
        return (self.c1_A * np.exp(self.c2_per_V * (vgs - self.vth_V - dvth)) * -np.expm1(-self.c3_per_V * vds)
                + self.c0_A * -np.expm1(-vds / self.vt_V))


def fit_leak(sw: Sweep, window: dict = WINDOW) -> LeakFit:
    """Fit C1, C2, C3, C0 in log space over the whole window (no floor cut)."""
    vg, vd = np.meshgrid(sw.vgs_V, sw.vds_V)
    w = window
    m = ((vg >= w["vgs_lo"] - 1e-9) & (vg <= w["vgs_hi"] + 1e-9)
         & (vd >= w["vds_lo"] - 1e-9) & (vd <= w["vds_hi"] + 1e-9))
    x, y, li = vg[m], vd[m], np.log(sw.id_A[m])
    vt = 8.617333e-5 * (sw.temp_C + 273.15)
    base = fit(sw, window)

    def model(p):
        lnc1, c2, c3, lnc0 = p
        return np.logaddexp(lnc1 + c2 * (x - sw.vth_V) + np.log(-np.expm1(-c3 * y)),
                            lnc0 + np.log(-np.expm1(-y / vt)))

    p0 = [np.log(base.c1_A), base.c2_per_V, base.c3_per_V, np.log(sw.id_A[-1, 0])]
    r = least_squares(lambda p: model(p) - li, p0, bounds=([-np.inf, 1.0, 0.1, -80], [np.inf, 200.0, 500.0, 0]))
    if not r.success:
        raise ValueError(f"{sw.device} {sw.temp_C} C: leakage fit did not converge ({r.message})")
    e = model(r.x) - li
    return LeakFit(sw.device, float(sw.temp_C), sw.vth_V, float(np.exp(r.x[0])), float(r.x[1]), float(r.x[2]),
                   float(np.exp(r.x[3])), vt, float(np.sqrt(np.mean(e ** 2))), float(np.max(np.abs(e))))


CSV_COLUMNS = list(Fit.__dataclass_fields__)


def write_csv(fits: dict, path: Path) -> None:
    import pandas as pd
    rows = [asdict(fits[k]) for k in sorted(fits, key=lambda k: (k[0], k[1]))]
    pd.DataFrame(rows, columns=CSV_COLUMNS).to_csv(path, index=False, float_format="%.6g")


def read_csv(path: Path) -> dict[tuple[str, float], Fit]:
    import pandas as pd
    df = pd.read_csv(path)
    return {(r.device, float(r.temp_C)): Fit(**{c: getattr(r, c) for c in CSV_COLUMNS})
            for r in df.itertuples()}
