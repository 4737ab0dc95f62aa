"""Mismatch Monte Carlo for the cascade: sigma Vth of the inv_1 devices, and a direct
static-chain Monte Carlo to check the cascaded-PDF VDDmin against.

Both use the kit's tt_mm corner (agauss drawn per instance) with ``setseed`` and a
``reset`` per sample inside one ngspice session (TOOLCHAIN_NOTES section 3).

Chain error criterion (the paper's, Fig. 13): stage n reads V(n-1) on the wrong side of
its inversion voltage.  For a falling transfer curve Vout > Vin exactly when Vin < Vinv,
so V(n-1) above Vinv(n) is the same as V(n) < V(n-1): no separate Vinv run is needed.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from yovmin import kit
from yovmin.extract import netlist
from yovmin.spice import cache, deck, ngspice
from yovmin.subvt import fit as fitmod

DECKS = Path(__file__).with_name("decks")
CELL = "inv_1"
VBIAS_V = 0.25
VDD_LO, VDD_HI, VDD_STEP = 0.05, 0.5, 0.0025


def _common(temp_C: float, model: str, gmin_S: float | None = None) -> dict:
    return dict(temp_C=deck.num(temp_C), gmin=deck.num(fitmod.GMIN_S if gmin_S is None else gmin_S),
                model_lib=kit.model_lib(model), corner="tt_mm")


def sigma_vth(temp_C: float, samples: int = 200, seed: int = 1, model: str = "combined") -> dict:
    """sigma of BSIM vth and of ln Id (|Vgs| = |Vds| = VBIAS_V) for the two inv_1 devices."""
    n, p = fitmod.DEVICES["nfet_01v8"], fitmod.DEVICES["pfet_01v8_hvt"]
    values = _common(temp_C, model) | dict(wn_um=deck.num(n["w_um"]), ln_um=deck.num(n["l_um"]),
                                           wp_um=deck.num(p["w_um"]), lp_um=deck.num(p["l_um"]),
                                           vbias=deck.num(VBIAS_V), seed=seed, samples=samples)
    text = deck.render(DECKS / "vth_mc.sp", values, f"vth_mc {temp_C} C seed {seed}")
    res = ngspice.run(ngspice.Job("vth_mc", text, ("samples",), f"vth mc {temp_C} C"))
    d = np.array([res[f"s{k}"] for k in range(samples)], float)
    return dict(temp_C=float(temp_C), samples=samples, seed=seed, model=model,
                mean_vth_n_V=float(d[:, 0].mean()), mean_vth_p_V=float(abs(d[:, 1]).mean()),
                sigma_vth_n_V=float(d[:, 0].std(ddof=1)), sigma_vth_p_V=float(d[:, 1].std(ddof=1)),
                sigma_ln_id_n=float(np.log(d[:, 2]).std(ddof=1)),
                sigma_ln_id_p=float(np.log(d[:, 3]).std(ddof=1)))


@dataclass
class ChainMC:
    """Per-sample errors of an n-stage chain over the supply grid (samples x supplies)."""
    temp_C: float
    stages: int
    vdd_V: np.ndarray
    err_lo: np.ndarray    # input 0 V: stage n wrong (V(n) < V(n-1))
    err_hi: np.ndarray    # input VDD: stage n wrong (V(n) > V(n-1))
    any_err: np.ndarray   # any stage of either input wrong

    def vddmin_V(self, which: str = "last") -> np.ndarray:
        """Per sample: lowest grid supply from which every higher supply has no error."""
        err = (self.err_lo | self.err_hi) if which == "last" else self.any_err
        out = np.empty(err.shape[0])
        for s, row in enumerate(err):
            bad = np.flatnonzero(row)
            if bad.size and bad[-1] == row.size - 1:
                raise ValueError(f"chain {self.stages} stages {self.temp_C} C sample {s}: "
                                 f"fails at the top of the sweep ({self.vdd_V[-1]} V)")
            out[s] = self.vdd_V[bad[-1] + 1] if bad.size else self.vdd_V[0]
        return out

    def vdd_at_error_fraction(self, p: float = 0.25) -> float:
        """Supply where the fraction of samples wrong with input 0 V falls through p
        (the like-for-like quantity to the cascade's P_err = p)."""
        frac = self.err_lo.mean(axis=0)
        k = np.flatnonzero(frac >= p)
        if not k.size or k[-1] == frac.size - 1:
            raise ValueError(f"error fraction does not fall through {p} inside the sweep")
        i = k[-1]
        f0, f1 = frac[i], frac[i + 1]
        return float(self.vdd_V[i] + (f0 - p) / (f0 - f1) * (self.vdd_V[i + 1] - self.vdd_V[i]))


def chain_deck(temp_C: float, stages: int, samples: int, seed: int, model: str = "combined",
               kind: str = "schematic", gmin_S: float | None = None) -> str:
    stage = (DECKS / "chain_stage.sp").read_text()
    lines = "".join(deck.fill(stage, dict(k=k, km1=k - 1, subckt=kit.cell_name(CELL)),
                              "chain_stage.sp") for k in range(1, stages + 1))
    values = _common(temp_C, model, gmin_S) | dict(
        netlist=netlist(CELL, kind), stages=stages, stage_lines=lines, seed=seed, samples=samples,
        vdd_lo=deck.num(VDD_LO), vdd_hi=deck.num(VDD_HI), vdd_step=deck.num(VDD_STEP),
        nodes=" ".join(f"v(y{k})" for k in range(stages + 1)))
    return deck.render(DECKS / "chain_mc.sp", values, f"chain_mc {CELL} x{stages} {temp_C} C seed {seed}")


def _read(path: Path) -> np.ndarray:
    if not path.exists():
        raise ngspice.SimulationError(path.parent / "chain.sp", path.parent / "chain.log",
                                      path.name, "node file missing")
    d = np.loadtxt(path)
    d = d[np.argsort(d[:, 0])]
    return d[:, 0], d[:, 1::2]


def chain_mc(temp_C: float, stages: int, samples: int = 100, seed: int = 1, decks: int = 2,
             workers: int = 2, model: str = "combined", gmin_S: float | None = None) -> ChainMC:
    """Direct Monte Carlo of the chain; samples split over ``decks`` sessions (seeds seed..)."""
    if stages < 3 or stages % 2 == 0:
        raise ValueError(f"stages must be odd and at least 3, got {stages}")
    per = -(-samples // decks)
    texts = [chain_deck(temp_C, stages, min(per, samples - i * per), seed + i, model, gmin_S=gmin_S)
             for i in range(decks) if samples - i * per > 0]
    jobs = [ngspice.Job(f"chain_{i}", t, ("samples",), f"chain x{stages} {temp_C} C part {i + 1}")
            for i, t in enumerate(texts)]
    done = ngspice.run_many(jobs, workers=workers, what="chain Monte Carlo")
    lo, hi, anyerr = [], [], []
    vdd = None
    for i, t in enumerate(texts):
        d = cache.entry(t)
        for k in range(int(done[f"chain_{i}"]["samples"])):
            vdd, ylo = _read(d / f"chain_lo_{k}.dat")
            _, yhi = _read(d / f"chain_hi_{k}.dat")
            lo.append(ylo[:, -1] < ylo[:, -2])
            hi.append(yhi[:, -1] > yhi[:, -2])
            sign = np.where(np.arange(1, stages + 1) % 2 == 1, 1, -1)
            wrong_lo = (sign * (ylo[:, 1:] - ylo[:, :-1]) < 0).any(axis=1)
            wrong_hi = (-sign * (yhi[:, 1:] - yhi[:, :-1]) < 0).any(axis=1)
            anyerr.append(wrong_lo | wrong_hi)
    return ChainMC(float(temp_C), stages, np.asarray(vdd), np.array(lo), np.array(hi), np.array(anyerr))
