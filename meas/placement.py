"""Placement figures from the unit centres of the drawn array"""

import sys
from pathlib import Path

import gdstk
import numpy as np

from .record import RecordError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import placement  # noqa: E402
import q2_order  # noqa: E402

ACTIV = (1, 0)
GATPOLY = (5, 0)
NANOMETRE = 1e-3


def read_centres(path, cell="src_array"):
    """Gate centres (x, y) in nm of every device of a GDS cell: Activ under GatPoly, flattened."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path}: no such GDS")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise RecordError(f"{path}: not a readable GDS ({error})") from None
    cells = [one for one in library.cells if one.name == cell]
    if not cells:
        raise RecordError(f"{path}: no cell {cell}")
    top = cells[0]
    scale = library.unit / 1e-6
    activ = top.get_polygons(layer=ACTIV[0], datatype=ACTIV[1])
    poly = top.get_polygons(layer=GATPOLY[0], datatype=GATPOLY[1])
    gates = gdstk.boolean(activ, poly, "and")
    if not gates:
        raise RecordError(f"{path}: cell {cell} has no gate")
    centres = []
    for gate in gates:
        (x0, y0), (x1, y1) = gate.bounding_box()
        centres.append((round((x0 + x1) / 2 * scale / NANOMETRE), round((y0 + y1) / 2 * scale / NANOMETRE)))
    return centres


def netlist_units(path, device="sg13_hv_nmos"):
    """(W, L) in um of every device of a kind in an extracted netlist."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path}: no such netlist")
    sizes = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "XxMm" or device not in fields:
            continue
        values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        try:
            sizes.append((float(values["w"].rstrip("u")), float(values["l"].rstrip("u"))))
        except (KeyError, ValueError):
            raise RecordError(f"{path}: no plain W and L in '{line.strip()}'") from None
    if not sizes:
        raise RecordError(f"{path}: no {device}")
    return sizes


def expected_centres(pitch_x, pitch_y):
    """Every unit and ring dummy at its place in design/placement.py, in nm, by (row, column)."""
    expected = {}
    for row in range(-1, placement.ROWS + 1):
        for column in range(-1, placement.COLUMNS + 1):
            x, y = placement.centre(row, column)
            expected[(row, column)] = (round(x * pitch_x / NANOMETRE), round(y * pitch_y / NANOMETRE))
    return expected


def match_centres(centres, expected):
    """Positions (row, column) -> drawn centre; fails unless the drawn centres are exactly the expected."""
    drawn = {}
    for centre in centres:
        drawn[centre] = drawn.get(centre, 0) + 1
    twice = [centre for centre, count in drawn.items() if count > 1]
    by_centre = {centre: place for place, centre in expected.items()}
    extra = [centre for centre in drawn if centre not in by_centre]
    missing = [place for place, centre in expected.items() if centre not in drawn]
    problems = []
    if twice:
        problems.append(f"{len(twice)} centres drawn twice, first at {twice[0]} nm")
    if extra:
        problems.append(f"{len(extra)} gates off the placement grid, first at {extra[0]} nm")
    if missing:
        row, column = missing[0]
        problems.append(f"{len(missing)} places with no gate, first row {row} column {column}")
    if problems:
        raise RecordError("; ".join(problems))
    return {place: centre for place, centre in expected.items()}


def positions(matched, pitch_x, pitch_y, units=None):
    """Centres in pitches of the switched MSB sources' units and of the LSB units."""
    units = placement.unit_map() if units is None else units
    msb = {source: [] for source in range(q2_order.SWITCHED)}
    lsb = [None] * q2_order.SWITCHED
    for row, column, kind, index in units:
        x, y = matched[(row, column)]
        point = (x * NANOMETRE / pitch_x, y * NANOMETRE / pitch_y)
        if kind == "D" and index < q2_order.SWITCHED:
            msb[index].append(point)
        elif kind == "L":
            lsb[index] = point
    return [np.array(msb[source]) for source in range(q2_order.SWITCHED)], np.array(lsb)


def case_currents(msb, lsb, maps):
    """Source and LSB unit currents, in units, under each error map."""
    source = np.array([[np.sum(1 + g(units[:, 0], units[:, 1])) for units in msb] for _, g in maps])
    single = np.array([1 + g(lsb[:, 0], lsb[:, 1]) for _, g in maps])
    return source, single


def row_ordered(lsb):
    """The same sources placed one MSB row each in row order, source s in the s-th MSB row."""
    msb = []
    for source in range(q2_order.SWITCHED):
        row = source if source < placement.LSB_ROW else source + 1
        msb.append(np.array([placement.centre(row, column) for column in range(placement.COLUMNS)]))
    return msb, lsb


def figures(msb, lsb, order):
    """Worst INL under the linear gradients, its DNL, and the bowl's INL against row-ordered placement."""
    maps = q2_order.cases()
    linear = [k for k, (label, _) in enumerate(maps) if "+" not in label and label.startswith("linear")]
    bowl = [k for k, (label, _) in enumerate(maps) if label == "bowl"]
    source, single = case_currents(msb, lsb, maps)
    values = q2_order.inl(np.array(order), source, single)[0]
    gradient = np.abs(values[linear]).max()
    codes = values[linear].reshape(len(linear), 256)
    gradient_dnl = np.abs(np.diff(codes, axis=1)).max()

    plain_msb, plain_lsb = row_ordered(lsb)
    plain_source, plain_single = case_currents(plain_msb, plain_lsb, maps)
    plain = q2_order.worst_inl(np.arange(q2_order.SWITCHED), plain_source, plain_single)[0]
    drawn = np.abs(values[bowl]).max()
    return {
        "gradient_inl_lsb": float(gradient),
        "gradient_dnl_lsb": float(gradient_dnl),
        "bowl_inl_lsb": float(drawn),
        "bowl_row_ordered_inl_lsb": float(plain[bowl].max()),
        "bowl_ratio": float(drawn / plain[bowl].max()),
    }
