"""Layout script: VSS mesh solver and the drawn array"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def layout():
    spec = importlib.util.spec_from_file_location("layout_src_array", ROOT / "layout" / "src_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# mesh solver

def test_chain_of_three_resistors(layout):
    print("solver: 1 mA into the end of three 2 ohm resistors")
    nodes = ["g", "a", "b", "c"]
    resistors = [("g", "a", 2.0), ("a", "b", 2.0), ("b", "c", 2.0)]
    voltage = layout.solve_network(nodes, resistors, {"c": 1e-3}, {"g"})
    assert voltage["a"] == pytest.approx(2e-3)
    assert voltage["b"] == pytest.approx(4e-3)
    assert voltage["c"] == pytest.approx(6e-3)


def test_square_of_equal_resistors(layout):
    print("solver: 1 mA across a square of 1 ohm resistors, corner to opposite corner")
    nodes = ["g", "p", "q", "far"]
    resistors = [("g", "p", 1.0), ("p", "far", 1.0), ("g", "q", 1.0), ("q", "far", 1.0)]
    voltage = layout.solve_network(nodes, resistors, {"far": 1e-3}, {"g"})
    assert voltage["far"] == pytest.approx(1e-3)
    assert voltage["p"] == pytest.approx(0.5e-3)
    assert voltage["q"] == pytest.approx(0.5e-3)


def test_current_out_of_a_node_reads_negative(layout):
    voltage = layout.solve_network(["g", "a"], [("g", "a", 3.0)], {"a": -1e-3}, {"g"})
    assert voltage["a"] == pytest.approx(-3e-3)


def test_network_without_ground_fails(layout):
    with pytest.raises(ValueError):
        layout.solve_network(["a", "b"], [("a", "b", 1.0)], {"a": 1e-3}, set())


def test_resistor_of_zero_ohm_fails(layout):
    with pytest.raises(ValueError):
        layout.solve_network(["g", "a"], [("g", "a", 0.0)], {"a": 1e-3}, {"g"})


# the drawn mesh

def test_ground_drop_carries_every_unit(layout):
    drop, total = layout.ground_drop()
    print(f"mesh: {drop * 1e3:.4f} mV with {total * 1e3:.3f} mA")
    assert total == pytest.approx(271 * 4e-3 / 255)
    assert 0 < drop * 1e3 <= layout.DROP_LIMIT_MV


def test_ground_drop_scales_with_sheet_resistance(layout, monkeypatch):
    drop, _ = layout.ground_drop()
    monkeypatch.setattr(layout, "METAL2_OHM_SQ", 2 * layout.METAL2_OHM_SQ)
    monkeypatch.setattr(layout, "METAL3_OHM_SQ", 2 * layout.METAL3_OHM_SQ)
    doubled, _ = layout.ground_drop()
    assert doubled == pytest.approx(2 * drop)


def test_ground_drop_of_one_column(layout, monkeypatch):
    # a lone strap fed along its length and held at both ends: I R / 8 at its middle
    print("mesh: one column of 17 units against the closed form")
    monkeypatch.setattr(layout, "RING_COLUMNS", range(0, 1))
    nodes, resistors, injected, grounded = layout.ground_network()
    injected = {node: amps for node, amps in injected.items() if node[1] == 0}
    voltage = layout.solve_network(nodes, resistors, injected, grounded)
    segment = layout.METAL3_OHM_SQ * layout.PITCH_Y / (layout.VSS_STRAP[1] - layout.VSS_STRAP[0])
    total = sum(injected.values())
    middle = voltage[(8, 0)]
    # distributed current over about 19 segments between the bars, within the end pieces' share
    estimate = total * 19 * segment / 8
    assert 0.8 * estimate < middle < 1.25 * estimate


def test_drawn_array(layout, tmp_path):
    import gdstk

    out = tmp_path / "src_array.gds"
    assert layout.main(["--out", str(out)]) == 0
    library = gdstk.read_gds(str(out))
    top = next(cell for cell in library.cells if cell.name == "src_array")
    gates = gdstk.boolean(top.get_polygons(layer=1, datatype=0), top.get_polygons(layer=5, datatype=0), "and")
    print(f"layout: {len(gates)} gates")
    assert len(gates) == 18 * 19
    for gate in gates:
        (x0, y0), (x1, y1) = gate.bounding_box()
        assert x1 - x0 == pytest.approx(8.0) and y1 - y0 == pytest.approx(5.4)
    labels = {label.text for label in top.labels}
    ports = {f"D{k}" for k in range(16)} | {f"L{k}" for k in range(15)} | {"VBN", "VSS"}
    assert labels == ports


def test_every_channel_holds_its_rows_drains(layout):
    for row in range(17):
        slots = layout.channel_tracks(row)
        assert len(slots) == (15 if row == 8 else 4)
        assert len(slots) <= layout.SLOTS
