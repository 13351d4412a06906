"""Flow bench: SDC against the latch record, and the report readers"""

import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

TABLE = """| case | setup (ps before fall) | hold (ps after fall) | setup margin (ps) |
|---|---|---|---|
| {first} |
| {second} |
| limit | >= 300 | >= 500 | |

| case | setup, rising data | setup, falling data |
|---|---|---|
| ss_hot | 380 / 353 | 460 / 433 |
"""
ROW_A = "a | 300 (falling data; fails at 270) | 500 (rising data; fails at 470) | 900"
ROW_B = "b | 460 (falling data; fails at 433) | 400 (rising data; fails at 370) | 740"


def test_sdc_asks_the_recorded_setup_plus_300_ps():
    setup, hold = flow.latch_record((ROOT / "doc/runs/latch_timing.md").read_text())
    sdc_text = (ROOT / "flow/tansy_logic.sdc").read_text()
    sdc = flow.sdc_values(sdc_text)
    assert sdc["latch_setup"] * 1e3 == pytest.approx(setup, abs=0.5)
    assert sdc["setup_margin"] == pytest.approx(0.300)
    assert sdc["latch_hold"] * 1e3 == pytest.approx(hold, abs=0.5)
    output_max = re.search(r"^set_output_delay .*-clock_fall -max \[expr \{(.*)\}\]", sdc_text, re.MULTILINE)
    assert output_max and "$latch_setup + $setup_margin" in output_max.group(1)


def test_latch_record_takes_the_worst_case_in_either_order():
    assert flow.latch_record(TABLE.format(first=ROW_A, second=ROW_B)) == (460.0, 500.0)
    assert flow.latch_record(TABLE.format(first=ROW_B, second=ROW_A)) == (460.0, 500.0)


def test_latch_record_missing_or_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.latch_record("")
    for garbled in ("a | n/a | 500 (rising data) | 900", "a | 300 (falling data)"):
        with pytest.raises(flow.FlowError):
            flow.latch_record(TABLE.format(first=ROW_B, second=garbled))
    with pytest.raises(flow.FlowError):
        flow.latch_record(TABLE.format(first=ROW_A, second=ROW_B).replace("setup (ps before fall)", "setup"))


REPORT = """Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
report: slack slow max 0.1700
report: slack slow min 0.2979
report: slack fast max 0.6526
report: slack fast min -0.0125
report: antenna_nets 2
report: unrouted_nets 1
report: done
"""


def test_report_values_reads_each_slack_under_its_own_name():
    values = flow.report_values(REPORT)
    assert values == {"setup_slow_ns": 0.17, "hold_slow_ns": 0.2979, "setup_fast_ns": 0.6526,
                      "hold_fast_ns": -0.0125, "antenna_nets": 2, "unrouted_nets": 1}


@pytest.mark.parametrize("broken", [
    REPORT.replace("report: done\n", ""),
    REPORT.replace("Found 0 partially", "Found 3 partially"),
    REPORT.replace("0.6526", "1e+30"),
    REPORT.replace("report: slack fast min -0.0125\n", ""),
    REPORT.replace("report: unrouted_nets 1\n", ""),
])
def test_report_values_unfinished_or_unannotated_fails(broken):
    with pytest.raises(flow.FlowError):
        flow.report_values(broken)


def line_report(delays_ps, slews_ps, clock_ps=105.0):
    checks = [{"source_clock_path": [{"pin": "in_vec[8]", "arrival": clock_ps * 1e-12}],
               "source_path": [{"pin": f"lines[{line}]$_DFF_PN0_/Q", "arrival": 0.0},
                               {"pin": f"out_vec[{line}]", "arrival": (clock_ps + delay) * 1e-12,
                                "slew": slew * 1e-12}]}
              for line, (delay, slew) in enumerate(zip(delays_ps, slews_ps))]
    return json.dumps({"checks": checks})


def test_line_paths_count_from_the_clock_port():
    paths = flow.line_paths(line_report([400.0 + line for line in range(30)], [50.0] * 30))
    assert paths["out_vec[29]"][0] == pytest.approx(429e-12)
    assert paths["out_vec[0]"][1] == pytest.approx(50e-12)


def test_line_paths_missing_line_or_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.line_paths(line_report([400.0] * 29, [50.0] * 29))
    with pytest.raises(flow.FlowError):
        flow.line_paths('{"checks": [{"source_path": []}]}')
    with pytest.raises(flow.FlowError):
        flow.line_paths("not json")


