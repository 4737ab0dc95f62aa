"""Study: is Magic's extracted series R right?  Per device terminal, three numbers (a study, not a test).

* ``magic``: the extracted netlist's resistance from the device terminal node (``Y.t0``) to the
  port node (``Y``), every other terminal open (a sparse nodal solve of its R elements).
* ``sheet``: the same path computed from the layout itself: the kit .mag rasterised at its
  5 nm grid into diffusion, poly, li1 and met1 sheets, joined by licon/mcon cuts, with the
  sheet and per-cut values of the kit's Magic tech file (``resist``/``contact`` lines, the
  extract style Magic used); a 2-D finite-difference solve with the current injected uniformly
  along the channel edge (source/drain) or over the channel area (gate, the Elmore-equivalent of
  a distributed gate) and the net's port labels held at 0 V.  R = mean voltage of the injection
  pixels / current (the power-equivalent resistance).
* ``model``: what the kit's BSIM card adds by itself at that terminal: rsh * nrs with the
  combined library's defaults for an instance that passes no nrs/nrd (nfet_01v8:
  rsh = 89.1/w + 443.5, pfet_01v8_hvt: 361/w + 1489, nrs = nrd = 0.14/w; models_fet.spice).

With ``--model`` it also runs benchmarks/decks/model_sd_r.sp: drain current at Vgs = Vds = 1.8 V
of one nfet_01v8 (w 0.65) and one pfet_01v8_hvt (w 1) with the default nrs/nrd, with nrs = nrd = 0,
and with nrs = nrd = 0 plus external resistors of the ``model`` value: equal first and third
currents mean the card's rsh * nrs is exactly an external series resistor of that size.

    python benchmarks/rx_geometry.py [--cells inv_1 inv_4 ...] [--model]   (needs `yovmin extract` first)
"""
from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix, csr_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from yovmin import kit
from yovmin.extract.rnet import parse_netlist, terminal_resistance

UNIT_UM = 0.005                      # magscale 1 2 in the kit .mag files
DIFF, POLY, LI, M1 = range(4)
SHEET_TYPES = {                      # .mag type -> (plane, tech resist class)
    "ndiff": (DIFF, "ndiff"), "ndiffc": (DIFF, "ndiff"), "pdiff": (DIFF, "pdiff"), "pdiffc": (DIFF, "pdiff"),
    "poly": (POLY, "poly"), "polycont": (POLY, "poly"),
    "locali": (LI, "li"), "viali": (LI, "li"),
    "metal1": (M1, "m1"),
}
CUTS = {"ndiffc": (DIFF, LI, "ndc"), "pdiffc": (DIFF, LI, "pdc"), "polycont": (POLY, LI, "pc"),
        "viali": (LI, M1, "mcon")}
DEVICES = ("scnmos", "scpmoshvt")


def tech_values() -> dict[str, float]:
    """Sheet (ohm/sq) and per-cut (ohm) values of the default ngspice() extract style."""
    text = (Path(kit.magicrc()).parent / "sky130A.tech").read_text()
    body = text.split("\nextract", 1)[1]
    default = body.split("variants (hrhc)", 1)[0]
    val = {}
    for key, pat in (("ndiff", r"resist \(\*ndiff,nsd\)/active\s+(\d+)"), ("pdiff", r"resist \(\*pdiff,\*psd\)/active\s+(\d+)"),
                     ("poly", r"resist \(allpolynonres\)/active\s+(\d+)"), ("li", r"resist \(allli\)/locali\s+(\d+)"),
                     ("m1", r"resist \(allm1\)/metal1\s+(\d+)"), ("ndc", r"contact ndc,nsc\s+(\d+)"),
                     ("pdc", r"contact pdc,psc\s+(\d+)"), ("pc", r"contact pc,xpc\s+(\d+)"), ("mcon", r"contact mcon\s+(\d+)")):
        val[key] = float(re.search(pat, default).group(1)) / 1000.0
    return val


def read_mag(path: Path):
    rects, labels, section = defaultdict(list), [], None
    lines = path.read_text().splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith("<< "):
            section = ln.strip("<> ")
        elif section == "labels" and (ln.startswith("flabel") or ln.startswith("rlabel")):
            t = ln.split()
            if i + 1 < len(lines) and lines[i + 1].startswith("port"):
                labels.append((t[1], tuple(int(v) for v in t[3:7]), t[-1]))
        elif ln.startswith("rect ") and section:
            rects[section].append(tuple(int(v) for v in ln.split()[1:5]))
    return rects, labels


