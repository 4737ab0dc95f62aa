"""ebufn_2 (Z = A while TE_B is low): data, enable and disable arcs and leakage, re-simulated.

Definitions (thresholds from the library's header; a table slew s is a linear ramp whose
20-80 % time is s x derate; transition = Z's 20-80 % time / derate):

* ``A->Z combinational when !TE_B``: TE_B held low, A ramps, Z loaded by the table's
  capacitance; delay A 50 % -> Z 50 %.  The definition of ``comb.edges``, run in our own
  session (they agree within 0.004 % at 1.8 V); ``data="comb"`` calls ``comb.edges`` instead,
  which at tt_025C_0v45 takes the A fall at slew 470 for no output change (its rule "moved
  less than 10 % of VDD after two growths" stops at a 4.0 us window, Z's 50 % comes at 5.0 us).
* ``three_state_enable`` (TE_B falls, Z driven): A is set at the operating point (long
  before); Z is HELD at the opposite rail by a 1/``G_HOLD_S`` ohm source that lets go over
  [t0 - ``RELEASE_FRAC`` x ramp, t0], t0 being where the TE_B ramp starts, so Z leaves the
  rail only when the cell drives it (the issue: the characterisation's floating Z crept
  towards the new level from A's coupling before the edge).  cell_rise: Z 0 -> 1 (A high);
  cell_fall: Z 1 -> 0 (A low); delay TE_B 50 % -> Z 50 %, load the table's capacitance.
* ``three_state_disable`` (TE_B rises, Z released), the definition the characterisation
  states (yovmin/characterize/tristate.py), measured with our own deck: a fixed test load,
  ``C_TEST_PF`` to ground plus ``RPULL_OHM`` to the opposite rail (below the shipped supplies
  x the FO4 delay ratio corner / tt_025C_1v80 of the extracted inv_1, here from our own FO4
  deck); Z at its driven level from the operating point; delay TE_B 50 % -> Z moved
  ``DISABLE_FRAC`` x VDD from the level it held when the TE_B ramp starts; transition: Z's
  20-80 % swing through that load.  cell_rise is 0->Z (A low, pulled up), cell_fall 1->Z
  (A high, pulled down).  One test load: the value is flat in index_2, compared at the
  point's own index_2.
* ``leakage_power`` per ``when`` state: ``.op`` with A and TE_B at the state, Z free (no test
  element); supply side, VDD x the current of the ``vdd`` source (VPWR and VPB both on it).
  ``cell_leakage_power`` = the mean over the states.

Points: the table's first point, and the off-grid midpoint (index space) of its two smallest
indices, or the first other fraction in ``OFFGRID`` where the Liberty's cell_rise and cell_fall
differ by ``SEPARATION`` (so a swap cannot pass).  The Liberty's value there is bilinear between
four table points, so an off-grid row also runs those four points and allows, on top of the
table tolerance, the interpolation error our own values show there (bilinear of our four
corners against our own value at the point).

Windows grow by count inside the ngspice session (``.control`` while loop, x4 at most
``GROWTHS`` times, the next run starting at the last settled window / 4): a coarse pass finds
Z's edge, a fine pass measures it with the maximum step at 1/``STEPS_PER_EDGE`` of the shorter
of the input ramp and Z's 20-80 % time.  Two sessions run side by side: data, enable and leakage;
disable (after, below the shipped supplies, the two FO4 decks that size its pull resistor).
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from yovmin import kit
from yovmin.corners import Corner
from yovmin.oracle import comb, logic, run
from yovmin.oracle.dut import Dut
from yovmin.oracle.lib import Library, Table, Timing
from yovmin.oracle.rows import Row

# --- the disable test load, as the characterisation's tristate docstring states it
C_TEST_PF = 0.0032537   # the smallest index_2 of the kit's ebufn_2 grid
RPULL_OHM = 50e3        # to the opposite rail, at and above the lowest shipped supply
DISABLE_FRAC = 0.10     # the delay ends when Z has left its driven level by this x VDD
REF_CORNER = "tt_025C_1v80"  # the FO4 reference of the pull resistor's scaling

# --- our own decks
GMIN_S = 1e-17
"""Every deck of this module, below dut.GMIN_S (1e-15): ebufn_2 has nodes the operating point
leaves floating (Z when disabled, the PMOS stack node while Z is held low), whose leakage
balance gmin moves at 0.45 V.  Measured at tt_025C_0v45 (extracted): 1e-15 -> 1e-16 S changes
leakage by up to 25 % (A&TE_B 4.89 -> 3.67 fW), 1e-15 -> 1e-17 S the enable cell_rise by 0.41 %;
1e-17 -> 1e-18 S changes no leakage state by more than 0.13 % and no delay or transition by
more than 0.004 %.  At 1.8 V 1e-15 -> 1e-16 S moves leakage 0.4 %."""
GMIN_ALT_S = 1e-18      # the leakage is re-run at this gmin; the change is reported beside TOL_LEAKAGE's reason
G_HOLD_S = 1e-3         # enable hold, 1 kohm: Z within microvolts of its rail against the off driver's pA
RELEASE_FRAC = 0.1      # the hold lets go over [t0 - 0.1 ramp, t0]; t0 = ramp
GROWTHS = 10            # coarse window x4 each time Z has not settled: 2 ns .. 2 ms
START_WINDOW_S = 2e-9
COARSE_POINTS = 1000    # coarse pass: maximum step = window / this
STEPS_PER_EDGE = 100    # fine pass: maximum step = min(ramp, Z's 20-80 % time) / this
SETTLE_FRAC = 0.02      # Z has settled when within this x VDD of its final rail
OFFGRID = ((0.5, 0.5), (0.5, 0.25), (0.25, 0.5), (0.5, 0.75), (0.75, 0.5))  # off-grid candidates, index fractions

# --- tolerances (|rel err|), each with its measured reason
TOL_DELAY = 0.01
"""Delays (data, enable, disable).  Our own numerics: STEPS_PER_EDGE x4 with reltol 1e-5 moves no
delay by more than 0.01 % at 1.8 V and 0.03 % at 0.45 V (0.24 % for the disable cell_fall at the
largest slew, a small difference of two times on a 9.6 us ramp); gmin 1e-17 -> 1e-18 S no more
than 0.004 %.  What a defect-free Liberty may differ by: the A->Z table points agree within 0.12 %
at 1.8 V and 0.62 % at 0.45 V; the characterisation's own disable deck, its step refined (0.1 ps,
5 ns) and gmin 1e-17 S, agrees with ours within 0.16 % at 1.8 V and 0.02 % at 0.45 V.  1 % is the
next round bound above 0.62 %; Liberty x2 fails, and a rise/fall swap fails wherever the two differ
by more than 2 % (see SEPARATION)."""
TOL_TRANSITION = 0.01
"""Transitions: our own numerics as TOL_DELAY (no transition moves more than 0.01 %); the A->Z
table points agree within 0.27 % at 1.8 V and 0.69 % at 0.45 V; 1 % as for delays."""
TOL_LEAKAGE = 0.01
"""leakage_power and cell_leakage_power: gmin GMIN_S -> GMIN_ALT_S changes no state by more than
0.13 % at 0.45 V (A&TE_B) and 0.005 % at 1.8 V, and 1e-18 -> 1e-19 S moves them +-0.06 % (the op's
own noise); a run whose gmin change exceeds half of this tolerance is an error, not a row."""
SEPARATION = 0.05
"""The off-grid point is the first of OFFGRID where the Liberty's cell_rise and cell_fall differ by
more than this, so a swap fails there: 2 x TOL_DELAY + 3 % for the row's interpolation allowance
(measured at the A->Z and enable off-grid points: at most 1.5 %).  At tt_025C_1v80 the midpoint
misses it for A->Z (1.1 %) and enable (1.7 %); (0.5, 0.25) is taken.  ``swap_missed`` in the info
lists the rows where the Liberty's partner value would still pass."""

