"""Full-scale sweep record"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import full_scale_sweep as sweep  # noqa: E402


def make_run(folder, name, fs_ma, err_lsb=0.02, extra=""):
    run = Path(folder) / name
    run.mkdir(parents=True)
    (run / "post.log").write_text(f"err_lsb = {err_lsb}\nfs_ma = {fs_ma}\nlsb_mv = 0.78\n{extra}")
    return run


def test_ideal_full_scale_is_255_units_of_ibias_over_16():
    assert sweep.ideal_ma(251) == pytest.approx(4.0003, abs=1e-4)
    assert sweep.ideal_ma(125.5) == pytest.approx(2.0002, abs=1e-4)


def test_points_sorted_by_ibias_in_either_order(tmp_path):
    make_run(tmp_path, "tt_ibias_251u", 4.0035, 0.018)
    make_run(tmp_path, "tt_ibias_125.5u", 2.0038, 0.040)
    make_run(tmp_path, "tt_ibias_150u", 2.3950, 0.030)
    corner, rows = sweep.points(tmp_path)
    assert corner == "tt"
    assert [row[0] for row in rows] == [125.5, 150, 251]
    assert rows[0][1] == pytest.approx(2.0038)
    assert rows[-1][2] == pytest.approx(0.018)


def test_gain_error_sign_and_size():
    # a full scale 1 % high reads +1 %, and half the full scale reads -50 %
    assert sweep.gain_error_pct(251, 1.01 * sweep.ideal_ma(251)) == pytest.approx(1.0)
    assert sweep.gain_error_pct(251, sweep.ideal_ma(251) / 2) == pytest.approx(-50.0)


def test_record_writes_table(tmp_path):
    folder = tmp_path / "runs"
    make_run(folder, "tt_ibias_125.5u", 2.0038)
    make_run(folder, "tt_ibias_251u", 4.0035)
    out = tmp_path / "sweep.md"
    sweep.record(folder, out, None, "make full-scale-sweep")
    text = out.read_text()
    assert "| 125.5 | 2.0038 | 2.0002 | +0.182 |" in text
    assert "| 251 | 4.0035 | 4.0003 | +0.080 |" in text


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "tt_ibias_125.5u", 2.0)
    (tmp_path / "tt_ibias_251u").mkdir()
    with pytest.raises(sweep.SweepError, match="no measurement log"):
        sweep.points(tmp_path)


def test_garbled_line_fails(tmp_path):
    make_run(tmp_path, "tt_ibias_125.5u", 2.0)
    make_run(tmp_path, "tt_ibias_251u", 4.0, extra="Traceback (most recent call last):\n")
    with pytest.raises(sweep.SweepError, match="unparsed line"):
        sweep.points(tmp_path)


def test_missing_figure_fails(tmp_path):
    make_run(tmp_path, "tt_ibias_125.5u", 2.0)
    run = tmp_path / "tt_ibias_251u"
    run.mkdir()
    (run / "post.log").write_text("err_lsb = 0.02\n")
    with pytest.raises(sweep.SweepError, match="no fs_ma"):
        sweep.points(tmp_path)


def test_one_point_or_mixed_corners_fail(tmp_path):
    make_run(tmp_path / "one", "tt_ibias_251u", 4.0)
    with pytest.raises(sweep.SweepError, match="two bias currents"):
        sweep.points(tmp_path / "one")
    make_run(tmp_path / "two", "tt_ibias_251u", 4.0)
    make_run(tmp_path / "two", "ss_hot_ibias_125.5u", 2.0)
    with pytest.raises(sweep.SweepError, match="more than one corner"):
        sweep.points(tmp_path / "two")


def test_main_fails_on_empty_folder(tmp_path):
    assert sweep.main([str(tmp_path), "--out", str(tmp_path / "out.md")]) == 1


def test_expected_run_missing_fails(tmp_path):
    make_run(tmp_path, "tt_ibias_125.5u", 2.0)
    make_run(tmp_path, "tt_ibias_251u", 4.0)
    assert len(sweep.points(tmp_path, [125.5, 251])[1]) == 2
    with pytest.raises(sweep.SweepError, match="no run at 150 uA"):
        sweep.points(tmp_path, [125.5, 150, 251])


def test_microamps_parses_signoff_values():
    assert sweep.microamps("125.5u,251u") == [125.5, 251.0]
    with pytest.raises(sweep.SweepError):
        sweep.microamps("125.5u,0.25m")
