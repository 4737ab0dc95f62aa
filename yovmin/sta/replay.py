"""Replay one write_path_spice deck in ngspice with our cell netlists, and compare with STA.

The deck OpenSTA writes is fixed by :mod:`yovmin.sta.pathspice`, wrapped in
decks/path_replay.sp with one decks/path_stage.meas block per stage, and run through the
project's runner (cached by deck).  Thresholds and units come from the Liberty we time with.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass
from pathlib import Path

from yovmin import kit
from yovmin.corners import Corner
from yovmin.spice import ngspice
from yovmin.spice.deck import fill, num, render
from yovmin.characterize.arcs import parse_function
from yovmin.sta import pathspice as ps

DECKS = Path(__file__).parent / "decks"


@dataclass(frozen=True)
class LibInfo:
    """What the replay needs from the Liberty STA read: conventions and per-cell logic."""
    time_s: float
    cap_F: float
    thresholds: dict
    cells: dict   # cell -> {"inputs": [...], "functions": {pin: f}, "three_state": {pin: f},
                  #          "when": {(pin, related_pin): [when, ...]}, "capacitance": {pin: c}}


_ATTR = re.compile(r"^[ \t]*(\w+)[ \t]*:[ \t]*\"?([^\";\n]*)\"?[ \t]*;", re.M)


def _cell_block(text: str, cell: str) -> str:
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        start = text.find(f"cell ({cell})")
    if start < 0:
        raise ps.PathDeckError(f"cell {cell} not in the Liberty being timed")
    depth, i = 0, text.index("{", start)
    while True:
        depth += (text[i] == "{") - (text[i] == "}")
        i += 1
        if depth == 0:
            return text[start:i]


def _groups(text: str, kind: str):
    """(name, body) of the top-level ``kind (name) { ... }`` groups inside a block of text."""
    for m in re.finditer(rf"\b{kind}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*{{", text):
        depth, i = 1, m.end()
        while depth:
            depth += (text[i] == "{") - (text[i] == "}")
            i += 1
        yield m.group(1), text[m.end():i - 1]


def _direct_attrs(body: str) -> dict:
    """Attributes of a group body, not of its subgroups."""
    flat, depth = [], 0
    for ch in body:
        depth += (ch == "{") - (ch == "}")
        flat.append(ch if depth == 0 and ch != "}" else (" " if ch != "\n" else "\n"))
    return {m[1]: m[2].strip() for m in _ATTR.finditer("".join(flat))}


@functools.lru_cache(maxsize=8)
def lib_info(lib_path: str, cells: tuple[str, ...]) -> LibInfo:
    text = Path(lib_path).read_text()
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    head = _direct_attrs(text[text.index("{") + 1:cut.start() if cut else len(text)])
    time_s = kit._unit_seconds(head["time_unit"])
    m = re.search(r"capacitive_load_unit\s*\([\s\\]*([\d.]+)[\s\\]*,[\s\\]*\"?(\w+)", text)
    cap_F = float(m[1]) * {"pf": 1e-12, "ff": 1e-15}[m[2].lower()]
    keys = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
            "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
            "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library")
    thresholds = {k: float(head[k]) for k in keys}
    info = {}
    for cell in cells:
        block = _cell_block(text, cell)
        body = block[block.index("{") + 1:]
        c = {"inputs": [], "functions": {}, "three_state": {}, "when": {}, "capacitance": {}}
        for pin, pbody in _groups(body, "pin"):
            a = _direct_attrs(pbody)
            if a.get("direction") == "input":
                c["inputs"].append(pin)
                c["capacitance"][pin] = float(a.get("capacitance", "nan"))
            if "function" in a:
                c["functions"][pin] = a["function"]
            if "three_state" in a:
                c["three_state"][pin] = a["three_state"]
            for _, tbody in _groups(pbody, "timing"):
                t = _direct_attrs(tbody)
                c["when"].setdefault((pin, t.get("related_pin", "")), []).append(
                    (t.get("timing_sense"), t.get("timing_type", "combinational"), t.get("when")))
        info[cell] = c
    return LibInfo(time_s, cap_F, thresholds, info)


@dataclass
class Replay:
    """A replay deck of one path and how to read its results."""
    path: ps.Path
    stages: list[ps.Stage]
    deck: str
    kind: str
    expect: tuple[str, ...]
    source: str = "write_path_spice"   # who wrote the path netlist: OpenSTA, or yovmin.sta.pathdeck


def _launch(deck: str, path: ps.Path, stages: list[ps.Stage], vdd: float) -> tuple[float, float, float]:
    """(launch time, time after which to measure, clock period or 0) of the path's transition.

    A register start is launched by the second rising clock edge (the first sets the flop to
    the opposite value, whatever state it powered up in); a port start by its own ramp.
    """
    if launched_by_register(path, stages):
        rise = ps.edges(ps.source_pwl(deck, _clock_node(deck, path)), vdd, "rise")
        if len(rise) < 2:
            raise ps.PathDeckError(f"path {path.index}: clock source has fewer than two rising edges")
        period = rise[1] - rise[0]
        return rise[1], rise[1] - 0.3 * period, period
    start = ps.node(path.points[0].pin)
    e = ps.edges(ps.source_pwl(deck, start), vdd, path.points[0].rf)
    if not e:
        raise ps.PathDeckError(f"path {path.index}: no {path.points[0].rf} ramp on {start}")
    return e[0], 0.5 * e[0], 0.0


def _clock_node(deck: str, path: ps.Path) -> str:
    """Node of the one PWL source OpenSTA writes for a register-launched path (the clock)."""
    clk = [line.split()[1] for line in deck.splitlines()
           if line.split()[:1] and line.split()[0].lower().startswith("v") and line.rstrip().lower().endswith("pwl(")]
    if len(clk) != 1:
        raise ps.PathDeckError(f"path {path.index}: expected one clock source, found {clk}")
    return clk[0]


def build(path: ps.Path, dcalc: dict, sta_deck: str, corner: Corner, lib: LibInfo, netlists: dict,
          kind: str, end_cap_F: float, ports: dict, source: str = "write_path_spice",
          stage_measures: bool = True) -> Replay:
    """The replay deck of one path: OpenSTA's netlist, fixed, in our template, with our measures.

    ``stage_measures=False`` measures the path delay alone (same circuit, same stop time): for a
    netlist whose stage outputs may not reach the slew thresholds.  At tt_025C_0v15 a nand3_1
    with its C nMOS length doubled (0.15 -> 0.30 um) holds Y at 107 mV (71 % of VDD; 142 mV
    unchanged) with C low, so its 80 % slew point does not exist while the path still switches.
    """
    vdd = corner.vdd_V
    stages = ps.stages(path, dcalc)
    deck = ps.wire_resistors(ps.rename_nodes(ps.strip_control(sta_deck)))
    registered = launched_by_register(path, stages)
    if registered:
        th = lib.thresholds
        deck = ps.set_ramps(deck, _clock_node(deck, path), stages[0].in_slew * lib.time_s, vdd,
                            th["slew_lower_threshold_pct_rise"], th["slew_upper_threshold_pct_rise"],
                            th["slew_derate_from_library"])
    launch, td, period = _launch(deck, path, stages, vdd)
    for i, st in enumerate(stages):
        if i == 0 and registered:
            deck = _sensitise_register(deck, st, lib.cells[st.cell], vdd, launch - 0.4 * period,
                                       launch - 1.05 * period)
        else:
            deck = _sensitise(deck, st, lib, vdd, launch - 0.4 * period if registered else None)
    loads = []
    end = path.points[-1]
    if "/" in end.pin:
        loads.append(_end_cell(end, ports, vdd, lib.cells[end.cell]["inputs"]))
    else:
        loads.append(ps.end_load(ps.node(end.pin), end_cap_F))
    th = lib.thresholds
    stage_tpl = (DECKS / "path_stage.meas").read_text()
    meas = []
    for i, st in enumerate(stages if stage_measures else ()):
        lo = th[f"slew_lower_threshold_pct_{st.to_rf}"] * vdd / 100
        hi = th[f"slew_upper_threshold_pct_{st.to_rf}"] * vdd / 100
        meas.append(fill(stage_tpl, {
            "name": f"s{i}", "from_node": ps.node(st.from_pin), "to_node": ps.node(st.to_pin),
            "from_rf": st.from_rf, "to_rf": st.to_rf, "td": num(td),
            "v_in": num(th[f"input_threshold_pct_{st.from_rf}"] * vdd / 100),
            "v_out": num(th[f"output_threshold_pct_{st.to_rf}"] * vdd / 100),
            "v_slew_first": num(lo if st.to_rf == "rise" else hi),
            "v_slew_last": num(hi if st.to_rf == "rise" else lo)}, "path_stage.meas"))
    first_rf = stages[0].from_rf if stages else path.points[0].rf
    meas.append(fill((DECKS / "path_total.meas").read_text(), {
        "from_node": ps.node(stages[0].from_pin if stages else path.points[0].pin), "from_rf": first_rf,
        "to_node": ps.node(end.pin), "to_rf": end.rf, "td": num(td),
        "v_in": num(th[f"input_threshold_pct_{first_rf}"] * vdd / 100),
        "v_out": num(th[f"output_threshold_pct_{end.rf}"] * vdd / 100)}, "path_total.meas"))
    arrival_s = sta_path_delay(path, stages) * lib.time_s
    tstop = launch + 3.0 * arrival_s
    cells = ps.cells_in(deck) + ([end.cell] if "/" in end.pin else [])
    text = render(DECKS / "path_replay.sp", {
        "temp_C": num(corner.temp_C), "model_lib": str(kit.model_lib("combined")),
        "model_section": corner.model_section, "netlist_kind": kind,
        "includes": "\n".join(f'.include "{netlists[c]}"' for c in sorted(set(cells))),
        "path": deck, "loads": "\n".join(loads), "initial": "\n".join(_enable_ic(stages, lib, vdd)) or "*",
        "tstep": num(arrival_s / 2000), "tstop": num(tstop), "tmax": num(arrival_s / 500),
        "measures": "\n".join(meas)}, title=f"path {path.index} {path.start} -> {path.end} ({kind}; netlist: {source})")
    expect = tuple(f"s{i}_{q}" for i in range(len(stages) if stage_measures else 0)
                   for q in ("delay", "slew")) + ("path_delay",)
    return Replay(path, stages, text, kind, expect, source)


def launched_by_register(path: ps.Path, stages: list[ps.Stage]) -> bool:
    """True where the first stage is a register's clock->output arc ending at the start point."""
    return bool(stages) and stages[0].to_pin == path.points[0].pin


