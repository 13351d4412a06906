"""tansy_logic through the stock OpenROAD flow"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.run import print_figures, work_folder  # noqa: E402

PLATFORM = "ihp-sg13g2"
DESIGN = "tansy_logic"
LINES = 30
TONE = 128
CORNERS = ("slow", "typ", "fast")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
# the Liberty's slew thresholds are 20 and 80 %
SLEW_SPAN = 0.6
INPUT_BRIDGE_PS = 1.0


class FlowError(RuntimeError):
    pass


def run(command, log, timeout, cwd=ROOT, env=None):
    """Run one tool with its output in log; a failure, time-out or missing tool raises."""
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=timeout)
    except FileNotFoundError as error:
        raise FlowError(f"{command[0]} is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{command[0]} ran past {timeout} s; see {log}") from error
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}; see {log}")
    return Path(log).read_text(errors="replace")


def latch_record(text):
    """Worst setup and hold (ps) over the cases of the latch timing record's main table."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines)
             if "setup (ps before fall)" in line and "hold (ps after fall)" in line]
    if not heads:
        raise FlowError("latch timing record: no setup and hold table")
    setups, holds = [], []
    for line in lines[heads[0] + 2:]:
        if not line.lstrip().startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == "limit":
            continue
        setup = re.match(r"(-?\d+(?:\.\d+)?) \(", cells[1]) if len(cells) > 2 else None
        hold = re.match(r"(-?\d+(?:\.\d+)?) \(", cells[2]) if len(cells) > 2 else None
        if not setup or not hold:
            raise FlowError(f"latch timing record: unreadable row {line.strip()!r}")
        setups.append(float(setup.group(1)))
        holds.append(float(hold.group(1)))
    if not setups:
        raise FlowError("latch timing record: no case rows")
    return max(setups), max(holds)


def sdc_values(text):
    """The numbers that the SDC sets with 'set NAME VALUE'."""
    return {name: float(value) for name, value in
            re.findall(r"^set (\w+) (-?\d+(?:\.\d+)?)\s*$", text, re.MULTILINE)}


