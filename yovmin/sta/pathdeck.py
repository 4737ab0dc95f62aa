"""Write a path's netlist ourselves where OpenSTA 3.1.0's write_path_spice cannot.

write_path_spice segfaults on any stage whose input pin is not in the driver pin's Liberty
``function``: ebufn_2 TE_B->Z (function "A", three_state "TE_B"), and equally a clear arc
such as dfrtp_1 RESET_B->Q.  WriteSpice::gatePortValues builds a BDD of the function and
asks it for the input pin's variable (Bdd::findNode); a pin that is not in the function has
none, and Cudd_NodeReadIndex(nullptr) dereferences it (reproduced on a dfrtp_1 -> ebufn_2
case: SIGSEGV at ``and $~1,%rdi; mov (%rdi),%eax``, CUDD's Cudd_Regular(node)->index).

This module writes the same netlist from decks/path_netlist.sp and path_netlist_stage.sp:
the input source (clock or port ramp), one subckt per stage holding the gate, its side
inputs as DC sources, the other cells on the driven net as loads (their other inputs low,
as OpenSTA writes them) and a 1e-4 ohm wire from the driver to every load pin.  Node and
source names follow OpenSTA's (``inst/PIN``, ``vN node 0 value``), so that
:func:`yovmin.sta.replay.build` sensitises, loads and measures it unchanged.

  stage k:   gate input --|gate>-- driver --R-- path load (next stage's gate input)
                                          `--R-- side loads (cells with other inputs low)
"""
from __future__ import annotations

from pathlib import Path

from yovmin.spice.deck import fill, num
from yovmin.sta import pathspice as ps

DECKS = Path(__file__).parent / "decks"
WIRE_OHM = 1e-4          # OpenSTA's short_ckt_resistance_ (wire_resistors raises it to 1 ohm)
CLOCK_CYCLES = 3         # as WritePathSpice clk_cycle_count_
SUPPLY_V = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


def _rail_to_rail_s(slew_s: float, th: dict, rf: str) -> float:
    return slew_s * th["slew_derate_from_library"] / (
        (th[f"slew_upper_threshold_pct_{rf}"] - th[f"slew_lower_threshold_pct_{rf}"]) / 100.0)


def _edge(rf: str, t_mid: float, slew_s: float, vdd: float, th: dict) -> list[tuple[float, float]]:
    """PWL points of one ramp crossing the input threshold at ``t_mid``."""
    dt = _rail_to_rail_s(slew_s, th, rf)
    v0, v1 = (0.0, vdd) if rf == "rise" else (vdd, 0.0)
    t0 = t_mid - dt * th[f"input_threshold_pct_{rf}"] / 100.0
    return ([(t0, v0)] if t0 > 0 else []) + [(t0 + dt, v1)]


def _pwl(node: str, pts: list[tuple[float, float]]) -> str:
    return f"v1 {node} 0 pwl(\n" + "".join(f"+{t:.6e} {v:.6g}\n" for t, v in pts) + "+)"


def clock_source(node: str, period_s: float, slew_s: float, vdd: float, th: dict) -> str:
    """The clock as WritePathSpice writes it: rising at period/10 + k * period, falling half a
    period later, for three cycles.

    >>> th = {"slew_derate_from_library": 1.0, "input_threshold_pct_rise": 50.0,
    ...       "input_threshold_pct_fall": 50.0, "slew_lower_threshold_pct_rise": 20.0,
    ...       "slew_upper_threshold_pct_rise": 80.0, "slew_lower_threshold_pct_fall": 20.0,
    ...       "slew_upper_threshold_pct_fall": 80.0}
    >>> [round(t * 1e12, 3) for t in ps.edges(ps.source_pwl(clock_source("clk", 1e-9, 60e-12, 1.8, th),
    ...                                                       "clk"), 1.8, "rise")]
    [100.0, 1100.0, 2100.0]
    """
    pts = [(0.0, 0.0)]
    for k in range(CLOCK_CYCLES):
        t = period_s / 10 + k * period_s
        pts += _edge("rise", t, slew_s, vdd, th) + _edge("fall", t + period_s / 2, slew_s, vdd, th)
    pts.append((CLOCK_CYCLES * period_s + period_s / 10, 0.0))
    return _pwl(node, pts)


def port_source(node: str, rf: str, slew_s: float, end_s: float, vdd: float, th: dict) -> str:
    """An input port's one ramp, starting at 0 as WritePathSpice writes it."""
    dt = _rail_to_rail_s(slew_s, th, rf)
    v0, v1 = (0.0, vdd) if rf == "rise" else (vdd, 0.0)
    mid = dt * th[f"input_threshold_pct_{rf}"] / 100.0
    return _pwl(node, [(0.0, v0)] + _edge(rf, mid, slew_s, vdd, th) + [(max(end_s, 2 * dt), v1)])


