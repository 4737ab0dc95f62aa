"""``yovmin`` command: one subcommand per stage of the flow.

Each stage package that has a ``cmd`` module (``yovmin/<stage>/cmd.py``) adds its
own subcommand with ``add_parser(subparsers)``; the parser sets ``func``.
"""
from __future__ import annotations

import argparse
import importlib
import importlib.util
import sys

from yovmin.extract.lvs import LVSError
from yovmin.extract.magic import ExtractionError
from yovmin.kit import KitError
from yovmin.oracle.run import OracleError
from yovmin.spice.deck import DeckError
from yovmin.spice.ngspice import SimulationError
from yovmin.sta.correlate import ToolError
from yovmin.sta.opensta import StaError
from yovmin.sta.yosys import YosysError

# Errors that name their bad input (cell, corner, kit, deck, script, missing file) in their message:
# printed as one line, no traceback.  FileNotFoundError: our own "no Liberty ...: run yovmin char first".
CLEAR_ERRORS = (KitError, SimulationError, DeckError, ExtractionError, LVSError, ValueError,
                FileNotFoundError, StaError, YosysError, ToolError, OracleError)

STAGES = ("extract", "characterize", "liberty", "report", "sta", "vddmin", "subvt", "oracle")


def build_parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="yovmin", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="command", required=True)
    for stage in STAGES:
        name = f"yovmin.{stage}.cmd"
        if importlib.util.find_spec(f"yovmin.{stage}") and importlib.util.find_spec(name):
            importlib.import_module(name).add_parser(sub)
    return p


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    try:
        return int(args.func(args) or 0)
    except CLEAR_ERRORS as e:
        print(f"yovmin: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    raise SystemExit(main())
