"""Slice costs read from ngspice's counts"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cost  # noqa: E402


LOG = """Transient timepoints = 400
Transient analysis time = 10.0
Transient timepoints = 1300
Transient analysis time = 55.0
"""


def test_counts_give_points_per_ns_and_ms_per_point():
    figures = cost.slice_figures(LOG)
    assert figures["points_per_ns"] == pytest.approx(900 / 30)
    assert figures["ms_per_point"] == pytest.approx(1e3 * 45 / 900)
    assert figures["before_s"] == 10.0


def test_a_log_with_one_count_or_none_fails():
    with pytest.raises(ValueError):
        cost.slice_figures(LOG.split("Transient timepoints = 1300")[0])
    with pytest.raises(ValueError):
        cost.slice_figures("no counts here")


def test_slice_starts_at_the_enable_edge_or_the_first_switching():
    assert cost.slice_window({"en_rise": 42e-9, "t0": 20e-9, "first": 11, "period": 4e-9}) == \
        pytest.approx((42e-9, 72e-9))
    assert cost.slice_window({"en_rise": 0, "t0": 20e-9, "first": 4, "period": 4e-9}) == \
        pytest.approx((42e-9, 72e-9))


def test_slice_deck_stops_at_both_ends_and_needs_a_run_line():
    deck = "title\n.control\nsave v(a)\nrun\nwrdata out.txt v(a)\n.endc\n.end\n"
    text = cost.slice_deck(deck, 42e-9, 72e-9)
    assert "wrdata" not in text
    assert text.index("stop when time > 4.2e-08") < text.index("stop when time > 7.2e-08")
    assert text.count("rusage") == 2
    with pytest.raises(ValueError):
        cost.slice_deck("title\n.control\n.endc\n.end\n", 42e-9, 72e-9)