PINS = ("A", "TE_B")
KIND = {"combinational": "data", "three_state_enable": "enable", "three_state_disable": "disable"}


@dataclass(frozen=True)
class Run:
    """One edge: ``kind`` data (A moves), enable (TE_B falls) or disable (TE_B rises); ``a`` is A's
    level (data: after the edge); Z is expected to end at ``z_final`` (0/1); ``load`` in library
    units (disable: the test load)."""
    kind: str
    a: int
    slew: float
    load: float
    z_final: int


@dataclass
class Entry:
    """One Liberty entry at one point; ``run`` gives the oracle's ``what`` (delay or transition);
    an off-grid entry carries the four table points around it (``corners``, ``axes``)."""
    arc: str
    entry_type: str
    point: str
    liberty: float
    run: Run
    what: str
    corners: tuple[Run, ...] = ()
    axes: tuple = ()
    x: tuple[float, float] = (0.0, 0.0)


def _prelude(dut: Dut) -> dict:
    return dict(dut.prelude(), gmin=f"{GMIN_S:g}")


def near_threshold(corner: Corner) -> bool:
    """Below the kit's lowest shipped supply (and not a shipped corner): the pull resistor scales."""
    shipped = kit.shipped_corners()
    return corner.name not in shipped and corner.vdd_V < min(Corner.parse(c).vdd_V for c in shipped)


