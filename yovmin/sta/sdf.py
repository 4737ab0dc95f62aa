"""SDF per corner: OpenSTA writes the mapped design's delays (write_sdf) and reads them back
(read_sdf) in tcl/sdf.tcl; any Error or Warning in its output is an error here."""
from __future__ import annotations

from pathlib import Path

from yovmin.sta.correlate import Setup, sta


def write_and_read(setup: Setup, out: Path) -> dict:
    """Write ``<top>.sdf`` under ``out`` and read it back; return the annotation counts.

    Counts come from report_annotated_delay: {"annotated": n, "total": n, "not_annotated": n}.
    """
    out.mkdir(parents=True, exist_ok=True)
    sdf = out / f"{setup.top}.sdf"
    text = sta("sdf.tcl", {**setup.env(), "YOVMIN_SDF": sdf.resolve()}, out / "sdf.log", strict=True)
    if not sdf.exists() or "(DELAYFILE" not in sdf.read_text()[:200]:
        raise RuntimeError(f"OpenSTA sdf.tcl wrote no SDF at {sdf} (log: {out / 'sdf.log'})")
    rows = [l.split() for l in text.splitlines()]
    totals = [r for r in rows if len(r) == 3 and all(x.isdigit() for x in r)]
    if not totals:
        raise RuntimeError(f"no report_annotated_delay totals in {out / 'sdf.log'}")
    total, annotated, missing = (int(x) for x in totals[-1])
    cell = next((r for r in rows if r[:2] == ["cell", "arcs"]), None)
    return {"sdf": sdf, "total": total, "annotated": annotated, "not_annotated": missing,
            "cell_arcs": int(cell[2]) if cell else 0, "cell_arcs_annotated": int(cell[3]) if cell else 0,
            "log": text}
