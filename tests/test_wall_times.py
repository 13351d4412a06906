"""Wall times read from run folders"""

import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import wall_times  # noqa: E402


def make_run(folder, start, end, start_name="run.log.cmd", end_name="run.log"):
    folder.mkdir(parents=True)
    for name, moment in ((start_name, start), (end_name, end)):
        (folder / name).write_text("x")
        os.utime(folder / name, (moment, moment))


def test_runs_read_their_wall_time_and_sum(tmp_path):
    make_run(tmp_path / "tansy/spec/dnl/tt_sample_1", 1000, 1120)
    make_run(tmp_path / "tansy/spec/convert/ss_hot", 2000, 2030, end_name="post.log")
    rows = wall_times.collect(tmp_path)
    seconds = {run: value for _, _, run, value in rows}
    assert seconds == {"tt_sample_1": 120, "ss_hot": 30}
    _, total = wall_times.table(rows)
    assert total == pytest.approx(2.5)


def test_layout_checks_count_from_the_report(tmp_path):
    (tmp_path / "src_array").mkdir()
    report = {"checks": {"drc": {"seconds": 12.0}, "lvs": {"seconds": 6.0}, "spec": {"seconds": 99}}}
    (tmp_path / "src_array/report.json").write_text(json.dumps(report))
    rows = wall_times.check_rows(tmp_path)
    assert sorted((name, value) for _, name, _, value in rows) == [("drc", 12.0), ("lvs", 6.0)]


def test_a_run_that_ends_before_it_starts_fails(tmp_path):
    make_run(tmp_path / "tansy/spec/glitch/tt", 2000, 1000)
    with pytest.raises(ValueError):
        wall_times.collect(tmp_path)


def test_no_runs_is_an_error(tmp_path):
    assert wall_times.main([str(tmp_path)]) == 1


def test_a_fault_folder_around_its_run_counts_once(tmp_path):
    make_run(tmp_path / "tansy/faults/swapped", 1000, 1300)
    make_run(tmp_path / "tansy/faults/swapped/run/spec/convert/tt", 1010, 1290)
    rows = wall_times.collect(tmp_path)
    assert [(bench, run, value) for _, bench, run, value in rows] == \
        [("faults/swapped/run/spec/convert", "tt", 280)]