def fo4_delay_s(inv_netlist: Path, corner: Corner) -> float:
    """FO4 delay of the extracted inv_1 at ``corner``: mean of its rise and fall 50-50 delays,
    behind two inv_1 shaping stages and loaded by four inv_1 (our own deck, ``tri_fo4.sp``;
    window grown x4 by count, then a fine pass at 1/``STEPS_PER_EDGE`` of y's transition)."""
    inv = Dut.of("inv_1", inv_netlist, corner)
    stages = [inv.instance({"A": i, "Y": o}, name) for name, i, o in
              (("xs1", "a", "b"), ("xs2", "b", "c"), ("xdut", "c", "y"),
               ("xl1", "y", "o1"), ("xl2", "y", "o2"), ("xl3", "y", "o3"), ("xl4", "y", "o4"))]
    p = _prelude(inv)
    v = corner.vdd_V
    deck = run.render("tri_fo4.sp", title=f"inv_1 {corner.name}", temp=p["temp"], gmin=p["gmin"],
                      model_lib=p["model_lib"], section=p["section"], netlist=p["netlist"],
                      stages="\n".join(stages), vdd=p["vdd"], window=f"{START_WINDOW_S:g}",
                      growths=GROWTHS, coarse_points=COARSE_POINTS, steps=STEPS_PER_EDGE,
                      vsettle=f"{SETTLE_FRAC * v:g}", vlo=f"{0.2 * v:g}", vhi=f"{0.8 * v:g}", vmid=f"{0.5 * v:g}")
    r = run.simulate(f"inv_1_fo4_{corner.name}", deck, ("growths", "cell_rise", "cell_fall", "yend"))
    if r["yend"] < (1 - SETTLE_FRAC) * v:
        raise run.OracleError(f"oracle FO4 inv_1 {corner.name}: y ended at {r['yend']:.4g} V in the fine pass")
    return (r["cell_rise"] + r["cell_fall"]) / 2


def pull_ohm(dut: Dut) -> float:
    """The disable test load's pull resistor: ``RPULL_OHM``, below the shipped supplies x the FO4
    delay ratio (corner / ``REF_CORNER``) of the extracted inv_1 beside the DUT's netlist."""
    if not near_threshold(dut.corner):
        return RPULL_OHM
    inv = dut.netlist.parent / "inv_1.spice"
    if not inv.exists():
        raise FileNotFoundError(f"{inv}: the extracted inv_1 the pull resistor at {dut.corner.name} is scaled by")
    return RPULL_OHM * fo4_delay_s(inv, dut.corner) / fo4_delay_s(inv, Corner.parse(REF_CORNER))


def _need_equal_thresholds(lib: Library) -> None:
    th = lib.thresholds
    if (th["slew_lower_threshold_pct_rise"], th["slew_upper_threshold_pct_rise"], th["output_threshold_pct_rise"]) \
            != (th["slew_lower_threshold_pct_fall"], th["slew_upper_threshold_pct_fall"], th["output_threshold_pct_fall"]):
        raise ValueError(f"{lib.path}: rise and fall output/slew thresholds differ; the oracle needs them equal")


