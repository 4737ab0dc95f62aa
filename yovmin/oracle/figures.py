"""Independent checks of two reported figures: the delay Monte Carlo (``reports/delay_mc.csv``)
and the subthreshold fit (``reports/subvt_fit.csv``).

Delay Monte Carlo.  The report gives, per cell, corner, arc and table, the mean and sigma
(ddof 1) of ``n`` tt_mm samples at one (slew, load) point, in library units (ns, pF).  The
oracle draws its own ``MC_SAMPLES`` samples of the same quantity with its own deck
(``decks/fig_mc_*.sp``: ``setseed`` once, a ``reset`` per sample, which re-parses the deck
and so draws every agauss of the section anew) and its own seed, so its samples are
independent of the report's.  Both sets are samples of one distribution if the report is
right, so the comparison is a two-sample test at ``CONFIDENCE`` (two-sided):

- mean: Welch, |mean_R - mean_O| <= t(df) * sqrt(s_R^2/n_R + s_O^2/n_O);
- sigma: the ratio of the sample variances, s_R^2 / s_O^2, inside the interval of an
  F(n_R - 1, n_O - 1) variable (for normal samples s^2 (n-1)/sigma^2 is chi-square(n-1) in
  each set, so the ratio of the two is F).  See ``sigma_bounds`` for the correction for
  the samples' kurtosis.

Run with the report's seed instead (20261216, 100 samples), the oracle's deck gives the report's
inv_1 tt_025C_0v45 mean and sigma of all four tables within 0.06 %: the same draws and the same
definitions.  The check itself never uses that seed.  One seed draws the same devices at every corner (for the
report as for the oracle), so the rows of one cell at several corners are not independent checks.

Subthreshold fit.  The report gives, per device and temperature, C1, C2, C3 and Vth of
I = C1 exp(C2 (Vgs - Vth)) (1 - exp(-C3 Vds)) (magnitudes; a pFET with |Vgs|, |Vds|), with
the fit's largest |ln(I_fit / I_sim)| over its fitted points.  The oracle simulates the
device at a handful of grid points inside the fitted window (``decks/fig_iv*.sp``, one
operating point each) and requires the formula within that stated residual at every point.
Points under the fit's own floor (10 x the |Vgs| = 0 current at that |Vds|) are left out, as
the fit left them out.

Delay definitions are the report's (``yovmin/characterize/montecarlo.py``, read, not
imported): delay from the input's 50 % to the output's 50 %, transition = the output's
20-80 % time / derate 1.0, input a linear ramp whose 20-80 % time is the slew; library
units ns and pF (the kit's hd header, which the report's tables follow).
"""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from scipy import stats

from yovmin.corners import Corner
from yovmin.oracle import logic, run
from yovmin.oracle.dut import GMIN_S, Dut
from yovmin.oracle.rows import Row

REPORTS = Path(__file__).resolve().parents[2] / "reports"