def tone(text):
    """One period of the tone from a stimulus record: the codes from index 'first' on."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# record="):
        raise FlowError("tone record: no header line")
    header = dict(word.split("=", 1) for word in lines[0][1:].split() if "=" in word)
    try:
        first, count = int(header["first"]), int(header["codes"])
        codes = [int(line) for line in lines[1:] if line.strip()]
    except (KeyError, ValueError) as error:
        raise FlowError(f"tone record: unreadable ({error})") from error
    if len(codes) != count or count - first != TONE:
        raise FlowError(f"tone record: {len(codes)} codes, header says {count} from {first}")
    if not all(0 <= code <= 255 for code in codes):
        raise FlowError("tone record: a code outside 0..255")
    return codes[first:]


def report_values(text):
    """Slack, antenna and unrouted counts from the report session; anything missing raises."""
    if "report: done" not in text:
        raise FlowError("report session did not finish")
    for kind in ("unannotated", "partially unannotated"):
        found = re.search(rf"Found (\d+) {kind} drivers", text)
        if not found or int(found.group(1)):
            raise FlowError(f"SPEF leaves {kind} drivers: {found.group(0) if found else 'no count'}")
    values = {}
    for corner, check, slack in re.findall(r"^report: slack (\w+) (max|min) (\S+)$", text, re.MULTILINE):
        slack = float(slack)
        if abs(slack) > 1e3:
            raise FlowError(f"no constrained path at {corner} {check}")
        values[f"{'setup' if check == 'max' else 'hold'}_{corner}_ns"] = slack
    for name in ("antenna_nets", "unrouted_nets"):
        found = re.search(rf"^report: {name} (\d+)$", text, re.MULTILINE)
        if found:
            values[name] = int(found.group(1))
    wanted = {"setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns", "antenna_nets", "unrouted_nets"}
    if not wanted <= set(values):
        raise FlowError(f"report session misses {sorted(wanted - set(values))}")
    return values


def line_paths(text):
    """Clock-port-to-line delay and line slew (s) of every line, from report_checks JSON."""
    try:
        checks = json.loads(text)["checks"]
        paths = {}
        for check in checks:
            clock = check["source_clock_path"][0]
            end = check["source_path"][-1]
            if not clock["pin"].startswith("in_vec[8]"):
                raise FlowError(f"line path starts at {clock['pin']}, not at the clock port")
            paths[end["pin"]] = (end["arrival"] - clock["arrival"], end["slew"])
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise FlowError(f"line paths: unreadable report ({error})") from error
    if sorted(paths) != sorted(f"out_vec[{line}]" for line in range(LINES)):
        raise FlowError(f"line paths: {len(paths)} lines reported, not {LINES}")
    return paths


def bridge(rise, fall):
    """Bridge figures (ps) from the rising and falling line paths of one corner: each ramp is the
    worst slew over the span, and the delay is the mean of the latest rise and fall less half a
    ramp and the input bridge."""
    rise_delay = max(delay for delay, _ in rise.values()) * 1e12
    fall_delay = max(delay for delay, _ in fall.values()) * 1e12
    rise_ramp = max(slew for _, slew in rise.values()) * 1e12 / SLEW_SPAN
    fall_ramp = max(slew for _, slew in fall.values()) * 1e12 / SLEW_SPAN
    delay = (rise_delay + fall_delay) / 2 - (rise_ramp + fall_ramp) / 4 - INPUT_BRIDGE_PS
    return {"rise_delay": rise_delay, "fall_delay": fall_delay, "rise": rise_ramp, "fall": fall_ramp,
            "delay": delay}


def power_mw(text):
    try:
        total = json.loads(text)["Total"]["total"]
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"power report: unreadable ({error})") from error
    if not total > 0:
        raise FlowError(f"power report: total {total}")
    return total * 1e3


def activity_result(text):
    found = re.search(r"activity: (\d+) checks, (\d+) mismatches", text)
    if not found:
        raise FlowError("activity run did not finish")
    checks, mismatches = int(found.group(1)), int(found.group(2))
    if checks < 2 * TONE or mismatches:
        raise FlowError(f"routed netlist: {mismatches} mismatches in {checks} checks")
    return checks


def router_drc(text):
    """Violations in the detailed router's report."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def klayout_drc(text):
    found = re.search(r"Number of DRC errors: (\d+)", text)
    if not found:
        raise FlowError("KLayout DRC did not report its count")
    return int(found.group(1))


