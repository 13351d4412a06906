"""Output noise of the current path"""

import argparse
import bisect
import datetime
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.record import RecordError  # noqa: E402
from meas.run import extracted_cells  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

BAND = (1e6, 125e6)
FREQUENCIES = (1e6, 10e6, 13 / 128 * 250e6, 100e6)
CODE = 128
RPPD_CURRENT = 10e-6

# generators by instance path; the first match names the part
PARTS = (
    ("terminations", re.compile(r"\.xcore\.xterm\.")),
    ("sources", re.compile(r"\.xcore\.xarray\.")),
    ("cascodes", re.compile(r"\.xcore\.xs[ml]\d+\.xmc\.")),
    ("switches", re.compile(r"\.xcore\.xs[ml]\d+\.xm[pn]\.")),
    ("latch_drivers", re.compile(r"\.xcore\.xl[ml]\d+\.")),
    ("clock_driver", re.compile(r"\.xcore\.xclk\.")),
    ("bias", re.compile(r"\.xcore\.xbias\.")),
    ("bench", re.compile(r"^[^.]+$")),
)

# an operating point reached this way has dropped the latch nodesets
FALLBACK = re.compile(r"gmin stepping|transient op", re.IGNORECASE)


class NoiseError(ValueError):
    """A noise run that is missing, garbled or cannot be trusted."""


def read_table(path, required=()):
    """Columns of a wrdata file with vector names, by name; the first column is the scale."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise NoiseError(f"{path}: {len(lines)} lines, too short to be a record")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise NoiseError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise NoiseError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: values that are not finite")
    columns = {"scale": data[:, 0]}
    for index, name in enumerate(names[1:], start=1):
        columns.setdefault(name, data[:, index])
    missing = [name for name in required if name.lower() not in names[1:]]
    if missing:
        raise NoiseError(f"{path}: no column {', '.join(missing)}")
    return columns


def read_raw(path):
    """An ASCII rawfile of ngspice: its vector names, in order and with repeats, and a
    points by vectors array."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path}: no such rawfile")
    lines = path.read_text().split("\n")

    # header
    fields = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: not an ASCII rawfile") from None
    if "complex" in fields.get("Flags", ""):
        raise NoiseError(f"{path}: complex values, expected real")

    # vector names: index, name and type, separated by tabs
    names = []
    for line in lines[start:start + count]:
        parts = line.split("\t")
        if len(parts) < 4 or not parts[1].isdigit():
            raise NoiseError(f"{path}: garbled vector line '{line}'")
        names.append(parts[2])
    if len(names) != count or start + count != values_at - 1:
        raise NoiseError(f"{path}: {len(names)} vector names, expected {count}")

    # values: the point's index before the first of each point
    numbers = []
    for line in lines[values_at:]:
        if not line.strip():
            continue
        try:
            numbers.append(float(line.split()[-1]))
        except ValueError:
            raise NoiseError(f"{path}: garbled value line '{line}'") from None
    if len(numbers) != count * points:
        raise NoiseError(f"{path}: {len(numbers)} values, expected {count * points}")
    return names, np.array(numbers).reshape(points, count)


def generators(names, values, prefix, total_name):
    """Noise generators of one point, as name and power, with the circuit's total. A device's
    own total is left out, because its parts are listed too (and ngspice 45 miscounts it for
    OSDI devices)."""
    total = None
    found = []
    for name, value in zip(names, values):
        if name == total_name:
            total = value
        elif name.startswith(prefix):
            found.append((name[len(prefix):], value))
    if total is None:
        raise NoiseError(f"no vector {total_name}")
    if not found:
        raise NoiseError(f"no noise generators named {prefix}...")
    ordered = sorted(name for name, _ in found)

    # a device total is a name that others extend with _PART
    def extended(name):
        k = bisect.bisect_left(ordered, name + "_")
        return k < len(ordered) and ordered[k].startswith(name + "_")

    parts = [(name, value) for name, value in found if not extended(name)]
    return parts, total


def check_generators(parts, total, where):
    """Every generator finite and not negative, and the parts adding up to the total."""
    bad = [f"{name} = {value:.3g}" for name, value in parts if not math.isfinite(value) or value < 0]
    if bad:
        raise NoiseError(f"{where}: {len(bad)} generators read negative or nan noise: "
                         + ", ".join(bad[:5]))
    if not math.isfinite(total) or total <= 0:
        raise NoiseError(f"{where}: total noise {total:.3g}")
    summed = sum(value for _, value in parts)
    if abs(summed - total) > 1e-3 * total:
        raise NoiseError(f"{where}: generators add up to {summed:.4g}, total {total:.4g}")


