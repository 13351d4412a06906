"""Typical curves of the datasheet"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from meas import benches, dynamic, static  # noqa: E402
from meas.record import RecordError, header_float, read_codes, read_wrdata  # noqa: E402
from meas.run import extracted_cells  # noqa: E402
from meas.spectrum import sfdr_from_amplitudes  # noqa: E402
from meas.waveform import crossing, fourier, mean  # noqa: E402

SIZE = (6, 3)
DPI = 90
plt.rcParams.update({"font.size": 8, "figure.dpi": DPI})

# the model command's k = 53 waveforms: time (ns), v(OUTP), v(OUTN), the sample's own draw first
MODEL_RECORD = "model_waveform.txt"


class PlotError(RuntimeError):
    """An input that is missing or garbled."""


def find_folder(root, bench, corner, sample=None):
    """The run folder of a bench. A signoff run keeps every bench under ROOT/spec, and
    `make table` gives each bench its own root, ROOT/BENCH."""
    name = corner if sample is None else f"{corner}_sample_{sample}"
    candidates = [Path(root) / "spec" / bench / name, Path(root) / bench / "spec" / bench / name]
    for folder in candidates:
        if folder.is_dir():
            return folder
    raise PlotError(f"no run folder {candidates[0]} (nor {candidates[1]})")


class Source:
    """One run folder of a bench: where it is, its corner and sample, and its netlist."""

    def __init__(self, root, bench, corner, sample=None):
        self.folder = find_folder(root, bench, corner, sample)
        self.bench = bench
        self.corner = corner
        self.sample = sample
        self.netlist = netlist_kind(self.folder)

    def label(self, run):
        sample = "" if self.sample is None else f", sample {self.sample}"
        return f"{self.bench} at {self.corner}{sample}, {self.netlist}; {run}"

    def supply(self, name):
        """A supply voltage of the corner, from the deck or the command's header."""
        for deck in ("header.spice", "run.sp"):
            path = self.folder / deck
            if path.exists():
                found = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", path.read_text(),
                                  re.MULTILINE | re.IGNORECASE)
                if found:
                    return float(found.group(1))
        raise PlotError(f"{self.folder}: no .param {name} in header.spice or run.sp")


def netlist_kind(folder):
    """The netlists of a run, naming each cell taken from its layout."""
    return "transistors, " + (", ".join(extracted_cells(folder)) or "schematic")


def fit(text, width, renderer):
    """Break a title's lines at spaces so that each is at most width pixels wide."""
    lines = []
    for line in text.get_text().split("\n"):
        words = line.split(" ")
        current = words[0]
        for word in words[1:]:
            text.set_text(f"{current} {word}")
            if text.get_window_extent(renderer).width > width:
                lines.append(current)
                current = word
            else:
                current = f"{current} {word}"
        lines.append(current)
    text.set_text("\n".join(lines))


def arrange(figure):
    """Lay the figure out with every title inside it."""
    figure.tight_layout()
    renderer = figure.canvas.get_renderer()
    margin = 0.03 * figure.bbox.width
    for text in figure.texts:
        fit(text, figure.bbox.width - 2 * margin, renderer)
    for axes in figure.axes:
        if axes.get_title():
            # An axes title is centred on its axes, so its half width must fit on the narrower
            # side.
            box = axes.get_position()
            centre = (box.x0 + box.x1) / 2 * figure.bbox.width
            fit(axes.title, 2 * (min(centre, figure.bbox.width - centre) - margin), renderer)

    # lay out again for the height of the broken titles
    figure.tight_layout()