def sta_path_delay(path: ps.Path, stages: list[ps.Stage]) -> float:
    """STA's delay from the path's first transition (clock pin of a launching register, or the
    start port) to its end, in the library time unit.  An ideal clock arrives at 0."""
    registered = launched_by_register(path, stages)
    return path.points[-1].arrival - (0.0 if registered else path.points[0].arrival)


def _sensitise(deck: str, st: ps.Stage, lib: LibInfo, vdd: float, t_switch: float | None = None) -> str:
    """Set the stage cell's side inputs so that its arc switches as STA timed it.

    A three_state_enable arc (ebufn_2 TE_B falling) drives an output that floated.  On a
    register-launched path the output may be driven before the first clock edge, so its data
    inputs hold the opposite value until ``t_switch`` (between the two clock edges, while the
    output is released) and the final value after; the output's ``.ic`` (:func:`_enable_ic`)
    covers an output released from the start, as on a port-launched path (``t_switch`` None).
    A three_state_disable arc only releases the output: with the path's capacitive loads
    it never moves (Liberty's disable delay is a departure into a test load), so it raises."""
    c = lib.cells[st.cell]
    inst = st.instance
    pin = st.from_pin.rsplit("/", 1)[1]
    out = st.to_pin.rsplit("/", 1)[1]
    if out not in c["functions"]:
        raise ps.PathDeckError(f"{st.cell} pin {out} has no function in the Liberty")
    func = c["functions"][out]
    # the timing groups that can carry this transition, in Liberty order (as STA's arcs are)
    same = st.from_rf == st.to_rf
    groups = [w for sense, kind, w in c["when"].get((out, pin), [])
              if kind == "combinational" and (sense == "non_unate" or (sense == "positive_unate") == same)]
    when = groups[st.arc_index] if st.arc_index < len(groups) else None
    ts = c["three_state"].get(out)
    data = func
    before = {}
    if ts and pin in _pins_of(ts, c["inputs"]):
        state = ps.enable_inputs(data, ts, c["inputs"], pin, st.from_rf, st.to_rf)
        flip = [p for p in _pins_of(data, c["inputs"]) if p in state and p not in _pins_of(ts, c["inputs"])
                and t_switch is not None]
        before = {**state, **{p: 1 - state[p] for p in flip}}
        if flip and parse_function(data)(before) == parse_function(data)(state):
            raise ps.PathDeckError(f"{st.instance} {st.arc}: no data input state gives the opposite output "
                                   "before the enable edge")
    else:
        if ts:
            func = f"({func}) & !({ts})"
        state = ps.side_inputs(func, c["inputs"], pin, st.from_rf, st.to_rf, when)
    ramp = 10e-12
    for p, v in state.items():
        final = num(vdd if v else 0.0, 4)
        if p in before and before[p] != v:
            first = num(vdd if before[p] else 0.0, 4)
            value = f"pwl(0 {first} {num(t_switch)} {first} {num(t_switch + ramp)} {final})"
        else:
            value = final
        deck = ps.set_source(deck, ps.node(f"{inst}/{p}"), value)
    return deck


