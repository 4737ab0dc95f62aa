"""Inverter transfer curves: the fitted subthreshold model (In = Ip, root-solved per point)
against ngspice DC transfer curves of inv_1, and the supply above which the model breaks down.

Breakdown criterion: the model's worst |Vout error| over the curve exceeds ``BREAKDOWN_FRAC``
of VDD; the breakdown supply is the lowest swept supply from which every higher supply fails
(where the model fails at every swept supply that is the lowest supply: read it with
``within_bound``, the supplies where the model holds).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from yovmin import kit
from yovmin.extract import netlist
from yovmin.spice import cache, deck, ngspice
from yovmin.subvt import fit as fitmod
from yovmin.vddmin.cascade import Device, Inverter, LeakDevice, LeakyInverter

DECK = Path(__file__).with_name("decks") / "vtc_dc.sp"
SUPPLIES_V = (0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6)
X_STEP = 0.01
BREAKDOWN_FRAC = 0.05
CELL = "inv_1"
N_DEV, P_DEV = "nfet_01v8", "pfet_01v8_hvt"   # the devices inv_1 uses (kit netlist)


def inverter(fits: dict, temp_C: float, sigma_n_V: float = 0.0, sigma_p_V: float = 0.0) -> Inverter:
    """Model inverter of inv_1 from the fits at one temperature."""
    def dev(name, s):
        f = fits.get((name, float(temp_C)))
        if f is None:
            raise ValueError(f"no fit for {name} at {temp_C} C")
        return Device(f.c1_A, f.c2_per_V, f.c3_per_V, f.vth_V, s)
    return Inverter(dev(N_DEV, sigma_n_V), dev(P_DEV, sigma_p_V))


def leaky_inverter(leak_fits: dict, temp_C: float, sigma_n_V: float = 0.0,
                   sigma_p_V: float = 0.0) -> LeakyInverter:
    """Model inverter with the junction-leakage floor (fit.fit_leak) at one temperature."""
    def dev(name, s):
        f = leak_fits.get((name, float(temp_C)))
        if f is None:
            raise ValueError(f"no leakage fit for {name} at {temp_C} C")
        return LeakDevice(f.c1_A, f.c2_per_V, f.c3_per_V, f.vth_V, s, f.c0_A, f.vt_V)
    return LeakyInverter(dev(N_DEV, sigma_n_V), dev(P_DEV, sigma_p_V))


def vtc_deck(temp_C: float, supplies=SUPPLIES_V, kind: str = "schematic",
             model: str = "combined", corner: str = "tt") -> str:
    values = dict(temp_C=deck.num(temp_C), gmin=deck.num(fitmod.GMIN_S),
                  model_lib=kit.model_lib(model), corner=corner, netlist=netlist(CELL, kind),
                  subckt=kit.cell_name(CELL), supplies_V=" ".join(deck.num(v) for v in supplies),
                  x_step=deck.num(X_STEP))
    return deck.render(DECK, values, title=f"vtc_dc {CELL} {temp_C} C")


def spice_vtcs(temps, supplies=SUPPLIES_V, kind: str = "schematic", workers: int = 2) -> dict:
    """{(temp_C, vdd): (vin, vout)} from one ngspice session per temperature."""
    texts = {t: vtc_deck(t, supplies, kind) for t in temps}
    jobs = [ngspice.Job(f"vtc_{i}", texts[t], ("curves",), f"{CELL} {t} C")
            for i, t in enumerate(texts)]
    ngspice.run_many(jobs, workers=workers, what="transfer curves")
    out = {}
    for t, txt in texts.items():
        for v in supplies:
            f = cache.entry(txt) / f"vtc_{deck.num(v)}.dat"
            if not f.exists():
                d = cache.entry(txt)
                raise ngspice.SimulationError(d / "vtc_0.sp", d / "vtc_0.log", f.name, "curve file missing")
            data = np.loadtxt(f)
            out[(float(t), float(v))] = (data[:, 1], data[:, 3])
    return out


def compare(fits: dict, curves: dict, leak: bool = False) -> list[dict]:
    """Worst model error per temperature and supply (``leak``: fits are fit.LeakFit)."""
    rows = []
    for (t, vdd), (vin, vout) in sorted(curves.items()):
        inv = leaky_inverter(fits, t) if leak else inverter(fits, t)
        model = inv.vout(vin, vdd)
        err = np.abs(model - vout)
        rows.append(dict(temp_C=t, vdd_V=vdd, max_err_mV=1000 * float(err.max()),
                         max_err_frac_vdd=float(err.max() / vdd),
                         worst_vin_mV=1000 * float(vin[err.argmax()])))
    return rows


def breakdown_supply(rows: list[dict], temp_C: float, frac: float = BREAKDOWN_FRAC) -> float | None:
    """Lowest supply from which the error exceeds frac * VDD at every higher supply (None: never)."""
    r = sorted((x for x in rows if x["temp_C"] == temp_C), key=lambda x: x["vdd_V"])
    if not r:
        raise ValueError(f"no transfer-curve comparison at {temp_C} C")
    bad = [x["max_err_frac_vdd"] > frac for x in r]
    if not bad[-1]:
        return None
    k = len(bad) - 1
    while k > 0 and bad[k - 1]:
        k -= 1
    return r[k]["vdd_V"]


def within_bound(rows: list[dict], temp_C: float, frac: float = BREAKDOWN_FRAC) -> list[float]:
    """Supplies at which the model's worst error is within frac * VDD."""
    return sorted(x["vdd_V"] for x in rows if x["temp_C"] == temp_C and x["max_err_frac_vdd"] <= frac)


def plot(fits: dict, curves: dict, temp_C: float, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 4), dpi=80)
    for (t, vdd), (vin, vout) in sorted(curves.items()):
        if t != temp_C:
            continue
        line, = ax.plot(vin, vout, lw=1.2, label=f"{vdd:g} V")
        ax.plot(vin, inverter(fits, t).vout(vin, vdd), "--", lw=1, color=line.get_color())
    ax.set_xlabel("Vin (V)")
    ax.set_ylabel("Vout (V)")
    ax.set_title(f"inv_1 {temp_C:g} C: ngspice (solid), fitted model (dashed)", fontsize=9)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
