"""Placement check: unit centres from a GDS and INL under the gradients"""

import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

from meas import array, placement
from meas.record import RecordError

ROOT = Path(__file__).resolve().parent.parent
PITCH_X, PITCH_Y = 10.0, 14.2


def write_units(path, shift=None, skip=None):
    """A GDS of bare gates at the expected centres; shift moves one place by (dx, dy) um."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("src_array")
    for place, (x, y) in placement.expected_centres(PITCH_X, PITCH_Y).items():
        if place == skip:
            continue
        x, y = x * 1e-3, y * 1e-3
        if shift and place == shift[0]:
            x, y = x + shift[1], y + shift[2]
        cell.add(gdstk.rectangle((x - 4, y - 2.7), (x + 4, y + 2.7), layer=1))
        cell.add(gdstk.rectangle((x - 4, y - 3.2), (x + 4, y + 2.9), layer=5))
    library.write_gds(str(path))
    return path


# centres read from a GDS

def test_exact_centres_match(tmp_path):
    centres = placement.read_centres(write_units(tmp_path / "a.gds"))
    print(f"placement: {len(centres)} centres")
    matched = placement.match_centres(centres, placement.expected_centres(PITCH_X, PITCH_Y))
    assert len(matched) == 18 * 19


@pytest.mark.parametrize("dx, dy", [(0.005, 0), (-0.005, 0), (0, 0.005), (0, -0.005)])
def test_centre_off_by_one_grid_step_fails(tmp_path, dx, dy):
    path = write_units(tmp_path / "a.gds", shift=((3, 13), dx, dy))
    with pytest.raises(RecordError, match="off the placement grid"):
        placement.match_centres(placement.read_centres(path), placement.expected_centres(PITCH_X, PITCH_Y))


def test_missing_unit_fails(tmp_path):
    path = write_units(tmp_path / "a.gds", skip=(0, 0))
    with pytest.raises(RecordError, match="no gate"):
        placement.match_centres(placement.read_centres(path), placement.expected_centres(PITCH_X, PITCH_Y))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RecordError):
        placement.read_centres(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(RecordError):
        placement.read_centres(path)


def test_gds_without_the_cell_fails(tmp_path):
    library = gdstk.Library()
    library.new_cell("other").add(gdstk.rectangle((0, 0), (1, 1), layer=1))
    library.write_gds(str(tmp_path / "other.gds"))
    with pytest.raises(RecordError, match="no cell"):
        placement.read_centres(tmp_path / "other.gds")


@pytest.mark.parametrize("name", ["none.gds", "garbled.gds"])
def test_placement_command_fails_without_a_readable_gds(tmp_path, name):
    path = tmp_path / name
    if name == "garbled.gds":
        path.write_text("not a GDS\n")
    result = subprocess.run([sys.executable, "benches/placement.py", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "gradient_inl_lsb" not in result.stdout


def test_placement_command_fails_on_a_moved_centre(tmp_path):
    path = write_units(tmp_path / "a.gds", shift=((0, 0), 0.005, 0))
    result = subprocess.run([sys.executable, "benches/placement.py", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "off the placement grid" in result.stderr


# figures under the gradients

def centred_units():
    """Every unit at the array centre: no gradient or bowl reaches them."""
    msb = [np.zeros((16, 2)) for _ in range(15)]
    lsb = np.zeros((15, 2))
    return msb, lsb


def test_one_unit_moved_reads_the_known_inl():
    order = array.read_order()
    msb, lsb = centred_units()
    corner = math.hypot(7.5, 8.0)
    # one unit of the first source switched moved to the corner distance along x: +2 % of a unit at 0 deg
    msb[order[0]][0] = (corner, 0.0)
    values = placement.figures(msb, lsb, order)
    # the worst angle is 0 or 180 deg, whichever makes the end-point LSB smaller
    readings = []
    for error in (0.02, -0.02):
        lsb_size = (255 + error) / 255
        readings.append(abs((16 + error - 16 * lsb_size) / lsb_size))
    expected = max(readings)
    print(f"placement: gradient INL {values['gradient_inl_lsb']:.6f}, expected {expected:.6f}")
    assert values["gradient_inl_lsb"] == pytest.approx(expected, rel=1e-6)


def test_the_move_reads_the_same_in_either_direction():
    order = array.read_order()
    readings = []
    for sign in (1, -1):
        msb, lsb = centred_units()
        msb[order[0]][0] = (sign * math.hypot(7.5, 8.0), 0.0)
        readings.append(placement.figures(msb, lsb, order)["gradient_inl_lsb"])
    assert readings[0] == pytest.approx(readings[1], rel=1e-3)


def test_centred_units_read_zero():
    values = placement.figures(*centred_units(), array.read_order())
    assert values["gradient_inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert values["bowl_inl_lsb"] == pytest.approx(0, abs=1e-12)


def test_drawn_placement_matches_the_order_search():
    sys.path.insert(0, str(ROOT / "design"))
    import q2_order

    order = array.read_order()
    matched = placement.expected_centres(PITCH_X, PITCH_Y)
    values = placement.figures(*placement.positions(matched, PITCH_X, PITCH_Y), order)
    found = q2_order.figures(order)
    assert values["gradient_inl_lsb"] == pytest.approx(found["linear"], rel=1e-9)
    assert values["bowl_inl_lsb"] == pytest.approx(found["bowl"], rel=1e-9)
    # row-ordered placement, switched in row order: 0.233 LSB under the bowl
    assert values["bowl_row_ordered_inl_lsb"] == pytest.approx(0.2331, abs=1e-4)
    assert values["bowl_ratio"] < 1


# switching order from the RTL

def test_order_reads_the_map():
    order = array.read_order()
    assert sorted(order) == list(range(15))
    assert order[0] == 10 and order[14] == 0


def test_garbled_map_fails(tmp_path):
    text = (ROOT / "rtl" / "q2_map.svh").read_text().replace("4'd1: q2_source = 4'd2;", "4'd1: q2_source = 4'd10;")
    path = tmp_path / "q2_map.svh"
    path.write_text(text)
    with pytest.raises(RecordError):
        array.read_order(path)


def test_missing_map_fails(tmp_path):
    with pytest.raises(RecordError):
        array.read_order(tmp_path / "none.svh")


# unit devices of the extracted netlist

def test_netlist_units_read_sizes(tmp_path):
    path = tmp_path / "src_array.spice"
    path.write_text(".subckt src_array D0 VBN VSS\n"
                    "X0 VSS VSS VSS VSS sg13_hv_nmos ad=1.8p w=5.4u l=8u pre_layout=0\n"
                    "X1 D0 VBN VSS VSS sg13_hv_nmos w=5.4u l=8u\n"
                    "X2 D0 VBN VSS VSS sg13_hv_nmos w=2.7u l=8u\n"
                    "C0 D0 VSS 1f\n.ends\n")
    assert placement.netlist_units(path) == [(5.4, 8.0), (5.4, 8.0), (2.7, 8.0)]


@pytest.mark.parametrize("text", ["", "X0 D0 VBN VSS VSS sg13_hv_nmos l=8u\n", "X0 D0 VBN VSS VSS sg13_hv_nmos w=big l=8u\n"])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "src_array.spice"
    path.write_text(text)
    with pytest.raises(RecordError):
        placement.netlist_units(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RecordError):
        placement.netlist_units(tmp_path / "none.spice")


def test_placement_command_fails_when_the_netlist_disagrees(tmp_path):
    netlist = tmp_path / "src_array.spice"
    netlist.write_text("X0 D0 VBN VSS VSS sg13_hv_nmos w=5.4u l=8u\n")
    gds = write_units(tmp_path / "a.gds")
    result = subprocess.run([sys.executable, "benches/placement.py", str(gds)], cwd=ROOT, capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_NETLIST": str(netlist)})
    assert result.returncode != 0
    assert "1 unit devices for 342 gates" in result.stderr