def flow(work, cores):
    """Run every step into work and return the figures."""
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow scripts")
    if not pdk_root or not Path(pdk_root, PLATFORM).is_dir():
        raise FlowError(f"PDK_ROOT does not hold {PLATFORM}")
    platform = Path(flow_home) / "platforms" / PLATFORM
    orfs = work / "orfs"
    results = orfs / "results" / PLATFORM / DESIGN / "base"
    reports = orfs / "reports" / PLATFORM / DESIGN / "base"

    # Check the SDC against the latch timing record
    setup, hold = latch_record((ROOT / "doc/runs/latch_timing.md").read_text())
    sdc = sdc_values((ROOT / "flow/tansy_logic.sdc").read_text())
    if abs(sdc["latch_setup"] * 1e3 - setup) > 0.5 or abs(sdc["latch_hold"] * 1e3 - hold) > 0.5:
        raise FlowError(f"SDC latch timing {sdc['latch_setup']} / {sdc['latch_hold']} ns, "
                        f"record {setup:g} / {hold:g} ps")

    # Run the stock flow from synthesis to the final report, from scratch
    started = time.time()
    shutil.rmtree(orfs, ignore_errors=True)
    print(f"flow: ORFS {PLATFORM} into {orfs}", flush=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={orfs}",
         f"NUM_CORES={cores}", "finish"], work / "orfs.log", timeout=1800)
    print(f"flow: routed in {time.time() - started:.0f} s", flush=True)

    # Check the final GDS with the platform's full deck
    print("flow: KLayout DRC", flush=True)
    drc_log = run(["klayout", "-b", "-zz", "-rd", f"in_gds={results / '6_final.gds'}",
                   "-rd", f"report_file={work / 'drc.lyrdb'}", "-rd", "densityRules=false",
                   "-r", str(platform / "drc/sg13g2_maximal.lydrc")], work / "drc.log", timeout=900)
    drc_gds = klayout_drc(drc_log)
    drc_router = router_drc((reports / "5_route_drc.rpt").read_text())

    # Run the routed netlist on one period of the tone, then with EN low and the tone on D
    print("flow: routed netlist on the k = 13 tone", flush=True)
    (work / "tone.codes").write_text("\n".join(map(str, tone((ROOT / "build/stimuli/sfdr13.codes").read_text()))) + "\n")
    cells = Path(pdk_root) / PLATFORM / "libs.ref/sg13g2_stdcell/verilog"
    run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "activity_tb", "-o", str(work / "activity.vvp"),
         str(ROOT / "flow/activity_tb.sv"), str(results / "6_final.v"),
         str(cells / "sg13g2_stdcell.v"), str(cells / "sg13g2_udp.v")], work / "iverilog.log", timeout=300)
    activity_result(run(["vvp", "-n", str(work / "activity.vvp"), f"+codes={work / 'tone.codes'}",
                         f"+vcd={work / 'activity.vcd'}"], work / "activity.log", timeout=300))
    print("flow: routed netlist in standby", flush=True)
    activity_result(run(["vvp", "-n", str(work / "activity.vvp"), f"+codes={work / 'tone.codes'}",
                         f"+vcd={work / 'standby.vcd'}", "+standby"], work / "standby.log", timeout=300))

    # Time, count and weigh the routed block
    print("flow: timing, violations and power", flush=True)
    env = dict(os.environ, RESULTS_DIR=str(results), WORK_DIR=str(work), VCD_FILE=str(work / "activity.vcd"),
               STANDBY_VCD_FILE=str(work / "standby.vcd"),
               SDC_FILE=str(ROOT / "flow/tansy_logic.sdc"),
               **{f"{corner.upper()}_LIB": str(platform / "lib" / name) for corner, name in LIBERTY.items()})
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow/report.tcl")],
               work / "report.log", timeout=600, env=env)
    values = report_values(text)
    if len(re.findall(r"^unannotated\s+0$", text, re.MULTILINE)) != 2:
        raise FlowError("a VCD leaves pins without activity")

    figures = {
        "violations": drc_gds + drc_router + values["antenna_nets"] + values["unrouted_nets"],
        "setup_slow_ns": values["setup_slow_ns"],
        "hold_slow_ns": values["hold_slow_ns"],
        "setup_fast_ns": values["setup_fast_ns"],
        "hold_fast_ns": values["hold_fast_ns"],
        "logic_power_mw": power_mw((work / "power_typ.json").read_text()),
        "standby_logic_uw": power_mw((work / "power_standby_typ.json").read_text()) * 1e3,
    }
    print(f"flow: DRC {drc_gds} in the GDS, {drc_router} from the router, {values['antenna_nets']} antenna "
          f"nets, {values['unrouted_nets']} unrouted nets", flush=True)

    # Derive the bridge figures of each corner
    for corner in CORNERS:
        paths = {edge: line_paths((work / f"lines_{corner}_{edge}.json").read_text()) for edge in ("rise", "fall")}
        result = bridge(paths["rise"], paths["fall"])
        figures[f"clk_to_line_{corner}_rise_ps"] = result["rise_delay"]
        figures[f"clk_to_line_{corner}_fall_ps"] = result["fall_delay"]
        figures[f"bridge_{corner}_delay_ps"] = result["delay"]
        figures[f"bridge_{corner}_rise_ps"] = result["rise"]
        figures[f"bridge_{corner}_fall_ps"] = result["fall"]
    print(f"flow: done in {time.time() - started:.0f} s", flush=True)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--plot", type=Path, help="write the routed layout, halved, to this PNG")
    args = parser.parse_args(argv)
    work = work_folder(parser, args.work)
    try:
        figures = flow(work, args.cores)
    except (FlowError, OSError, KeyError) as error:
        print(f"flow: FAILED: {error}", flush=True)
        return 1
    print_figures(figures)
    if args.plot:
        plot_layout(work, args.plot)
    return 0


def plot_layout(work, path):
    """Halve the flow's own picture of the routed block."""
    import matplotlib.image

    picture = work / "orfs/reports" / PLATFORM / DESIGN / "base/final_all.webp.png"
    matplotlib.image.imsave(path, matplotlib.image.imread(picture)[::2, ::2])
    print(f"flow: layout picture {path}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