def test_bridge_takes_the_latest_line_and_keeps_each_edge():
    rise = flow.line_paths(line_report([600.0] * 29 + [700.0], [60.0] * 30))
    fall = flow.line_paths(line_report([680.0] + [500.0] * 29, [48.0] * 30))
    result = flow.bridge(rise, fall)
    assert result["rise"] == pytest.approx(100.0)
    assert result["fall"] == pytest.approx(80.0)
    # mean of 700 and 680, less half of the mean ramp 90, less the input bridge's 1 ps
    assert result["delay"] == pytest.approx(690.0 - 45.0 - 1.0)
    swapped = flow.bridge(fall, rise)
    assert (swapped["rise"], swapped["fall"]) == pytest.approx((80.0, 100.0))


def test_tone_takes_one_period_from_first():
    codes = list(range(4)) + [n % 256 for n in range(128)]
    text = f"# record=sfdr13 period=4e-09 first=4 codes={len(codes)}\n" + "\n".join(map(str, codes)) + "\n"
    assert flow.tone(text) == [n % 256 for n in range(128)]


def test_tone_short_headless_or_out_of_range_fails():
    good = "# record=x first=4 codes=132\n" + "1\n" * 132
    with pytest.raises(flow.FlowError):
        flow.tone(good.replace("codes=132", "codes=131"))
    with pytest.raises(flow.FlowError):
        flow.tone(good.split("\n", 1)[1])
    with pytest.raises(flow.FlowError):
        flow.tone(good.replace("1\n", "300\n", 1))


def test_power_in_milliwatts():
    assert flow.power_mw('{"Total": {"total": 9.18e-04}}') == pytest.approx(0.918)
    for broken in ('{"Total": {}}', '{"Total": {"total": 0.0}}', ""):
        with pytest.raises(flow.FlowError):
            flow.power_mw(broken)


def test_activity_mismatch_or_missing_fails():
    assert flow.activity_result("activity: 259 checks, 0 mismatches\n") == 259
    for broken in ("activity: 259 checks, 3 mismatches\n", "activity: 10 checks, 0 mismatches\n", ""):
        with pytest.raises(flow.FlowError):
            flow.activity_result(broken)


def test_drc_counts():
    assert flow.router_drc("violation type: Short\n  srcs: a b\nviolation type: EOL\n") == 2
    assert flow.router_drc("") == 0
    assert flow.klayout_drc("Number of DRC errors: 3\n") == 3
    with pytest.raises(flow.FlowError):
        flow.klayout_drc("Runtime in seconds: 1.2\n")


def test_run_with_a_missing_tool_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run(["no-such-tool-here"], tmp_path / "log", timeout=10)


def test_sdc_times_each_pin_of_the_logic_behind_its_own_pin_buffer():
    cell = (ROOT / "cells/tansy.sp").read_text()
    sdc = (ROOT / "flow/tansy_logic.sdc").read_text()

    # in_vec bits from the d_cosim input vector, first node the MSB
    vector = re.search(r"^ALOGIC \[([^\]]+)\]", cell, re.MULTILINE).group(1).split()
    bits = {node.removesuffix("_L"): len(vector) - 1 - index for index, node in enumerate(vector)}
    fields = re.search(r"^\s*assign \{([^}]*)\} = in_vec;", (ROOT / "rtl/tansy_logic.sv").read_text(),
                       re.MULTILINE).group(1).replace(" ", "").split(",")
    rtl_order = [pin for field in fields
                 for pin in ([f"D{bit}" for bit in range(7, -1, -1)] if field == "data_in" else [field.upper()])]
    assert [node.removesuffix("_L") for node in vector] == rtl_order
    assert sorted(bits) == sorted(["FMT", "EN", "CLK", *(f"D{bit}" for bit in range(8))])
    buffers = dict(re.findall(r"^XIB(\w+) \w+ \w+ VDD VSS (\w+)$", cell, re.MULTILINE))
    assert sorted(buffers) == sorted(bits)

    # one clock port, every other pin a data port, each driven as its pin buffer
    ports = {name: set(re.findall(r"in_vec\[(\d+)\]", text)) for name, text in
             re.findall(r"^set (clock_port|data_ports) \[get_ports \{([^}]*)\}\]", sdc, re.MULTILINE)}
    assert ports["clock_port"] == {str(bits["CLK"])}
    assert ports["data_ports"] == {str(bit) for pin, bit in bits.items() if pin != "CLK"}
    driving = dict((target, lib_cell) for lib_cell, target in
                   re.findall(r"^set_driving_cell -lib_cell (\w+) .* \$(clock_port|data_ports)$", sdc, re.MULTILINE))
    assert driving["clock_port"] == buffers["CLK"]
    assert {buffers[pin] for pin in bits if pin != "CLK"} == {driving["data_ports"]}
    delays = re.findall(r"^set_input_delay -clock clk_pin -clock_fall -(max|min) \S+ \$data_ports$", sdc, re.MULTILINE)
    assert sorted(delays) == ["max", "min"]