class Layout:
    """Rasterised conductor planes of one cell; pixel = one .mag unit (5 nm)."""

    def __init__(self, cell: str, wires_only: bool = False):
        self.rects, self.labels = read_mag(kit.mag_view(cell))
        allr = [r for rs in self.rects.values() for r in rs]
        self.x0, self.y0 = min(r[0] for r in allr), min(r[1] for r in allr)
        self.nx, self.ny = max(r[2] for r in allr) - self.x0, max(r[3] for r in allr) - self.y0
        self.tech = tech_values()
        if wires_only:                                 # diffusion and its licons shorted: li1/mcon/met1 left
            self.tech.update(ndiff=1e-6, pdiff=1e-6, ndc=1e-6, pdc=1e-6)
        self.rsh = np.zeros((4, self.ny, self.nx))
        for typ, (plane, cls) in SHEET_TYPES.items():
            for r in self.rects.get(typ, []):
                self.rsh[plane][self._sl(r)] = self.tech[cls]
        for typ in ("ndiffc", "pdiffc", "polycont"):   # contacts are li1 above as well
            for r in self.rects.get(typ, []):
                self.rsh[LI][self._sl(r)] = self.tech["li"]
        for r in self.rects.get("viali", []):
            self.rsh[M1][self._sl(r)] = self.tech["m1"]
        for typ in DEVICES:                            # gate poly over the channel
            for r in self.rects.get(typ, []):
                self.rsh[POLY][self._sl(r)] = self.tech["poly"]
        self._build()

    def _sl(self, r):
        return (slice(r[1] - self.y0, r[3] - self.y0), slice(r[0] - self.x0, r[2] - self.x0))

    def idx(self, plane, iy, ix):
        return (plane * self.ny + iy) * self.nx + ix

    def _build(self):
        rows, cols, g = [], [], []
        ny, nx = self.ny, self.nx
        for p in range(4):
            r = self.rsh[p]
            for dy, dx in ((0, 1), (1, 0)):
                a, b = r[: ny - dy, : nx - dx], r[dy:, dx:]
                ok = (a > 0) & (b > 0)
                iy, ix = np.nonzero(ok)
                rows.append(self.idx(p, iy, ix)); cols.append(self.idx(p, iy + dy, ix + dx))
                g.append(2.0 / (a[ok] + b[ok]))
        for typ, (lo, hi, cls) in CUTS.items():
            for rc in self.rects.get(typ, []):
                area = (rc[2] - rc[0]) * (rc[3] - rc[1])
                cut = 34 * 34                             # 0.17 um x 0.17 um: one cut per drawn contact
                ncut = max(1, round(area / cut))
                sl = self._sl(rc)
                iy, ix = np.mgrid[sl]
                iy, ix = iy.ravel(), ix.ravel()
                rows.append(self.idx(lo, iy, ix)); cols.append(self.idx(hi, iy, ix))
                g.append(np.full(iy.size, ncut / (self.tech[cls] * iy.size)))
        rows, cols, g = map(np.concatenate, (rows, cols, g))
        n = 4 * ny * nx
        self.n = n
        self.G = coo_matrix((g, (rows, cols)), shape=(n, n)).tocsr()
        self.G = self.G + self.G.T

    def port_pixels(self, net: str) -> np.ndarray:
        plane = {"metal1": M1, "locali": LI}
        out = []
        for layer, r, name in self.labels:
            if name == net and layer in plane:
                iy, ix = np.mgrid[self._sl(r)]
                out.append(self.idx(plane[layer], iy.ravel(), ix.ravel()))
        return np.unique(np.concatenate(out)) if out else np.array([], dtype=int)

    def solve(self, inject: np.ndarray, ground: np.ndarray) -> float:
        ncomp, lab = connected_components(self.G, directed=False)
        comp = lab[inject[0]]
        keep = np.nonzero(lab == comp)[0]
        keep = keep[~np.isin(keep, ground)]
        if not np.isin(ground, np.nonzero(lab == comp)[0]).any():
            raise RuntimeError("terminal not connected to its port in the layout")
        Gs = self.G[keep][:, keep]
        deg = np.asarray(self.G[keep].sum(axis=1)).ravel()
        L = csr_matrix((deg, (np.arange(keep.size), np.arange(keep.size))), shape=Gs.shape) - Gs
        pos = np.searchsorted(keep, inject)
        i = np.zeros(keep.size)
        i[pos] = 1.0 / inject.size
        v = spsolve(L.tocsc(), i)
        return float(v[pos].mean())


