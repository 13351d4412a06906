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


# titles inside the figure, with the run name of a clean-clone run

LONG_RUN = ("clean-clone .ci/run of commit fbc8935 on 2026-12-23, exit 0, signoff run whole on both "
            "configurations")


def drawn_figure(monkeypatch, draw):
    """The figure a plot draws, kept open for its text extents."""
    kept = []
    monkeypatch.setattr(plots.plt, "close", kept.append)
    draw()
    assert len(kept) == 1
    assert kept[0].dpi == plots.DPI
    return kept[0]


def outside(figure):
    """Every title whose rendered box leaves the figure."""
    renderer = figure.canvas.get_renderer()
    texts = list(figure.texts) + [axes.title for axes in figure.axes]
    found = []
    for text in texts:
        if not text.get_text():
            continue
        box = text.get_window_extent(renderer)
        if box.x0 < 0 or box.x1 > figure.bbox.width or box.y0 < 0 or box.y1 > figure.bbox.height:
            found.append((text.get_text(), box.x0, box.x1))
    return found


@pytest.mark.parametrize("plot", ["dnl", "glitch", "settle", "startup", "sfdr"])
def test_long_titles_stay_inside_the_figure(synthetic, tmp_path, monkeypatch, plot):
    root, stimuli = synthetic
    corner = "ss_hot" if plot == "settle" else "tt"
    source = plots.Source(root, plot, corner, sample=1 if plot == "dnl" else None)
    draw = {"dnl": plots.transfer, "glitch": plots.glitch, "settle": plots.settle,
            "startup": plots.startup, "sfdr": plots.spectrum}[plot]
    figure = drawn_figure(monkeypatch, lambda: draw(source, stimuli, tmp_path / "p.png", LONG_RUN))
    assert outside(figure) == []
    image = plots.plt.imread(tmp_path / "p.png")
    assert np.all(image[:, :2, :3] == 1) and np.all(image[:, -2:, :3] == 1)
    assert "fbc8935" in " ".join(text.get_text() for text in figure.texts + [figure.axes[0].title])
    monkeypatch.undo()
    plots.plt.close(figure)


def test_fit_breaks_only_what_is_too_wide():
    figure, axes = plots.plt.subplots(figsize=plots.SIZE)
    short = axes.set_title("DNL 0.032 LSB")
    long = figure.suptitle(" ".join(["word"] * 80))
    assert outside(figure) != []
    plots.arrange(figure)
    assert short.get_text() == "DNL 0.032 LSB"
    assert long.get_text().count("\n") >= 2
    assert long.get_text().replace("\n", " ") == " ".join(["word"] * 80)
    assert outside(figure) == []
    plots.plt.close(figure)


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