def part_of(name):
    for part, pattern in PARTS:
        if pattern.search(name):
            return part
    raise NoiseError(f"generator {name} belongs to no part")


def shares(parts):
    """Power of each part."""
    power = {part: 0.0 for part, _ in PARTS}
    for name, value in parts:
        power[part_of(name)] += value
    return power


def q2_sources(code, path=ROOT / "rtl/q2_map.svh"):
    """MSB sources that code steers into OUTP, through the Q2 map of the logic."""
    text = Path(path).read_text()
    order = {int(index): int(source)
             for index, source in re.findall(r"4'd(\d+)\s*:\s*q2_source\s*=\s*4'd(\d+)", text)}
    if sorted(order) != list(range(15)) or sorted(order.values()) != list(range(15)):
        raise NoiseError(f"{path}: the Q2 map is not a permutation of 15 sources")
    return {order[index] for index in range(code >> 4)}


def check_latches(gates, vdda, vlo, code=CODE, sources=None):
    """Switch gates at the levels that code asks for: high at VDDA, low at VLO, within 2 % of
    the swing. A latch left at its metastable balance fails here."""
    sources = q2_sources(code) if sources is None else sources
    lsbs = code & 15
    swing = vdda - vlo
    if swing <= 0.1:
        raise NoiseError(f"gate swing {swing:.3g} V between VDDA and VLO")
    wrong = []
    for kind, count in (("m", 15), ("l", 15)):
        for k in range(count):
            on = k in sources if kind == "m" else k < lsbs
            high, low = (f"v(xcore.gp{kind}{k})", f"v(xcore.gn{kind}{k})")
            if not on:
                high, low = low, high
            if high not in gates or low not in gates:
                raise NoiseError(f"no gate level {high} or {low}")
            if abs(gates[high][0] - vdda) > 0.02 * swing or abs(gates[low][0] - vlo) > 0.02 * swing:
                wrong.append(f"{kind.upper()}SB {k}: {high} {gates[high][0]:.3f} V, {low} {gates[low][0]:.3f} V")
    if wrong:
        raise NoiseError(f"{len(wrong)} latches not at code {code}: " + "; ".join(wrong[:4]))


def check_log(path):
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path}: no simulation log")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if FALLBACK.search(line):
            raise NoiseError(f"{path}:{number}: {line.strip()}; the latch nodesets were dropped")


def density_label(at):
    return "tone" if at == FREQUENCIES[2] else f"{at / 1e6:.0f}mhz"