# --- delay Monte Carlo ---------------------------------------------------------------
MC_SECTION = "tt_mm"      # the report's section: per-instance agauss mismatch, typical process
MC_SEEDS = (160316, 160317)  # own fixed seeds, one session each (one per worker); the report's is 20261216
MC_SAMPLES = 20           # per session: 40 own samples in all (power: see KURTOSIS_MIN)
CONFIDENCE = 0.99         # two-sided, per row
KURTOSIS_MIN = 4.5
"""Floor of the kurtosis K (Pearson, m4/m2^2) the sigma bound assumes where none is measured.
The delays are not normal, and a small sample's own K is low exactly when its sigma is (no tail
sample drawn).  inv_1 tt_025C_0v45 A->Y, 500 samples (5 seeds, the report's among them): K 4.7
on cell_rise and rise_transition.  Drawing 100 + 40 of them 2000 times, a true report failed
those two bounds in 2.9-3.0 % of draws with the own K alone and in 0.7-0.8 % with this floor
(99 % intended); sigma x2 then passed in 21 % of draws and /2 in 9 % (with 80 own samples: 3 %
and 1-2 %)."""
KURTOSIS_MEASURED = {
    # (cell, corner, table): K of 300 own samples, kurtosis_run() (seeds 9001-9003, 100 each).  The
    # fall side of inv_1 at 0.45 V has rare very slow samples (largest cell_fall 21.2 us against a
    # median of 4.5 us): five 100-sample sets gave cell_fall sigma 0.84 us (the report's seed), 1.13,
    # 2.04, 1.16 and 1.16 us.  With this K the 40-sample sigma bound is wider than x2, and so is the
    # report's own precision: the 99 % range of the sigma of 100 samples drawn from those 300 is
    # 0.79-2.73 us (cell_fall) and 0.75-3.87 us (fall_transition).  The mean rows still check.
    # inv_1 at the other corners of the report: the same draws give the same heavy fall side.
    ("inv_1", "tt_025C_0v35", "cell_rise"): 4.9,
    ("inv_1", "tt_025C_0v35", "rise_transition"): 4.9,
    ("inv_1", "tt_025C_0v35", "cell_fall"): 40.2,
    ("inv_1", "tt_025C_0v35", "fall_transition"): 91.1,
    ("inv_1", "tt_025C_0v45", "cell_rise"): 4.6,
    ("inv_1", "tt_025C_0v45", "rise_transition"): 4.7,
    ("inv_1", "tt_025C_0v45", "cell_fall"): 49.5,
    ("inv_1", "tt_025C_0v45", "fall_transition"): 75.8,
    ("inv_1", "tt_025C_0v60", "cell_rise"): 3.8,
    ("inv_1", "tt_025C_0v60", "rise_transition"): 3.8,
    ("inv_1", "tt_025C_0v60", "cell_fall"): 35.1,
    ("inv_1", "tt_025C_0v60", "fall_transition"): 76.3,
    ("inv_1", "tt_125C_0v45", "cell_rise"): 3.4,
    ("inv_1", "tt_125C_0v45", "rise_transition"): 3.4,
    ("inv_1", "tt_125C_0v45", "cell_fall"): 25.0,
    ("inv_1", "tt_125C_0v45", "fall_transition"): 25.8,
    ("inv_1", "tt_125C_0v60", "cell_rise"): 3.2,
    ("inv_1", "tt_125C_0v60", "rise_transition"): 3.2,
    ("inv_1", "tt_125C_0v60", "cell_fall"): 20.0,
    ("inv_1", "tt_125C_0v60", "fall_transition"): 21.1,
}
KURTOSIS_SEEDS = (9001, 9002, 9003)   # kurtosis_run: 100 samples each
TIME_UNIT_S = 1e-9        # the report's units: ns ...
CAP_UNIT_F = 1e-12        # ... and pF (kit hd header)
DELAY_PCT = 50.0          # input and output delay thresholds (kit hd header)
SLEW_LO_PCT, SLEW_HI_PCT = 20.0, 80.0
SLEW_DERATE = 1.0
STEPS_PER_RAMP = 400      # max step = input ramp / 400: 10 samples at 1600 moved no value by more than 0.016 %
WINDOW_RAMPS = 2.0        # first window after the ramp, in ramps; grown x4 ...
WINDOW_GROWTHS = 3        # ... at most this many times while a sample's edge is not found
MC_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")



@dataclass(frozen=True)
class McFigure:
    """One row of ``reports/delay_mc.csv`` (library units)."""
    cell: str
    corner: str
    arc: str
    table: str
    slew: float
    load: float
    n: int
    mean: float
    sigma: float


def read_mc(path: Path = REPORTS / "delay_mc.csv") -> list[McFigure]:
    df = pd.read_csv(path, keep_default_na=False)
    return [McFigure(r.cell, r.corner, r.arc, r.table, float(r.slew), float(r.load), int(r.n),
                     float(r.mean), float(r.sigma)) for r in df.itertuples()]


def _arc(label: str) -> tuple[str, str, str]:
    """'A->Y' or 'A->Y when B&!C' -> (related pin, output pin, when)."""
    head, _, when = label.partition(" when ")
    rel, _, out = head.partition("->")
    if not rel or not out:
        raise ValueError(f"arc {label!r} is not '<related_pin>->(pin)'")
    return rel.strip(), out.strip(), when.strip()


