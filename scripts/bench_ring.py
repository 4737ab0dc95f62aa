"""Wall time of ring and chain VDDmin samples: per sample, per bisection step, model load share.

Runs in a fresh build folder (no deck cache), one ngspice at a time unless -j is given:

    python scripts/bench_ring.py --gate inv_1 --stages 11 --temp 25 --samples 2 [-j 1]
"""
from __future__ import annotations

import argparse
import os
import tempfile
import time


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gate", default="inv_1")
    ap.add_argument("--stages", type=int, default=11)
    ap.add_argument("--temp", type=float, default=25)
    ap.add_argument("--samples", type=int, default=2)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--kind", default="extracted")
    ap.add_argument("--lib", default="combined")
    ap.add_argument("-j", type=int, default=1)
    a = ap.parse_args()
    with tempfile.TemporaryDirectory() as tmp:
        os.environ["YOVMIN_BUILD"] = tmp
        from yovmin.vddmin import montecarlo
        from yovmin.vddmin.ring import Setup
        s = Setup(a.gate, a.stages, a.temp, a.lib, a.kind)
        print(f"{'method':<6} {'sample':>6} {'vddmin_mV':>9} {'steps':>5} {'wall_s':>7} {'analysis_s':>10} "
              f"{'s_per_step':>10}")
        for m in ("ring", "chain"):
            t0 = time.perf_counter()
            rows = montecarlo.run(m, s, a.samples, a.seed, a.j)
            total = time.perf_counter() - t0
            for r in rows:
                print(f"{m:<6} {r['sample']:6d} {r['vddmin_mV']:9.0f} {r['steps']:5d} {r['wall_s']:7.2f} "
                      f"{r['analysis_s']:10.2f} {r['wall_s'] / r['steps']:10.2f}")
            print(f"{m:<6} total {total:.1f} s for {a.samples} samples with -j {a.j}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
