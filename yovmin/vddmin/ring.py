"""Ring-oscillator VDDmin of one mismatch sample, found inside one ngspice session.

The ring is ``decks/stage.sp`` (one line) rendered once per stage and joined into
``decks/ring.sp``.  The session draws the sample's devices once (``.option seed``) and
keeps them through every ``alter``/``tran`` of the bisection; the deck proves it by
printing each probed device's ``vth`` at the same operating point before and after
the bisection, and :func:`parse` refuses a sample where they differ.

Oscillation criterion (measured in the last half of each window, node y1): at least
``K_CYCLES`` rising crossings of an upper and falling crossings of a lower threshold.
``criterion="swing"`` (the default) puts them at mid +- 10 % VDD, mid being the middle
of the node's range in that half: a sustained peak-to-peak swing of 20 % VDD, which is
what the paper's level-shifting output buffer detects.  ``criterion="full"`` puts them
at 10 % and 90 % VDD (logic-level full swing); the weak pfet_01v8_hvt keeps the high
level of a slow ring below 90 % for tens of mV above the point where it stops, so this
criterion reads VDDmin higher (measured on one 11-stage sample: 233 vs 196 mV).
The window is ``2 (K+1)`` periods extrapolated from the period measured at the lowest
passing supply, growing by a factor ``g`` per -50 mV (``g`` starts at ``GROWTH`` and is
raised to 1.5x the ratio measured between successive coarse steps).  A failing supply
is re-run once with a ``CONFIRM_FACTOR`` times longer window before it counts.
VDDmin is the lowest supply on a 1 mV grid that passes, the next one below failing.
Each transient starts with ``uic`` from 0 V on every node, stage 1's input held low until
the chain has settled (see ``decks/ring.sp``).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from yovmin import kit
from yovmin.extract import netlist, r_shorted_netlist
from yovmin.spice import deck
from yovmin.spice.ngspice import Job, SimulationError

DECKS = Path(__file__).parent / "decks"
GATES = ("inv_1", "nand2_1", "nand3_1")
LIBS = ("combined", "ngspice")
# Extracted cells: "rc" = the full R+C extraction (every row in reports/vddmin.csv); "c" =
# parasitic R shorted, C kept (extract.r_shorted_netlist), tried as a speed-up and rejected:
# same per-sample VDDmin at 25 C (inv_1 x11 seed 7, 10 of 10) but not at -40 C (inv_1 x11
# seed 1: 9 of 100 equal, c - rc -12..+7 mV ring, -5..+7 mV chain).
PARASITICS = ("rc", "c")
K_CYCLES = 3
CRITERIA = {"swing": (1, 0.1, -0.1), "full": (0, 0.9, 0.1)}  # (weight of mid, hi, lo as fractions of VDD)
RES_MV = 1
COARSE_MV = 50
V_START = 0.6
V_FLOOR = 0.03
GROWTH = 6.0
CONFIRM_FACTOR = 4
# Every ring/chain/mismatch deck sets gmin (ngspice's default is 1e-12 S, the same value
# the subvt decks lower): 1e-12 S from every node to ground is a current comparable to a
# pfet_01v8_hvt's subthreshold current near 0.15 V and raised the 11-stage chain VDDmin
# from 136 to 190 mV at 25 C and from 269 to 438 mV at -40 C (same seeds).
GMIN_S = 1e-15
VNTOL_V = 1e-4  # Newton voltage tolerance in ring/chain decks; measured reason in decks/ring.sp
STAGE_DELAY_GUESS_S = 0.2e-6  # per stage at V_START, 25 C; the deck quadruples the window up to 3 times
# Window growths at V_START before a ring that never oscillated is an error naming the deck
# ("no_oscillation_at_start", see parse).  The count is written in decks/ring.sp as
# "if tries gt 3" (a placeholder there would re-key every cached ring deck);
# tests/unit/test_count_limits.py checks that the two agree.
START_WINDOW_GROWTHS = 3


@dataclass(frozen=True)
class Setup:
    """What one sample's deck depends on besides its seed."""
    gate: str
    stages: int
    temp_C: float
    lib: str = "combined"
    kind: str = "schematic"
    criterion: str = "swing"
    parasitics: str = "rc"

    def __post_init__(self):
        if self.gate not in GATES:
            raise ValueError(f"unknown gate {self.gate!r}: one of {', '.join(GATES)}")
        if self.stages < 3 or self.stages % 2 == 0:
            raise ValueError(f"a ring needs an odd number of stages >= 3, not {self.stages}")
        if self.lib not in LIBS:
            raise ValueError(f"unknown model library {self.lib!r}: one of {', '.join(LIBS)}")
        if self.criterion not in CRITERIA:
            raise ValueError(f"unknown oscillation criterion {self.criterion!r}: one of {', '.join(CRITERIA)}")
        if self.parasitics not in PARASITICS:
            raise ValueError(f"unknown parasitics {self.parasitics!r}: one of {', '.join(PARASITICS)}")