def _edge_block(lib: Library, r: Run, key: str, rpull: float | None, window: str) -> str:
    vdd = lib.vdd_V
    th = lib.thresholds
    in_rising = {"data": bool(r.a), "enable": False, "disable": True}[r.kind]
    ramp = comb.ramp_s(lib, r.slew, in_rising)
    t0 = ramp
    const = lambda v: comb.pwl([(0, v), (1, v)])
    edge = lambda v0, v1: comb.pwl([(0, v0), (t0, v0), (t0 + ramp, v1)])
    a_pwl = edge(vdd * (1 - r.a), vdd * r.a) if r.kind == "data" else const(vdd * r.a)
    te_pwl = {"data": const(0), "enable": edge(vdd, 0), "disable": edge(0, vdd)}[r.kind]
    if r.kind == "enable":       # hold Z at the rail it leaves, let go before the TE_B edge
        gz = comb.pwl([(0, G_HOLD_S), (t0 - RELEASE_FRAC * ramp, G_HOLD_S), (t0, 0)])
        lz = const(vdd * (1 - r.z_final))
    elif r.kind == "disable":    # test load: pull to the rail Z is released towards
        gz, lz = const(1 / rpull), const(vdd * r.z_final)
    else:
        gz, lz = const(0), const(0)
    if r.kind == "disable":      # Z left its driven level by DISABLE_FRAC x VDD
        zw, zc = 1, (1 if r.z_final else -1) * DISABLE_FRAC * vdd
    else:
        zw, zc = 0, vdd * th["output_threshold_pct_rise"] / 100
    d = "rise" if in_rising else "fall"
    what = (f"{r.kind} A={r.a} {'A' if r.kind == 'data' else 'TE_B'} {d} slew {r.slew:g} load {r.load:g}"
            f" -> Z to {r.z_final}" + (f", pull {rpull:.6g} ohm" if r.kind == "disable" else ""))
    return run.render("tri_edge.sp", key=key, what=what, cload=f"{r.load * lib.cap_F:.6e}",
                      a_pwl=a_pwl, te_pwl=te_pwl, gz_pwl=gz, lz_pwl=lz, growths=GROWTHS,
                      vfinal=f"{vdd * r.z_final:g}", vsettle=f"{SETTLE_FRAC * vdd:g}",
                      window=window, window_min=f"{START_WINDOW_S:g}", t0=f"{t0:.9e}", ramp=f"{ramp:.9e}",
                      coarse_points=COARSE_POINTS, steps=STEPS_PER_EDGE,
                      vlo=f"{vdd * th['slew_lower_threshold_pct_rise'] / 100:g}",
                      vhi=f"{vdd * th['slew_upper_threshold_pct_rise'] / 100:g}",
                      late="hi" if r.z_final else "lo", rel="a" if r.kind == "data" else "te_b",
                      vin=f"{vdd * th[f'input_threshold_pct_{d}'] / 100:g}", zw=zw, zc=f"{zc:g}")


def _leak_block(lib: Library, state: dict, key: str, gmin: float) -> str:
    vdd = lib.vdd_V
    return run.render("tri_leak.sp", key=key, a=state["A"], te_b=state["TE_B"], gmin=f"{gmin:g}",
                      va=f"{vdd * state['A']:g}", vte_b=f"{vdd * state['TE_B']:g}", vdd=f"{vdd:g}")



def _session(dut: Dut, lib: Library, runs: list[Run], whens: list[str], rpull: float | None, tag: str,
             info: dict) -> tuple[dict, str]:
    """One ngspice session: every run in ``runs`` (keys e<k>; each coarse pass starts at the last
    settled window / 4, at least ``START_WINDOW_S``), then the leakage of ``whens`` at ``GMIN_S``
    (l<k>) and ``GMIN_ALT_S`` (m<k>).  Returns the results and the deck's path."""
    blocks = [f"set s_wlast = {START_WINDOW_S:g}"]
    for k, r in enumerate(runs):
        blocks.append(_edge_block(lib, r, f"e{k}", rpull, "$s_wlast / 4"))
    expect = [f"e{k}_{m}" for k in range(len(runs)) for m in ("growths", "t_in", "z0", "vth", "t_mid", "t_lo",
                                                              "t_hi", "vend")]
    if whens:
        for pre, g in (("l", GMIN_S), ("m", GMIN_ALT_S)):
            blocks.append(f"option gmin={g:g}")
            blocks += [_leak_block(lib, logic.state_of(w, list(PINS)), f"{pre}{k}", g) for k, w in enumerate(whens)]
            expect += [f"{pre}{k}_{m}" for k in range(len(whens)) for m in ("p", "z")]
        blocks.append(f"option gmin={GMIN_S:g}")
    deck = run.render("tri_session.sp", title=f"{dut.cell} {dut.corner.name} {tag}", **_prelude(dut),
                      dut=dut.instance({}), blocks="\n".join(blocks))
    name = f"{dut.cell}_tri_{tag}"
    t = time.perf_counter()
    try:
        res = run.simulate(name, deck, tuple(expect))
    except run.OracleError as e:
        raise run.OracleError(f"{e} (an edge run e<k> with no e<k>_growths result did not settle "
                              f"in {GROWTHS} window growths)") from e
    info.setdefault("session_s", {})[tag] = round(time.perf_counter() - t, 1)
    return res, f"oracle deck {run.deck_path(name, deck)}"


