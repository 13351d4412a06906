"""Switch driver: the crossing measurement and the drawn variants"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import crossing  # noqa: E402
from meas.record import RecordError  # noqa: E402

STEP = 1e-12
VLO, VDDA = 2.5, 3.3


def clock(time):
    """CLK high from 2 ns on for 2 ns in every 4 ns, 100 ps edges, 1.2 V."""
    phase = np.mod(time - 2e-9, 4e-9)
    rising = np.clip(phase / 100e-12, 0, 1)
    falling = np.clip((phase - 2e-9) / 100e-12, 0, 1)
    return 1.2 * (rising - falling) * (time >= 2e-9)


def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


def edge(time, fall, rise_delay, fall_delay, duration, going_up):
    """One output moving at a CLK fall: up after rise_delay, or down after fall_delay."""
    if going_up:
        return ramp(time, fall + rise_delay, duration, VLO, VDDA)
    return ramp(time, fall + fall_delay, duration, VDDA, VLO)


def pair(time, rise_delay, fall_delay, duration=200e-12):
    """GP low then high at the fall near 8.05 ns, low again at the fall near 12.05 ns; GN the reverse."""
    falls = (8.05e-9, 12.05e-9)
    gp = np.where(time < 10e-9, edge(time, falls[0], rise_delay, fall_delay, duration, True),
                  edge(time, falls[1], rise_delay, fall_delay, duration, False))
    gn = np.where(time < 10e-9, edge(time, falls[0], rise_delay, fall_delay, duration, False),
                  edge(time, falls[1], rise_delay, fall_delay, duration, True))
    return gp, gn


def columns(msb=(0.0, 100e-12), lsb=(0.0, 100e-12)):
    time = np.arange(0, 14.5e-9, STEP)
    gpm, gnm = pair(time, *msb)
    gpl, gnl = pair(time, *lsb)
    return {"time": time, "v(clk)": clock(time), "v(gpm)": gpm, "v(gnm)": gnm, "v(gpl)": gpl, "v(gnl)": gnl}


def test_level_of_a_late_falling_edge():
    print("crossing: falling edge 100 ps after the rising one, both 200 ps long, crosses at 75 %")
    values = crossing.figures(columns())
    for name in ("crossing_msb_rise_pct", "crossing_msb_fall_pct", "crossing_lsb_rise_pct", "crossing_lsb_fall_pct"):
        assert values[name] == pytest.approx(75.0, abs=0.2)
    assert values["crossing_pct"] == pytest.approx(75.0, abs=0.2)


def test_level_of_an_early_falling_edge_is_low():
    print("crossing: falling edge first crosses at 25 %, which a swapped edge would turn into 75 %")
    values = crossing.figures(columns(msb=(100e-12, 0.0), lsb=(100e-12, 0.0)))
    assert values["crossing_pct"] == pytest.approx(25.0, abs=0.2)


def test_lower_variant_wins_in_either_order():
    print("crossing: the lower variant sets the figure, MSB low or LSB low")
    low_msb = crossing.figures(columns(msb=(0.0, 40e-12), lsb=(0.0, 120e-12)))
    low_lsb = crossing.figures(columns(msb=(0.0, 120e-12), lsb=(0.0, 40e-12)))
    assert low_msb["crossing_pct"] == pytest.approx(low_msb["crossing_msb_rise_pct"])
    assert low_lsb["crossing_pct"] == pytest.approx(low_lsb["crossing_lsb_rise_pct"])
    assert low_msb["crossing_pct"] == pytest.approx(60.0, abs=0.3)
    assert low_lsb["crossing_pct"] == pytest.approx(60.0, abs=0.3)


def test_delay_from_the_clock_fall_and_skew():
    print("crossing: delay to the crossing and LSB against MSB skew")
    values = crossing.figures(columns(msb=(300e-12, 400e-12), lsb=(320e-12, 420e-12)))
    # falling edge 100 ps late, so the crossing is at 75 % of the rise: 300 + 150 ps after the fall
    assert values["delay_ps"] == pytest.approx(470.0, abs=3)
    assert values["skew_rise_ps"] == pytest.approx(20.0, abs=2)
    assert values["skew_fall_ps"] == pytest.approx(20.0, abs=2)


def test_no_crossing_fails():
    print("crossing: a pair that never switches must fail")
    data = columns()
    data["v(gpm)"] = np.full_like(data["time"], VDDA)
    data["v(gnm)"] = np.full_like(data["time"], VLO)
    with pytest.raises(RecordError):
        crossing.figures(data)


def test_both_edges_the_same_way_fails():
    print("crossing: data that does not change direction must fail")
    data = columns()
    time = data["time"]
    for gp, gn in (("v(gpm)", "v(gnm)"),):
        first = time < 10e-9
        data[gp] = np.where(first, data[gp], ramp(time, 12.05e-9, 200e-12, VLO, VDDA) * 0 + VDDA)
        data[gn] = np.where(first, data[gn], VLO)
        # a glitch through the crossing and back at the second fall
        glitch = (time > 12.2e-9) & (time < 12.3e-9)
        data[gp] = np.where(glitch, VLO, data[gp])
        data[gn] = np.where(glitch, VDDA, data[gn])
    with pytest.raises(RecordError):
        crossing.figures(data)


def test_missing_or_garbled_record_fails(tmp_path):
    print("crossing: no record, and a garbled record, end with exit 1")
    assert crossing.main([str(tmp_path)]) == 1
    (tmp_path / crossing.RECORD).write_text("time v(clk)\n0 0\n1e-12 zero\n2e-12 0\n")
    assert crossing.main([str(tmp_path)]) == 1


def test_record_with_a_missing_signal_fails(tmp_path):
    print("crossing: a record without v(gnl) ends with exit 1")
    data = columns()
    names = ["time", "v(clk)", "v(gpm)", "v(gnm)", "v(gpl)"]
    rows = np.column_stack([data[name] for name in names])[::50]
    np.savetxt(tmp_path / crossing.RECORD, rows, header=" ".join(names), comments="")
    assert crossing.main([str(tmp_path)]) == 1


def test_record_passes_end_to_end(tmp_path, capsys):
    print("crossing: a whole record prints the figures")
    data = columns()
    names = ["time", "v(clk)", "v(gpm)", "v(gnm)", "v(gpl)", "v(gnl)"]
    rows = np.column_stack([data[name] for name in names])[::5]
    np.savetxt(tmp_path / crossing.RECORD, rows, header=" ".join(names), comments="")
    assert crossing.main([str(tmp_path)]) == 0
    assert "crossing_pct = 75" in capsys.readouterr().out


# drawn variants

@pytest.fixture(scope="module")
def layout():
    spec = importlib.util.spec_from_file_location("layout_latch_drv", ROOT / "layout" / "latch_drv.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def drawn(layout):
    print("latch_drv: drawing both variants")
    return {variant: layout.draw(variant) for variant in ("msb", "lsb")}


def pins(library):
    top = library.top_level()[0]
    return {label.text: (round(label.origin[0], 3), round(label.origin[1], 3)) for label in top.labels}


def test_both_variants_share_footprint_and_pins(drawn):
    print("latch_drv: one footprint, every port at the same place in both variants")
    (msb_library, msb), (lsb_library, lsb) = drawn["msb"], drawn["lsb"]
    assert (msb.width, msb.height) == (lsb.width, lsb.height)
    ports = {"D", "CK", "CKB", "GP", "GN", "VDD", "VDDA", "VLO", "VSS"}
    assert set(pins(msb_library)) == ports
    assert pins(msb_library) == pins(lsb_library)


def test_clock_straps_run_through_the_cell(drawn, layout):
    print("latch_drv: CK and CKB on metal 3 from the lower to the upper edge")
    for library, latch in drawn.values():
        top = library.top_level()[0]
        polygons = top.get_polygons(layer=layout.METAL3[0], datatype=layout.METAL3[1])
        for net in ("CK", "CKB"):
            x = latch.strap_x[net]
            full = [p for p in polygons if p.bounding_box()[0][0] <= x + 1e-6 and p.bounding_box()[0][1] <= 1e-6
                    and p.bounding_box()[1][1] >= latch.height - 1e-6]
            assert full, net


def test_slave_loads_follow_the_areas(drawn):
    print("latch_drv: slave MIM 1.3 um^2 (MSB) and 6.3 um^2 (LSB), on the grid")
    assert drawn["msb"][1].load_side == pytest.approx(1.145)
    assert drawn["lsb"][1].load_side == pytest.approx(2.51)


def test_gate_lines_are_equal(drawn):
    print("latch_drv: GP and GN tracks of equal length, to the right edge")
    for _, latch in drawn.values():
        assert latch.span[("A", "GP")] == latch.span[("B", "GN")]
        assert latch.span[("A", "GP")][1] == latch.width


def schematic_sizes(variant):
    """W, L and ng of each device line of one variant in the cell file, in um."""
    text = (ROOT / "cells" / "latch_drv.sp").read_text()
    body = text.split(f".subckt latch_drv_{variant} ")[1].split(".ends")[0]
    sizes = {}
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        values = dict(field.split("=") for field in fields if "=" in field)
        sizes[fields[0][1:]] = tuple(float(values[key].rstrip("u")) for key in ("w", "l")) + (int(values.get("ng", 1)),)
    return sizes


@pytest.mark.parametrize("variant", ["msb", "lsb"])
def test_drawn_sizes_are_the_schematic_sizes(layout, variant):
    print(f"latch_drv: every device of latch_drv_{variant} drawn at its schematic size, one finger")
    sizes = schematic_sizes(variant)
    drawn = {name: layout.size_of(size, variant) for _, _, _, name, _, size, _ in layout.DEVICES}
    assert len(drawn) == 24
    assert {name for name in sizes if not name.startswith("C")} == set(drawn)
    for name, (w, l) in drawn.items():
        assert sizes[name] == (w, l, 1), name


def test_slave_loads_are_the_schematic_sizes(drawn):
    print("latch_drv: the drawn slave MIMs have the schematic's side")
    for variant in ("msb", "lsb"):
        w, l, _ = schematic_sizes(variant)["CS"]
        assert w == l == pytest.approx(drawn[variant][1].load_side)


def test_failed_pcell_raises(layout, monkeypatch):
    print("latch_drv: a PCell that cannot be drawn stops the build")
    monkeypatch.setenv("PYTHON_EXE", "/bin/false")
    with pytest.raises(RuntimeError):
        layout.kit_device("nmosHV", {"w": "9.99u", "l": "0.45u", "ng": 1})