@functools.lru_cache(maxsize=4)
def _liberty(path: Path):
    """A Liberty read once per process (the kit's takes ~16 s)."""
    from yovmin.oracle import lib as libmod
    return libmod.read(path)


def side_inputs(dut: Dut, rel: str, out: str, when: str, liberty: Path | None) -> dict[str, int]:
    """The other inputs' state: the arc's ``when``, else the one sensitising state of the output's
    function (read from ``liberty``, needed only when the cell has other inputs)."""
    rails = {"VPWR", "VPB", "VGND", "VNB"}
    others = [p for p in dut.ports if p not in rails | {rel, out}]
    if not others:
        return {}
    if liberty is None:
        raise ValueError(f"{dut.cell}: inputs {', '.join(others)} besides {rel}; give a Liberty for their state")
    cell = _liberty(Path(liberty)).cells[dut.cell]
    ins = [p for p in others if cell.pins[p].direction == "input"]
    if when:
        return logic.state_of(when, ins)
    s = logic.sensitising(cell.pins[out].function, rel, ins)
    if len(s) != 1:
        raise ValueError(f"{dut.cell} {rel}->{out}: {len(s)} sensitising states and no when")
    return s[0]


def _pwl(points) -> str:
    return " ".join(f"{t:.12e} {v:.6g}" for t, v in points)


def mc_deck(dut: Dut, rel: str, out: str, sides: dict[str, int], slew: float, load: float,
            samples: int, seed: int, window_s: float, measure: set[int] | None = None) -> tuple[str, float]:
    """Session deck: ``samples`` blocks (reset, rising input edge, falling input edge); returns
    (deck, ramp_s).  Measures per edge ``s<k>_<r|f>_{t_in,t_mid,t_lo,t_hi,vend}``.  Samples not in
    ``measure`` (None: all) are drawn (reset) but not simulated, so the others keep their draws."""
    vdd = dut.corner.vdd_V
    ramp = slew * TIME_UNIT_S * SLEW_DERATE / ((SLEW_HI_PCT - SLEW_LO_PCT) / 100)
    t0 = 0.05 * ramp
    tstop = t0 + ramp + window_s
    tmax = ramp / STEPS_PER_RAMP
    blocks = []
    for k in range(samples):
        edges = []
        for rising in ((True, False) if measure is None or k in measure else ()):
            v0, v1 = (0.0, vdd) if rising else (vdd, 0.0)
            alters = [f"alter @v{rel.lower()}[pwl] = [ {_pwl([(0, v0), (t0, v0), (t0 + ramp, v1)])} ]"]
            alters += [f"alter @v{p.lower()}[pwl] = [ {_pwl([(0, vdd * b), (1, vdd * b)])} ]"
                       for p, b in sorted(sides.items())]
            edges.append(run.render(
                "fig_mc_edge.sp", key=f"s{k}_{'r' if rising else 'f'}",
                what=f"{rel} {'rise' if rising else 'fall'} slew {slew:g} -> {out} load {load:g}",
                alters="\n".join(alters), tmax=f"{tmax:.6e}", tstop=f"{tstop:.9e}", t0=f"{t0:.9e}",
                tend=f"{tstop * (1 - 1e-6):.9e}", rel=rel.lower(), out=out.lower(),
                vin=f"{vdd * DELAY_PCT / 100:g}", vout=f"{vdd * DELAY_PCT / 100:g}",
                vlo=f"{vdd * SLEW_LO_PCT / 100:g}", vhi=f"{vdd * SLEW_HI_PCT / 100:g}"))
        blocks.append(run.render("fig_mc_sample.sp", k=str(k), edges="\n".join(edges)))
    pre = dut.prelude()
    pre["section"] = MC_SECTION
    inputs = [rel, *sorted(sides)]
    deck = run.render("fig_mc_session.sp", title=f"{dut.cell} {dut.corner.name} {MC_SECTION} delay MC "
                      f"seed {seed} n {samples}", **pre, dut=dut.instance({}), out=out.lower(),
                      cload=f"{load * CAP_UNIT_F:.6e}", seed=str(seed),
                      sources="\n".join(f"v{p.lower()} {p.lower()} 0 pwl(0 0 1 0)" for p in inputs),
                      blocks="\n".join(blocks))
    return deck, ramp


