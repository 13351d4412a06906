"""Output noise estimate against cases with known answers"""

import importlib.util
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("noise", ROOT / "benches" / "noise.py")
noise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise)
RECORDS = importlib.util.spec_from_file_location("noise_records", CASES / "noise_records.py")
noise_records = importlib.util.module_from_spec(RECORDS)
RECORDS.loader.exec_module(noise_records)

CODE_128 = {1, 2, 4, 9, 10, 11, 12, 14}
TOTAL = 2.48e-10
DENSITY = 2e-18
FULL_SCALE_POWER = 0.2 ** 2 / 2


def gates_text(sources, lsbs=0, vdda=3.3, vlo=2.5, nudge=None):
    """A gates.txt of every switch pair, MSB sources and the first lsbs LSBs steered to OUTP."""
    names, values = ["vdda"], [vdda]
    for kind, count in (("m", 15), ("l", 15)):
        for k in range(count):
            on = k in sources if kind == "m" else k < lsbs
            names += [f"v(xcore.gp{kind}{k})", f"v(xcore.gn{kind}{k})"]
            values += [vdda, vlo] if on else [vlo, vdda]
    if nudge:
        name, value = nudge
        values[names.index(name)] = value
    return " " + "  ".join(names) + "\n " + "  ".join(f"{v:.10e}" for v in values) + "\n"


@pytest.fixture
def run(tmp_path):
    """The noise case with its latches at code 128."""
    folder = tmp_path / "noise"
    shutil.copytree(CASES / "noise_run", folder)
    noise_records.write(folder)
    (folder / "gates.txt").write_text(gates_text(CODE_128))
    return folder


# figures of a known run

def test_densities_and_band_of_a_white_case(run):
    result = noise.figures(run)
    assert result["full_scale_amplitude_mv"] == pytest.approx(200.0, abs=1e-6)
    assert result["density_1mhz_nv"] == pytest.approx(math.sqrt(DENSITY) * 1e9, rel=1e-9)
    assert result["density_tone_dbfs"] == pytest.approx(-160.0, abs=1e-6)
    assert result["band_noise_uv"] == pytest.approx(math.sqrt(TOTAL) * 1e6, rel=1e-9)
    assert result["band_noise_dbfs"] == pytest.approx(10 * math.log10(TOTAL / FULL_SCALE_POWER), abs=1e-6)
    assert result["vdda_current_ma"] == pytest.approx(4.6)


def test_parts_leave_out_device_totals(run):
    result = noise.figures(run)
    expected = {"terminations": 60, "sources": 25, "cascodes": 5, "switches": 4,
                "latch_drivers": 3, "clock_driver": 1, "bias": 1.5, "bench": 0.5}
    for part, share in expected.items():
        assert result[f"share_{part}_pct"] == pytest.approx(share, abs=1e-6), part
    at, power = result["points"][0]
    assert at == 1e6
    assert power["sources"] == pytest.approx(0.25 * DENSITY)


def test_device_total_found_in_either_order():
    names = ["p_b", "p_a", "p_a_thermal", "p_a_flicker", "p_b_thermal"]
    for order in (names, list(reversed(names))):
        values = {"p_b": 9.0, "p_a": 9.0, "p_a_thermal": 2.0, "p_a_flicker": 3.0, "p_b_thermal": 4.0}
        row = [values[name] for name in order] + [9.0]
        parts, total = noise.generators(order + ["total"], row, "p_", "total")
        assert sorted(parts) == [("a_flicker", 3.0), ("a_thermal", 2.0), ("b_thermal", 4.0)]
        assert total == 9.0


def test_parts_of_instance_paths():
    assert noise.part_of("n.xcore.xterm.xrp.nr1_body thermal noise") == "terminations"
    assert noise.part_of("n.xcore.xsm12.xmc.nsg13_hv_nmos_idid") == "cascodes"
    assert noise.part_of("n.xcore.xsl3.xmn.nsg13_hv_nmos_idid") == "switches"
    assert noise.part_of("r.xcore.xlm0.xcs.r1_thermal") == "latch_drivers"
    assert noise.part_of("rbench_thermal") == "bench"
    with pytest.raises(noise.NoiseError):
        noise.part_of("n.xother.xm1.nsg13_hv_nmos_idid")


# integration

@pytest.mark.parametrize("slope, expected", [
    (0, 124e6),
    (-1, math.log(125)),
    (1, (125e6 ** 2 - 1e6 ** 2) / 2),
])
def test_power_laws_integrate_exactly(slope, expected):
    frequency = np.logspace(5, 9, 9)
    density = frequency ** slope
    assert noise.integrate(frequency, density, 1e6, 125e6) == pytest.approx(expected, rel=1e-9)


def test_band_outside_the_spectrum_fails():
    frequency = np.logspace(6, 8, 3)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, frequency * 0 + 1, 1e6, 125e6)


# latch states

def test_q2_map_gives_code_128_sources():
    assert noise.q2_sources(128) == CODE_128
    assert noise.q2_sources(0) == set()
    assert len(noise.q2_sources(255)) == 15


