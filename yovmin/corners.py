"""Corner names in the kit's style: process, temperature and supply.

The kit names its Liberty files ``tt_025C_1v80``, ``ss_n40C_1v28``; we extend the
same scheme below the shipped supplies (``tt_125C_0v35``).

>>> c = Corner.parse("ss_n40C_1v28")
>>> c.process, c.temp_C, c.vdd_V
('ss', -40.0, 1.28)
>>> c.name
'ss_n40C_1v28'
>>> Corner("tt", 125, 0.35).name
'tt_125C_0v35'
>>> Corner.parse("tt_025C_1v80") == Corner("tt", 25, 1.8)
True
>>> Corner.parse("xx_025C_1v80")
Traceback (most recent call last):
...
ValueError: unknown corner 'xx_025C_1v80': process must be one of ff, fs, sf, ss, tt
"""
from __future__ import annotations

import re
from dataclasses import dataclass

PROCESSES = ("ff", "fs", "sf", "ss", "tt")
_RE = re.compile(r"^(?P<p>[a-z]{2})_(?P<n>n?)(?P<t>\d{2,3})C_(?P<v>\d)v(?P<mv>\d{2,3})$")


@dataclass(frozen=True)
class Corner:
    process: str
    temp_C: float
    vdd_V: float

    @classmethod
    def parse(cls, name: str) -> "Corner":
        m = _RE.match(name)
        if not m:
            raise ValueError(f"unknown corner {name!r}: expected e.g. tt_025C_1v80 or tt_n40C_0v45")
        if m["p"] not in PROCESSES:
            raise ValueError(f"unknown corner {name!r}: process must be one of {', '.join(PROCESSES)}")
        temp = float(m["t"]) * (-1 if m["n"] else 1)
        vdd = float(f"{m['v']}.{m['mv']}")
        return cls(m["p"], temp, vdd)

    @property
    def name(self) -> str:
        t = int(round(self.temp_C))
        tpart = f"n{abs(t):02d}C" if t < 0 else f"{t:03d}C"
        mv = int(round(self.vdd_V * 100))
        return f"{self.process}_{tpart}_{mv // 100}v{mv % 100:02d}"

    @property
    def model_section(self) -> str:
        """Section of sky130.lib.spice holding this process's devices."""
        return self.process

    def __str__(self) -> str:
        return self.name