def _enable_ic(stages: list[ps.Stage], lib: LibInfo, vdd: float) -> list[str]:
    """``.ic`` at the opposite rail for the output of every three_state_enable stage.

    A tristate output that is released from the start (TE_B high until the launching edge)
    has no driven level before its enable edge: its operating point is set by leakage alone.
    ngspice holds a ``.ic`` node at its value for the operating point and releases it for the
    transient, so the output starts where the characterisation deck starts it, at the rail
    opposite to the one it is driven to."""
    out = []
    for st in stages:
        c = lib.cells.get(st.cell, {})
        out_pin, pin = st.to_pin.rsplit("/", 1)[1], st.from_pin.rsplit("/", 1)[1]
        ts = c.get("three_state", {}).get(out_pin)
        if ts and pin in _pins_of(ts, c["inputs"]):
            out.append(f".ic v({ps.node(st.to_pin)})={num(0.0 if st.to_rf == 'rise' else vdd, 4)}")
    return out


def _pins_of(function: str, inputs: list[str]) -> list[str]:
    """The input pins a Liberty function names.

    >>> _pins_of("(A) & !(TE_B)", ["A", "TE_B"])
    ['A', 'TE_B']
    >>> _pins_of("TE_B", ["A", "TE_B"])
    ['TE_B']
    """
    return [p for p in inputs if re.search(rf"(?<![\w]){re.escape(p)}(?![\w])", function)]


