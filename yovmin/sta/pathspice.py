"""Make OpenSTA 3.1.0's write_path_spice decks replayable in ngspice with our cell netlists.

What OpenSTA writes, and what we fix (each has a unit test on a deck in tests/cases/):

* It reads the last token of every X line in -lib_subckt_file as a subckt name, which fails
  on sky130 transistor lines (``... w=650000u l=150000u``).  We pass a file of ``.subckt``
  headers only (:func:`subckt_stubs`) and include the real netlists instead
  (:func:`strip_control`, then the replay template).
* It writes ``.measure`` only for hspice: we add our own per stage (decks/path_stage.meas).
* It does not write the load on the path's end (output port set_load, or the endpoint
  register's input): :func:`end_load` adds it.
* Its ``.tran`` stops after three clock periods of the SDC clock: we stop from STA's arrival.
* It ties an active-low reset of the launching flop low (the flop never leaves reset) and a
  constant on D (a flop of unknown state may not switch), and side inputs that do not
  sensitise the arc (fa_1 A->COUT with B=CIN=0): :func:`sensitise` sets them from the
  cell's Liberty function and ``when``.
* Node names carry ``/`` and ``[ ]``, which ngspice's expression parser splits:
  :func:`node` renames them.
* A net without parasitics is written as 1e-4 ohm resistors; with those ngspice 45 stops
  ("timestep too small") as soon as an fa_1 is on the path: :func:`wire_resistors` makes them
  1 ohm (with fF loads a time constant under 1e-14 s).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field

from yovmin.characterize.arcs import parse_function

SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")


class PathDeckError(ValueError):
    """A write_path_spice deck that does not have the shape we fix."""


# --- STA results -----------------------------------------------------------

@dataclass
class Point:
    pin: str
    rf: str
    arrival: float
    slew: float
    cell: str


@dataclass
class Path:
    """One timing path from paths.tcl: its points, in the library's time unit."""
    index: int
    start: str
    end: str
    slack: float
    args: str = ""
    points: list[Point] = field(default_factory=list)
    loads: dict[str, list[tuple[str, str]]] = field(default_factory=dict)  # driver pin -> [(load pin, cell)]


@dataclass
class Stage:
    """One cell arc of a path, with OpenSTA's report_dcalc numbers (library units)."""
    instance: str
    cell: str
    from_pin: str
    to_pin: str
    from_rf: str
    to_rf: str
    in_slew: float
    load: float
    sta_delay: float
    sta_slew: float
    arc_index: int = 0   # which of several parallel timing arcs (e.g. one per `when`) STA used

    @property
    def arc(self) -> str:
        sym = {"rise": "^", "fall": "v"}
        return (f"{self.from_pin.rsplit('/', 1)[1]}{sym[self.from_rf]}->"
                f"{self.to_pin.rsplit('/', 1)[1]}{sym[self.to_rf]}")


def parse_paths(text: str) -> list[Path]:
    """PATH / ARGS / POINT / LOAD lines written by tcl/paths.tcl."""
    paths: dict[int, Path] = {}
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "PATH":
            k = int(tok[1])
            paths[k] = Path(k, tok[2], tok[3], float(tok[4]))
        elif tok[0] == "ARGS":
            paths[int(tok[1])].args = line.split(None, 2)[2]
        elif tok[0] == "POINT":
            paths[int(tok[1])].points.append(
                Point(tok[3], tok[4], float(tok[5]), float(tok[6]), tok[7]))
        elif tok[0] == "LOAD":
            paths[int(tok[1])].loads.setdefault(tok[2], []).append((tok[3], tok[4]))
    return [paths[k] for k in sorted(paths)]


_DCALC_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v]|Z1|Z0|0Z|1Z)$")
# report_dcalc writes a tristate arc's output edge as Z1 / Z0 (enable) or 0Z / 1Z (disable);
# OpenSTA's Transition::asRiseFall takes them as rise, fall, rise, fall (Liberty's cell_rise of
# three_state_disable is 0->Z).
_RF = {"^": "rise", "v": "fall", "Z1": "rise", "Z0": "fall", "0Z": "rise", "1Z": "fall"}


