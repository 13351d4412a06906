"""Latch setup and hold search on the blk_latch bench"""

import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.run import extracted_cells  # noqa: E402

BENCH = "blk_latch"
# NAME:CORNER[:PARAM=VALUE...]; r10 is the level shifters' worst case, VDD 1.08 V against VDDA 3.6 V at ss, -40 C
CASES = ("ss_hot:ss_hot", "ff_cold:ff_cold", "r10:ss_cold:vdda=3.6")
STEPS = 3
# data timing at the latch input, from the architecture: arrives 0.3-0.8 ns after the CLK rise,
# changes again 0.3-0.8 ns after the next rise; CLK high for 2 ns of the 4 ns period
ARRIVE_LATEST_PS = 2000 - 800
CHANGE_EARLIEST_PS = 2000 + 300
SETUP_MARGIN_MIN_PS = 300
HOLD_MARGIN_MIN_PS = 500
# search brackets (ps); the pass ends are the bench defaults
SETUP_PASS_PS, SETUP_FAIL_PS = 1500.0, -500.0
HOLD_PASS_PS, HOLD_FAIL_PS = 1200.0, -1000.0
# switch-path budget: the delay limit holds at ss_hot, the rest at every case
DELAY_MAX_PS = 1200
DELAY_CORNER = "ss_hot"
CROSS_MIN_PCT = 80
DRIVER_SKEW_MAX_PS = 25
CLOCK_SKEW_MAX_PS = 15

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*) = (\S+)\s*$")


