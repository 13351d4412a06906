"""Parsing and bracketing of the latch timing search"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import latch_timing  # noqa: E402


def test_figures_reads_name_value_lines_and_keeps_the_last():
    text = "delay_up_ps = 893\nnoise line\nsur1_ok = 1\nsur1_ok = 0\nlatch_errors = 0\n"
    values = latch_timing.figures(text)
    assert values == {"delay_up_ps": 893.0, "sur1_ok": 0.0, "latch_errors": 0.0}


def test_figures_skips_garbled_values():
    assert "sur2_ok" not in latch_timing.figures("sur2_ok = yes\n")


def test_narrow_moves_both_ends():
    points = [-100.0, 0.0, 100.0, 200.0]
    assert latch_timing.narrow(points, [False, False, True, True], (-500.0, 1500.0), "x") == (0.0, 100.0)


def test_narrow_keeps_the_tighter_end_in_either_order():
    points = [10.0, 20.0, 30.0, 40.0]
    assert latch_timing.narrow(points, [False, True, True, True], (15.0, 35.0), "x") == (15.0, 20.0)
    assert latch_timing.narrow(points, [False, False, False, True], (5.0, 35.0), "x") == (30.0, 35.0)


def test_narrow_refuses_a_pass_below_a_fail():
    with pytest.raises(RuntimeError):
        latch_timing.narrow([0.0, 1.0, 2.0, 3.0], [False, True, False, True], (-1.0, 4.0), "x")


def test_parse_case_reads_name_corner_and_params():
    assert latch_timing.parse_case("ss_hot:ss_hot") == ("ss_hot", "ss_hot", {})
    assert latch_timing.parse_case("r10:ss_cold:vdda=3.6") == ("r10", "ss_cold", {"vdda": "3.6"})
    assert latch_timing.parse_case("x:ff_cold:vdda=3.0:temp=85") == ("x", "ff_cold", {"vdda": "3.0", "temp": "85"})


@pytest.mark.parametrize("text", ["ss_hot", ":ss_hot", "r10:", "r10:ss_cold:vdda", "r10:ss_cold:vdda=high", "r10:ss_cold:=3.6"])
def test_parse_case_refuses_garbled_cases(text):
    with pytest.raises(ValueError):
        latch_timing.parse_case(text)


def bench_values(**changes):
    values = {"delay_up_ps": 1100.0, "delay_down_ps": 1150.0, "cross_up_pct": 90.0, "cross_down_pct": 85.0,
              "cross_lsb_pct": 82.0, "cross_lsb_down_pct": 88.0, "skew_msb_lsb_up_ps": 10.0,
              "skew_msb_lsb_down_ps": -20.0, "skew_first_last_ps": 1.0, "ck_skew_fall_ps": -12.0,
              "ck_skew_rise_ps": 5.0}
    values.update(changes)
    return values


def test_budget_takes_the_worse_direction_and_passes_within_limits():
    rows = {label: (value, ok) for label, value, _, ok in latch_timing.budget(bench_values(), "x", "ss_hot")}
    assert rows["CLK fall to crossing (ps)"] == (1150.0, True)
    assert rows["MSB crossing (% of swing)"] == (85.0, True)
    assert rows["LSB crossing (% of swing)"] == (82.0, True)
    assert rows["MSB against LSB driver skew (ps)"] == (20.0, True)
    assert rows["clock tree skew (ps)"] == (12.0, True)


def test_budget_worst_cases_in_both_orders_fail():
    swapped = bench_values(delay_up_ps=1250.0, delay_down_ps=1100.0, cross_up_pct=75.0, cross_down_pct=90.0,
                           cross_lsb_pct=88.0, cross_lsb_down_pct=79.0, skew_msb_lsb_up_ps=-30.0,
                           skew_msb_lsb_down_ps=10.0, ck_skew_fall_ps=3.0, ck_skew_rise_ps=-16.0)
    rows = {label: (value, ok) for label, value, _, ok in latch_timing.budget(swapped, "x", "ss_hot")}
    assert rows["CLK fall to crossing (ps)"] == (1250.0, False)
    assert rows["MSB crossing (% of swing)"] == (75.0, False)
    assert rows["LSB crossing (% of swing)"] == (79.0, False)
    assert rows["MSB against LSB driver skew (ps)"] == (30.0, False)
    assert rows["clock tree skew (ps)"] == (16.0, False)
    first_last = latch_timing.budget(bench_values(skew_first_last_ps=-17.0), "x", "ss_hot")
    assert first_last[-1][1:] == (17.0, "<= 15", False)


def test_budget_holds_the_delay_only_at_ss_hot():
    slow = bench_values(delay_up_ps=1300.0)
    assert latch_timing.budget(slow, "x", "ss_hot")[0][3] is False
    assert latch_timing.budget(slow, "x", "ff_cold")[0][3] is True


def test_budget_refuses_a_missing_figure():
    values = bench_values()
    del values["cross_lsb_down_pct"]
    with pytest.raises(RuntimeError):
        latch_timing.budget(values, "x", "tt")


def test_source_names_the_extracted_cells(tmp_path):
    print("latch timing: a run's cell netlist tells extracted cells from schematic")
    (tmp_path / "cells.spice").write_text("* latch_drv_msb, extracted by Magic\n.subckt latch_drv_msb D\n.ends\n"
                                          "* latch_drv_lsb, extracted by Magic\n* clk_drv, schematic\n")
    assert latch_timing.source(tmp_path) == ("latch_drv_msb extracted (C only), latch_drv_lsb extracted (C only), "
                                             "the rest schematic")
    (tmp_path / "cells.spice").write_text("* clk_drv, schematic\n")
    assert latch_timing.source(tmp_path) == "schematic"


def test_source_refuses_a_run_without_its_cell_netlist(tmp_path):
    print("latch timing: no cell netlist, so the source is unknown, must fail")
    with pytest.raises(ValueError):
        latch_timing.source(tmp_path)


def test_sources_refuses_mixed_cases():
    print("latch timing: cases that simulated different netlists are refused")
    assert latch_timing.sources([{"source": "schematic"}, {"source": "schematic"}]) == "schematic"
    with pytest.raises(RuntimeError):
        latch_timing.sources([{"source": "schematic"}, {"source": "latch_drv_msb extracted (C only)"}])
