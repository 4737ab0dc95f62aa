"""The near-threshold CI samples, characterised once per pytest session from scratch.

- nt_sample: inv_1 and nand3_1 at tt_025C_0v45 (extracted), made by the near-threshold
  sweep (the FO4-scaled grid, held-out midpoints included) and merged, in a fresh build
  folder.  The path-correlation and planted-fault tests use it; Yosys maps the gate-level
  case tests/cases/fault_nand3_chain.v onto these two cells (ABC cannot map behavioural
  logic onto them alone, see char_sample).  Measured on the shared 8-core machine at load
  ~20: 179 s with one ngspice process and no held-out points.
- low_sample: the same two cells at the lowest supply where both switch, read from the
  committed sweep (reports/sweep_status.csv, ``lowest_corner``), same sweep without the
  held-out points.  The planted nand3_1 fault on the worst path runs there.

$YOVMIN_NT_SAMPLE / $YOVMIN_LOW_SAMPLE name an existing build folder holding the same
(for reruns by hand).
"""
import os
import subprocess
import sys
from pathlib import Path

import pandas as pd

from yovmin.corners import Corner

NT_CORNER = "tt_025C_0v45"
NETLIST = "extracted"
NT_CELLS = ("inv_1", "nand3_1")
SWEEP_STATUS = Path(__file__).parents[2] / "reports" / "sweep_status.csv"


def nt_merged(build: Path, corner: str = NT_CORNER) -> Path:
    return Path(build) / "lib" / NETLIST / f"sky130_fd_sc_hd__yovmin__{corner}.lib"


def lowest_corner(status_csv: Path = SWEEP_STATUS, cells=NT_CELLS) -> str:
    """The lowest supply at which every one of ``cells`` characterised ("ok") at one temperature
    in the committed sweep, as a tt corner name (the colder temperature on a tie)."""
    from yovmin.characterize.sweep import lowest_supply
    st = pd.read_csv(status_csv, keep_default_na=False, na_values=[""])
    low = lowest_supply(st[st["cell"].isin(cells)]).dropna(subset=["lowest_all_ok_V"])
    low = low[low["cells"] == len(cells)].sort_values(["lowest_all_ok_V", "temp_C"])
    if low.empty:
        raise ValueError(f"{status_csv}: no temperature at which {', '.join(cells)} all characterise")
    r = low.iloc[0]
    return Corner("tt", float(r["temp_C"]), float(r["lowest_all_ok_V"])).name


def _sweep_and_merge(build: Path, corner: str, heldout: bool) -> Path:
    """Sweep ``NT_CELLS`` at one corner into ``build`` and merge them; every cell must be "ok"."""
    c = Corner.parse(corner)
    env = dict(os.environ, YOVMIN_BUILD=str(build))
    subprocess.run([sys.executable, "-m", "yovmin.characterize.sweep", "--cell", *NT_CELLS,
                    "--temp", f"{c.temp_C:g}", "--vdd", f"{c.vdd_V:g}", "--netlist", NETLIST, "-j", "2",
                    *(() if heldout else ("--no-heldout",))], env=env, check=True)
    st = pd.read_csv(build / "sweep" / "status.csv", keep_default_na=False, na_values=[""])
    bad = st[(st["corner"] == corner) & (st["status"] != "ok")]
    if len(bad):   # the sweep records a failed cell and goes on; a sample must not
        raise RuntimeError(f"sample at {corner}: " + "; ".join(bad["message"]))
    subprocess.run([sys.executable, "-m", "yovmin", "merge", "--corner", corner, "--netlist", NETLIST],
                   env=env, check=True)
    if not nt_merged(build, corner).exists():
        raise RuntimeError(f"sample at {corner}: {nt_merged(build, corner)} was not written")
    return build


def nt_sample_build(tmp_path_factory) -> Path:
    """Build folder with the 0.45 V sample's frames, netlists, held-out points and merged Liberty
    (made on first call)."""
    given = os.environ.get("YOVMIN_NT_SAMPLE")
    build = Path(given) if given else tmp_path_factory.getbasetemp() / "nt_sample" / "build"
    if nt_merged(build).exists():
        return build
    return _sweep_and_merge(build, NT_CORNER, heldout=True)


def low_sample_build(tmp_path_factory) -> tuple[Path, str]:
    """(build folder, corner) of the lowest-supply sample (made on first call)."""
    corner = lowest_corner()
    given = os.environ.get("YOVMIN_LOW_SAMPLE")
    build = Path(given) if given else tmp_path_factory.getbasetemp() / "low_sample" / "build"
    if nt_merged(build, corner).exists():
        return build, corner
    return _sweep_and_merge(build, corner, heldout=False), corner
