"""Steering cell layouts"""

import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import steer  # noqa: E402
from kit import ACTIV, GATPOLY, METAL1, METAL2, METAL3, PIN, TEXT  # noqa: E402

PORTS = {"SRC", "OUTP", "OUTN", "GP", "GN", "VBC", "VSS"}
NAMES = sorted(steer.VARIANTS)


def drawn(name):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    return steer.draw_cell(library, steer.VARIANTS[name])


def shapes(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def pins(cell):
    """Each label with its metal layer and the pin box under it."""
    found = {}
    for metal, (layer, texttype) in TEXT.items():
        for label in cell.get_labels(layer=layer, texttype=texttype):
            boxes = [p for p in shapes(cell, PIN[metal]) if p.contain(label.origin)]
            assert len(boxes) == 1, f"{label.text}: {len(boxes)} pin boxes under the label"
            found[label.text] = (metal, boxes[0].bounding_box())
    return found


def devices(name):
    """(w, l, ng) of each device line of the schematic, by instance name."""
    text = (ROOT / f"cells/{name}.sp").read_text()
    lines = [line for line in text.splitlines() if line.startswith("XM")]
    result = {}
    for line in lines:
        values = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
        result[line.split()[0]] = (float(values["w"]), float(values["l"]), int(values["ng"]))
    return result


def gates(cell):
    """(width, length) of every poly crossing of Activ: width along x, length along y."""
    crossings = gdstk.boolean(shapes(cell, GATPOLY), shapes(cell, ACTIV), "and")
    result = []
    for polygon in crossings:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        result.append((round(x1 - x0, 3), round(y1 - y0, 3)))
    return result


@pytest.mark.parametrize("name", NAMES)
def test_every_port_labelled_on_metal(name):
    cell = drawn(name)
    found = pins(cell)
    print(f"{name}: ports {sorted(found)}")
    assert set(found) == PORTS
    for port, (metal, ((x0, y0), (x1, y1))) in found.items():
        under = gdstk.boolean(shapes(cell, metal), gdstk.rectangle((x0, y0), (x1, y1)), "and")
        assert sum(p.area() for p in under) == pytest.approx((x1 - x0) * (y1 - y0), rel=1e-6), port


@pytest.mark.parametrize("name", NAMES)
def test_fingers_match_the_schematic(name):
    variant = steer.VARIANTS[name]
    schematic = devices(name)
    crossings = gates(drawn(name))
    cascode_w, cascode_l, cascode_ng = schematic["XMC"]
    switch_w, switch_l, switch_ng = schematic["XMP"]
    assert schematic["XMN"] == schematic["XMP"]
    assert (variant.cascode_ng, variant.switch_ng) == (cascode_ng, switch_ng)
    expected = sorted([(round(cascode_w / cascode_ng, 3), cascode_l)] * cascode_ng
                      + [(round(switch_w / switch_ng, 3), switch_l)] * (2 * switch_ng))
    print(f"{name}: {len(crossings)} fingers drawn, {cascode_ng} + 2 x {switch_ng} in the schematic")
    assert sorted(crossings) == expected


def test_both_cells_tile_in_one_column():
    cells = {name: drawn(name) for name in NAMES}
    widths = {name: steer.cell_size(cell)[0] for name, cell in cells.items()}
    print(f"widths {widths}")
    assert len(set(round(w, 6) for w in widths.values())) == 1
    spans = {name: {port: (box[0][0], box[1][0]) for port, (_, box) in pins(cell).items() if port != "VSS"}
             for name, cell in cells.items()}
    assert spans["steer_msb"] == spans["steer_lsb"]

    # sides: SRC towards the array, the gates towards the latch
    for span in spans.values():
        assert span["SRC"][1] < span["VBC"][0] < span["OUTP"][0] < span["OUTN"][0] < span["GN"][0] < span["GP"][0]


@pytest.mark.parametrize("name", NAMES)
def test_straps_cross_the_whole_cell(name):
    cell = drawn(name)
    bottom, ceiling = steer.outline(steer.VARIANTS[name])
    (_, y0), (_, y1) = cell.bounding_box()
    assert (y0, y1) == pytest.approx((bottom - 0.03, ceiling + 0.03))
    for metal in (METAL3, METAL2):
        tall = [p for p in shapes(cell, metal)
                if p.bounding_box()[0][1] == pytest.approx(bottom) and p.bounding_box()[1][1] == pytest.approx(ceiling)]
        assert len(tall) == (2 if metal == METAL3 else 1)


def test_stacked_cells_join_their_straps():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    order = ["steer_msb", "steer_lsb", "steer_lsb", "steer_msb"]
    column = steer.draw_column(library, order)
    height = sum(steer.outline(steer.VARIANTS[n])[1] - steer.outline(steer.VARIANTS[n])[0] for n in order)
    merged = gdstk.boolean(shapes(column, METAL3), [], "or")
    full = [p for p in merged if p.bounding_box()[1][1] - p.bounding_box()[0][1] == pytest.approx(height)]
    print(f"column of {len(order)}: {height:.2f} um, {len(full)} metal 3 straps through it")
    assert len(full) == 2


@pytest.mark.parametrize("name", NAMES)
def test_outputs_mirror_about_the_pair(name):
    found = pins(drawn(name))
    outp, outn = found["OUTP"][1], found["OUTN"][1]
    assert (outp[0][0] + outn[1][0]) / 2 == pytest.approx(steer.SWITCH_CENTRE)
    assert (outp[1][0] + outn[0][0]) / 2 == pytest.approx(steer.SWITCH_CENTRE)


@pytest.mark.parametrize("name", NAMES)
def test_dummy_poly_beside_the_pair(name):
    cell = drawn(name)
    pair = [p for p in shapes(cell, ACTIV) if p.contain((steer.SWITCH_CENTRE, 0.1))]
    assert len(pair) == 1
    (x0, y0), (x1, y1) = pair[0].bounding_box()
    loose = [p.bounding_box() for p in shapes(cell, GATPOLY)
             if not gdstk.boolean(p, shapes(cell, ACTIV), "and")]
    below = [b for b in loose if b[1][1] < y0 and y0 - b[1][1] <= 0.2 and b[0][0] <= x0 and b[1][0] >= x1]
    above = [b for b in loose if b[0][1] > y1 and b[0][1] - y1 <= 0.2 and b[0][0] <= x0 and b[1][0] >= x1]
    assert len(below) == 1 and len(above) == 1


def test_pair_order_is_a_b_b_a():
    strips, gate_nets = steer.pair_nets(2)
    assert strips == ["OUTP", "COM", "OUTN", "COM", "OUTP"]
    assert gate_nets == ["GP", "GN", "GN", "GP"]
    assert steer.pair_nets(1) == (["OUTP", "COM", "OUTN"], ["GP", "GN"])


def test_cascode_drains_on_the_common_source_rows():
    assert steer.cascode_nets(4, steer.pair_nets(2)[0]) == ["SRC", "COM", "SRC", "COM", "SRC"]
    assert steer.cascode_nets(1, steer.pair_nets(1)[0]) == ["SRC", "COM"]


@pytest.mark.parametrize("ng, pair", [(3, ["OUTP", "COM", "OUTN"]), (2, ["COM", "OUTP", "COM"])])
def test_misaligned_cascode_is_refused(ng, pair):
    with pytest.raises(ValueError):
        steer.cascode_nets(ng, pair)


def test_unknown_pair_is_refused():
    with pytest.raises(ValueError):
        steer.pair_nets(3)


def test_drawing_needs_a_cell_and_a_file():
    with pytest.raises(SystemExit):
        steer.main(["steer_msb"])
    with pytest.raises(SystemExit):
        steer.main(["steer_top", "--out", "x.gds"])


def test_writes_gds(tmp_path):
    out = tmp_path / "steer_lsb.gds"
    assert steer.main(["steer_lsb", "--out", str(out)]) == 0
    library = gdstk.read_gds(str(out))
    assert [c.name for c in library.top_level()] == ["steer_lsb"]
    assert steer.outline(steer.VARIANTS["steer_lsb"])[0] < 0
    assert any(p.area() > 0 for p in library.top_level()[0].get_polygons(layer=METAL1[0], datatype=METAL1[1]))


def device_sizes(text, names):
    """Model and parameters of the named device lines, keyed by upper-case name."""
    result = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper() in names:
            first = next(k for k, field in enumerate(fields) if "=" in field)
            result[fields[0].upper()] = fields[first - 1:]
    return result


@pytest.mark.parametrize("bench", ["benches/zout_msb.sp", "benches/zout_lsb.sp"])
def test_bench_copies_the_bias_block(bench):
    names = {"XRIN", "XMPC", "XCBC", "XMCR", "XMCL", "XMCB", "XRPU", "XMEN", "XMVD"}
    copied = device_sizes((ROOT / bench).read_text(), names)
    block = device_sizes((ROOT / "cells/bias.sp").read_text(), names)
    print(f"{bench}: {len(copied)} devices of the bias block")
    assert set(copied) == names
    assert copied == block


@pytest.mark.parametrize("bench, cell, units", [("benches/zout_msb.sp", "steer_msb", 16),
                                                ("benches/zout_lsb.sp", "steer_lsb", 1)])
def test_bench_feeds_the_cell_from_its_own_units(bench, cell, units):
    text = (ROOT / bench).read_text()
    sources = [line for line in text.splitlines() if line.startswith("XSRC")]
    references = [line for line in text.splitlines() if line.startswith("XREF")]
    assert len(sources) == units and len(references) == 16
    assert all(line.split()[1:] == ["src", "vbn", "0", "0", "sg13_hv_nmos", "w=5.4u", "l=8u", "ng=1"]
               for line in sources)
    assert f"XDUT src outp outn gp gn vbc 0 {cell}" in text