def stage_ports(gate: str, inp: str, out: str) -> str:
    """Port list in the kit order: signal on A, other inputs tied to VPWR (as in the paper)."""
    names = kit.kit_subckt_ports(gate)
    m = {"A": inp, "Y": out, "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
    return " ".join(m.get(p, "vpwr") for p in names)


def devices(cell_netlist: Path) -> list[tuple[str, str]]:
    """(instance name, model) of each transistor of the cell subckt, in netlist order."""
    out = []
    for line in Path(cell_netlist).read_text().splitlines():
        tok = line.split()
        if tok and tok[0][0] in "Xx":
            model = next(t for t in reversed(tok) if "=" not in t)
            if model.startswith("sky130_fd_pr__"):
                out.append((tok[0].lower(), model.lower()))
    if not out:
        raise kit.KitError(f"no transistors found in cell netlist {cell_netlist}")
    return out


def stage_lines(gate: str, stages: int, inputs: list[str]) -> str:
    tmpl = (DECKS / "stage.sp").read_text()
    sub = kit.cell_name(gate)
    return "".join(deck.fill(tmpl, {"k": k, "ports": stage_ports(gate, inputs[k - 1], f"y{k}"),
                                    "subckt": sub}, "stage.sp")
                   for k in range(1, stages + 1))


def vth_probes(cell_netlist: Path, stages: int, tag: str) -> str:
    """Control lines echoing vth of every device of stage 1 and of the last stage."""
    tmpl = (DECKS / "vth_probe.sp").read_text()
    return "".join(deck.fill(tmpl, {"k": k, "dev": d, "model": m, "tag": f"{tag}_x{k}"}, "vth_probe.sp")
                   for k in sorted({1, stages}) for d, m in devices(cell_netlist))


def window0_s(stages: int) -> float:
    return 2 * (K_CYCLES + 1) * 2 * stages * STAGE_DELAY_GUESS_S


def cell_netlist(s: Setup) -> Path:
    """The cell netlist the ring and chain decks of ``s`` include (the same file for both)."""
    if s.kind == "extracted" and s.parasitics == "c":
        return r_shorted_netlist(s.gate)
    return netlist(s.gate, s.kind)


def common_values(s: Setup, seed: int) -> dict:
    cell = cell_netlist(s)
    return {"temp_C": deck.num(s.temp_C), "seed": int(seed), "model_lib": str(kit.model_lib(s.lib)),
            "gmin": deck.num(GMIN_S), "vntol": deck.num(VNTOL_V), "cell_netlist": str(cell), "gate": s.gate, "stages": s.stages,
            "v_start": deck.num(V_START), "v_floor": deck.num(V_FLOOR), "coarse_mV": COARSE_MV,
            "res_mV": RES_MV,
            "vth_first": vth_probes(cell, s.stages, "first"),
            "vth_last": vth_probes(cell, s.stages, "last")}


def ring_deck(s: Setup, seed: int) -> str:
    values = common_values(s, seed)
    values.update(
        stage_lines=stage_lines(s.gate, s.stages, [f"y{k - 1}" for k in range(1, s.stages + 1)]),
        growth=deck.num(GROWTH), k_cycles=K_CYCLES, tw0_s=deck.num(window0_s(s.stages)),
        mid_w=CRITERIA[s.criterion][0], hi_frac=deck.num(CRITERIA[s.criterion][1]),
        lo_frac=deck.num(CRITERIA[s.criterion][2]), confirm_factor=CONFIRM_FACTOR)
    return deck.render(DECKS / "ring.sp", values, f"ring {s.gate} x{s.stages} {s.temp_C} C seed {seed}")


def job(s: Setup, seed: int, label: str = "") -> Job:
    return Job(name=f"ring_{s.gate}_{s.stages}_{s.temp_C:g}C_{s.lib}_{s.criterion}_{seed}", deck=ring_deck(s, seed),
               expect=("vddmin_mV", "vfail_mV", "steps"), label=label)


def parse(name: str, res: dict) -> dict:
    """Check a sample's results (devices unchanged, bisection closed); return its figures."""
    flags = {"no_oscillation_at_start": f"no oscillation at the start supply {V_START} V",
             "fails_at_start": f"chain levels wrong already at the start supply {V_START} V",
             "below_floor": f"still passing below the floor {V_FLOOR} V",
             "bad_vtc_sweep": "the transfer-curve sweep returned the wrong number of rows"}
    for flag, why in flags.items():
        if flag in res:
            raise SimulationError(Path(name), Path(name), "vddmin_mV", why)
    first = {k[len("vth_first_"):]: v for k, v in res.items() if k.startswith("vth_first_")}
    last = {k[len("vth_last_"):]: v for k, v in res.items() if k.startswith("vth_last_")}
    if not first or first != last:
        raise SimulationError(Path(name), Path(name), "vth",
                              f"devices changed during the session: {first} vs {last}")
    steps = sorted((int(k[4:]), v) for k, v in res.items() if re.fullmatch(r"step\d+", k))
    return {"vddmin_mV": res["vddmin_mV"], "vfail_mV": res["vfail_mV"], "steps": int(res["steps"]),
            "vth": first, "trace": [v for _, v in steps],
            "wall_s": res.get("_wall_s"), "analysis_s": res.get("_analysis_s")}