def _edge_dir(g: dict, vdd: float) -> str | None:
    """'rise' or 'fall' for an output that crossed its slew thresholds in one order and ended past
    the far one (a complete edge); None otherwise."""
    d = "rise" if g["t_hi"] > g["t_lo"] else "fall"
    far = vdd * (SLEW_HI_PCT if d == "rise" else SLEW_LO_PCT) / 100
    return d if (g["vend"] > far if d == "rise" else g["vend"] < far) else None


def mc_samples(dut: Dut, arc: str, slew: float, load: float, samples: int = MC_SAMPLES,
               seed: int = MC_SEEDS[0], sides: dict[str, int] | None = None) -> dict[str, np.ndarray]:
    """Own tt_mm samples of one arc at one point, the other inputs held at ``sides`` (pin -> 0/1):
    {table: values (library units)}.  The window after the ramp starts at WINDOW_RAMPS ramps and
    grows x4 (at most WINDOW_GROWTHS times) for the samples whose edges are not complete (the
    session draws all again, simulates only those); then it is an error naming the deck."""
    rel, out, _ = _arc(arc)
    sides = sides or {}
    vdd = dut.corner.vdd_V
    name = f"fig_mc_{dut.cell}"
    ramp = slew * TIME_UNIT_S * SLEW_DERATE / ((SLEW_HI_PCT - SLEW_LO_PCT) / 100)
    window = WINDOW_RAMPS * ramp
    r: dict[str, float] = {}
    todo = set(range(samples))
    for _ in range(WINDOW_GROWTHS + 1):
        deck, ramp = mc_deck(dut, rel, out, sides, slew, load, samples, seed, window, todo)
        got = run.simulate(name, deck, tuple(f"s{k}_{e}_{m}" for k in sorted(todo) for e in "rf"
                                             for m in ("t_in", "vend")))
        for k in sorted(todo):
            g = {f"{e}_{m}": got.get(f"s{k}_{e}_{m}") for e in "rf" for m in ("t_in", "t_mid", "t_lo", "t_hi", "vend")}
            if None not in g.values() and all(_edge_dir({m: g[f"{e}_{m}"] for m in ("t_lo", "t_hi", "vend")}, vdd)
                                               for e in "rf"):
                r.update({f"s{k}_{x}": v for x, v in g.items()})
                todo.discard(k)
        if not todo:
            break
        window *= 4
    else:
        raise run.OracleError(f"oracle deck {run.deck_path(name, deck)}: samples {sorted(todo)} not complete "
                              f"after {WINDOW_GROWTHS} window growths (last window {window / 4:.3e} s)")
    vals: dict[str, list[float]] = {t: [] for t in MC_TABLES}
    for k in range(samples):
        for e in "rf":
            g = {m: r[f"s{k}_{e}_{m}"] for m in ("t_in", "t_mid", "t_lo", "t_hi", "vend")}
            d = _edge_dir(g, vdd)
            vals[f"cell_{d}"].append((g["t_mid"] - g["t_in"]) / TIME_UNIT_S)
            vals[f"{d}_transition"].append(abs(g["t_hi"] - g["t_lo"]) / SLEW_DERATE / TIME_UNIT_S)
    out_vals = {t: np.asarray(v) for t, v in vals.items() if v}
    for t, v in out_vals.items():
        if len(v) != samples:
            raise run.OracleError(f"oracle deck {run.deck_path(name, deck)}: {t} in {len(v)} of {samples} samples "
                                  "(the output moved the same way on both input edges)")
    return out_vals


def mean_bound(fig: McFigure, own: np.ndarray, confidence: float = CONFIDENCE) -> float:
    """Largest |mean_R - mean_O| two samples of one distribution show at ``confidence``: Welch's
    t quantile times the standard error of the difference (library units)."""
    vr, vo = fig.sigma ** 2 / fig.n, own.var(ddof=1) / own.size
    df = (vr + vo) ** 2 / (vr ** 2 / (fig.n - 1) + vo ** 2 / (own.size - 1))
    return float(stats.t.ppf(0.5 + confidence / 2, df) * math.sqrt(vr + vo))


