"""Series resistance from a device terminal to its port in an extracted R network.

Magic's ``extresist`` names a device's terminal node after its net (``VGND.t0``) and joins
it to the port node (``VGND``) through R elements.  The resistance between the two, with
every other terminal open, is what the device sees in series beyond its own model card;
it is the number to check against the layout (benchmarks/rx_geometry.py).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve


@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: dict


@dataclass(frozen=True)
class RNet:
    resistors: list[tuple[str, str, float]]
    devices: list[Device]


def parse_netlist(text: str) -> RNet:
    """R elements and X devices of a one-subckt extracted netlist (Magic writes one line per card)."""
    res, dev = [], []
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0][0] in "Rr":
            res.append((t[1], t[2], float(t[3])))
        elif t[0][0] in "Xx" and "=" in line:
            params = dict(kv.split("=", 1) for kv in t[6:])
            dev.append(Device(t[0], *t[1:5], t[5], params))
    return RNet(res, dev)


def terminal_resistance(net: RNet, node: str, port: str) -> float:
    """Resistance (ohm) between ``node`` and ``port`` through the R elements alone.

    0 when the node is the port itself; an error when no resistive path joins them.
    """
    if node == port:
        return 0.0
    names = sorted({n for a, b, _ in net.resistors for n in (a, b)})
    idx = {n: i for i, n in enumerate(names)}
    if node not in idx or port not in idx:
        raise ValueError(f"no resistor touches {node if node not in idx else port}")
    a = np.array([idx[x] for x, y, r in net.resistors if x != y])
    b = np.array([idx[y] for x, y, r in net.resistors if x != y])
    g = np.array([1.0 / r for x, y, r in net.resistors if x != y])
    n = len(names)
    adj = coo_matrix((np.r_[g, g], (np.r_[a, b], np.r_[b, a])), shape=(n, n)).tocsr()
    _, comp = connected_components(adj, directed=False)
    if comp[idx[node]] != comp[idx[port]]:
        raise ValueError(f"{node} and {port} are not joined by resistors")
    keep = np.nonzero((comp == comp[idx[port]]) & (np.arange(n) != idx[port]))[0]
    lap = (coo_matrix((np.asarray(adj.sum(axis=1)).ravel(), (np.arange(n), np.arange(n))), shape=(n, n))
           - adj).tocsr()[keep][:, keep]
    rhs = (keep == idx[node]).astype(float)
    v = spsolve(lap.tocsc(), rhs)
    return float(v[keep == idx[node]][0])