def points(tab: Table, frac: tuple[float, float] = (0.5, 0.5)) -> list[tuple[str, float, float]]:
    """The table's first point, and the off-grid point at ``frac`` of the way (index space) between
    its two smallest indices of each axis (the midpoint unless ``offgrid_frac`` moves it)."""
    if tab.index_2 is None:
        raise ValueError("a tristate timing table without index_2")
    i1, i2 = tab.index_1, tab.index_2
    out = [(f"table ({i1[0]:g}, {i2[0]:g})", float(i1[0]), float(i2[0]))]
    if len(i1) > 1 and len(i2) > 1:
        m1, m2 = i1[0] + frac[0] * (i1[1] - i1[0]), i2[0] + frac[1] * (i2[1] - i2[0])
        out.append((f"off-grid ({m1:.4g}, {m2:.4g})", float(m1), float(m2)))
    return out


def offgrid_frac(t: Timing) -> tuple[float, float]:
    """The first of ``OFFGRID`` where the Liberty's cell_rise and cell_fall differ by more than
    ``SEPARATION`` (so a rise/fall swap cannot pass); the midpoint if none does."""
    cr, cf = t.tables.get("cell_rise"), t.tables.get("cell_fall")
    if cr is None or cf is None:
        return OFFGRID[0]
    for f in OFFGRID:
        _, x1, x2 = points(cr, f)[-1]
        r, fl = cr.at(x1, x2), cf.at(x1, x2)
        if abs(r - fl) > SEPARATION * min(abs(r), abs(fl)):
            return f
    return OFFGRID[0]


def _a_for(function: str, z: int) -> int:
    """A's level at which the enabled cell drives Z to ``z``."""
    hits = [a for a in (0, 1) if logic.ev(function, {"A": a}) == z]
    if len(hits) != 1:
        raise ValueError(f"function {function!r}: {len(hits)} levels of A drive Z to {z}")
    return hits[0]


def plan(lib: Library, cell: str) -> list[Entry]:
    """Every timing entry of Z the oracle compares (data, enable, disable; both points)."""
    z = lib.cells[cell].pins["Z"]
    out = []
    for t in z.timing:
        kind = KIND.get(t.timing_type)
        if kind is None or t.related_pin != ("A" if kind == "data" else "TE_B"):
            continue
        if kind == "data" and t.when and logic.state_of(t.when, ["TE_B"])["TE_B"] != 0:
            raise ValueError(f"{cell} A->Z when {t.when!r}: the data arc is enabled only with TE_B low")
        arc = f"{t.related_pin}->Z {t.timing_type}" + (f" when {t.when}" if t.when else "")
        frac = offgrid_frac(t)
        for name, tab in t.tables.items():
            if name not in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                continue
            zf = int("rise" in name)
            a = _a_for(z.function, zf if kind != "disable" else 1 - zf)
            mk = lambda x1, x2: Run(kind, a, float(x1), C_TEST_PF if kind == "disable" else float(x2), zf)
            what = "delay" if name.startswith("cell_") else "transition"
            for label, x1, x2 in points(tab, frac):
                e = Entry(arc, name, label, tab.at(x1, x2), mk(x1, x2), what, x=(x1, x2))
                if label.startswith("off-grid"):
                    ax = (tab.index_1[:2], tab.index_2[:2])
                    e.axes = ax
                    e.corners = tuple(mk(u, v) for u in ax[0] for v in ax[1])
                out.append(e)
    return out