def parse_dcalc(text: str) -> dict[tuple[str, str], list[dict]]:
    """report_dcalc blocks after each ``DCALC from to`` line: one dict per timing arc."""
    out: dict[tuple[str, str], list[dict]] = {}
    key, cur = None, None
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("DCALC "):
            _, a, b = s.split()
            key = (a, b)
            out.setdefault(key, [])
            continue
        m = _DCALC_ARC.match(s)
        if m and key:
            cur = {"from_rf": _RF[m[2]], "to_rf": _RF[m[4]]}
            out[key].append(cur)
        elif cur is not None and "=" in s:
            name, _, value = s.partition("=")
            name = name.strip("-| ").strip()
            if name in ("input_net_transition", "total_output_net_capacitance", "Delay", "Slew"):
                cur.setdefault(name, float(value))
    return out


def stages(path: Path, dcalc: dict) -> list[Stage]:
    """The cell arcs of a path, each with report_dcalc's slew, load, delay and output slew.

    A register start point gets its clock->output arc first (clock edge rising).
    Where several arcs share pins and edges (one per ``when``), the one whose delay is
    the path's own stage delay is the one STA used.
    """
    out = []
    pts = path.points
    pairs = []
    clk = [k for k in dcalc if k[1] == pts[0].pin and k[0] != pts[0].pin]
    if clk:
        pairs.append((Point(clk[0][0], "rise", 0.0, float("nan"), pts[0].cell), pts[0]))
    pairs += [(a, b) for a, b in zip(pts, pts[1:]) if (a.pin, b.pin) in dcalc]
    for a, b in pairs:
        blocks = [d for d in dcalc[(a.pin, b.pin)] if d["from_rf"] == a.rf and d["to_rf"] == b.rf]
        if not blocks:
            raise PathDeckError(f"path {path.index}: no report_dcalc arc {a.pin} {a.rf} -> {b.pin} {b.rf}")
        step = b.arrival - a.arrival
        i = min(range(len(blocks)), key=lambda j: abs(blocks[j]["Delay"] - step))
        d = blocks[i]
        out.append(Stage(b.pin.rsplit("/", 1)[0], b.cell, a.pin, b.pin, a.rf, b.rf,
                         d["input_net_transition"], d["total_output_net_capacitance"],
                         d["Delay"], d["Slew"], i))
    return out


# --- deck text --------------------------------------------------------------

def node(name: str) -> str:
    """A node name ngspice reads in expressions: ``_471_/Q`` -> ``_471__Q``, ``y[3]`` -> ``y_3_``.

    >>> node("_471_/Q"), node("y[3]")
    ('_471__Q', 'y_3_')
    """
    return re.sub(r"[/\[\]]", "_", name)


def subckt_stubs(ports: dict[str, list[str]]) -> str:
    """A -lib_subckt_file OpenSTA can read: each cell's ``.subckt`` header and ``.ends``, no devices.

    >>> print(subckt_stubs({"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}), end="")
    .subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
    .ends
    """
    return "".join(f".subckt {c} {' '.join(p)}\n.ends\n" for c, p in sorted(ports.items()))


def strip_control(deck: str) -> str:
    """The netlist part of a write_path_spice deck: without its includes, .tran, .print and .end.

    The includes name the model file and the stub subckts; the replay template includes the
    model library and the real cell netlists instead.
    """
    if not deck.strip():
        raise PathDeckError("write_path_spice wrote an empty deck")
    keep = []
    lines = deck.splitlines()
    for i, line in enumerate(lines):
        low = line.strip().lower()
        if i == 0 and line.startswith("*"):
            keep.append(line)
            continue
        if low.startswith((".include", ".inc ", ".lib", ".tran", ".print", ".meas", ".end")) \
                and not low.startswith(".ends"):
            continue
        keep.append(line)
    text = "\n".join(keep)
    if ".subckt stage" not in text:
        raise PathDeckError("deck has no stage subckts: not a write_path_spice deck")
    return text


def rename_nodes(text: str) -> str:
    """Apply :func:`node` to every node-bearing token of element and .subckt lines."""
    out = []
    for line in text.splitlines():
        s = line.strip()
        if s and s[0].lower() in "xvrc" or s.lower().startswith(".subckt"):
            out.append(" ".join(node(t) if ("/" in t or "[" in t) else t for t in s.split()))
        else:
            out.append(line)
    return "\n".join(out)


_WIRE_R = re.compile(r"^(R\S*\s+\S+\s+\S+\s+)1(?:\.0*)?e-0?4\s*$", re.M | re.I)


