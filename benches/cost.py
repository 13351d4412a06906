"""Simulation cost of the whole-DAC decks on a slice"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

DECKS = {
    "convert": "benches/convert.sp",
    "dnl": "benches/dnl.sp",
    "sfdr": "benches/sfdr.sp",
    "glitch": "benches/glitch.sp",
    "settle": "benches/settle.sp",
    "startup": "benches/startup.sp",
}
SLICE = 30e-9
RECORD = re.compile(r"build/stimuli/(\w+)\.inc")
POINTS = re.compile(r"^Transient timepoints = (\d+)", re.MULTILINE)
SECONDS = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)", re.MULTILINE)


def header(codes_path):
    """Fields of a stimulus record's header line."""
    first = Path(codes_path).read_text().splitlines()[0]
    return {key: float(value) for key, value in
            (field.split("=", 1) for field in first.lstrip("# ").split() if "=" in field)
            if key != "record"}


def slice_window(fields):
    """The slice starts where the record starts to move: the EN edge, or the first measured switching."""
    if fields.get("en_rise", 0) > 0:
        start = fields["en_rise"]
    else:
        start = fields["t0"] + (fields["first"] + 1.5) * fields["period"]
    return start, start + SLICE


def slice_deck(text, start, stop):
    """The deck, its control block cut to a stop at each end of the slice with counts at both."""
    lines = []
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith("wrdata"):
            continue
        if word == "run":
            lines += [f"stop when time > {start:.6g}", "run", "rusage tranpoints trantime",
                      "delete all", f"stop when time > {stop:.6g}", "resume",
                      "rusage tranpoints trantime"]
            continue
        lines.append(line)
    if not any(line.startswith("rusage") for line in lines):
        raise ValueError("the deck has no 'run' line in its control block")
    return "\n".join(lines) + "\n"


def slice_figures(log_text):
    """Points a nanosecond and milliseconds a point over the slice, from the two counts."""
    points = [int(value) for value in POINTS.findall(log_text)]
    seconds = [float(value) for value in SECONDS.findall(log_text)]
    if len(points) != 2 or len(seconds) != 2:
        raise ValueError(f"expected two counts in the log, found {len(points)} and {len(seconds)}")
    count = points[1] - points[0]
    spent = seconds[1] - seconds[0]
    if count <= 0 or spent <= 0:
        raise ValueError(f"the slice has {count} points in {spent:.3g} s")
    return {"points_per_ns": count / (SLICE * 1e9), "ms_per_point": 1e3 * spent / count,
            "slice_s": spent, "before_s": seconds[0]}


def config_text(root, benches, folder):
    """The project's configuration up to its benches, then one slice bench a deck."""
    text = (root / "signoff/tansy.toml").read_text()
    head = text[: text.index("[[bench]]")]
    for bench in benches:
        head += f'\n[[bench]]\nname = "slice_{bench}"\ndeck = "{folder}/slice_{bench}.sp"\n'
    return head


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=str(Path(__file__).resolve().parent.parent))
    parser.add_argument("--label", default="now")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("benches", nargs="*", default=list(DECKS))
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    folder = Path("build/cost") / args.label
    (root / folder).mkdir(parents=True, exist_ok=True)

    # write the slice decks
    windows = {}
    for bench in args.benches:
        text = (root / DECKS[bench]).read_text()
        record = RECORD.search(text).group(1)
        windows[bench] = slice_window(header(root / f"build/stimuli/{record}.codes"))
        (root / folder / f"slice_{bench}.sp").write_text(slice_deck(text, *windows[bench]))
    config = folder / "cost.toml"
    (root / config).write_text(config_text(root, args.benches, folder))

    # run them
    print(f"cost: {len(args.benches)} slices of {SLICE * 1e9:g} ns at {args.corner} in {root}", flush=True)
    started = time.time()
    runs = folder / "runs"
    command = ["signoff", "sim", str(config), *[f"slice_{bench}" for bench in args.benches],
               "--corner", args.corner, "--samples", "0", "-j", str(args.jobs), "--out", str(runs)]
    subprocess.run(command, cwd=root, capture_output=True, text=True)
    wall = time.time() - started

    # read the counts
    failed = 0
    print("| deck | slice (ns) | points/ns | ms/point | slice CPU (s) | before the slice (s) |")
    print("|---|---|---|---|---|---|")
    for bench in args.benches:
        logs = sorted((root / runs).rglob(f"*slice_{bench}*/**/run.log")) or \
            [log for log in (root / runs).rglob("run.log") if f"slice_{bench}" in str(log)]
        try:
            if not logs:
                raise ValueError("no run.log")
            figures = slice_figures(logs[0].read_text(errors="replace"))
        except ValueError as error:
            failed += 1
            print(f"| {bench} | failed: {error} | | | | |", flush=True)
            continue
        start, stop = windows[bench]
        print(f"| {bench} | {start * 1e9:.1f} to {stop * 1e9:.1f} | {figures['points_per_ns']:.1f} | "
              f"{figures['ms_per_point']:.1f} | {figures['slice_s']:.1f} | {figures['before_s']:.1f} |",
              flush=True)
    print(f"cost: wall time {wall:.0f} s on {args.jobs} cores", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
