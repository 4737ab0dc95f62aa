"""Cascaded-PDF VDDmin of an n-stage inverter chain (reference paper, section 3.2, Fig. 13).

Each inverter follows the subthreshold model I = C1 exp(C2 (Vgs - Vth)) (1 - exp(-C3 Vds))
for its nMOS and pMOS.  Equating the two currents, the output Vout of a stage with input
Vin satisfies

    level(Vout) = drive(Vin) + u,
    level(v) = ln[(1 - exp(-C3n v)) / (1 - exp(-C3p (VDD - v)))]            (rises 0 -> VDD)
    drive(v) = ln(C1p / C1n) + C2p (VDD - v - Vthp) - C2n (v - Vthn)
    u = C2n dVthn - C2p dVthp  ~  N(0, sigma_u),  sigma_u = hypot(C2n sn, C2p sp),

so a stage's random Vth pair acts through the single Gaussian u, and the output CDF given
the input is closed-form: P(Vout <= v | Vin) = Phi((level(v) - drive(Vin)) / sigma_u).
On a grid of cells over [0, VDD] this gives an exact column-stochastic transition matrix K;
the PDF of the (n-1)-stage output for input 0 V is K^(n-2) applied to the first stage's
output, found by repeated squaring, so n = 1e6 costs about 20 matrix products.  Stages are
independent (u drawn per stage), which is what makes the chain Markov and K^(n-2) exact.

Stage n fails when V(n-1) exceeds its inversion voltage Vinv; P(Vinv < x) =
Phi((level(x) - drive(x)) / sigma_u).  The error probability of the chain is
P_err = sum_x pdf(n-1)(x) P(Vinv < x) (Fig. 13 (b) times (c), integrated to (e)), and
VDDmin is the supply where P_err = 25 % (input 0 V; with the symmetric input VDD the chain
fails with probability 2 P_err, so 25 % is the median of the VDDmin distribution).
"""
from __future__ import annotations

import ctypes
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.special import ndtr

def _one_blas_thread() -> None:
    """Matrix products here are small (400 x 400); a multi-threaded OpenBLAS in each of several
    processes on a shared machine ran them 10x slower than one thread (measured 160 vs 16 ms)."""
    try:
        maps = open("/proc/self/maps").read().split()
    except OSError:
        return
    for path in {m for m in maps if "openblas" in m.lower() and ".so" in m}:
        lib = ctypes.CDLL(path)
        for name in ("scipy_openblas_set_num_threads64_", "openblas_set_num_threads64_",
                     "openblas_set_num_threads"):
            if hasattr(lib, name):
                getattr(lib, name)(1)
                break


_one_blas_thread()

P_ERR_VDDMIN = 0.25
GRID_CELLS = 400


@dataclass(frozen=True)
class Device:
    """Fitted subthreshold constants of one device (magnitudes) and its sigma Vth."""
    c1_A: float
    c2_per_V: float
    c3_per_V: float
    vth_V: float
    sigma_vth_V: float = 0.0


@dataclass(frozen=True)
class Inverter:
    n: Device
    p: Device

    @property
    def sigma_u(self) -> float:
        return float(np.hypot(self.n.c2_per_V * self.n.sigma_vth_V, self.p.c2_per_V * self.p.sigma_vth_V))

    def drive(self, vin, vdd):
        n, p = self.n, self.p
        vin = np.asarray(vin, float)
        return (np.log(p.c1_A / n.c1_A) + p.c2_per_V * (vdd - vin - p.vth_V)
                - n.c2_per_V * (vin - n.vth_V))

    def level(self, vout, vdd):
        """ln(In/Ip without their exponential parts) at Vout; -inf at 0, +inf at VDD."""
        v = np.asarray(vout, float)
        with np.errstate(divide="ignore"):
            return (np.log(-np.expm1(-self.n.c3_per_V * v))
                    - np.log(-np.expm1(-self.p.c3_per_V * (vdd - v))))

    def vout(self, vin, vdd, u=0.0, iterations: int = 60):
        """Output voltage: root of level(Vout) = drive(Vin) + u, by vectorised bisection."""
        target = np.broadcast_to(self.drive(vin, vdd) + np.asarray(u, float),
                                 np.broadcast(np.asarray(vin), np.asarray(u)).shape)
        lo, hi = np.zeros(target.shape), np.full(target.shape, float(vdd))
        for _ in range(iterations):
            mid = 0.5 * (lo + hi)
            up = self.level(mid, vdd) < target
            lo, hi = np.where(up, mid, lo), np.where(up, hi, mid)
        return 0.5 * (lo + hi)

    def out_cdf(self, v, vin, vdd):
        """P(Vout <= v | Vin) with random Vth; arrays broadcast."""
        return ndtr((self.level(v, vdd) - self.drive(vin, vdd)) / self.sigma_u)

    def vinv_cdf(self, x, vdd):
        """P(Vinv < x): a stage's inversion voltage lies below x."""
        return ndtr((self.level(x, vdd) - self.drive(x, vdd)) / self.sigma_u)


@dataclass(frozen=True)
class LeakDevice(Device):
    """Device with a junction-leakage floor C0 (1 - exp(-Vds/VT)) added to eq. 1 (not varied by Vth)."""
    c0_A: float = 0.0
    vt_V: float = 0.0257

    def current(self, vgs, vds, dvth=0.0):
        return (self.c1_A * np.exp(self.c2_per_V * (vgs - self.vth_V - dvth)) * -np.expm1(-self.c3_per_V * vds)
                + self.c0_A * -np.expm1(-np.asarray(vds, float) / self.vt_V))


