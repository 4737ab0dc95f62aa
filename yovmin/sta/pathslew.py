"""Path-based slews: each stage's NLDM delay looked up again by OpenSTA at the slew the
path's own driving arc gives, instead of the graph-based slew at the pin.

OpenSTA keeps one slew per pin and edge, the largest over every arc into the net (the
driving cell's other inputs included).  Where a multi-input cell's arcs give very
different output slews (near threshold, nand3_1 Cv->Y^ and C^->Yv differ 7x at
tt_n40C_0v30), a stage can be timed with a slew its path never has.  The replay drives
each stage with the path's own edge, so this is the STA number to set beside it to tell
graph-based slew pessimism from table error.  Lookups go through report_dcalc on a
one-cell design (``opensta.dcalc``), as the held-out check does; combinational stages only
(``opensta.dcalc`` reads combinational arcs).
"""
from __future__ import annotations

from pathlib import Path

import pandas as pd

from yovmin import kit
from yovmin.sta import opensta


def relookup(stages_csv: Path, lib: Path, cells: dict, out: Path, time_ps: float = 1000.0,
             cap_fF: float = 1000.0) -> pd.DataFrame:
    """stages.csv with ``own_slew_ps``, ``sta_delay_own_slew_ps`` and ``sta_slew_own_ps`` per stage.

    Along each path, stage by stage: the first stage keeps STA's input slew (a port or a
    clock); every later one is looked up at the output slew its own driving stage got in this
    re-lookup, with STA's load.  ``cells``: short cell name -> (inputs, outputs);
    ``time_ps`` / ``cap_fF``: the Liberty's time and capacitance units in ps and fF.  Of
    several timing groups for one arc (one per ``when``), the one STA used is the one whose
    delay at STA's own input slew is STA's stage delay.
    """
    st = pd.read_csv(stages_csv)
    verilog = {}
    rows = []
    for _, g in st.groupby("path", sort=True):
        slew = None
        for r in g.sort_values("stage").itertuples():
            if r.cell not in verilog:
                inputs, outputs = cells[r.cell]
                verilog[r.cell] = opensta.one_cell_verilog(kit.cell_name(r.cell), inputs + outputs, outputs,
                                                           out / f"{r.cell}.v")
            own = r.input_slew_ps if slew is None else slew
            delay, slew = _lookup(lib, verilog[r.cell], r, own, time_ps, cap_fF)
            rows.append({**r._asdict(), "own_slew_ps": own, "sta_delay_own_slew_ps": delay,
                         "sta_slew_own_ps": slew})
    return pd.DataFrame(rows).drop(columns="Index")


def _lookup(lib: Path, verilog: Path, r, own_ps: float, time_ps: float, cap_fF: float) -> tuple[float, float]:
    """(delay, output slew) in ps of stage ``r``'s arc at input slew ``own_ps``."""
    a, b = r.arc.split("->")
    edge = {"^": "rise", "v": "fall"}
    load = r.load_fF / cap_fF
    d = opensta.dcalc(lib, verilog, [(r.input_slew_ps / time_ps, load), (own_ps / time_ps, load)], [(a[:-1], b[:-1])])
    d = d[(d["in_edge"] == edge[a[-1]]) & (d["out_edge"] == edge[b[-1]])]
    at = lambda s, kind: d[(abs(d["slew"] - s / time_ps) <= 1e-6 * s / time_ps) & (d["kind"] == kind)]
    graph = at(r.input_slew_ps, "delay")
    if graph.empty:
        raise ValueError(f"path {r.path} stage {r.stage} {r.cell} {r.arc}: no report_dcalc lookup")
    k = (graph["value"] * time_ps - r.sta_delay_ps).abs().to_numpy().argmin()
    return (float(at(own_ps, "delay")["value"].iloc[k]) * time_ps,
            float(at(own_ps, "slew")["value"].iloc[k]) * time_ps)


def main(argv=None) -> int:
    """Per path: STA's delay with graph slews and with the path's own slews, against the replay."""
    import argparse
    from yovmin.liberty.write import merged_lib_path
    from yovmin.spice.cache import build_dir
    from yovmin.sta import replay
    p = argparse.ArgumentParser(prog="python -m yovmin.sta.pathslew", description=main.__doc__)
    p.add_argument("--corner", required=True)
    p.add_argument("--top", required=True, help="design top, as correlated (build/sta/<corner>/<top>)")
    p.add_argument("--lib", help="Liberty the paths were timed with (default: the merged extracted one)")
    a = p.parse_args(argv)
    out = build_dir() / "sta" / a.corner / a.top
    lib = Path(a.lib or merged_lib_path(a.corner, "extracted")).resolve()
    used = sorted(set(pd.read_csv(out / "stages.csv")["cell"]))
    info = replay.lib_info(str(lib), tuple(kit.cell_name(c) for c in used))
    odd = [kit.short_name(c) for c, v in info.cells.items()
           if v["three_state"] or any("IQ" in f for f in v["functions"].values())]
    if odd:
        raise SystemExit(f"pathslew reads combinational stages only; {a.top} has {', '.join(odd)}")
    cells = {kit.short_name(c): (v["inputs"], list(v["functions"])) for c, v in info.cells.items()}
    st = relookup(out / "stages.csv", lib, cells, out / "pathslew", info.time_s * 1e12, info.cap_F * 1e15)
    st.to_csv(out / "stages_pathslew.csv", index=False)
    for path, g in st.groupby("path"):
        sp, graph, own = g["spice_delay_ps"].sum(), g["sta_delay_ps"].sum(), g["sta_delay_own_slew_ps"].sum()
        print(f"{a.corner} {a.top} path {path}: SPICE {sp:.6g} ps; STA graph slews {graph:.6g} ps "
              f"({(graph - sp) / sp:+.1%}), own slews {own:.6g} ps ({(own - sp) / sp:+.1%})")
    print(out / "stages_pathslew.csv")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
