"""One compared entry: the row of ``reports/oracle.csv``."""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass

COLUMNS = ("corner", "cell", "netlist", "arc", "entry_type", "point", "liberty", "oracle", "rel_err", "tol")


@dataclass
class Row:
    corner: str
    cell: str
    arc: str
    entry_type: str
    point: str        # "table i,j (x1, x2)" or "off-grid (x1, x2)" or a state
    liberty: float
    oracle: float
    tol: float        # |rel_err| allowed (pass/fail rows: the margin, library units); reason beside its constant
    passed: bool | None = None   # pass/fail rows only: the far-side run passed and the near-side run failed
    netlist: str = ""            # extracted / schematic: the netlist folder's name

    @property
    def rel_err(self) -> float:
        if self.passed is not None:
            return math.nan
        if self.oracle == 0:
            return 0.0 if self.liberty == 0 else math.inf
        return (self.liberty - self.oracle) / abs(self.oracle)

    @property
    def ok(self) -> bool:
        if self.passed is not None:
            return self.passed
        return abs(self.rel_err) <= self.tol

    def as_dict(self) -> dict:
        d = asdict(self)
        d["rel_err"] = self.rel_err
        return {k: d[k] for k in COLUMNS}
