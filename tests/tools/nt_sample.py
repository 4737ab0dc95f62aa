"""The near-threshold CI sample, characterised once per pytest session from scratch.

inv_1 and nand3_1 at tt_025C_0v45 (extracted), made by the near-threshold sweep (the
FO4-scaled grid, held-out midpoints included) and merged, in a fresh build folder.  The
path-correlation and planted-fault tests use it; Yosys maps the gate-level case
tests/cases/fault_nand3_chain.v onto these two cells (ABC cannot map behavioural logic onto
them alone, see char_sample).  Measured on the shared 8-core machine at load ~20: 179 s with
one ngspice process and no held-out points.

$YOVMIN_NT_SAMPLE names an existing build folder holding the same (for reruns by hand).
"""
import os
import subprocess
import sys
from pathlib import Path

NT_CORNER = "tt_025C_0v45"
NETLIST = "extracted"
NT_CELLS = ("inv_1", "nand3_1")


def nt_merged(build: Path) -> Path:
    return Path(build) / "lib" / NETLIST / f"sky130_fd_sc_hd__yovmin__{NT_CORNER}.lib"


def nt_sample_build(tmp_path_factory) -> Path:
    """Build folder with the sample's frames, netlists and merged Liberty (made on first call)."""
    given = os.environ.get("YOVMIN_NT_SAMPLE")
    build = Path(given) if given else tmp_path_factory.getbasetemp() / "nt_sample" / "build"
    if not nt_merged(build).exists():
        env = dict(os.environ, YOVMIN_BUILD=str(build))
        subprocess.run([sys.executable, "-m", "yovmin.characterize.sweep", "--cell", *NT_CELLS,
                        "--temp", "25", "--vdd", "0.45", "--netlist", NETLIST, "-j", "2"], env=env, check=True)
        subprocess.run([sys.executable, "-m", "yovmin", "merge", "--corner", NT_CORNER, "--netlist", NETLIST],
                       env=env, check=True)
    if not nt_merged(build).exists():
        raise RuntimeError(f"near-threshold sample: {nt_merged(build)} was not written")
    return build