def kurtosis(x: np.ndarray) -> float:
    """Pearson kurtosis m4 / m2^2 (3 for a normal sample)."""
    d = x - x.mean()
    return float(np.mean(d ** 4) / np.mean(d ** 2) ** 2)


def sigma_bounds(n_report: int, own: np.ndarray, k_min: float = KURTOSIS_MIN,
                 confidence: float = CONFIDENCE) -> tuple[float, float]:
    """(low, high) of sigma_R / sigma_O for two samples of one distribution at ``confidence``.

    Normal samples: s^2 (n-1) / sigma^2 is chi-square(n-1), so s_R^2 / s_O^2 is F(n_R-1, n_O-1).
    A distribution of kurtosis K widens the spread of s^2: var(s^2 / sigma^2) = 2/(n-1) + (K-3)/n.
    A chi-square of the same variance has df = 2 / that, so the ratio is taken as F with those
    reduced degrees of freedom (K = 3 gives the normal F back).  K: the own samples' kurtosis, no
    less than ``k_min`` (the measured K of the figure, else ``KURTOSIS_MIN``; reasons there)."""
    k = max(kurtosis(own), k_min)

    def df(n):
        return 2.0 / (2.0 / (n - 1) + (k - 3.0) / n)
    lo, hi = stats.f.ppf([0.5 - confidence / 2, 0.5 + confidence / 2], df(n_report), df(own.size))
    return float(math.sqrt(lo)), float(math.sqrt(hi))


def compare_mc(fig: McFigure, own: np.ndarray) -> list[Row]:
    """Rows ``delay_mc_mean`` and ``delay_mc_sigma`` of one reported figure against own samples.
    tol is the bound on the side the report lies (the sigma interval is not symmetric)."""
    own = np.asarray(own, float)
    arc = f"{fig.arc} {fig.table}"
    point = f"mc ({fig.slew:g}, {fig.load:g}) n {fig.n}/{own.size}"
    m = float(own.mean())
    mean = Row(fig.corner, fig.cell, arc, "delay_mc_mean", point, fig.mean, m, mean_bound(fig, own) / abs(m))
    s = float(own.std(ddof=1))
    lo, hi = sigma_bounds(fig.n, own, KURTOSIS_MEASURED.get((fig.cell, fig.corner, fig.table), KURTOSIS_MIN))
    sig = Row(fig.corner, fig.cell, arc, "delay_mc_sigma", point, fig.sigma, s,
              hi - 1.0 if fig.sigma >= s else 1.0 - lo)
    return [mean, sig]


def _mc_job(args) -> dict[str, np.ndarray]:
    return mc_samples(*args)


def own_mc(dut: Dut, arc: str, slew: float, load: float, samples: int = MC_SAMPLES,
           seeds: tuple[int, ...] = MC_SEEDS, liberty: Path | None = None, workers: int = 2) -> dict[str, np.ndarray]:
    """``samples`` per seed, one session per seed over a pool of ``workers``: {table: all values}."""
    rel, out, when = _arc(arc)
    sides = side_inputs(dut, rel, out, when, liberty)
    jobs = [(dut, arc, slew, load, samples, s, sides) for s in seeds]
    if workers > 1 and len(jobs) > 1:
        from concurrent.futures import ProcessPoolExecutor
        with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
            parts = list(pool.map(_mc_job, jobs))
    else:
        parts = [_mc_job(j) for j in jobs]
    return {t: np.concatenate([p[t] for p in parts]) for t in parts[0]}


def kurtosis_run(dut: Dut, arc: str, slew: float, load: float, seeds: tuple[int, ...] = KURTOSIS_SEEDS,
                 samples: int = 100, liberty: Path | None = None, workers: int = 2) -> dict[str, float]:
    """K of each table from a long own run (the source of ``KURTOSIS_MEASURED``; not run by the checks)."""
    return {t: kurtosis(v) for t, v in own_mc(dut, arc, slew, load, samples, seeds, liberty, workers).items()}


