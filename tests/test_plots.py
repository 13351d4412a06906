"""Datasheet plots against a synthetic run with known answers"""

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load("make_plots", ROOT / "doc" / "plots" / "make_plots.py")
case = load("plots_run", ROOT / "tests" / "cases" / "plots_run.py")


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    return case.make(tmp_path_factory.mktemp("run"))


@pytest.fixture
def run(synthetic, tmp_path):
    """A copy of the synthetic run that a test may damage."""
    root, _ = synthetic
    copy = tmp_path / "run"
    shutil.copytree(root, copy)
    return copy, copy / "stimuli"


EXPECTED = case.expected()


# each plot reads its known answer

def test_transfer_finds_the_dnl_step(synthetic, tmp_path):
    root, stimuli = synthetic
    source = plots.Source(root, "dnl", "tt", sample=1)
    result = plots.transfer(source, stimuli, tmp_path / "dnl.png", "synthetic")
    assert int(np.argmax(np.abs(result["dnl"]))) == case.DNL_CODE
    assert np.max(np.abs(result["dnl"])) == pytest.approx(EXPECTED["dnl"], abs=1e-4)


def test_spectrum_reads_the_known_harmonic(synthetic, tmp_path):
    root, stimuli = synthetic
    result = plots.spectrum(plots.Source(root, "sfdr", "tt"), stimuli, tmp_path / "s.png", "synthetic")
    assert result["spur"] == 26
    assert result["sfdr"] == pytest.approx(EXPECTED["sfdr"], abs=0.05)


def test_glitch_reads_each_direction(synthetic, tmp_path):
    root, stimuli = synthetic
    result = plots.glitch(plots.Source(root, "glitch", "tt"), stimuli, tmp_path / "g.png", "synthetic")
    for name in ("up", "down"):
        assert result[name] == pytest.approx(EXPECTED["glitch"][name], rel=0.01), name


def test_settle_reads_each_direction(synthetic, tmp_path):
    root, stimuli = synthetic
    result = plots.settle(plots.Source(root, "settle", "ss_hot"), stimuli, tmp_path / "t.png", "synthetic")
    for pair, settled in EXPECTED["settle"].items():
        assert result[pair] == pytest.approx(settled, abs=5e-12), pair


def test_startup_reads_the_start(synthetic, tmp_path):
    root, stimuli = synthetic
    result = plots.startup(plots.Source(root, "startup", "tt"), stimuli, tmp_path / "u.png", "synthetic")
    assert result["start_ns"] == pytest.approx(EXPECTED["start_ns"], abs=0.5)


def test_power_by_supply_in_both_orders(run):
    root, stimuli = run
    rows = plots.power(plots.Source(root, "sfdr", "tt"), stimuli)
    assert [(name, round(watts * 1e3, 6)) for name, _, _, watts in rows] == [("VDDA", 13.2), ("VDD", 1.2)]
    case.sfdr(root, stimuli, currents={"i(vdda)": 1e-3, "i(vdd)": 4e-3})
    rows = plots.power(plots.Source(root, "sfdr", "tt"), stimuli)
    assert [(name, round(watts * 1e3, 6)) for name, _, _, watts in rows] == [("VDDA", 3.3), ("VDD", 4.8)]


def test_titles_say_extracted_or_schematic(run):
    root, _ = run
    assert "src_array extracted (C only)" in plots.Source(root, "glitch", "tt").label("x")
    (root / "spec/glitch/tt/cells.spice").write_text("* The cells\n")
    assert "schematic" in plots.Source(root, "glitch", "tt").label("x")


# the whole script

def test_main_draws_small_pngs_and_skips_the_missing_model(synthetic, tmp_path, capsys):
    root, stimuli = synthetic
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main([str(root), "--stimuli", str(stimuli), "--out", str(out), "--run", "test"]) == 0
    text = capsys.readouterr().out
    assert "skipped the k = 53 spectrum" in text
    assert "| VDDA | 3.3 | 4.000 | 13.20 |" in text
    assert "| total | | | 14.40 |" in text
    names = sorted(path.name for path in out.glob("*.png"))
    assert names == ["dnl_tt.png", "glitch_tt.png", "settle_ss_hot.png", "sfdr_tt.png", "startup_tt.png"]
    for path in out.glob("*.png"):
        assert path.stat().st_size < 100_000
        width, height = plots.plt.imread(path).shape[1::-1]
        assert (width, height) == (540, 270)


def test_model_spectrum_when_present(run, tmp_path):
    root, stimuli = run
    case.model(root, stimuli)
    result = plots.model_spectrum(root, "tt", stimuli, tmp_path / "m.png", "synthetic")
    expected = -20 * np.log10(10 ** (-45 / 20) * np.sinc(10 / 128) / np.sinc(53 / 128))
    assert result["spur"] == 10
    assert result["sfdr"] == pytest.approx(expected, abs=0.05)


def test_garbled_model_record_fails(run, tmp_path):
    root, stimuli = run
    case.model(root, stimuli)
    path = root / "spec/model/tt_sample_1/model_waveform.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert plots.main([str(root), "--stimuli", str(stimuli), "--out", str(tmp_path)]) == 1


@pytest.mark.parametrize("damage", ["missing_bench", "garbled_record", "short_record", "no_cells"])
def test_damaged_input_fails(run, tmp_path, capsys, damage):
    root, stimuli = run
    folder = root / "spec/glitch/tt"
    if damage == "missing_bench":
        shutil.rmtree(folder)
    elif damage == "garbled_record":
        lines = (folder / "out.txt").read_text().splitlines()
        lines[40] = lines[40].replace("e", "q", 1)
        (folder / "out.txt").write_text("\n".join(lines) + "\n")
    elif damage == "short_record":
        lines = (folder / "out.txt").read_text().splitlines()
        (folder / "out.txt").write_text("\n".join(lines[:-20]) + "\n")
    else:
        (folder / "cells.spice").unlink()
    assert plots.main([str(root), "--stimuli", str(stimuli), "--out", str(tmp_path)]) == 1
    assert "plots:" in capsys.readouterr().err