def save(figure, out):
    arrange(figure)
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {out} ({Path(out).stat().st_size // 1024} kB)", flush=True)


def title(axes, first, second):
    axes.set_title(f"{first}\n{second}", fontsize=7.5)


def transfer(source, stimuli, out, run):
    """Settled output against the code, with DNL and INL (dnl) or the end-point error (convert)."""
    signals = ["i(vterm)", "v(vterm)"] if source.bench == "convert" else []
    record = benches.Run(source.bench, source.folder, stimuli=stimuli, signals=signals)
    table = record.code_table()
    codes = np.array(sorted(table))
    levels = np.array([table[code] for code in codes])
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(codes, levels * 1e3, ".", markersize=2)
    left.set_xlabel("code")
    left.set_ylabel("v(OUTN) - v(OUTP) (mV)")
    if source.bench == "dnl":
        dnl, inl = static.linearity(table)
        right.plot(np.arange(1, 256), dnl, linewidth=0.8, label="DNL")
        right.plot(np.arange(256), inl, linewidth=0.8, label="INL")
        right.legend(fontsize=7)
        result = {"dnl": dnl, "inl": inl}
        heading = f"DNL {np.max(np.abs(dnl)):.3f} LSB, INL {np.max(np.abs(inl)):.3f} LSB"
    else:
        lsb = static.lsb_size(table)
        error = (levels - (table[0] + codes * lsb)) / lsb
        right.plot(codes, error, "o", markersize=3)
        result = {"error": dict(zip(codes.tolist(), error.tolist()))}
        heading = f"error against the end-point line, worst {np.max(np.abs(error)):.3f} LSB"
    right.set_xlabel("code")
    right.set_ylabel("LSB")
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.suptitle(f"{heading}\n{source.label(run)}", fontsize=7.5)
    save(figure, out)
    return result


def spectrum_of(time, diff, start, periods, period):
    """Magnitudes of bins 0 to fs/2 of the continuous output over whole periods."""
    return np.abs(fourier(time, diff, start, start + periods * period, periods // 2))


def draw_spectrum(amplitudes, tone, periods, period, out, first, second):
    sfdr, spur = sfdr_from_amplitudes(amplitudes, tone)
    dbc = 20 * np.log10(np.maximum(amplitudes, 1e-15) / amplitudes[tone])
    frequency = np.arange(len(amplitudes)) / (periods * period) / 1e6
    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines(frequency[1:], -110, dbc[1:], linewidth=1.5)
    axes.plot(frequency[spur], dbc[spur], "v", color="C3", markersize=5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-110, 5)
    axes.grid(alpha=0.3)
    title(axes, f"{first}: SFDR {sfdr:.2f} dBc, worst spur at bin {spur}", second)
    save(figure, out)
    return {"dbc": dbc, "sfdr": sfdr, "spur": spur}


def tone_of(record):
    found = re.fullmatch(r"sfdr(\d+)", record)
    if not found:
        raise PlotError(f"{record} is not a tone record")
    return int(found.group(1))


def spectrum(source, stimuli, out, run, record="sfdr13"):
    """Spectrum of the transistors' tone."""
    log = f"{record}.log"
    if not (source.folder / log).exists():
        raise PlotError(f"{source.folder / log}: no simulation log of the tone")
    data = benches.Run(record, source.folder, stimuli=stimuli, log=log)
    first = int(header_float(data.header, "first", data.codes_path))
    periods = len(data.codes) - first
    start = data.switch_time(first)
    amplitudes = spectrum_of(data.time, data.diff, start, periods, data.period)
    frequency = tone_of(record) / (periods * data.period) / 1e6
    return draw_spectrum(amplitudes, tone_of(record), periods, data.period, out,
                         f"{tone_of(record)}-cycle tone ({frequency:.2f} MHz)", source.label(run))


def first_draw(path):
    """Time (s) and v(OUTN) - v(OUTP) of the first draw of a model record, which ends where the
    time starts again."""
    rows = []
    with open(path) as lines:
        for number, line in enumerate(lines, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise PlotError(f"{path}:{number}: '{line.strip()}' is not three numbers") from None
            if len(values) != 3 or not np.all(np.isfinite(values)):
                raise PlotError(f"{path}:{number}: '{line.strip()}' is not three numbers")
            if rows and values[0] <= rows[-1][0]:
                break
            rows.append(values)
    if len(rows) < 3:
        raise PlotError(f"{path}: {len(rows)} rows in the first draw")
    rows = np.array(rows)
    return rows[:, 0] * 1e-9, rows[:, 2] - rows[:, 1]


def model_spectrum(root, corner, stimuli, out, run, record="sfdr53"):
    """Spectrum of the model's tone, its sample's own draw; None when there is no record."""
    try:
        folder = find_folder(root, "model", corner, sample=1)
    except PlotError as error:
        print(f"plots: skipped the k = {tone_of(record)} spectrum: {error}; the model command "
              f"writes {MODEL_RECORD} into its run folder", flush=True)
        return None
    path = folder / MODEL_RECORD
    if not path.exists():
        print(f"plots: skipped the k = {tone_of(record)} spectrum: the model run "
              f"{folder} has no {MODEL_RECORD}", flush=True)
        return None
    codes_path = Path(stimuli) / f"{record}.codes"
    header, codes = read_codes(codes_path)
    period = header_float(header, "period", codes_path)
    t0 = header_float(header, "t0", codes_path)
    first = int(header_float(header, "first", codes_path))
    periods = len(codes) - first
    start = t0 + (first + 1.5) * period
    time, diff = first_draw(path)
    if time[-1] < (start + periods * period) * (1 - 1e-9):
        raise PlotError(f"{path}: the first draw ends at {time[-1]:.4g} s, before the tone's window")
    amplitudes = spectrum_of(time, diff, start, periods, period)
    frequency = tone_of(record) / (periods * period) / 1e6
    return draw_spectrum(amplitudes, tone_of(record), periods, period, out,
                         f"{tone_of(record)}-cycle tone ({frequency:.2f} MHz)",
                         f"model at {corner}, sample 1 (its own draw), parameters from block "
                         f"simulations; {run}")


def steps(data, pair):
    """(hold before, hold after) for every step between the two codes of pair, in order."""
    holds = data.holds()
    return [(a, b) for a, b in zip(holds, holds[1:]) if (a[0], b[0]) == pair]


def glitch(source, stimuli, out, run):
    """The 127-to-128 step and back, from the CLK fall that moves the switches."""
    data = benches.Run("glitch", source.folder, stimuli=stimuli)
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    result = {}
    for axes, pair, name in zip(panels, ((127, 128), (128, 127)), ("up", "down")):
        found = steps(data, pair)
        if not found:
            raise PlotError(f"{source.folder}: the glitch record has no step {pair[0]} to {pair[1]}")
        before_hold, after_hold = found[0]
        before = data.hold_level(before_hold[1], before_hold[2])
        after = data.hold_level(after_hold[1], after_hold[2])
        level_127 = before if pair[0] == 127 else after
        t_clock = data.clock_fall(after_hold[1])
        impulse = dynamic.glitch_impulse(data.time, data.diff, t_clock, data.period, before, after)
        inside = (data.time >= t_clock - 0.5e-9) & (data.time <= t_clock + data.period)
        axes.plot((data.time[inside] - t_clock) * 1e9, (data.diff[inside] - level_127) * 1e3,
                  linewidth=0.9)
        axes.axhline(0, color="0.6", linewidth=0.6)
        axes.axhline((after - before if pair[0] == 127 else before - after) * 1e3, color="0.6",
                     linewidth=0.6, linestyle="--")
        axes.set_xlabel("time from the CLK fall (ns)")
        axes.set_title(f"{pair[0]} to {pair[1]}: {impulse * 1e12:.2f} pV*s", fontsize=7.5)
        axes.grid(alpha=0.3)
        result[name] = impulse
    panels[0].set_ylabel("output less the code-127 level (mV)")
    figure.suptitle(source.label(run), fontsize=7.5)
    save(figure, out)
    return result


def settle(source, stimuli, out, run):
    """The full-scale steps 0 to 255 and back, and their error in LSB."""
    data = benches.Run("settle", source.folder, stimuli=stimuli)
    long_holds = [hold for hold in data.holds() if hold[2] >= 4]
    levels = {code: data.hold_level(first, count) for code, first, count in long_holds}
    if 0 not in levels or 255 not in levels:
        raise PlotError(f"{source.folder}: the settle record lacks held codes 0 and 255")
    lsb = (levels[255] - levels[0]) / 255
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    result = {}
    for (code_a, _, _), (code_b, first_b, count_b) in zip(long_holds, long_holds[1:]):
        if {code_a, code_b} != {0, 255} or (code_a, code_b) in result:
            continue
        t_clock = data.clock_fall(first_b)
        hold = count_b * data.period
        settled = dynamic.settling_time(data.time, data.diff, t_clock, hold, lsb)
        final = mean(data.time, data.diff, t_clock + 0.75 * hold, t_clock + hold)
        inside = (data.time >= t_clock - 0.5e-9) & (data.time <= t_clock + 4e-9)
        time_ns = (data.time[inside] - t_clock) * 1e9
        label = f"{code_a} to {code_b}: {settled * 1e9:.3f} ns"
        left.plot(time_ns, data.diff[inside] * 1e3, linewidth=0.9, label=label)
        error = np.abs(data.diff[inside] - final) / abs(lsb)
        right.semilogy(time_ns, np.maximum(error, 1e-3), linewidth=0.9)
        right.axvline(settled * 1e9, color="0.5", linewidth=0.6, linestyle=":")
        result[(code_a, code_b)] = settled
    if len(result) < 2:
        raise PlotError(f"{source.folder}: the settle record lacks a full-scale step each way")
    right.axhline(0.5, color="C3", linewidth=0.8, linestyle="--")
    right.set_ylim(1e-3, 300)
    left.set_ylabel("v(OUTN) - v(OUTP) (mV)")
    right.set_ylabel("|error| (LSB)")
    for axes in (left, right):
        axes.set_xlabel("time from the CLK fall (ns)")
        axes.grid(alpha=0.3)
    left.legend(fontsize=6.5)
    figure.suptitle(f"full-scale steps, settling to 0.5 LSB\n{source.label(run)}", fontsize=7.5)
    save(figure, out)
    return result


def startup(source, stimuli, out, run):
    """The output from EN rising, with code 200 applied."""
    data = benches.Run("startup", source.folder, stimuli=stimuli, signals=["v(en)"])
    start = benches.startup_figures(data)["start_ns"]
    t_enable = crossing(data.time, data.wave["v(en)"], data.vdd / 2, 0.0, rising=True)
    holds = data.holds()
    levels = {code: data.hold_level(first, count) for code, first, count in holds}
    lsb = (levels[255] - levels[0]) / 255
    figure, axes = plt.subplots(figsize=SIZE)
    code_200 = next(hold for hold in holds if hold[0] == 200)
    stop = data.switch_time(code_200[1] + code_200[2]) - data.period / 2
    inside = (data.time >= t_enable - 20e-9) & (data.time <= stop)
    axes.plot((data.time[inside] - t_enable) * 1e9, data.diff[inside] * 1e3, linewidth=0.8)
    for edge in (-0.5, 0.5):
        axes.axhline((levels[200] + edge * lsb) * 1e3, color="C3", linewidth=0.6, linestyle="--")
    axes.axvline(start, color="0.5", linewidth=0.6, linestyle=":")
    axes.set_xlabel("time from the EN rise (ns)")
    axes.set_ylabel("v(OUTN) - v(OUTP) (mV)")
    axes.grid(alpha=0.3)
    title(axes, f"start-up at code 200: within 0.5 LSB {start:.0f} ns after EN", source.label(run))
    save(figure, out)
    return {"start_ns": start}


def power(source, stimuli, record="sfdr13"):
    """Mean current and power of each supply over the tone's window."""
    data = benches.Run(record, source.folder, stimuli=stimuli, signals=["i(vdda)", "i(vdd)"],
                       log=f"{record}.log")
    first = int(header_float(data.header, "first", data.codes_path))
    start = data.switch_time(first)
    stop = start + (len(data.codes) - first) * data.period
    rows = []
    for supply, current in (("VDDA", "i(vdda)"), ("VDD", "i(vdd)")):
        volts = source.supply(supply.lower())
        amps = -mean(data.time, data.wave[current], start, stop)
        rows.append((supply, volts, amps, volts * amps))
    return rows


def print_power(rows, label):
    print(f"plots: power by supply over the tone ({label})", flush=True)
    print("| supply | voltage (V) | mean current (mA) | power (mW) |")
    print("|---|---|---|---|")
    for supply, volts, amps, watts in rows:
        print(f"| {supply} | {volts:.3g} | {amps * 1e3:.3f} | {watts * 1e3:.2f} |")
    total = sum(row[3] for row in rows)
    print(f"| total | | | {total * 1e3:.2f} |", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="root of a signoff run (its spec/BENCH/CORNER folders)")
    parser.add_argument("--run", help="the run's name for the titles (default: the root)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--settle-corner", default="ss_hot")
    parser.add_argument("--transfer", choices=["dnl", "convert"], default="dnl",
                        help="record of the transfer plot (dnl, sample 1; convert has no DNL)")
    parser.add_argument("--stimuli", default=str(ROOT / "build" / "stimuli"))
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent))
    args = parser.parse_args(argv)
    run = args.run or args.root
    out = Path(args.out)
    corner = args.corner
    try:
        print(f"plots: reading {args.root}", flush=True)
        sample = 1 if args.transfer == "dnl" else None
        transfer(Source(args.root, args.transfer, corner, sample), args.stimuli,
                 out / f"{args.transfer}_{corner}.png", run)
        tone = Source(args.root, "sfdr", corner)
        spectrum(tone, args.stimuli, out / f"sfdr_{corner}.png", run)
        model_spectrum(args.root, corner, args.stimuli, out / f"sfdr53_model_{corner}.png", run)
        glitch(Source(args.root, "glitch", corner), args.stimuli, out / f"glitch_{corner}.png", run)
        settle(Source(args.root, "settle", args.settle_corner), args.stimuli,
               out / f"settle_{args.settle_corner}.png", run)
        startup(Source(args.root, "startup", corner), args.stimuli, out / f"startup_{corner}.png", run)
        print_power(power(tone, args.stimuli), tone.label(run))
    except (PlotError, RecordError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