def wire_resistors(text: str, ohms: float = 1.0) -> str:
    """Raise OpenSTA's 1e-4 ohm wire resistors to ``ohms``.

    >>> wire_resistors("R1 _471_/Q _231_/A 1.000e-04")
    'R1 _471_/Q _231_/A 1'
    """
    return _WIRE_R.sub(lambda m: m.group(1) + f"{ohms:g}", text)


def cells_in(deck: str) -> list[str]:
    """Cell subckts instantiated in a deck (last token of X lines that are not stages)."""
    names = set()
    for line in deck.splitlines():
        tok = line.split()
        if tok and tok[0].lower().startswith("x") and not tok[-1].startswith("stage"):
            names.add(tok[-1])
    return sorted(names)


def instance_pins(deck: str, instance: str, ports: list[str]) -> dict[str, str]:
    """{port: node} of one instance's X line (the deck wires ``inst/PORT`` to each port)."""
    for line in deck.splitlines():
        tok = line.split()
        if tok and tok[0] == f"x{instance}":
            nodes = tok[1:-1]
            if len(nodes) != len(ports):
                raise PathDeckError(f"instance {instance}: {len(nodes)} nodes for ports {ports}")
            return dict(zip(ports, nodes))
    raise PathDeckError(f"instance {instance} not in deck")


_PWL_POINT = re.compile(r"^\+\s*([-\d.eE+]+)\s+([-\d.eE+]+)")


def source_pwl(deck: str, source_node: str) -> list[tuple[float, float]]:
    """(time, value) points of the PWL source OpenSTA wrote on a node."""
    pts, inside = [], False
    for line in deck.splitlines():
        tok = line.split()
        if tok and tok[0].lower().startswith("v") and len(tok) > 2 and tok[1] == source_node \
                and "pwl" in line.lower():
            inside = True
            continue
        if inside:
            m = _PWL_POINT.match(line.strip())
            if m:
                pts.append((float(m[1]), float(m[2])))
            elif line.strip().startswith("+)") or line.strip() == ")":
                break
    if not pts:
        raise PathDeckError(f"no PWL source on node {source_node}")
    return pts


def edges(pwl: list[tuple[float, float]], vdd: float, rf: str) -> list[float]:
    """Mid-swing times of the rising or falling ramps of a PWL.

    >>> edges([(0, 0), (1, 0), (2, 1.8), (3, 1.8), (4, 0)], 1.8, "rise")
    [1.5]
    """
    out = []
    for (t0, v0), (t1, v1) in zip(pwl, pwl[1:]):
        up = v0 < vdd / 2 <= v1
        down = v0 > vdd / 2 >= v1
        if (rf == "rise" and up) or (rf == "fall" and down):
            out.append(t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0))
    return out


def set_ramps(deck: str, source_node: str, slew_s: float, vdd: float, lower_pct: float,
              upper_pct: float, derate: float = 1.0) -> str:
    r"""Give every ramp of a PWL source the slew STA used (its own ramps ignore the clock's slew).

    ``slew_s`` is a Liberty slew: the lower->upper threshold time divided by the derate, so
    the full swing takes ``slew_s * derate / ((upper - lower) / 100)``.  Mid-swing times stay.

    >>> d = "v1 clk 0 pwl(\n+0 0\n+1e-9 0\n+1.01e-9 1.8\n+)\n"
    >>> print(set_ramps(d, "clk", 60e-12, 1.8, 20, 80), end="")
    v1 clk 0 pwl(
    +0 0
    +9.55e-10 0
    +1.055e-09 1.8
    +)
    """
    pts = source_pwl(deck, source_node)
    full = slew_s * derate / ((upper_pct - lower_pct) / 100.0)
    new = list(pts)
    for i, ((t0, v0), (t1, v1)) in enumerate(zip(pts, pts[1:])):
        if v0 != v1:
            mid = (t0 + t1) / 2
            new[i], new[i + 1] = (mid - full / 2, v0), (mid + full / 2, v1)
    if new[0][0] < 0 or any(b[0] <= a[0] for a, b in zip(new, new[1:])):
        raise PathDeckError(f"source {source_node}: a {slew_s:.3g} s slew does not fit between its edges")
    body = "".join(f"+{t:.6g} {v:.6g}\n" for t, v in new)
    pat = re.compile(rf"^(v\S*\s+{re.escape(source_node)}\s+0\s+pwl\(\n)(?:\+[^\n)]*\n)*?(\+\)\n?)",
                     re.M | re.I)
    out, n = pat.subn(lambda m: m.group(1) + body + m.group(2), deck)
    if n != 1:
        raise PathDeckError(f"expected one PWL source on node {source_node}, found {n}")
    return out


