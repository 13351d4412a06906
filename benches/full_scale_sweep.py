"""Full scale against the bias current"""

import argparse
import datetime
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# one unit carries IBIAS / 16, and the full scale is 255 units
UNITS_PER_IBIAS = 255 / 16
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_ibias_(?P<value>[0-9.]+)u$")
FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")
NEEDED = ("fs_ma", "err_lsb")


class SweepError(ValueError):
    """A sweep folder that is missing, garbled or too small to read."""


def read_post(path):
    """Figures printed by the convert measurement into its post.log."""
    path = Path(path)
    if not path.exists():
        raise SweepError(f"{path}: no measurement log")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise SweepError(f"{path}:{number}: unparsed line {line.strip()!r}")
        try:
            values[match["name"]] = float(match["value"])
        except ValueError:
            raise SweepError(f"{path}:{number}: {match['value']!r} is not a number") from None
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise SweepError(f"{path}: no {', '.join(missing)}")
    return values


def points(folder, expect=None):
    """(IBIAS in uA, full scale in mA, worst level error in LSB) of every run, by rising IBIAS.
    With expect (uA values), a run that is missing fails."""
    runs = sorted(Path(folder).glob("*_ibias_*"))
    rows, corners = [], set()
    for run in runs:
        match = FOLDER.match(run.name)
        if not match:
            raise SweepError(f"{run}: not a CORNER_ibias_VALUEu folder")
        corners.add(match["corner"])
        values = read_post(run / "post.log")
        rows.append((float(match["value"]), values["fs_ma"], values["err_lsb"]))
    if len(rows) < 2:
        raise SweepError(f"{folder}: a sweep needs two bias currents or more, found {len(rows)}")
    if len(corners) != 1:
        raise SweepError(f"{folder}: runs of more than one corner ({', '.join(sorted(corners))})")
    if expect is not None:
        missing = sorted(set(expect) - {row[0] for row in rows})
        if missing:
            raise SweepError(f"{folder}: no run at {', '.join(f'{value:g}' for value in missing)} uA")
    return corners.pop(), sorted(rows)


def microamps(text):
    """IBIAS values as given to signoff, 125.5u,251u, in uA."""
    values = []
    for item in text.split(","):
        match = re.fullmatch(r"([0-9.]+)u", item.strip())
        if not match:
            raise SweepError(f"{item!r} is not a current in uA such as 125.5u")
        values.append(float(match[1]))
    return values


def ideal_ma(ibias_ua):
    return UNITS_PER_IBIAS * ibias_ua * 1e-3


def gain_error_pct(ibias_ua, fs_ma):
    return 100 * (fs_ma / ideal_ma(ibias_ua) - 1)


def plot(corner, rows, out, run):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ibias = [row[0] for row in rows]
    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 2.6), dpi=90)
    left.plot(ibias, [row[1] for row in rows], "o-", label="transistors")
    left.plot(ibias, [ideal_ma(value) for value in ibias], "--", label="255/16 x IBIAS")
    left.set_xlabel("IBIAS (uA)")
    left.set_ylabel("full scale (mA)")
    left.legend(fontsize=7)
    right.plot(ibias, [gain_error_pct(row[0], row[1]) for row in rows], "o-")
    right.set_xlabel("IBIAS (uA)")
    right.set_ylabel("full-scale error (%)")
    figure.suptitle(f"Full scale against IBIAS, {corner}, {run}", fontsize=7.5)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    print(f"full scale sweep: wrote {out}", flush=True)


def record(folder, out, png, command_text, expect=None):
    corner, rows = points(folder, expect)
    lines = ["# Full scale against IBIAS", "",
             f"Runs of {datetime.date.today()}: `{command_text}`, the convert deck at {corner} with no",
             "mismatch, transistors with the extracted array and switching core and the schematic bias.",
             "The full scale is the differential current at code 255 less that at code 0 over two, and",
             "the level error the worst settled level's distance from the end-point line.", "",
             "| IBIAS (uA) | full scale (mA) | 255/16 x IBIAS (mA) | error (%) | worst level error (LSB) |",
             "|---|---|---|---|---|"]
    for ibias, fs_ma, err_lsb in rows:
        lines.append(f"| {ibias:g} | {fs_ma:.4f} | {ideal_ma(ibias):.4f} | "
                     f"{gain_error_pct(ibias, fs_ma):+.3f} | {err_lsb:.4f} |")
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"full scale sweep: wrote {out}", flush=True)
    if png:
        plot(corner, rows, png, f"{command_text}, {datetime.date.today()}, transistors")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the bench folder of a signoff sim with --at ibias=...")
    parser.add_argument("--out", required=True)
    parser.add_argument("--png")
    parser.add_argument("--command", default="make full-scale-sweep")
    parser.add_argument("--expect", help="every IBIAS of the sweep, as given to signoff: 125.5u,251u")
    args = parser.parse_args(argv)
    try:
        expect = microamps(args.expect) if args.expect else None
        record(args.folder, args.out, args.png, args.command, expect)
    except SweepError as error:
        print(f"full scale sweep: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
