"""Magic 8.3 R+C extraction of one kit cell from its .mag view, checked by netgen LVS.

Magic runs in batch in a work folder under build/ (``extract do local``), so nothing is
written beside the kit's layouts.  With ``-noconsole`` Magic exits 0 even when its
script fails, so ``extract.tcl`` prints ``YOVMIN_DONE`` at the end and ``YOVMIN_FAIL
<step>`` on a caught error; a missing marker or netlist is an error naming the cell.
The netlist kept (and LVS-checked) is Magic's with the FET source/drain resistance counted
once (``layout_sd_resistance_only``).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from yovmin import guard, kit
from yovmin.extract import lvs, netlist_dir
from yovmin.spice.cache import build_dir

TCL = Path(__file__).with_name("extract.tcl")

_FET = re.compile(r"^(X\S+ (\S+) \S+ (\S+) \S+ sky130_fd_pr__\w*[np]fet_\w+)(?=\s|$)", re.M)


class ExtractionError(RuntimeError):
    """Magic did not produce a usable netlist for a cell."""

    def __init__(self, cell: str, why: str, log: Path | None = None):
        self.cell, self.log = cell, log
        where = f" (log: {log})" if log else ""
        super().__init__(f"extraction of {cell} failed: {why}{where}")


@dataclass(frozen=True)
class Extraction:
    cell: str
    netlist: Path
    wall_s: float
    counts: lvs.Counts
    lvs: str
    reused: bool


def work_dir(cell: str) -> Path:
    """Magic's files of the last extraction of a cell (each run works in its own temp folder
    beside it, so parallel callers never share one)."""
    return build_dir() / "extract" / kit.short_name(cell)


def run_magic(cell: str, work: Path) -> Path:
    """Run extract.tcl for one cell in ``work``; return the raw RC netlist Magic wrote."""
    full = kit.cell_name(cell)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "magic.log"
    env = dict(os.environ, YOVMIN_CELL=full)
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(TCL)]
    try:
        proc = guard.run(cmd, f"magic script {TCL.name} on {full}", cwd=work, env=env, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ExtractionError(cell, "magic not found on PATH") from None
    except guard.Hung as e:
        log.write_text(e.output + f"\n{e}\n")
        raise ExtractionError(cell, str(e), log) from None
    text = proc.stdout + proc.stderr
    log.write_text(text)
    fail = re.search(r"^YOVMIN_FAIL (.*)$", text, re.M)
    if fail:
        raise ExtractionError(cell, f"magic step {fail.group(1).strip()}", log)
    if f"YOVMIN_DONE {full}" not in text:
        raise ExtractionError(cell, f"magic script did not finish (exit {proc.returncode})", log)
    raw = work / f"{full}.spice"
    if not raw.exists() or raw.stat().st_size == 0:
        raise ExtractionError(cell, f"magic wrote no netlist {raw.name}", log)
    return raw


def layout_sd_resistance_only(text: str) -> str:
    """Magic's netlist with ``nrd=0``/``nrs=0`` on every FET drain/source that extresist joined
    to its net through R elements, so that the source/drain series resistance is counted once.

    The kit's BSIM cards add their own external S/D resistance, rsh * nrs with nrs = nrd =
    0.14/w by default (combined models_fet.spice; nfet_01v8 rsh = 89.1/w + 443.5, so 125 ohm
    each side at w = 0.65 um; pfet_01v8_hvt 1489 + 361/w, 259 ohm at w = 1 um): the licon cuts at
    the standard 0.34 um pitch plus the diffusion up to them (443.5 * 0.14 = 62 ohm um against
    the kit's rcn = 182 ohm per cut * 0.34 um; 1489 * 0.14 = 208 against rcp 600 * 0.34).
    extresist already puts that same diffusion and licon resistance of the real layout
    between the channel edge and the net (inv_1 nfet source 167 ohm, 2-D sheet solve of the
    layout 146 ohm: benchmarks/rx_geometry.py), so with the defaults the extracted devices saw
    both.  The layout's value is kept because it knows the actual cut count (inv_4's nfets have
    one licon per diffusion: 239-294 ohm, not the generic 125).  A terminal without extracted
    R keeps the model's default.
    """
    fets = [line for line in text.splitlines() if _FET.match(line)]
    if any(re.search(r"\bnr[ds]=", line) for line in fets):
        raise ValueError("Magic already wrote nrd/nrs on a device; the double count needs another look")
    rnodes = {t for line in text.splitlines() if line[:1] in "Rr" for t in line.split()[1:3]}

    def one(m: re.Match) -> str:
        extra = [f"{p}=0" for p, node in (("nrd", m.group(2)), ("nrs", m.group(3))) if node in rnodes]
        return " ".join([m.group(1), *extra])

    return _FET.sub(one, text)


def _check_ports(cell: str, netlist: Path) -> None:
    name, ports = lvs.subckt_ports(netlist)
    want = kit.kit_subckt_ports(cell)
    if name != kit.cell_name(cell) or ports != want:
        raise ExtractionError(cell, f"subckt {name} ports {' '.join(ports)} differ from the kit's "
                                    f"{' '.join(want)}")


def _fresh(out: Path, cell: str) -> bool:
    if not out.exists() or not out.with_suffix(".json").exists():
        return False
    t = out.stat().st_mtime
    return all(t > p.stat().st_mtime for p in (kit.mag_view(cell), TCL, Path(__file__)))


def extract(cell: str, force: bool = False) -> Extraction:
    """Extract one cell with R and C into build/netlists/extracted/<cell>.spice, LVS-checked.

    A netlist newer than the .mag and extract.tcl is reused (its LVS passed when it was
    written); ``force`` re-extracts.
    """
    kit.mag_view(cell)
    kit.kit_subckt_ports(cell)
    out = netlist_dir("extracted") / f"{kit.short_name(cell)}.spice"
    meta = out.with_suffix(".json")
    if not force and _fresh(out, cell):
        m = json.loads(meta.read_text())
        return Extraction(cell, out, m["wall_s"], lvs.Counts(**m["counts"]), m["lvs"], True)
    final = work_dir(cell)
    final.parent.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f"{final.name}.", dir=final.parent))
    t0 = time.perf_counter()
    raw = run_magic(cell, work)
    wall = time.perf_counter() - t0
    _check_ports(cell, raw)
    sim = work / f"{raw.stem}.yovmin.spice"
    sim.write_text(layout_sd_resistance_only(raw.read_text()))
    result = lvs.check(cell, sim)
    counts = lvs.count_elements(sim)
    out.parent.mkdir(parents=True, exist_ok=True)
    tag = f".{os.getpid()}.tmp"
    shutil.copyfile(sim, out.with_suffix(tag))
    meta.with_suffix(tag + "json").write_text(
        json.dumps({"wall_s": wall, "counts": counts.__dict__, "lvs": str(result)}))
    meta.with_suffix(tag + "json").replace(meta)
    out.with_suffix(tag).replace(out)
    shutil.rmtree(final, ignore_errors=True)
    try:
        work.rename(final)
    except OSError:
        shutil.rmtree(work, ignore_errors=True)
    return Extraction(cell, out, wall, counts, str(result), False)


def extracted_netlist(cell: str, force: bool = False) -> Path:
    """Path of the cell's LVS-clean R+C netlist (one subckt, kit port order)."""
    return extract(cell, force).netlist