def check_delay_mc(netlist: Path, cell: str = "inv_1", corner: str = "tt_025C_0v45",
                   report: Path = REPORTS / "delay_mc.csv", samples: int = MC_SAMPLES,
                   seeds: tuple[int, ...] = MC_SEEDS, liberty: Path | None = None,
                   workers: int = 2) -> list[Row]:
    """Mean and sigma rows of every arc and table the report gives for ``cell`` at ``corner``
    against own samples at the same point (``netlist``: the cell's extracted netlist)."""
    figs = [f for f in read_mc(report) if f.cell == cell and f.corner == corner]
    if not figs:
        raise ValueError(f"{report}: no delay Monte Carlo row for {cell} at {corner}")
    dut = Dut.of(cell, Path(netlist), Corner.parse(corner))
    rows = []
    for arc in sorted({f.arc for f in figs}):
        here = [f for f in figs if f.arc == arc]
        points = {(f.slew, f.load) for f in here}
        if len(points) != 1:
            raise ValueError(f"{report}: {cell} {corner} {arc} at {len(points)} points, expected one")
        slew, load = points.pop()
        own = own_mc(dut, arc, slew, load, samples, seeds, liberty, workers)
        for f in here:
            if f.table not in own:
                raise ValueError(f"{report}: table {f.table} of {cell} {arc} not measured by the oracle")
            rows += compare_mc(f, own[f.table])
    return rows


# --- subthreshold fit ----------------------------------------------------------------
SUBVT_SECTION = "tt"      # the fit's section (typical, no mismatch)
DEVICE_SIZE_UM = {        # (w, l): the sizes inv_1 uses (its netlists); the fit states the same for pfet_01v8
    "nfet_01v8": (0.65, 0.15),
    "pfet_01v8_hvt": (1.0, 0.15),
    "pfet_01v8": (1.0, 0.15),
}
FLOOR_RATIO = 10.0        # the fit's window leaves out currents under 10 x the Vgs = 0 current (junction leakage)
ABSTOL_A = 1e-18          # see decks/fig_iv.sp: the fit's currents reach 1e-14 A, ngspice's default abstol is 1e-12 A
VGS_STEP_V, VDS_STEP_V = 0.01, 0.02   # the fit's sweep grid: its stated residual holds on these points
VGS_FRACTIONS = (0.2, 0.5, 0.8, 1.0)  # points across the fitted |Vgs| window ...
VDS_POINTS_V = (0.04, 0.1, 0.3)       # ... and |Vds| (inside vds_lo .. vds_hi of every row)


@dataclass(frozen=True)
class SubvtFigure:
    """One row of ``reports/subvt_fit.csv``: I = C1 exp(C2 (Vgs - Vth)) (1 - exp(-C3 Vds))."""
    device: str
    temp_C: float
    vth_V: float
    c1_A: float
    c2_per_V: float
    c3_per_V: float
    max_abs_ln: float
    vgs_lo_V: float
    vgs_hi_V: float
    vds_lo_V: float
    vds_hi_V: float

    def current(self, vgs: float, vds: float) -> float:
        return float(self.c1_A * math.exp(self.c2_per_V * (vgs - self.vth_V)) * -math.expm1(-self.c3_per_V * vds))


def read_subvt(path: Path = REPORTS / "subvt_fit.csv") -> list[SubvtFigure]:
    df = pd.read_csv(path)
    return [SubvtFigure(r.device, float(r.temp_C), float(r.vth_V), float(r.c1_A), float(r.c2_per_V),
                        float(r.c3_per_V), float(r.max_abs_ln), float(r.vgs_lo_V), float(r.vgs_hi_V),
                        float(r.vds_lo_V), float(r.vds_hi_V)) for r in df.itertuples()]