@dataclass(frozen=True)
class LeakyInverter:
    """Inverter of LeakDevices.  The floor breaks the single-variable form, so P(Vout <= v | Vin)
    = E over dVthp of Phi(dVthn* / sn), where dVthn* makes In = Ip at v (closed form in dVthn),
    and the expectation is a Gauss-Hermite sum over dVthp (``nodes`` points)."""
    n: LeakDevice
    p: LeakDevice
    nodes: int = 24

    @property
    def sigma_u(self) -> float:
        return float(np.hypot(self.n.c2_per_V * self.n.sigma_vth_V, self.p.c2_per_V * self.p.sigma_vth_V))

    def out_cdf(self, v, vin, vdd):
        n, p = self.n, self.p
        v, vin = np.broadcast_arrays(np.asarray(v, float), np.asarray(vin, float))
        t, w = np.polynomial.hermite.hermgauss(self.nodes)
        out = np.zeros(v.shape)
        gn = -np.expm1(-n.c3_per_V * v)
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            for ti, wi in zip(t, w):
                r = p.current(vdd - vin, vdd - v, np.sqrt(2) * p.sigma_vth_V * ti) \
                    - n.c0_A * -np.expm1(-v / n.vt_V)
                dvn = vin - n.vth_V - np.log(r / (n.c1_A * gn)) / n.c2_per_V
                cdf = np.where(r <= 0, 1.0, ndtr(dvn / n.sigma_vth_V))
                out += wi / np.sqrt(np.pi) * np.nan_to_num(cdf, nan=0.0)
        return out

    def vinv_cdf(self, x, vdd):
        return self.out_cdf(x, x, vdd)

    def vout(self, vin, vdd, iterations: int = 60):
        """Nominal output voltage (no Vth shift): root of In = Ip by bisection."""
        vin = np.asarray(vin, float)
        lo, hi = np.zeros(vin.shape), np.full(vin.shape, float(vdd))
        for _ in range(iterations):
            mid = 0.5 * (lo + hi)
            up = self.n.current(vin, mid) < self.p.current(vdd - vin, vdd - mid)
            lo, hi = np.where(up, mid, lo), np.where(up, hi, mid)
        return 0.5 * (lo + hi)


def _check(inv: Inverter | LeakyInverter, stages: int, vdd: float) -> None:
    if stages < 3 or stages % 2 == 0:
        raise ValueError(f"stages must be odd and at least 3, got {stages}")
    if not vdd > 0:
        raise ValueError(f"supply must be positive, got {vdd}")
    if not inv.sigma_u > 0:
        raise ValueError("inverter has no Vth spread (sigma_vth_V = 0 for both devices)")


def grid(vdd: float, cells: int = GRID_CELLS) -> tuple[np.ndarray, np.ndarray]:
    """Cell edges and centres over [0, VDD]."""
    edges = np.linspace(0.0, vdd, cells + 1)
    return edges, 0.5 * (edges[1:] + edges[:-1])


def chain_pdf(inv: Inverter, stages: int, vdd: float, cells: int = GRID_CELLS):
    """Probability per cell of V(n-1), the (n-1)-stage chain output for input 0 V."""
    _check(inv, stages, vdd)
    edges, centres = grid(vdd, cells)
    first = np.diff(inv.out_cdf(edges, 0.0, vdd))
    kernel = np.diff(inv.out_cdf(edges[:, None], centres[None, :], vdd), axis=0)
    if stages <= 64:
        prob = first
        for _ in range(stages - 2):
            prob = kernel @ prob
    else:
        prob = np.linalg.matrix_power(kernel, stages - 2) @ first
    return centres, prob / prob.sum()


def error_probability(inv: Inverter, stages: int, vdd: float, cells: int = GRID_CELLS) -> float:
    """P that stage n reads V(n-1) on the wrong side of its inversion voltage."""
    x, prob = chain_pdf(inv, stages, vdd, cells)
    return float(np.sum(prob * inv.vinv_cdf(x, vdd)))


def vddmin(inv_at, stages: int, p_err: float = P_ERR_VDDMIN, cells: int = GRID_CELLS,
           lo_V: float = 0.02, hi_V: float = 0.8, xtol_V: float = 1e-5) -> float:
    """Supply where the error probability equals p_err.

    ``inv_at(vdd)`` returns the Inverter (constants may depend on nothing but temperature;
    a callable keeps the door open for supply-dependent fits)."""
    f = lambda v: error_probability(inv_at(v), stages, v, cells) - p_err
    flo, fhi = f(lo_V), f(hi_V)
    if not (flo > 0 > fhi):
        raise ValueError(f"{stages} stages: P_err - {p_err} does not change sign over "
                         f"[{lo_V}, {hi_V}] V ({flo:+.3g}, {fhi:+.3g})")
    return float(brentq(f, lo_V, hi_V, xtol=xtol_V))


def vddmin_quantiles(inv_at, stages: int, quantiles=(0.1, 0.5, 0.9), cells: int = GRID_CELLS):
    """VDDmin distribution: P(VDDmin > V) = 2 P_err(V) (both input levels), so the q quantile
    of VDDmin is where P_err = (1 - q) / 2."""
    return {q: vddmin(inv_at, stages, (1 - q) / 2, cells) for q in quantiles}