def set_source(deck: str, source_node: str, value: str) -> str:
    """Replace the value of the DC source OpenSTA wrote on a node (``vN node 0 1.800``)."""
    pat = re.compile(rf"^(\s*v\S*\s+{re.escape(source_node)}\s+0\s+).*$", re.M | re.I)
    new, n = pat.subn(lambda m: m.group(1) + value, deck)
    if n != 1:
        raise PathDeckError(f"expected one source on node {source_node}, found {n}")
    return new


def side_inputs(function: str, inputs: list[str], pin: str, from_rf: str, to_rf: str,
                when: str | None = None) -> dict[str, int]:
    """Side-input state that makes ``function`` switch ``to_rf`` when ``pin`` switches ``from_rf``.

    With a ``when`` (the Liberty timing group STA used) the state must satisfy it too.
    The first such state in binary order is taken.

    >>> side_inputs("(A&B) | (A&CIN) | (B&CIN)", ["A", "B", "CIN"], "A", "fall", "fall")
    {'B': 0, 'CIN': 1}
    >>> side_inputs("(!A&!B) | (A&B)", ["A", "B"], "A", "rise", "fall")
    {'B': 0}
    """
    f = parse_function(function)
    g = parse_function(when) if when else None
    others = [p for p in inputs if p != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, bits))
        lo, hi = f({**state, pin: 0}), f({**state, pin: 1})
        if lo == hi:
            continue
        rising_out = hi if from_rf == "rise" else lo
        if (rising_out == 1) != (to_rf == "rise"):
            continue
        if g and not g({**state, pin: 0}):
            continue
        return state
    raise PathDeckError(f"no side-input state sensitises {pin} {from_rf} -> {to_rf} of {function!r}"
                        + (f" with when {when!r}" if when else ""))


def enable_inputs(function: str, three_state: str, inputs: list[str], pin: str, from_rf: str,
                  to_rf: str) -> dict[str, int]:
    """Other inputs for a three_state_enable arc: the driver turns on when ``pin`` switches
    ``from_rf`` and drives ``function`` to the ``to_rf`` level (Z1 rise, Z0 fall).  A disable
    arc (the driver turns off) raises: its output is only released, which a path's capacitive
    load never shows (Liberty's disable delay is a departure into a test load).

    >>> enable_inputs("A", "TE_B", ["A", "TE_B"], "TE_B", "fall", "fall")
    {'A': 0}
    >>> enable_inputs("A", "TE_B", ["A", "TE_B"], "TE_B", "fall", "rise")
    {'A': 1}
    >>> enable_inputs("A", "TE_B", ["A", "TE_B"], "TE_B", "rise", "fall")
    Traceback (most recent call last):
    ...
    yovmin.sta.pathspice.PathDeckError: TE_B rise is a three_state_disable arc of 'TE_B': the output is only released, and a capacitive path load never moves it
    """
    f, ts = parse_function(function), parse_function(three_state)
    others = [p for p in inputs if p != pin]
    after = int(from_rf == "rise")
    for bits in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, bits))
        if ts({**state, pin: after}):
            continue
        if not ts({**state, pin: 1 - after}) or f({**state, pin: after}) != int(to_rf == "rise"):
            continue
        return state
    if all(ts({**dict(zip(others, b)), pin: after}) for b in itertools.product((0, 1), repeat=len(others))):
        raise PathDeckError(f"{pin} {from_rf} is a three_state_disable arc of {three_state!r}: the output is only "
                            "released, and a capacitive path load never moves it")
    raise PathDeckError(f"no input state enables {pin} {from_rf} -> {to_rf} of {function!r} / {three_state!r}")


def end_load(end_node: str, cap_F: float) -> str:
    """The capacitor OpenSTA leaves out at the path end (output port set_load)."""
    return f"Cend {end_node} 0 {cap_F:.6g}"