def device_terminals(cell: str, work: Path):
    """(name, model, rect, {term: (node, side)}) of each device, from Magic's .res.ext."""
    res = next(work.glob("*.res.ext")).read_text()
    at = {}
    for m in re.finditer(r'^rnode "(\S+)" \S+ \S+ (-?\d+) (-?\d+)', res, re.M):
        at[m.group(1)] = (int(m.group(2)), int(m.group(3)))
    out = []
    for m in re.finditer(r'^device msubckt (\S+) (-?\d+) (-?\d+) \S+ \S+\s+"(\S+)" "(\S+)" \S+ \S+ "(\S+)" \S+ \S+ "(\S+)"',
                         res, re.M):
        model, x, y, _b, g, t1, t2 = m.groups()
        out.append((model, (int(x), int(y)), {"G": g, "T1": t1, "T2": t2}, at))
    return out


def terminal_pixels(lay: Layout, rect, node_xy):
    x1, y1, x2, y2 = rect
    x, y = node_xy
    if x == x1 or x == x2:                           # vertical gate: S/D on the left or right edge
        ix = (x1 - 1 if x == x1 else x2) - lay.x0
        iy = np.arange(y1, y2) - lay.y0
        return lay.idx(DIFF, iy, np.full(iy.size, ix))
    iy = (y1 - 1 if y == y1 else y2) - lay.y0
    ix = np.arange(x1, x2) - lay.x0
    return lay.idx(DIFF, np.full(ix.size, iy), ix)


def model_rs(model: str, w_um: float) -> float:
    rsh = 89.1 / w_um + 443.5 if "nfet" in model else 361.0 / w_um + 1489.0
    return rsh * 0.14 / w_um


def model_check() -> None:
    from yovmin.spice import ngspice
    from yovmin.spice.deck import render
    wn, wp = 0.65, 1.0
    vals = {"temp_C": 25, "model_lib": kit.model_lib("combined"), "section": "tt", "vdd": 1.8, "wn": wn, "wp": wp,
            "rn_ohm": model_rs("nfet", wn), "rp_ohm": model_rs("pfet", wp)}
    keys = [f"id_{k}_{v}" for k in "np" for v in ("default", "nrs0", "nrs0_ext")]
    res = ngspice.run(ngspice.Job("model_sd_r", render(Path(__file__).parent / "decks" / "model_sd_r.sp", vals),
                                  expect=keys))
    print(f"model S/D R: nfet w={wn} {vals['rn_ohm']:.1f} ohm, pfet_hvt w={wp} {vals['rp_ohm']:.1f} ohm each side")
    for k in keys:
        print(f"  {k:16} {abs(res[k]) * 1e6:10.4f} uA")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="*", default=["inv_1", "inv_4"])
    ap.add_argument("--model", action="store_true")
    a = ap.parse_args()
    if a.model:
        model_check()
    from yovmin.extract import netlist_dir
    from yovmin.extract.magic import work_dir
    for cell in a.cells:
        lay, wires = Layout(cell), Layout(cell, wires_only=True)
        net = parse_netlist((netlist_dir("extracted") / f"{cell}.spice").read_text())
        dev_rects = {(r[0], r[1]): r for t in DEVICES for r in lay.rects[t]}
        print(f"== {cell}   (ohm; sheet/cut values: {lay.tech})")
        print(f"{'device':34} {'term':3} {'node':10} {'magic':>7} {'sheet':>7} {'wires':>7} {'model':>7}")
        for model, ll, terms, at in device_terminals(cell, work_dir(cell)):
            rect = dev_rects[ll]
            w_um = (rect[3] - rect[1]) * UNIT_UM if at[terms["T1"]][0] in (rect[0], rect[2]) else (rect[2] - rect[0]) * UNIT_UM
            for t, node in terms.items():
                port = node.split(".")[0]
                if not lay.port_pixels(port).size:            # internal net: no port to measure to
                    continue
                r_magic = terminal_resistance(net, node, port)
                if t == "G":
                    iy, ix = np.mgrid[lay._sl(rect)]
                    inj = lay.idx(POLY, iy.ravel(), ix.ravel())
                    rm = 0.0
                else:
                    inj = terminal_pixels(lay, rect, at[node])
                    rm = model_rs(model, w_um)
                r_sheet = lay.solve(inj, lay.port_pixels(port))
                r_wire = wires.solve(inj, wires.port_pixels(port)) if t != "G" else float("nan")
                print(f"{model.split('__')[1]:14} at {ll[0]*UNIT_UM:5.3f},{ll[1]*UNIT_UM:5.3f} w={w_um:4.2f}"
                      f" {t:3} {node:10} {r_magic:7.1f} {r_sheet:7.1f} {r_wire:7.1f} {rm:7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