def figures(text):
    """name = number lines of a run log; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


PROBES = 4
# probe groups of the bench: setup with rising and falling data, hold with falling and rising data
SETUP_GROUPS = ("sur", "suf")
HOLD_GROUPS = ("hdf", "hdr")


def parse_case(text):
    """NAME:CORNER[:PARAM=VALUE...] as (name, corner, {param: value})."""
    parts = text.split(":")
    if len(parts) < 2 or not parts[0] or not parts[1]:
        raise ValueError(f"case {text!r} is not NAME:CORNER[:PARAM=VALUE...]")
    name, corner, *items = parts
    params = {}
    for item in items:
        key, _, value = item.partition("=")
        if not key or not value:
            raise ValueError(f"case {text!r}: {item!r} is not PARAM=VALUE")
        float(value)
        params[key] = value
    return name, corner, params


def budget(values, name, corner):
    """Switch-path figures of one bench run, each with its limit and verdict.

    Rows: (label, figure, limit text, pass). The delay limit applies only at DELAY_CORNER."""
    need = ["delay_up_ps", "delay_down_ps", "cross_up_pct", "cross_down_pct", "cross_lsb_pct",
            "cross_lsb_down_pct", "skew_msb_lsb_up_ps", "skew_msb_lsb_down_ps", "skew_first_last_ps",
            "ck_skew_fall_ps", "ck_skew_rise_ps"]
    missing = [key for key in need if key not in values]
    if missing:
        raise RuntimeError(f"{name}: the bench printed no {', '.join(missing)}")
    delay = max(values["delay_up_ps"], values["delay_down_ps"])
    cross_msb = min(values["cross_up_pct"], values["cross_down_pct"])
    cross_lsb = min(values["cross_lsb_pct"], values["cross_lsb_down_pct"])
    driver = max(abs(values["skew_msb_lsb_up_ps"]), abs(values["skew_msb_lsb_down_ps"]))
    clock = max(abs(values["ck_skew_fall_ps"]), abs(values["ck_skew_rise_ps"]), abs(values["skew_first_last_ps"]))
    delay_ok = delay <= DELAY_MAX_PS if corner == DELAY_CORNER else True
    return [("CLK fall to crossing (ps)", delay, f"<= {DELAY_MAX_PS} at {DELAY_CORNER}", delay_ok),
            ("MSB crossing (% of swing)", cross_msb, f">= {CROSS_MIN_PCT}", cross_msb >= CROSS_MIN_PCT),
            ("LSB crossing (% of swing)", cross_lsb, f">= {CROSS_MIN_PCT}", cross_lsb >= CROSS_MIN_PCT),
            ("MSB against LSB driver skew (ps)", driver, f"<= {DRIVER_SKEW_MAX_PS}", driver <= DRIVER_SKEW_MAX_PS),
            ("clock tree skew (ps)", clock, f"<= {CLOCK_SKEW_MAX_PS}", clock <= CLOCK_SKEW_MAX_PS)]


def simulate(config, corner, points, out, params=None):
    """One bench run; points maps each probe group to its four times (ps). Returns pass flags."""
    command = ["signoff", "sim", config, BENCH, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    for key, value in (params or {}).items():
        command += ["--at", f"{key}={value}"]
    for group, times in points.items():
        for i, t in enumerate(times):
            command += ["--at", f"{group}{i + 1}={round(t)}e-12"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = sorted(Path(ROOT, out).rglob("run.log"))
    if done.returncode != 0 or not logs:
        raise RuntimeError(f"{' '.join(command)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    values = figures(logs[-1].read_text(errors="replace"))
    names = [f"{g}{i + 1}_ok" for g in points for i in range(PROBES)] + ["latch_errors"]
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"{logs[-1]} lacks {', '.join(missing)}")
    if values["latch_errors"] != 0:
        raise RuntimeError(f"{logs[-1]}: latch_errors = {values['latch_errors']:g}")
    flags = {g: [values[f"{g}{i + 1}_ok"] == 1 for i in range(PROBES)] for g in points}
    return flags, values, source(logs[-1].parent)


def source(folder):
    """What the run simulated: the cells taken from their layout, or the schematic."""
    cells = extracted_cells(folder)
    if not cells:
        return "schematic"
    return ", ".join(cells) + ", the rest schematic"


def narrow(points, passed, bracket, label):
    """New (fail, pass) bracket from probe points in rising order; passing must be monotonic."""
    if any(p and not q for p, q in zip(passed, passed[1:])):
        raise RuntimeError(f"{label}: pass/fail not monotonic at {points}: {passed}")
    lo, hi = bracket
    for point, ok in zip(points, passed):
        if ok:
            hi = min(hi, point)
        else:
            lo = max(lo, point)
    return lo, hi


def search(config, case, steps):
    """Section search of all four probe groups at once: each run tries four points of each bracket.

    The first run puts probes on both ends and two thirds between, so that each pass end must
    pass and each fail end must fail; every later run splits each bracket into five."""
    name, corner, params = parse_case(case)
    out = Path("build", "latch_timing", name)
    brackets = {g: (SETUP_FAIL_PS, SETUP_PASS_PS) for g in SETUP_GROUPS}
    brackets.update({g: (HOLD_FAIL_PS, HOLD_PASS_PS) for g in HOLD_GROUPS})
    rows = None
    for step in range(steps + 1):
        if step == 0:
            fractions = [0, 1 / 3, 2 / 3, 1]
        else:
            fractions = [k / (PROBES + 1) for k in range(1, PROBES + 1)]
        # whole picoseconds: signoff names each run's folder after its parameters
        points = {g: [float(round(lo + f * (hi - lo))) for f in fractions] for g, (lo, hi) in brackets.items()}
        print(f"{name}: run {step + 1} of {steps + 1}", flush=True)
        flags, values, simulated = simulate(config, corner, points, out, params)
        if step == 0:
            wrong = [g for g, ok in flags.items() if ok[0] or not ok[-1]]
            if wrong:
                raise RuntimeError(f"{name}: bracket ends wrong for {', '.join(wrong)}: {flags}")
            rows = budget(values, name, corner)
        brackets = {g: narrow(points[g], flags[g], brackets[g], f"{name} {g}") for g in brackets}
    setup = max(SETUP_GROUPS, key=lambda g: brackets[g][1])
    hold = max(HOLD_GROUPS, key=lambda g: brackets[g][1])
    label = corner + "".join(f", {key} {value}" for key, value in params.items())
    return {"corner": label, "name": name, "budget": rows, "setup_ps": brackets[setup][1], "setup_fail_ps": brackets[setup][0],
            "setup_edge": "falling" if setup == "suf" else "rising",
            "hold_ps": brackets[hold][1], "hold_fail_ps": brackets[hold][0],
            "hold_edge": "rising" if hold == "hdr" else "falling",
            "brackets": brackets, "runs": steps + 1, "delay_ps": rows[0][1], "source": simulated}


def sources(results):
    found = sorted({r["source"] for r in results})
    if len(found) != 1:
        raise RuntimeError(f"the cases simulated different netlists: {found}")
    return found[0]


def report(results, config, steps, command):
    lines = ["# Latch timing: setup, hold and switch path of latch_drv behind clk_drv", "",
             f"Run {datetime.date.today().isoformat()} with `{command}` "
             f"(bench {BENCH} through `signoff sim {config} {BENCH} --corner C --samples 0`, "
             f"the r10 case with `--at vdda=3.6`; {sources(results)}; a section search with four setup and four hold "
             f"probes a run: one run that checks both ends, then {steps} runs that each split the bracket into five).", "",
             "Times are from the CLK fall at the clk_drv pin to the mid-point of the data edge at its "
             "source, 50 ohm ahead of the latch_drv D pin. clk_drv drives 30 latches "
             "(15 MSB and 15 LSB switch pairs, 5 fF of estimated wire on each gate line) through the clock straps "
             "of the latches and 10 fF of estimated feed a line. "
             "A point passes when "
             "the probe latch's GP/GN cross within 50 ps of a reference latch that switches on the same "
             "edge and then hold more than half the swing until the next CLK fall. Setup is searched with "
             "rising and with falling data, hold with falling and with rising data, and the worse of each "
             "pair is the figure.", "",
             "Setup is the latest data arrival before the CLK fall that still gives the right output. "
             "Hold is the earliest change after the fall that leaves the output undisturbed. "
             f"The margins are what the architecture's data timing leaves: data arrives at the latest "
             f"{ARRIVE_LATEST_PS} ps before the fall and changes at the earliest {CHANGE_EARLIEST_PS} ps "
             f"after it. The limits are setup margin >= {SETUP_MARGIN_MIN_PS} ps and hold margin >= "
             f"{HOLD_MARGIN_MIN_PS} ps, and the logic must deliver TM/TL by setup + {SETUP_MARGIN_MIN_PS} ps before the CLK fall.", "",
             "| case | setup (ps before fall) | hold (ps after fall) | setup margin (ps) | hold margin (ps) | TM/TL due (ps before fall) | runs | verdict |",
             "|---|---|---|---|---|---|---|---|"]
    ok = True
    for r in results:
        su_margin = ARRIVE_LATEST_PS - r["setup_ps"]
        hd_margin = CHANGE_EARLIEST_PS - r["hold_ps"]
        good = su_margin >= SETUP_MARGIN_MIN_PS and hd_margin >= HOLD_MARGIN_MIN_PS
        ok &= good
        lines.append(f"| {r['name']} ({r['corner']}) | {r['setup_ps']:.0f} ({r['setup_edge']} data; fails at {r['setup_fail_ps']:.0f}) | "
                     f"{r['hold_ps']:.0f} ({r['hold_edge']} data; fails at {r['hold_fail_ps']:.0f}) | {su_margin:.0f} | {hd_margin:.0f} | "
                     f"{r['setup_ps'] + SETUP_MARGIN_MIN_PS:.0f} | {r['runs']} | {'pass' if good else 'FAIL'} |")
    lines += ["", "A negative hold means the data may change that long before the CLK fall. "
              "Each edge direction separately (pass / fail, ps):", "",
              "| case | setup, rising data | setup, falling data | hold, falling data | hold, rising data |",
              "|---|---|---|---|---|"]
    for r in results:
        b = r["brackets"]
        cells = [f"{b[g][1]:.0f} / {b[g][0]:.0f}" for g in ("sur", "suf", "hdf", "hdr")]
        lines.append(f"| {r['name']} | " + " | ".join(cells) + " |")
    lines += ["", "## Switch path", "",
              "From the first run of each case. The delay runs from the CLK fall at the pin to the GP/GN "
              "crossing of MSB latch 1, the worse of both data directions. The crossing is the level at which "
              "GP and GN meet, as a fraction of the swing from VLO to VDDA, the lower of both directions. "
              "Driver skew is LSB latch 16 against MSB latch 1. Clock tree skew is the largest of CK against CKB "
              "at both edges and the first against the last MSB latch.", "",
              "| case | " + " | ".join(label for label, *_ in results[0]["budget"]) + " |",
              "|---|" + "---|" * len(results[0]["budget"])]
    for r in results:
        cells = []
        for label, value, limit, good in r["budget"]:
            ok &= good
            cells.append(f"{value:.1f}" + ("" if good else " (FAIL)"))
        lines.append(f"| {r['name']} | " + " | ".join(cells) + " |")
    lines.append("| limit | " + " | ".join(limit for _, _, limit, _ in results[0]["budget"]) + " |")
    lines.append("")
    return "\n".join(lines), ok


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="benches/blocks.toml")
    parser.add_argument("--cases", default=",".join(CASES), help="NAME:CORNER[:PARAM=VALUE...] separated by commas")
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--out", default="doc/runs/latch_timing.md")
    args = parser.parse_args(argv)
    cases = [c for c in args.cases.split(",") if c]
    for case in cases:
        parse_case(case)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda c: search(args.config, c, args.steps), cases))
    command = "python3 benches/latch_timing.py " + " ".join(argv if argv is not None else sys.argv[1:])
    text, ok = report(results, args.config, args.steps, command.strip())
    Path(ROOT, args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(ROOT, args.out).write_text(text)
    print(text)
    for r in results:
        print(f"setup_{r['name']}_ps = {r['setup_ps']:.1f}")
        print(f"hold_{r['name']}_ps = {r['hold_ps']:.1f}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
