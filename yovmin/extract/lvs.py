"""netgen LVS of an extracted netlist against the kit's own transistor netlist.

Parasitic resistors split every net into pieces (``Y``, ``Y.t0``, ``Y.n0``), so netgen
would count them as extra devices and nets.  We therefore compare the *same file we
simulate* with its parasitics removed: every R is shorted (its two nodes merged into one
net, named after the member without a ``.tN``/``.nN`` suffix) and every C dropped.  The
transistors, their W/L and their connectivity are kept as extracted, so netgen checks
exactly the devices, sizes and connectivity of the RC netlist.  The kit netlist is read
where it lies; the reduced netlist and netgen's report go under build/.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from yovmin import guard, kit


class LVSError(RuntimeError):
    """Extracted netlist does not match the kit netlist (names the cell and the report)."""

    def __init__(self, cell: str, why: str, report: Path | None = None):
        self.cell, self.report = cell, report
        where = f" (report: {report})" if report else ""
        super().__init__(f"LVS of {cell} failed: {why}{where}")


@dataclass(frozen=True)
class LVSResult:
    cell: str
    devices: int
    nets: int
    report: Path

    def __str__(self) -> str:
        return f"match (netgen, parallel devices merged: {self.devices} devices, {self.nets} nets)"


def cards(text: str) -> list[list[str]]:
    """SPICE cards with ``+`` continuations joined, comments dropped, as token lists."""
    out: list[list[str]] = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1].extend(s[1:].split())
        else:
            out.append(s.split())
    return out


@dataclass(frozen=True)
class Counts:
    devices: int
    resistors: int
    capacitors: int


def count_elements(netlist: Path) -> Counts:
    """Transistors (X), parasitic resistors (R) and capacitors (C) of a one-subckt netlist."""
    first = [c[0][0].upper() for c in cards(netlist.read_text()) if not c[0].startswith(".")]
    return Counts(first.count("X"), first.count("R"), first.count("C"))


def subckt_ports(netlist: Path) -> tuple[str, list[str]]:
    """(name, ports) of the one subckt in a netlist file."""
    subs = [c for c in cards(netlist.read_text()) if c[0].lower() == ".subckt"]
    if len(subs) != 1:
        raise ValueError(f"{netlist}: expected one .subckt, found {len(subs)}")
    return subs[0][1], [t for t in subs[0][2:] if "=" not in t]


def _base(node: str) -> str:
    return re.sub(r"(\.[tn]\d+)+$", "", node)


def shorted(text: str, keep_c: bool = False) -> str:
    """The netlist with every R shorted and every C dropped (devices and ports untouched).

    ``keep_c``: keep every C, its ends renamed onto the merged nets (a C whose two ends merge
    into one net is dropped: it would be shorted)."""
    cs = cards(text)
    parent: dict[str, str] = {}

    def find(n: str) -> str:
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for c in cs:
        if c[0][0].upper() == "R":
            a, b = find(c[1]), find(c[2])
            if a != b:
                parent[b] = a
    groups: dict[str, list[str]] = {}
    for n in list(parent):
        groups.setdefault(find(n), []).append(n)
    name = {}
    for members in groups.values():
        plain = sorted(m for m in members if _base(m) == m)
        label = plain[0] if plain else sorted(members)[0]
        for m in members:
            name[m] = label
    out = []
    for c in cs:
        kind = c[0][0].upper()
        if kind in "RC" and not c[0].startswith("."):
            if kind == "C" and keep_c:
                a, b = name.get(c[1], c[1]), name.get(c[2], c[2])
                if a != b:
                    out.append(" ".join([c[0], a, b, *c[3:]]))
            continue
        if kind == "X":
            params = [i for i, t in enumerate(c) if "=" in t]
            nmodel = (params[0] if params else len(c)) - 1
            c = [c[0], *(name.get(t, t) for t in c[1:nmodel]), *c[nmodel:]]
        out.append(" ".join(c))
    return "\n".join(out) + "\n"


def _netgen(cell: str, netlist: Path, report: Path) -> str:
    full = kit.cell_name(cell)
    cmd = ["netgen", "-batch", "lvs", f"{netlist} {full}", f"{kit.spice_netlist()} {full}",
           str(kit.netgen_setup()), str(report)]
    try:
        proc = guard.run(cmd, f"netgen lvs of {netlist.name}", cwd=report.parent, capture_output=True, text=True)
    except FileNotFoundError:
        raise LVSError(cell, "netgen not found on PATH") from None
    except guard.Hung as e:
        (report.parent / f"{report.stem}.log").write_text(e.output + f"\n{e}\n")
        raise LVSError(cell, str(e), report) from None
    (report.parent / f"{report.stem}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not report.exists():
        raise LVSError(cell, f"netgen exited {proc.returncode} without a report", report)
    return report.read_text()


def check(cell: str, netlist_path: Path) -> LVSResult:
    """netgen LVS of ``netlist_path`` (R shorted, C dropped) against the kit netlist of ``cell``.

    Passes only when netgen reports a unique match with no property (W/L) errors.
    """
    netlist_path = Path(netlist_path)
    if not netlist_path.exists():
        raise LVSError(cell, f"netlist not found: {netlist_path}")
    kit.kit_subckt_ports(cell)
    work = netlist_path.parent / "lvs"
    work.mkdir(parents=True, exist_ok=True)
    reduced = work / f"{kit.short_name(cell)}.devices.spice"
    reduced.write_text(shorted(netlist_path.read_text()))
    report = work / f"{kit.short_name(cell)}.lvs.out"
    report.unlink(missing_ok=True)
    text = _netgen(cell, reduced, report)
    if "Property errors were found" in text:
        bad = [l.strip() for l in text.splitlines() if "circuit1:" in l and "circuit2:" in l]
        raise LVSError(cell, "device properties differ: " + "; ".join(bad[:5]), report)
    if "Final result: Circuits match uniquely." not in text:
        bad = [l.strip() for l in text.splitlines() if "MISMATCH" in l or "do not match" in l]
        raise LVSError(cell, "netlists do not match: " + "; ".join(bad[:5] or ["see report"]), report)
    m = re.findall(r"Number of devices:\s*(\d+)\s*\|", text)
    n = re.findall(r"Number of nets:\s*(\d+)\s*\|", text)
    if not m or not n:
        raise LVSError(cell, "netgen report has no device/net summary", report)
    return LVSResult(cell, int(m[-1]), int(n[-1]), report)
