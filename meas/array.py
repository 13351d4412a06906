"""Static transfer of the unit array from its source currents"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import static
from .record import RecordError, read_point
from .run import print_figures

ROOT = Path(__file__).resolve().parent.parent
ORDER = ROOT / "rtl" / "q2_map.svh"
CURRENTS = "currents.txt"
SWITCHED = 15
CASE = re.compile(r"^\s*4'd(\d+):\s*q2_source\s*=\s*4'd(\d+);\s*$")


def read_order(path=ORDER):
    """Switching order from the Q2 map: thermometer index i drives MSB source order[i]."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path}: no such map")
    order = {}
    for line in path.read_text().splitlines():
        found = CASE.match(line)
        if found:
            index, source = int(found[1]), int(found[2])
            if index in order:
                raise RecordError(f"{path}: index {index} mapped twice")
            order[index] = source
    if sorted(order) != list(range(SWITCHED)) or sorted(order.values()) != list(range(SWITCHED)):
        raise RecordError(f"{path}: the map is no permutation of 0..{SWITCHED - 1}")
    return [order[index] for index in range(SWITCHED)]


def read_currents(path):
    """MSB source currents D0..D14 and LSB unit currents L0..L14 from the bench's record."""
    values = read_point(path)
    try:
        msb = [values[f"i(vmd{k})"] for k in range(SWITCHED)]
        lsb = [values[f"i(vml{k})"] for k in range(SWITCHED)]
    except KeyError as error:
        raise RecordError(f"{path}: no column {error}") from None
    return np.array(msb), np.array(lsb)


def code_table(msb, lsb, order):
    """Output current at every code 16 m + l: the first m sources in switching order and l LSB units."""
    if len(msb) != SWITCHED or len(lsb) != SWITCHED or sorted(order) != list(range(SWITCHED)):
        raise RecordError("15 MSB sources, 15 LSB units and a permutation of 0..14 are needed")
    msb_sum = np.concatenate([[0.0], np.cumsum(np.asarray(msb)[list(order)])])
    lsb_sum = np.concatenate([[0.0], np.cumsum(lsb)])
    return {16 * m + l: msb_sum[m] + lsb_sum[l] for m in range(16) for l in range(16)}


def figures(msb, lsb, order):
    dnl, inl = static.linearity(code_table(msb, lsb, order))
    worst = int(np.argmax(np.abs(dnl)))
    return {
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "dnl_worst_code": worst + 1,
        "inl_lsb": float(np.max(np.abs(inl))),
        "full_scale_ma": float((np.sum(msb) + np.sum(lsb)) * 1e3),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        msb, lsb = read_currents(folder / CURRENTS)
        values = figures(msb, lsb, read_order())
    except RecordError as error:
        print(f"array: {error}", file=sys.stderr)
        return 1
    print_figures(values, digits=6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
