"""Results table of the whole DAC at one corner"""

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=([-+0-9.eE]+|nan|inf)")


def limits(path):
    """Locked rows by figure: (row, min, max, unit)."""
    rows = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        rows.setdefault(row["figure"], []).append(
            (row["name"], row.get("min"), row.get("max"), row.get("unit", ""), row.get("stretch", False)))
    return rows


def parse_figures(line):
    """Figures of one 'BENCH CORNER: name=value, ...' line of signoff sim."""
    _, _, figures = line.partition(":")
    return {name: float(value) for name, value in FIGURE.findall(figures.replace(" ", ""))}


def run_bench(config, bench, corner):
    """One bench through signoff sim; its figures, or the error line it printed."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", f"build/table/{corner}/{bench}"]
    started = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.time() - started
    line = next((text for text in result.stdout.splitlines() if text.startswith(f"{bench} {corner}:")), "")
    figures = parse_figures(line)
    if result.returncode != 0 or not figures:
        return None, line or result.stdout.strip().splitlines()[-1:] or ["no output"], seconds
    return figures, line, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--config", default="signoff/tansy.toml")
    parser.add_argument("--limits", default="signoff/tansy.limits.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    rows = limits(ROOT / args.limits)

    # run the benches side by side, one core each
    def run(bench):
        print(f"table: running {bench} at {args.corner}", file=sys.stderr, flush=True)
        return run_bench(args.config, bench, args.corner)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(run, args.benches))

    failed = 0
    print("| bench | figure | value | limit | row | wall time |")
    print("|---|---|---|---|---|---|")
    for bench, (figures, line, seconds) in zip(args.benches, results):
        if figures is None:
            failed += 1
            print(f"| {bench} | - | failed: {line} | | | {seconds:.0f} s |", flush=True)
            continue
        for name, value in figures.items():
            for row, low, high, unit, stretch in rows.get(f"{bench}.{name}", [(None, None, None, "", False)]):
                bound = " ".join(part for part in (f">= {low}" if low is not None else "",
                                                   f"<= {high}" if high is not None else "") if part)
                label = f"{row} (stretch)" if stretch else (row or "")
                print(f"| {bench} | {name} | {value:.4g} {unit} | {bound} | {label} | {seconds:.0f} s |",
                      flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
