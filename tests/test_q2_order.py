"""Tests of the Q2 switching order"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import q2_order  # noqa: E402


@pytest.fixture(scope="module")
def found():
    return q2_order.search()


def test_order_is_a_permutation(found):
    order, _ = found
    assert sorted(order) == list(range(15))


def test_search_is_repeatable(found):
    assert q2_order.search()[0] == found[0]


def test_generated_files_match_the_script(found):
    order, stats = found
    assert (ROOT / "rtl" / "q2_map.svh").read_text() == q2_order.render_svh(order)
    assert (ROOT / "doc" / "runs" / "q2_order.txt").read_text() == q2_order.render_record(order, stats)


def test_svh_first_line_names_the_generator():
    first = (ROOT / "rtl" / "q2_map.svh").read_text().split("\n")[0]
    assert first.startswith("//") and "design/q2_order.py" in first


def test_linear_gradient_inl(found):
    order, _ = found
    assert q2_order.figures(order)["linear"] < 0.05


def test_no_worse_than_plain_order(found):
    order, _ = found
    plain = q2_order.figures(list(range(15)))
    mine = q2_order.figures(order)
    assert mine["all"] <= plain["all"]


def test_linear_gradient_cancels_in_each_source():
    # four units per quadrant at mirrored positions: a plane sums to zero over each source
    msb, _ = q2_order.unit_positions()
    for units in msb:
        assert len(units) == 16
        assert np.allclose(units.sum(axis=0), 0)


def test_inl_of_a_known_case():
    # one source 1 unit high, switched first: INL at code 16 is about +1 - 16/255 LSB
    source = np.full((1, 15), 16.0)
    source[0, 3] += 1
    single = np.ones((1, 15))
    order = [3] + [k for k in range(15) if k != 3]
    values = q2_order.inl(np.array(order), source, single)
    lsb = 256 / 255
    assert values[0, 0, 1, 0] == pytest.approx((17 - 16 * lsb) / lsb)