def _edges(lib: Library, runs: list[Run], res: dict, where: str) -> dict[Run, dict]:
    """Delay and transition (s) of every run, after checking Z started and ended where it must."""
    vdd = lib.vdd_V
    out = {}
    for k, r in enumerate(runs):
        g = lambda m: res[f"e{k}_{m}"]
        start, final = vdd * (1 - r.z_final), vdd * r.z_final
        if r.kind != "disable" and abs(g("z0") - start) > SETTLE_FRAC * vdd:
            raise run.OracleError(f"{where} e{k} ({r}): Z started at {g('z0'):.4g} V, not at {start:g} V")
        if r.kind == "disable" and abs(g("z0") - start) > 0.5 * vdd:
            raise run.OracleError(f"{where} e{k} ({r}): driven level {g('z0'):.4g} V is nearer the rail "
                                  f"the pull goes to: the test load overpowers the driver")
        if abs(g("vend") - final) > 2 * SETTLE_FRAC * vdd:
            raise run.OracleError(f"{where} e{k} ({r}): Z ended at {g('vend'):.4g} V, not near {final:g} V")
        out[r] = {"delay": g("t_mid") - g("t_in"),
                  "transition": abs(g("t_hi") - g("t_lo")) / lib.thresholds["slew_derate_from_library"],
                  "z0": g("z0"), "growths": int(g("growths"))}
    return out


def _comb_edges(dut: Dut, lib: Library, runs: list[Run]) -> dict[Run, dict]:
    """The data runs through ``comb.edges`` (its own sessions and coarse/fine passes)."""
    specs = {r: comb.EdgeSpec("A", "Z", (("TE_B", 0),), bool(r.a), r.slew, r.load) for r in runs}
    got = comb.edges(dut, lib, ["A", "TE_B"], ["Z"], list(specs.values()))
    out = {}
    for r, e in specs.items():
        m = got[e]
        if m.out_dir != ("rise" if r.z_final else "fall"):
            raise run.OracleError(f"oracle {dut.cell} {dut.corner.name} arcs (comb.edges): {e} gave Z {m.out_dir}, "
                                  f"not {'rise' if r.z_final else 'fall'}")
        out[r] = {"delay": m.delay_s, "transition": m.transition_s}
    return out


def measure(dut: Dut, lib: Library, cell: str = "ebufn_2", rpull_ohm: float | None = None,
            data: str = "own", workers: int = 2) -> tuple[list[Entry], dict, dict]:
    """Oracle values of every planned entry and of leakage: (entries, results by run, info).
    Two sessions side by side: data, enable and leakage; disable (after the FO4 decks below the
    shipped supplies).  ``data="comb"`` runs the data arcs through ``comb.edges`` instead."""
    _need_equal_thresholds(lib)
    if data not in ("own", "comb"):
        raise ValueError(f"data={data!r}: own or comb")
    entries = plan(lib, cell)
    runs = list(dict.fromkeys(r for e in entries for r in (e.run, *e.corners)))
    driven = [r for r in runs if r.kind == "enable" or (r.kind == "data" and data == "own")]
    released = [r for r in runs if r.kind == "disable"]
    by_comb = [r for r in runs if r.kind == "data" and data == "comb"]
    whens = [w for w in lib.cells[cell].leakage if w]
    info: dict = {}

    def first():
        res, deck = _session(dut, lib, driven, whens, None, "driven", info)
        return _edges(lib, driven, res, deck), res, deck

    def second():
        t = time.perf_counter()
        info["rpull_ohm"] = rpull_ohm if rpull_ohm is not None else pull_ohm(dut)
        info.setdefault("session_s", {})["pull"] = round(time.perf_counter() - t, 1)
        if not released:
            return {}
        res, deck = _session(dut, lib, released, [], info["rpull_ohm"], "released", info)
        return _edges(lib, released, res, deck)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        f1, f2 = pool.submit(first), pool.submit(second)
        f3 = pool.submit(_comb_edges, dut, lib, by_comb) if by_comb else None
        edges, res, deck = f1.result()
        edges.update(f2.result())
        if f3:
            edges.update(f3.result())
    info["leakage_W"] = {w: res[f"l{k}_p"] for k, w in enumerate(whens)}
    info["leakage_alt_W"] = {w: res[f"m{k}_p"] for k, w in enumerate(whens)}
    for w, p in info["leakage_W"].items():
        alt = info["leakage_alt_W"][w]
        if p <= 0 or abs(p - alt) > TOL_LEAKAGE / 2 * abs(alt):
            raise run.OracleError(f"{deck}: leakage {w} {p:.4g} W at gmin {GMIN_S:g} S, {alt:.4g} W "
                                  f"at {GMIN_ALT_S:g} S: not settled in gmin within {TOL_LEAKAGE / 2:.1%}")
    info["leakage_z_V"] = {w: res[f"l{k}_z"] for k, w in enumerate(whens)}
    info["disable_z0_V"] = {f"{'0->Z' if r.z_final else '1->Z'} slew {r.slew:g}": edges[r]["z0"] for r in released}
    info["growths"] = {f"{r.kind} z{r.z_final} slew {r.slew:g} load {r.load:g}": edges[r].get("growths")
                       for r in runs}
    return entries, edges, info