def _sensitise_register(deck: str, st: ps.Stage, c: dict, vdd: float, t_mid: float,
                        t_release: float) -> str:
    """Launching flop: D holds the opposite value at the first clock edge and switches at
    ``t_mid`` to the final one for the second.  An active-low asynchronous pin (name ending
    ``_B``) is held active until ``t_release`` (before the first edge): the operating point then
    starts from a defined state, where a free latch starts metastable and stops the transient
    ("timestep too small" inside the flop)."""
    inst = st.instance
    final = 1 if st.to_rf == "rise" else 0
    ramp = 1e-12 * 10
    v0, v1 = (vdd if not final else 0.0), (vdd if final else 0.0)
    for p in c["inputs"]:
        if p == st.from_pin.rsplit("/", 1)[1]:
            continue
        n = ps.node(f"{inst}/{p}")
        if p.endswith("_B"):
            deck = ps.set_source(deck, n, f"pwl(0 0 {num(t_release)} 0 {num(t_release + ramp)} {num(vdd, 4)})")
        elif p == "D":
            deck = ps.set_source(deck, n, f"pwl(0 {num(v0, 4)} {num(t_mid)} {num(v0, 4)} "
                                          f"{num(t_mid + ramp)} {num(v1, 4)})")
    return deck


def _end_cell(end: ps.Point, ports: dict, vdd: float, inputs: list[str]) -> str:
    """The endpoint register, instantiated as the load OpenSTA leaves out: its other inputs low
    (an active-low reset too, so that it starts in a defined state), supplies from their own source."""
    inst, pin = end.pin.rsplit("/", 1)
    nodes = []
    for p in ports[end.cell]:
        if p == pin:
            nodes.append(ps.node(end.pin))
        elif p in ("VPWR", "VPB"):
            nodes.append("end_vdd")
        elif p in ("VGND", "VNB") or p in inputs:
            nodes.append("0")
        else:
            nodes.append(f"end_{p}")
    lines = [f"xend {' '.join(nodes)} {end.cell}", f"vend_vdd end_vdd 0 {num(vdd, 4)}"]
    return "\n".join(lines)


def run(replays: list[Replay], workers: int = 2) -> dict[str, dict]:
    jobs = [ngspice.Job(f"path{r.path.index}_{r.kind}", r.deck, r.expect,
                        label=f"path {r.path.index} ({r.kind}, {len(r.stages)} stages)") for r in replays]
    return ngspice.run_many(jobs, workers=workers, what="path replay")