def density_at(frequency, spectrum, at):
    """Density at one frequency, interpolated on log scales."""
    if not frequency[0] <= at <= frequency[-1]:
        raise NoiseError(f"{at:.4g} Hz is outside the spectrum {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(spectrum))))


def integrate(frequency, spectrum, low, high):
    """Integral of a density between two frequencies, as power laws between the points."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseError(f"band {low:.4g} to {high:.4g} Hz is outside the spectrum")
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    s = np.array([density_at(frequency, spectrum, x) for x in f])
    total = 0.0
    for f0, f1, s0, s1 in zip(f, f[1:], s, s[1:]):
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def corner_temperature(folder):
    """The .temp line that signoff wrote into the run's deck."""
    deck = Path(folder) / "run.sp"
    if not deck.exists():
        raise NoiseError(f"{deck}: no deck")
    found = re.search(r"^\.temp\s+(\S+)", deck.read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise NoiseError(f"{deck}: no .temp line")
    return float(found.group(1))


def netlist_kind(folder):
    """The netlists of a run, naming each cell taken from its layout."""
    return ", ".join(["transistor schematics", *extracted_cells(folder)])


def rppd(folder):
    """The termination's rppd against 4kT/R at the corner's temperature."""
    op = read_table(Path(folder) / "op.txt", required=["v(b)"])
    spectrum = read_table(Path(folder) / "spectrum.txt", required=["onoise_spectrum"])
    resistance = op["v(b)"][0] / RPPD_CURRENT
    if not 1 < resistance < 1e4:
        raise NoiseError(f"rppd reads {resistance:.4g} ohm")
    expected = 4 * BOLTZMANN * (corner_temperature(folder) + KELVIN) * resistance
    ratios = spectrum["onoise_spectrum"] / expected
    return {"rppd_ohm": resistance, "rppd_noise_ratio_min": float(ratios.min()),
            "rppd_noise_ratio_max": float(ratios.max())}


def check_rppd(result):
    if not 0.98 < result["rppd_noise_ratio_min"] <= result["rppd_noise_ratio_max"] < 1.02:
        raise NoiseError(f"rppd noise is {result['rppd_noise_ratio_min']:.4f} to "
                         f"{result['rppd_noise_ratio_max']:.4f} of 4kT/R, not within 2 %")


def figures(folder):
    """Densities, band noise and the parts of one noise run."""
    folder = Path(folder)
    check_log(folder / "run.log")

    # operating point
    op = read_table(folder / "op.txt", required=["i(vdda)", "v(vdda)", "v(vterm)", "v(outp)",
                                                 "v(outn)", "v(xcore.vlo)"])
    vterm = op["v(vterm)"][0]
    amplitude = 2 * vterm - op["v(outp)"][0] - op["v(outn)"][0]
    if not 0.1 < amplitude < 0.4:
        raise NoiseError(f"full-scale amplitude {amplitude:.4g} V from the operating point")
    full_scale_power = amplitude ** 2 / 2
    gates = read_table(folder / "gates.txt")
    check_latches(gates, op["v(vdda)"][0], op["v(xcore.vlo)"][0])

    # density over frequency
    spectrum = read_table(folder / "spectrum.txt", required=["onoise_spectrum"])
    frequency = spectrum["scale"]
    density = spectrum["onoise_spectrum"]
    if np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{folder / 'spectrum.txt'}: density not positive or frequency not rising")

    # generators over the band, and at three frequencies
    names, values = read_raw(folder / "band.raw")
    band_parts, band_total = generators(names, values[0], "onoise_total_", "onoise_total")
    check_generators(band_parts, band_total, "band.raw")
    names, values = read_raw(folder / "points.raw")
    point_frequencies = values[:, names.index("frequency")]
    point_powers = []
    for row, at in zip(values, point_frequencies):
        parts, total = generators(names, row, "onoise_", "onoise_spectrum")
        check_generators(parts, total, f"points.raw at {at / 1e6:.3g} MHz")
        point_powers.append((at, shares(parts)))

    # The two runs must agree on the band, or a plot was written from the wrong analysis.
    own = integrate(frequency, density, *BAND)
    if abs(own - band_total) > 0.03 * band_total:
        raise NoiseError(f"band noise {band_total:.4g} V^2 (generators) against {own:.4g} V^2 "
                         f"(spectrum)")

    result = {"full_scale_amplitude_mv": amplitude * 1e3, "vdda_current_ma": -op["i(vdda)"][0] * 1e3}
    for at in FREQUENCIES:
        value = density_at(frequency, density, at)
        label = density_label(at)
        result[f"density_{label}_nv"] = math.sqrt(value) * 1e9
        result[f"density_{label}_dbfs"] = 10 * math.log10(value / full_scale_power)
    result["band_noise_uv"] = math.sqrt(band_total) * 1e6
    result["band_noise_dbfs"] = 10 * math.log10(band_total / full_scale_power)
    for part, power in shares(band_parts).items():
        result[f"share_{part}_pct"] = 100 * power / band_total
    result["points"] = point_powers
    return result


def print_figures(result):
    for name, value in result.items():
        if name != "points":
            print(f"{name} = {value:.6g}")


def record(runs, out, command):
    """doc/runs/noise.md from the runs of each corner."""
    rows = []
    for corner, folder in runs:
        noise_folder = Path(folder) / "spec" / "noise" / corner
        rppd_folder = Path(folder) / "spec" / "noise_rppd" / corner
        print(f"noise: reading {noise_folder}", flush=True)
        result = figures(noise_folder)
        check = rppd(rppd_folder)
        check_rppd(check)
        rows.append((corner, netlist_kind(noise_folder), result, check))
    date = datetime.date.today().isoformat()

    lines = ["# Output noise at code 128", ""]
    lines.append(f"Generated by `benches/noise.py` from `{command}`, run {date}. "
                 f"Netlists: {rows[0][1]}.")
    lines.append("")
    lines.append(
        "The figures are an estimate from `.noise` around the operating point at code 128, with the "
        "latches held by nodesets (CLK low, EN high, inputs through 50 ohm) and 2 pF on each "
        "output. ngspice has no periodic noise analysis and its devices are silent in transient, "
        "so the switching itself (clock feedthrough, the sampling of source noise, jitter) is not "
        "in them. dBFS is referred to the power of a full-scale sine, whose amplitude "
        "(v(VTERM) - v(OUTP)) + (v(VTERM) - v(OUTN)) is taken from the same operating point. The "
        "band runs from 1 MHz to 125 MHz.")
    lines.append("")
    lines.append(
        "Note that code 128 is the best case for the bias. Its noise is common to every source and "
        "nearly cancels in the differential output at mid-code, while at full scale it adds in full. "
        "This run does not show other codes.")
    lines.append("")
    header = "| corner | full-scale amplitude (mV) | " + " | ".join(
        f"{at / 1e6:.3g} MHz (nV/sqrt(Hz), dBFS/Hz)" for at in FREQUENCIES) + \
        " | band (uV rms) | band (dBFS) |"
    lines.append(header)
    lines.append("|" + "---|" * (len(FREQUENCIES) + 4))
    for corner, _, result, _ in rows:
        cells = []
        for at in FREQUENCIES:
            label = density_label(at)
            cells.append(f"{result[f'density_{label}_nv']:.3f}, {result[f'density_{label}_dbfs']:.1f}")
        lines.append(f"| {corner} | {result['full_scale_amplitude_mv']:.1f} | " + " | ".join(cells)
                     + f" | {result['band_noise_uv']:.2f} | {result['band_noise_dbfs']:.1f} |")
    lines.append("")
    lines.append(
        "Each part's share of the band's noise power is given in percent below. Sources are the "
        "array's units, bias includes the reference cascode and the VLO follower, and bench is the "
        "testbench's own source resistors.")
    lines.append("")
    lines.append("| part | " + " | ".join(corner for corner, *_ in rows) + " |")
    lines.append("|---|" + "---|" * len(rows))
    for part, _ in PARTS:
        lines.append(f"| {part.replace('_', ' ')} | "
                     + " | ".join(f"{result[f'share_{part}_pct']:.3g}" for _, _, result, _ in rows) + " |")
    lines.append("")
    lines.append("Each part's density at single frequencies, in nV/sqrt(Hz):")
    lines.append("")
    columns = [(corner, at) for corner, _, result, _ in rows for at, _ in result["points"]]
    lines.append("| part | " + " | ".join(f"{corner} {at / 1e6:.3g} MHz" for corner, at in columns) + " |")
    lines.append("|---|" + "---|" * len(columns))
    for part, _ in PARTS:
        cells = [f"{math.sqrt(power[part]) * 1e9:.3g}" for _, _, result, _ in rows
                 for _, power in result["points"]]
        lines.append(f"| {part.replace('_', ' ')} | " + " | ".join(cells) + " |")
    lines.append("")
    lines.append(
        "Before each run the kit's rppd (the termination's own device, 10 uA) was checked against "
        "4kT/R at 1, 10 and 100 MHz, and every generator of the run was checked for negative or nan "
        "noise at 1, 10 and 100 MHz and over the band:")
    lines.append("")
    lines.append("| corner | rppd (ohm) | density over 4kT/R | VDDA current (mA) |")
    lines.append("|---|---|---|---|")
    for corner, _, result, check in rows:
        lines.append(f"| {corner} | {check['rppd_ohm']:.2f} | {check['rppd_noise_ratio_min']:.4f} to "
                     f"{check['rppd_noise_ratio_max']:.4f} | {result['vdda_current_ma']:.3f} |")
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"noise: wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="mode", required=True)
    one = sub.add_parser("figures", help="figures of one noise run (signoff post)")
    one.add_argument("folder", nargs="?", default=None)
    check = sub.add_parser("rppd", help="the rppd check of one run (signoff post)")
    check.add_argument("folder", nargs="?", default=None)
    many = sub.add_parser("record", help="write the run record from CORNER=FOLDER runs")
    many.add_argument("runs", nargs="+")
    many.add_argument("--out", required=True)
    many.add_argument("--command", required=True, help="the command that made the runs")
    args = parser.parse_args(argv)
    try:
        if args.mode == "record":
            runs = []
            for item in args.runs:
                corner, _, folder = item.partition("=")
                if not folder:
                    raise NoiseError(f"'{item}' is not CORNER=FOLDER")
                runs.append((corner, folder))
            record(runs, args.out, args.command)
            return 0
        folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")
        if args.mode == "rppd":
            result = rppd(folder)
            print_figures(result)
            check_rppd(result)
        else:
            print_figures(figures(folder))
    except (NoiseError, RecordError) as error:
        print(f"noise: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