def _tol(e: Entry) -> float:
    return TOL_DELAY if e.what == "delay" else TOL_TRANSITION


def interpolation_error(e: Entry, edges: dict) -> float:
    """Off-grid entry: (our bilinear value from our four table points - our own value) / |our value|."""
    vals = np.array([edges[r][e.what] for r in e.corners]).reshape(2, 2)
    own = Table(np.asarray(e.axes[0], float), np.asarray(e.axes[1], float), vals).at(*e.x)
    mine = edges[e.run][e.what]
    return (own - mine) / abs(mine)


def check(dut: Dut, lib: Library, cell: str = "ebufn_2", rpull_ohm: float | None = None,
          data: str = "own", info: dict | None = None) -> list[Row]:
    """Rows for the data, enable and disable entries of Z at both points, every leakage_power
    state and cell_leakage_power.  An off-grid row's tol is its table tolerance plus the
    interpolation error our own values show there (``interpolation_error``)."""
    entries, edges, inf = measure(dut, lib, cell, rpull_ohm, data)
    corner = dut.corner.name
    rows = []
    for e in entries:
        tol = _tol(e)
        if e.corners:
            ie = interpolation_error(e, edges)
            inf.setdefault("interpolation_error", {})[f"{e.arc} {e.entry_type} {e.point}"] = ie
            tol += abs(ie)
        rows.append(Row(corner, cell, e.arc, e.entry_type, e.point, e.liberty, edges[e.run][e.what] / lib.time_s, tol))
    # timing_sense of the data arc: the data runs above made Z cross 50 % towards A's new level
    # (a run whose Z does not get there is an error), so Z follows A: positive_unate
    data = [t for t in lib.cells[cell].pins["Z"].timing if t.timing_type == "combinational"]
    for t in data:
        rows.append(Row(corner, cell, f"A->Z combinational when {t.when}" if t.when else "A->Z combinational",
                        "timing_sense", "input rise -> output direction", comb.SENSE.get(t.timing_sense, 0.0),
                        1.0, 0.0))
    c = lib.cells[cell]
    leak = inf["leakage_W"]
    for w, p in leak.items():
        rows.append(Row(corner, cell, "leakage", "leakage_power", w, c.leakage[w], p / lib.leak_W, TOL_LEAKAGE))
    if leak and c.cell_leakage_power is not None:
        rows.append(Row(corner, cell, "leakage", "cell_leakage_power", f"mean of {len(leak)} states",
                        c.cell_leakage_power, float(np.mean(list(leak.values()))) / lib.leak_W, TOL_LEAKAGE))
    partner = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
                "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    got = {(r.arc, r.point, r.entry_type): r for r in rows}
    inf["swap_missed"] = [f"{r.arc} {r.entry_type} {r.point}" for r in rows if r.entry_type in partner
                          and (q := got.get((r.arc, r.point, partner[r.entry_type])))
                          and abs(q.liberty - r.oracle) <= r.tol * abs(r.oracle)]
    if info is not None:
        info.update(inf)
    return rows
