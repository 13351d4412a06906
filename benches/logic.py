"""tansy logic bench and reset test in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.run import print_figures, work_folder  # noqa: E402

GATE_MODEL = ROOT / "rtl/sim/sg13g2_lgcp_1.sv"
RTL = [ROOT / "rtl/tansy_logic.sv", ROOT / "rtl/dec4to15.sv", GATE_MODEL]
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
MODEL = ROOT / "model/tansy_model.sv"
TESTS = ROOT / "tests/logic"
ORDER_RECORD = ROOT / "doc/runs/q2_order.txt"
# EN low and high, ns after a CLK rise: each phase of the period, clear of the clock edges
RESET_PHASES = [(0.3, 2.3), (1.7, 3.7), (2.3, 0.3), (3.7, 1.7)]
# checks that the stimuli make; fewer means a run stopped early
LEAST_LOGIC_CHECKS = 4400
LEAST_RESET_CHECKS = 280
GATE_STEPS = 4000


class BenchError(RuntimeError):
    pass


def run(command, log, timeout=300):
    """Run one tool with its output in log; a failure, time-out or missing tool raises."""
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran past {timeout} s; see {log}") from error
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^(FATAL|VVP ERROR)|^ERROR:", text, re.MULTILINE):
        raise BenchError(f"{command[0]} failed (exit {result.returncode}); see {log}")
    return text


def q2_order(text):
    """Thermometer index to MSB source, from the Q2 order record."""
    found = re.search(r"^order p \(thermometer index 0\.\.14 -> MSB source\):((?: +\d+){15})\s*$", text, re.MULTILINE)
    if not found:
        raise BenchError("Q2 order record: no line with 15 sources")
    order = [int(word) for word in found.group(1).split()]
    if sorted(order) != list(range(15)):
        raise BenchError(f"Q2 order record: {order} is not a permutation of 0..14")
    return order


def counts(text, pattern, what, least):
    """The counts after the checks in a bench's closing line; fewer checks than least fail."""
    found = re.search(pattern, text, re.MULTILINE)
    if not found:
        raise BenchError(f"{what} did not report its checks")
    checks, *rest = (int(group) for group in found.groups())
    if checks < least:
        raise BenchError(f"{what} made {checks} checks, fewer than {least}")
    return rest


def logic_result(text):
    """Failures of the self-checking bench."""
    [failures] = counts(text, r"^logic: (\d+) checks, (\d+) failures$", "logic bench", LEAST_LOGIC_CHECKS)
    return failures


def reset_result(text):
    """Unknown output samples after reset; the run must have started from unknown outputs."""
    unknown, before = counts(text, r"^reset: (\d+) checks, (\d+) unknown, (\d+) unknown before reset$",
                             "reset test", LEAST_RESET_CHECKS)
    if before == 0:
        raise BenchError("reset test: the outputs were known before reset, so the start was not unknown")
    return unknown


def gate_trace(text):
    """CLK, GATE and GCLK after each step of the clock gate bench; a short run raises."""
    if not re.search(r"^gate: done$", text, re.MULTILINE):
        raise BenchError("clock gate bench did not finish")
    trace = re.findall(r"^gate: ([01xz]) ([01xz]) ([01xz])$", text, re.MULTILINE)
    if len(trace) != GATE_STEPS:
        raise BenchError(f"clock gate bench printed {len(trace)} steps, not {GATE_STEPS}")
    return trace


def gate_mismatches(work, model=GATE_MODEL):
    """Steps at which the simulation model of the clock gate and the kit's own cell model part."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, KIT_CELLS, "sg13g2_stdcell.v").is_file():
        raise BenchError("PDK_ROOT does not hold the kit's cell models")
    cells = Path(pdk_root, KIT_CELLS)
    traces = {}
    for name, sources in (("model", [str(model)]),
                          ("kit", ["-l", str(cells / "sg13g2_stdcell.v"), "-l", str(cells / "sg13g2_udp.v")])):
        target = work / f"tb_clock_gate_{name}.vvp"
        run(["iverilog", "-g2012", "-s", "tb_clock_gate", "-o", str(target), str(TESTS / "tb_clock_gate.sv"),
             *sources], work / f"tb_clock_gate_{name}_compile.log")
        traces[name] = gate_trace(run(["vvp", "-n", str(target)], work / f"tb_clock_gate_{name}.log"))
    return sum(ours != kit for ours, kit in zip(traces["model"], traces["kit"]))


def compile_bench(top, models, work):
    """Compile the logic, the models and tests/logic/TOP.sv into work/TOP.vvp."""
    target = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-I", str(TESTS), "-s", top, "-o", str(target),
         *map(str, [*RTL, *models, TESTS / f"{top}.sv"])], work / f"{top}_compile.log")
    return target


def bench(work):
    for path in [*RTL, MODEL, ORDER_RECORD]:
        if not path.is_file():
            raise BenchError(f"{path.relative_to(ROOT)} is missing")

    # Write the Q2 order for the bench
    order_file = work / "order.txt"
    order_file.write_text("\n".join(map(str, q2_order(ORDER_RECORD.read_text()))) + "\n")

    # Check the clock gate's simulation model against the kit's cell model
    mismatches = gate_mismatches(work)
    print(f"logic: clock gate model against the kit's, {mismatches} of {GATE_STEPS} steps differ", flush=True)

    # Run the self-checking bench around the model
    print("logic: compiling the logic bench", flush=True)
    bench_file = compile_bench("tb_logic", [MODEL], work)
    text = run(["vvp", "-n", str(bench_file), f"+order={order_file}"], work / "tb_logic.log")
    failures = logic_result(text) + mismatches
    print(f"logic: bench done, {failures} failures", flush=True)

    # Run the reset test with EN moving at each phase of the period
    bench_file = compile_bench("tb_reset", [], work)
    unknown = 0
    for low, high in RESET_PHASES:
        text = run(["vvp", "-n", str(bench_file), f"+low={low}", f"+high={high}"],
                   work / f"tb_reset_{low}_{high}.log")
        count = reset_result(text)
        print(f"logic: reset with EN low at {low} ns and high at {high} ns, {count} unknown", flush=True)
        unknown += count
    return {"failures": failures, "unknown_outputs": unknown}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    work = work_folder(parser, args.work)
    try:
        figures = bench(work)
    except (BenchError, OSError) as error:
        print(f"logic: FAILED: {error}", flush=True)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