def _instance(inst: str, cell: str, ports: dict) -> str:
    return f"x{inst} {' '.join(f'{inst}/{p}' for p in ports[cell])} {cell}"


def _sources(inst: str, cell: str, ports: dict, inputs: list[str], skip: set[str], vdd: float) -> list[str]:
    """Supplies at their rails and every input not in ``skip`` low (replay sets side inputs)."""
    vals = []
    for p in ports[cell]:
        if p in SUPPLY_V:
            vals.append((p, vdd * SUPPLY_V[p]))
        elif p in inputs and f"{inst}/{p}" not in skip:
            vals.append((p, 0.0))
    return [f"v{{i}} {inst}/{p} 0 {v:.3f}" for p, v in vals]


def _stage(name: str, nodes: list[str], gate_title: str, gate: list[str], loads: list[str],
           net: str, wires: list[str]) -> str:
    return fill((DECKS / "path_netlist_stage.sp").read_text(), {
        "name": name, "ports": " ".join(nodes), "gate_title": gate_title, "gate": "\n".join(gate),
        "loads": "\n".join(loads), "net": net, "wires": "\n".join(wires)}, "path_netlist_stage.sp")


def _number(lines: list[str]) -> list[str]:
    """Number the stage's V sources v1, v2, ... (each stage subckt counts from 1, as OpenSTA)."""
    out, k = [], 0
    for line in lines:
        if line.startswith("v{i}"):
            k += 1
            line = f"v{k}" + line[4:]
        out.append(line)
    return out


def write(path: ps.Path, stages: list[ps.Stage], ports: dict, inputs: dict, vdd: float, th: dict,
          time_s: float, clock_node: str, period_s: float, title: str) -> str:
    """The netlist of ``path`` (points, LOAD lines and report_dcalc stages, library units).

    ``ports``: cell -> subckt port order; ``inputs``: cell -> Liberty input pins.  A register
    start gets the clock on ``clock_node`` (period ``period_s``, slew of its clock->output
    stage); a port start its own ramp with STA's slew at the port.
    """
    pts = [p.pin for p in path.points]
    registered = bool(stages) and stages[0].to_pin == pts[0]
    if registered:
        first = (clock_node, stages[0].from_pin)
        source = clock_source(clock_node, period_s, stages[0].in_slew * time_s, vdd, th)
    else:
        p0 = path.points[0]
        first = (p0.pin, pts[1])
        arrival_s = (path.points[-1].arrival - p0.arrival) * time_s
        source = port_source(p0.pin, p0.rf, p0.slew * time_s, 4 * arrival_s, vdd, th)
    instances = [f"xstage1 {first[0]} {first[1]} stage1"]
    subckts = [_stage("stage1", list(first), "none: input source", [], [], first[0],
                      [f"R1 {first[0]} {first[1]} {WIRE_OHM:.3e}"])]
    written: set[str] = set()
    for k, st in enumerate(stages, start=2):
        if st.to_pin not in pts or pts.index(st.to_pin) + 1 >= len(pts):
            raise ps.PathDeckError(f"path {path.index}: stage {st.arc} of {st.instance} drives no later point")
        load = pts[pts.index(st.to_pin) + 1]
        nodes = [st.from_pin, st.to_pin, load]
        instances.append(f"xstage{k} {' '.join(nodes)} stage{k}")
        gate = [_instance(st.instance, st.cell, ports)] + _sources(
            st.instance, st.cell, ports, inputs[st.cell], {st.from_pin}, vdd)
        net = {load: "", **dict(path.loads.get(st.to_pin, []))}
        side, wires = [], []
        for pin in sorted(net):
            wires.append(f"R{len(wires) + 1} {st.to_pin} {pin} {WIRE_OHM:.3e}")
            inst, cell = pin.rsplit("/", 1)[0], net[pin]
            if pin == load or cell == "port" or "/" not in pin or inst in written:
                continue
            written.add(inst)
            side += [_instance(inst, cell, ports)] + _sources(inst, cell, ports, inputs[cell], set(net), vdd)
        body = _number(gate + side)
        subckts.append(_stage(f"stage{k}", nodes, f"{st.instance} {st.arc}", body[:len(gate)],
                              body[len(gate):], st.to_pin, wires))
    return fill((DECKS / "path_netlist.sp").read_text(), {
        "title": title, "source": source, "instances": "\n".join(instances),
        "subckts": "\n".join(subckts)}, "path_netlist.sp")
