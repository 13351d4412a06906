"""Wall time of every simulation run of a signoff run"""

import argparse
import json
import sys
from pathlib import Path

# files a run folder holds: the first written at its start, the last at its end
STARTS = ("run.log.cmd", "command.log.cmd", "run.sp")
ENDS = ("post.log", "run.log", "command.log", "out.txt")


def run_seconds(folder):
    """Seconds from a run folder's first file to its last, or None if it is no run folder."""
    folder = Path(folder)
    starts = [folder / name for name in STARTS if (folder / name).exists()]
    ends = [folder / name for name in ENDS if (folder / name).exists()]
    if not starts or not ends:
        return None
    start = min(path.stat().st_mtime for path in starts)
    end = max(path.stat().st_mtime for path in ends)
    if end < start:
        raise ValueError(f"{folder}: ends before it starts")
    return end - start


def collect(root):
    """(configuration, bench or fault, run, seconds) for every run folder under root."""
    rows = []
    folders = sorted(Path(root).glob("*/**/"))
    runs = {folder for folder in folders if run_seconds(folder) is not None}
    for folder in folders:
        # a planted fault's folder holds its own run folder: count the inner run alone
        if folder not in runs or any(run != folder and folder in run.parents for run in runs):
            continue
        seconds = run_seconds(folder)
        parts = folder.relative_to(root).parts
        rows.append((parts[0], "/".join(parts[1:-1]), parts[-1], seconds))
    return rows


def check_rows(root):
    """(configuration, check, '', seconds) for the layout checks of each report."""
    rows = []
    for report in sorted(Path(root).glob("*/report.json")):
        checks = json.loads(report.read_text()).get("checks", {})
        for name in ("drc", "lvs", "pex"):
            if name in checks and "seconds" in checks[name]:
                rows.append((report.parent.name, name, "", float(checks[name]["seconds"])))
    return rows


def table(rows):
    lines = ["| configuration | bench | run | wall time (min) |", "|---|---|---|---|"]
    for config, bench, run, seconds in rows:
        lines.append(f"| {config} | {bench} | {run} | {seconds / 60:.1f} |")
    total = sum(row[3] for row in rows) / 60
    lines.append(f"| all | | {len(rows)} runs | {total:.1f} core-minutes |")
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff")
    args = parser.parse_args(argv)
    rows = collect(args.root) + check_rows(args.root)
    if not rows:
        print(f"wall_times: no run folders under {args.root}", file=sys.stderr)
        return 1
    text, total = table(rows)
    print(text)
    print(f"wall_times: {len(rows)} runs, {total:.1f} core-minutes of simulation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