def subvt_points(fig: SubvtFigure) -> list[tuple[float, float]]:
    """Grid points inside the fitted window: |Vgs| at VGS_FRACTIONS of it, |Vds| at VDS_POINTS_V."""
    vgs = sorted({round(round((fig.vgs_lo_V + f * (fig.vgs_hi_V - fig.vgs_lo_V)) / VGS_STEP_V) * VGS_STEP_V, 6)
                  for f in VGS_FRACTIONS})
    vds = [v for v in VDS_POINTS_V if fig.vds_lo_V - 1e-9 <= v <= fig.vds_hi_V + 1e-9]
    if not vds:
        raise ValueError(f"{fig.device} {fig.temp_C:g} C: no |Vds| point inside {fig.vds_lo_V}..{fig.vds_hi_V} V")
    return [(g, d) for d in vds for g in vgs]


def iv_deck(fig: SubvtFigure, points: list[tuple[float, float]]) -> str:
    from yovmin import kit
    if fig.device not in DEVICE_SIZE_UM:
        raise ValueError(f"{fig.device}: size unknown to the oracle ({', '.join(DEVICE_SIZE_UM)})")
    w, l = DEVICE_SIZE_UM[fig.device]
    sign = -1 if fig.device.startswith("pfet") else 1
    blocks = [run.render("fig_iv_point.sp", key=f"i{k}", vgs=f"{g:g}", vds=f"{d:g}", vg=f"{sign * g:g}",
                         vd=f"{sign * d:g}", neg_sign=str(-sign)) for k, (g, d) in enumerate(points)]
    return run.render("fig_iv.sp", title=f"{fig.device} {fig.temp_C:g} C subthreshold points",
                      temp=f"{fig.temp_C:g}", gmin=f"{GMIN_S:g}", abstol=f"{ABSTOL_A:g}", model_lib=str(kit.model_lib()),
                      section=SUBVT_SECTION, device=fig.device, w_um=f"{w:g}", l_um=f"{l:g}",
                      points="\n".join(blocks))


def own_iv(fig: SubvtFigure) -> dict[tuple[float, float], float]:
    """Simulated |Id| (A) at the row's points and at |Vgs| = 0 for each |Vds| (the floor)."""
    pts = subvt_points(fig)
    allp = pts + sorted({(0.0, d) for _, d in pts})
    deck = iv_deck(fig, allp)
    r = run.simulate(f"fig_iv_{fig.device}_{fig.temp_C:g}C", deck, tuple(f"i{k}" for k in range(len(allp))))
    out = {p: r[f"i{k}"] for k, p in enumerate(allp)}
    bad = [p for p, i in out.items() if not i > 0]
    if bad:
        raise run.OracleError(f"oracle deck {run.deck_path(f'fig_iv_{fig.device}_{fig.temp_C:g}C', deck)}: "
                              f"non-positive current at {bad[0]}")
    return out


def compare_subvt(fig: SubvtFigure, own: dict[tuple[float, float], float]) -> list[Row]:
    """One ``subvt_current`` row per point above the fit's floor: liberty = the formula, oracle =
    ngspice; tol = exp(max_abs_ln) - 1 above, 1 - exp(-max_abs_ln) below (the fit's own largest
    ln residual over its points, on the side the formula lies)."""
    rows = []
    for (g, d), i in sorted(own.items()):
        if g == 0.0 or i < FLOOR_RATIO * own[(0.0, d)]:
            continue
        f = fig.current(g, d)
        tol = math.expm1(fig.max_abs_ln) if f >= i else -math.expm1(-fig.max_abs_ln)
        rows.append(Row(f"tt {fig.temp_C:g} C", fig.device, "Id(Vgs, Vds)", "subvt_current",
                        f"(|Vgs| {g:g}, |Vds| {d:g}) V", f, i, tol))
    if not rows:
        raise ValueError(f"{fig.device} {fig.temp_C:g} C: every point under the fit's floor")
    return rows


def check_subvt(report: Path = REPORTS / "subvt_fit.csv", devices: tuple[str, ...] | None = None,
                temps_C: tuple[float, ...] | None = None) -> list[Row]:
    """Rows of every reported fit (or the ones named) against own operating points."""
    figs = [f for f in read_subvt(report) if (devices is None or f.device in devices)
            and (temps_C is None or f.temp_C in temps_C)]
    if not figs:
        raise ValueError(f"{report}: no fit for {devices} at {temps_C} C")
    rows = []
    for f in figs:
        rows += compare_subvt(f, own_iv(f))
    return rows
