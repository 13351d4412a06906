"""Run folders and figure lines of the benches"""

import os
import re
from pathlib import Path

from .record import RecordError


def work_folder(parser, work):
    """The run folder: the one given, else signoff's, made if missing."""
    work = work or (Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None)
    if work is None:
        parser.error("give --work or run under signoff")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    return work


def print_figures(figures, digits=4):
    """A "name = value" line a figure, as signoff reads them; floats to digits significant figures."""
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")


def extracted_cells(folder):
    """A phrase for each cell of a run taken from its layout, from the run's cell netlist."""
    cells = Path(folder) / "cells.spice"
    if not cells.exists():
        raise RecordError(f"{cells}: no cell netlist, so schematic or extracted is unknown")
    names = re.findall(r"^\* (\w+), extracted", cells.read_text(), re.MULTILINE)
    return [f"{name} extracted (C only)" for name in names]
