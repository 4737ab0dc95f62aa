"""The cell under test as the oracle instantiates it: the netlist file, its subckt line, the
kit's model library at the Liberty's own voltage and temperature."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from yovmin import kit
from yovmin.corners import Corner

GMIN_S = 1e-15
"""Arc and capacitance decks.  ngspice's default 1e-12 S shunts carry more than a cell's leakage
(issue 16: dfrtp_1 leakage 3-5x high at 1e-12 S); at 1e-17 S no combinational arc or pin
capacitance of inv_1 and nand3_1 at tt_025C_0v45 moved by more than 0.07 % (nand3_1 C->Y
cell_fall).  Leakage and tristate decks, which have floating nodes, set their own smaller gmin
(measured in ``leak`` and ``tristate``)."""
RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


@dataclass(frozen=True)
class Dut:
    cell: str
    netlist: Path
    subckt: str
    ports: tuple[str, ...]
    corner: Corner

    @classmethod
    def of(cls, cell: str, netlist: Path, corner: Corner) -> "Dut":
        for line in Path(netlist).read_text().splitlines():
            tok = line.split()
            if len(tok) > 2 and tok[0].lower() == ".subckt" and tok[1].endswith(f"__{cell}"):
                return cls(cell, Path(netlist), tok[1], tuple(tok[2:]), corner)
        raise ValueError(f"{netlist}: no .subckt for cell {cell}")

    def instance(self, nodes: dict[str, str], name: str = "xdut", rails: dict[str, str] | None = None) -> str:
        """``xdut`` line: signal pins to ``nodes`` (pin -> node, default the pin's name in lower
        case), power pins to the rails (``rails`` overrides, e.g. VGND on a node of its own)."""
        r = {**RAILS, **(rails or {})}
        out = []
        for p in self.ports:
            out.append(r.get(p) or nodes.get(p, p.lower()))
        return f"{name} {' '.join(out)} {self.subckt}"

    def prelude(self) -> dict:
        """Values every oracle deck template starts with."""
        return dict(temp=f"{self.corner.temp_C:g}", gmin=f"{GMIN_S:g}", model_lib=str(kit.model_lib()),
                    section=self.corner.model_section, netlist=str(self.netlist), vdd=f"{self.corner.vdd_V:g}")
