"""sigma(Vth) of single devices under the ``tt_mm`` mismatch corner, per model library.

One deck holds ``count`` instances of each device (``decks/mismatch_device.sp`` rendered
once per instance; agauss is drawn per instance) at one operating point, |Vds| = 50 mV
and Vbs = 0, and echoes BSIM's ``vth`` of each.  The spread of those ``count`` values is
sigma(Vth); the two sky130 model libraries differ by about 3x here, which decides VDDmin.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from yovmin import kit
from yovmin.spice import deck
from yovmin.spice.ngspice import Job, run_many
from yovmin.vddmin.ring import GMIN_S

DECKS = Path(__file__).parent / "decks"
VDS = 0.05
VGS = 0.4
# (tag, model, W um, L um): the two devices, then the inv_1 cell's own sizes.
DEVICES = (("n042", "sky130_fd_pr__nfet_01v8", 0.42, 0.15),
           ("p042", "sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15),
           ("n065", "sky130_fd_pr__nfet_01v8", 0.65, 0.15),
           ("p100", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15))
VSRC_P = 1.0  # pfet source and bulk rail; drain and gate sit below it


def deck_text(lib: str, count: int = 100, seed: int = 1, temp_C: float = 25) -> str:
    dev_t = (DECKS / "mismatch_device.sp").read_text()
    probe_t = (DECKS / "mismatch_probe.sp").read_text()
    lines, probes = [], []
    for tag, model, w, l in DEVICES:
        nodes = ("dn", "gn", "0", "0") if "nfet" in model else ("dp", "gp", "sp", "sp")
        for i in range(count):
            name = f"{tag}_{i}"
            lines.append(deck.fill(dev_t, {"name": name, "d": nodes[0], "g": nodes[1], "s": nodes[2],
                                           "b": nodes[3], "model": model, "w_um": w, "l_um": l}))
            probes.append(deck.fill(probe_t, {"name": name, "model": model}))
    values = {"count": count, "temp_C": deck.num(temp_C), "seed": seed,
              "model_lib": str(kit.model_lib(lib)), "gmin": deck.num(GMIN_S), "vds": VDS, "vgs": VGS,
              "vsrc": VSRC_P, "vdp": deck.num(VSRC_P - VDS), "vgp": deck.num(VSRC_P - VGS),
              "device_lines": "".join(lines), "probe_lines": "".join(probes)}
    return deck.render(DECKS / "mismatch_vth.sp", values, f"sigma vth {lib} x{count} seed {seed}")


def sigma_vth(count: int = 100, seed: int = 1, temp_C: float = 25, workers: int = 2) -> dict:
    """{lib: {tag: (mean_V, sigma_mV, W, L, model)}} for both model libraries."""
    jobs = [Job(f"sigma_vth_{lib}", deck_text(lib, count, seed, temp_C), label=f"sigma vth {lib}")
            for lib in ("combined", "ngspice")]
    res = run_many(jobs, workers, "mismatch")
    out = {}
    for lib in ("combined", "ngspice"):
        r = res[f"sigma_vth_{lib}"]
        out[lib] = {}
        for tag, model, w, l in DEVICES:
            v = np.array([r[f"{tag}_{i}"] for i in range(count)])
            out[lib][tag] = (float(v.mean()), float(v.std(ddof=1) * 1e3), w, l, model)
    return out
