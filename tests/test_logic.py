"""Logic bench: record and result readers, and a clean run"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

ORDER = "order p (thermometer index 0..14 -> MSB source): 10 2 9 12 14 4 11 1 3 5 13 6 7 8 0\n"


def test_q2_order_reads_the_record():
    assert logic.q2_order(ORDER)[:3] == [10, 2, 9]
    assert logic.q2_order((ROOT / "doc/runs/q2_order.txt").read_text()) == logic.q2_order(ORDER)


@pytest.mark.parametrize("broken", ["", ORDER.replace(" 0\n", "\n"), ORDER.replace(" 0\n", " 10\n")])
def test_q2_order_short_or_repeated_fails(broken):
    with pytest.raises(logic.BenchError):
        logic.q2_order(broken)


def test_logic_result():
    assert logic.logic_result("logic: 4523 checks, 0 failures\n") == 0
    assert logic.logic_result("logic: 4523 checks, 56 failures\n") == 56
    for broken in ("logic: 12 checks, 0 failures\n", "logic: bench done\n", ""):
        with pytest.raises(logic.BenchError):
            logic.logic_result(broken)


def test_reset_result():
    assert logic.reset_result("reset: 300 checks, 240 unknown, 360 unknown before reset\n") == 240
    for broken in ("reset: 300 checks, 0 unknown, 0 unknown before reset\n",
                   "reset: 20 checks, 0 unknown, 360 unknown before reset\n", ""):
        with pytest.raises(logic.BenchError):
            logic.reset_result(broken)


def test_gate_trace():
    text = "gate: 1 0 1\n" * (logic.GATE_STEPS - 1) + "gate: x 1 x\ngate: done\n"
    trace = logic.gate_trace(text)
    assert trace[0] == ("1", "0", "1") and trace[-1] == ("x", "1", "x")
    for broken in (text.replace("gate: done\n", ""), text.replace("gate: 1 0 1\n", "", 1), ""):
        with pytest.raises(logic.BenchError):
            logic.gate_trace(broken)


def test_gate_model_open_while_clk_is_high_parts_from_the_kit(tmp_path):
    model = (ROOT / "rtl/sim/sg13g2_lgcp_1.sv").read_text()
    broken = model.replace("clk_inverted === 1'b1", "clk_inverted === 1'b0")
    assert broken != model
    (tmp_path / "gate.sv").write_text(broken)
    assert logic.gate_mismatches(tmp_path, tmp_path / "gate.sv") > 100


def test_clean_logic_passes(tmp_path):
    assert logic.bench(tmp_path) == {"failures": 0, "unknown_outputs": 0}


def test_run_with_a_missing_tool_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run(["no-such-tool-here"], tmp_path / "log")
