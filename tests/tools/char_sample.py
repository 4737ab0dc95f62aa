"""The CI sample, characterised once per pytest session from scratch (fresh build folder).

inv_1 and nand3_1 are the issue's sample.  nand2_1 and buf_8 join them for the Yosys
check only because ABC cannot map onto fewer: measured with Yosys 0.69 on the kit
library, {inv_1, nand3_1} fails with "Library with only 2 cell classes cannot be used"
and {inv_1, nand3_1, buf_8} trips an ABC assertion (no 2-input gate); with nand2_1 and
buf_8 added it maps.  The two helpers run on the 3 x 3 subset of the kit grid
(``--grid reduced``: first, middle and last index) to keep CI short: buf_8's extracted
netlist has 216 R and 192 C and took 7 min for the full grid on a loaded machine.
"""
import os
import subprocess
import sys
from pathlib import Path

from conftest import use_build

CORNER = "tt_025C_1v80"
NETLIST = "extracted"
KIT_SAMPLE = ("inv_1", "nand3_1")
MAP_HELPERS = ("nand2_1", "buf_8")
MAP_SAMPLE = KIT_SAMPLE + MAP_HELPERS


def sample_build(tmp_path_factory) -> Path:
    """Build folder holding the sample's frames and Liberty (made on first call in a session)."""
    given = os.environ.get("YOVMIN_FAULT_SAMPLE")   # an existing build of the same (reruns by hand)
    build = Path(given) if given else tmp_path_factory.getbasetemp() / "char_sample" / "build"
    merged = build / "lib" / NETLIST / f"sky130_fd_sc_hd__yovmin__{CORNER}.lib"
    if not merged.exists():
        env = dict(os.environ, YOVMIN_BUILD=str(build))
        for cells, grid in ((KIT_SAMPLE, "full"), (MAP_HELPERS, "reduced")):
            subprocess.run([sys.executable, "-m", "yovmin", "char", "--cell", *cells, "--corner", CORNER,
                            "--netlist", NETLIST, "--grid", grid, "-j", "2"], env=env, check=True)
        subprocess.run([sys.executable, "-m", "yovmin", "merge", "--corner", CORNER, "--netlist", NETLIST],
                       env=env, check=True)
    return build


def sample_env(tmp_path_factory):
    """Generator for a module fixture: the sample build, with YOVMIN_BUILD pointing at it meanwhile."""
    with use_build(sample_build(tmp_path_factory)) as b:
        yield b