def test_garbled_q2_map_fails(tmp_path):
    text = (ROOT / "rtl" / "q2_map.svh").read_text().replace("4'd3: q2_source = 4'd12", "4'd3: q2_source = 4'd10")
    path = tmp_path / "q2_map.svh"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.q2_sources(128, path)


def test_metastable_latch_fails(run):
    (run / "gates.txt").write_text(gates_text(CODE_128, nudge=("v(xcore.gpm0)", 2.62)))
    with pytest.raises(noise.NoiseError, match="1 latches"):
        noise.figures(run)


def test_latches_at_another_code_fail(run):
    (run / "gates.txt").write_text(gates_text(noise.q2_sources(127 >> 4 << 4), lsbs=15))
    with pytest.raises(noise.NoiseError, match="latches not at code 128"):
        noise.figures(run)


def test_gmin_stepping_fails(run):
    (run / "run.log").write_text("Note: Starting dynamic gmin stepping\n")
    with pytest.raises(noise.NoiseError, match="nodesets"):
        noise.figures(run)


def test_transient_operating_point_fails(run):
    (run / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(noise.NoiseError):
        noise.figures(run)


# broken generators and records

def replace_value(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_negative_generator_fails(run):
    replace_value(run / "band.raw", f"{0.05 * TOTAL:.15e}", f"{-0.05 * TOTAL:.15e}")
    with pytest.raises(noise.NoiseError, match="negative or nan"):
        noise.figures(run)


def test_nan_generator_fails(run):
    replace_value(run / "points.raw", f"{0.05 * DENSITY:.15e}", "nan")
    with pytest.raises(noise.NoiseError, match="negative or nan"):
        noise.figures(run)


def test_spectrum_from_another_analysis_fails(run):
    text = (run / "spectrum.txt").read_text().replace(f"{DENSITY:.10e}", f"{2 * DENSITY:.10e}")
    (run / "spectrum.txt").write_text(text)
    with pytest.raises(noise.NoiseError, match="band noise"):
        noise.figures(run)


def test_missing_record_fails(run):
    (run / "points.raw").unlink()
    with pytest.raises(noise.NoiseError, match="no such rawfile"):
        noise.figures(run)


def test_truncated_rawfile_fails(run):
    lines = (run / "band.raw").read_text().splitlines()
    (run / "band.raw").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(noise.NoiseError, match="values, expected"):
        noise.figures(run)


def test_garbled_table_fails(run):
    replace_value(run / "op.txt", "3.1996000000e+00", "3.19x6")
    with pytest.raises(noise.NoiseError):
        noise.figures(run)


def test_main_fails_on_a_missing_folder(tmp_path, capsys):
    assert noise.main(["figures", str(tmp_path / "none")]) == 1
    assert "noise:" in capsys.readouterr().err


# rppd check

def test_rppd_reads_4ktr(capsys):
    result = noise.rppd(CASES / "noise_rppd")
    assert result["rppd_ohm"] == pytest.approx(50.0)
    assert result["rppd_noise_ratio_min"] == pytest.approx(1.0, rel=1e-9)
    assert noise.main(["rppd", str(CASES / "noise_rppd")]) == 0


def test_rppd_at_another_temperature_fails(tmp_path):
    folder = tmp_path / "rppd"
    shutil.copytree(CASES / "noise_rppd", folder)
    replace_value(folder / "run.sp", ".temp 25", ".temp 85")
    assert noise.rppd(folder)["rppd_noise_ratio_max"] == pytest.approx(298.15 / 358.15, rel=1e-9)
    assert noise.main(["rppd", str(folder)]) == 1


def test_rppd_without_temperature_fails(tmp_path):
    folder = tmp_path / "rppd"
    shutil.copytree(CASES / "noise_rppd", folder)
    replace_value(folder / "run.sp", ".temp 25", "")
    with pytest.raises(noise.NoiseError, match="no .temp"):
        noise.rppd(folder)


# the record's netlists

def test_netlists_name_the_extracted_cells(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells\n* src_array, extracted by Magic\n")
    assert noise.netlist_kind(tmp_path) == "transistor schematics, src_array extracted (C only)"
    (tmp_path / "cells.spice").write_text("* The cells\n")
    assert noise.netlist_kind(tmp_path) == "transistor schematics"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(noise.RecordError, match="no cell netlist"):
        noise.netlist_kind(tmp_path)


# the deck's code

def test_deck_holds_code_128_through_the_q2_map():
    deck = (ROOT / "benches" / "noise.sp").read_text()
    high = {int(k) for k in re.findall(r"^RTM(\d+) high tm\1 50$", deck, re.MULTILINE)}
    assert high == CODE_128
    assert not re.search(r"^RTL\d+ high", deck, re.MULTILINE)
    masters = {int(k) for k in re.findall(r"^\.nodeset v\(xcore\.xlm(\d+)\.m\)=\{vdda\}", deck, re.MULTILINE)}
    assert masters == CODE_128
    assert "klu" not in deck.lower()
