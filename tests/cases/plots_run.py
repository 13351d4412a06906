"""Synthetic signoff run for the plot tests"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent / "benches"))

from stimuli import PERIOD, T0, t_switch  # noqa: E402

VDD = 1.2
VDDA = 3.3
EDGE = 10e-12
CLOCK_EDGE = 100e-12
LSB = 1.569e-3

# known answers
DNL_CODE = 100
DNL_EXTRA = 0.5
HARMONIC = 0.01
GLITCH_PULSES = {"up": (2e-3, 200e-12), "down": (3e-3, 200e-12)}
STEP_DELAY = 1e-9
SETTLE_TAU = {(0, 255): 100e-12, (255, 0): 150e-12}
START_TAU = 30e-9
SUPPLY_CURRENTS = {"i(vdda)": 4e-3, "i(vdd)": 1e-3}


def clock_fall(index):
    """Mid-point of the CLK fall that moves code index."""
    return t_switch(index) + CLOCK_EDGE / 2


def clock(time):
    """CLK: rises at T0 + k P, falls half a period later, 100 ps edges."""
    points_t, points_v = [0.0], [0.0]
    for k in range(int((time[-1] - T0) / PERIOD) + 2):
        rise = T0 + k * PERIOD
        points_t += [rise, rise + CLOCK_EDGE, rise + PERIOD / 2, rise + PERIOD / 2 + CLOCK_EDGE]
        points_v += [0.0, VDD, VDD, 0.0]
    return np.interp(time, points_t, points_v)


def clock_grid(t_end):
    grid = [0.0]
    for k in range(int((t_end - T0) / PERIOD) + 1):
        rise = T0 + k * PERIOD
        grid += [rise, rise + CLOCK_EDGE, rise + PERIOD / 2, rise + PERIOD / 2 + CLOCK_EDGE]
    return grid


def staircase(levels, time):
    """Each level from its switching instant plus STEP_DELAY, with EDGE ramps."""
    points_t, points_v = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        start = t_switch(index) + STEP_DELAY
        points_t += [start, start + EDGE]
        points_v += [levels[index - 1], levels[index]]
    return np.interp(time, points_t, points_v)


def step_grid(count):
    grid = []
    for index in range(count):
        start = t_switch(index) + STEP_DELAY
        grid += [start, start + EDGE]
    return grid


def write_codes(stimuli, record, codes, first, **extra):
    fields = " ".join(f"{key}={value}" for key, value in extra.items())
    header = f"# record={record} period={PERIOD:g} t0={T0:g} first={first} {fields}".rstrip()
    (stimuli / f"{record}.codes").write_text(header + "\n" + "\n".join(str(c) for c in codes) + "\n")


def write_run(folder, time, diff, extra=(), log="run.log", extracted=True, deck="run.sp"):
    """A run folder: out.txt, its log, the cell netlist and the deck with the corner's supplies."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.asarray(time)
    columns = [("time", time), ("v(outp)", VDDA - 0.1 - diff / 2), ("v(outn)", VDDA - 0.1 + diff / 2),
               ("v(clk)", clock(time)), *extra]
    lines = ["".join(f" {name:<17}" for name, _ in columns)]
    for row in zip(*(values for _, values in columns)):
        lines.append("".join(f" {value: .10e}" for value in row))
    (folder / "out.txt").write_text("\n".join(lines) + "\n")
    (folder / log).write_text("No. of Data Rows : 1\n")
    cells = "* The cells of the bench\n"
    if extracted:
        cells += "* src_array, extracted by Magic\n"
    (folder / "cells.spice").write_text(cells + ".subckt src_array D0 VBN VSS\n.ends\n")
    (folder / deck).write_text(f"* run at tt, {VDD} V, 25 C\n.temp 25\n.param vdd={VDD}\n.param vdda={VDDA}\n")


def grid(*parts):
    """Time points of every part, rounded to 1 fs so that none repeats once written."""
    return np.unique(np.round(np.concatenate([np.asarray(part, float) for part in parts]), 15))


def dnl(root, stimuli):
    codes = [0] * 4 + list(range(256))
    write_codes(stimuli, "dnl", codes, 4)
    code_levels = np.array([(2 * c - 255) / 2 + (DNL_EXTRA if c > DNL_CODE else 0) for c in codes]) * LSB
    t_end = t_switch(len(codes))
    time = grid(clock_grid(t_end), step_grid(len(codes)), [t_end])
    write_run(root / "spec/dnl/tt_sample_1", time, staircase(code_levels, time))


def tone_levels(tone, count, harmonic=None, amplitude=0.2):
    n = np.arange(count)
    value = np.sin(2 * np.pi * tone * n / count + 0.466)
    if harmonic:
        bin_, relative = harmonic
        value = value + relative * np.sin(2 * np.pi * bin_ * n / count)
    return amplitude * value


def tone_run(stimuli, record, tone, harmonic, currents=SUPPLY_CURRENTS):
    """A 128-period tone led by four periods that continue it, so the window is periodic."""
    first = 4
    levels = tone_levels(tone, 128, harmonic)
    full = np.concatenate([levels[-first:], levels])
    codes = np.clip(np.round(127.5 + full / 0.2 * 127.5), 0, 255).astype(int)
    write_codes(stimuli, record, codes, first)
    t_end = t_switch(len(codes))
    time = grid(clock_grid(t_end), step_grid(len(codes)), [t_end])
    extra = [(name, np.full(len(time), -current)) for name, current in currents.items()]
    return time, staircase(full, time), extra


def sfdr(root, stimuli, currents=SUPPLY_CURRENTS):
    time, diff, extra = tone_run(stimuli, "sfdr13", 13, (26, HARMONIC), currents)
    write_run(root / "spec/sfdr/tt", time, diff, extra, log="sfdr13.log", deck="header.spice")


def model(root, stimuli, spur=(10, 10 ** (-45 / 20)), draws=2):
    """The model command's waveforms: time (ns), v(OUTP), v(OUTN), one draw after another; the
    first draw carries the spur, the others a larger one."""
    folder = root / "spec/model/tt_sample_1"
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for draw in range(draws):
        bin_, relative = spur
        time, diff, _ = tone_run(stimuli, "sfdr53", 53, (bin_, relative * (1 + 9 * draw)), {})
        for t, v in zip(time, diff):
            lines.append(f"{t * 1e9:.6f} {VDDA - 0.1 - v / 2:.9f} {VDDA - 0.1 + v / 2:.9f}")
    (folder / "model_waveform.txt").write_text("\n".join(lines) + "\n")


def glitch(root, stimuli):
    codes = [127] * 4 + [127] * 6 + [128] * 6 + [127] * 6 + [128] * 6
    write_codes(stimuli, "glitch", codes, 4)
    levels = np.array([(2 * c - 255) / 2 * LSB for c in codes])
    t_end = t_switch(len(codes))
    pulses_t, pulses_v = [], []
    for index in range(1, len(codes)):
        if codes[index] == codes[index - 1]:
            continue
        height, width = GLITCH_PULSES["up" if codes[index] == 128 else "down"]
        start = t_switch(index) + STEP_DELAY + EDGE + 100e-12
        pulses_t += [start, start + width / 2, start + width]
        pulses_v += [0.0, height, 0.0]
    time = grid(clock_grid(t_end), step_grid(len(codes)), pulses_t, [t_end])
    diff = staircase(levels, time) + np.interp(time, [0.0, *pulses_t, t_end], [0.0, *pulses_v, 0.0])
    write_run(root / "spec/glitch/tt", time, diff)


def settle(root, stimuli):
    codes = [0] * 4 + [0] * 4 + [255] * 4 + [0] * 4
    write_codes(stimuli, "settle", codes, 4)
    levels = {0: -127.5 * LSB, 255: 127.5 * LSB}
    t_end = t_switch(len(codes))
    steps = [(index, codes[index - 1], codes[index]) for index in range(1, len(codes))
             if codes[index] != codes[index - 1]]
    dense = [t_switch(index) + STEP_DELAY + np.arange(0, 3e-9, 5e-12) for index, _, _ in steps]
    time = grid(clock_grid(t_end), *dense, [t_end])
    diff = np.full(len(time), levels[0])
    for index, before, after in steps:
        start = t_switch(index) + STEP_DELAY
        tau = SETTLE_TAU[(before, after)]
        late = time >= start
        diff[late] = levels[after] + (levels[before] - levels[after]) * np.exp(-(time[late] - start) / tau)
    write_run(root / "spec/settle/ss_hot", time, diff)


def startup(root, stimuli):
    first = 6
    codes = [200] * 110 + [0] * 4 + [255] * 4
    en_rise = T0 + 5.5 * PERIOD
    write_codes(stimuli, "startup", codes, first, en_rise=f"{en_rise:g}")
    t_end = t_switch(len(codes))
    t_enable = en_rise + CLOCK_EDGE / 2
    time = grid(clock_grid(t_end), step_grid(len(codes)), t_enable + np.arange(0, 450e-9, 1e-9), [t_end])
    level_200 = (400 - 255) / 2 * LSB
    levels = np.array([(2 * c - 255) / 2 * LSB for c in codes])
    diff = staircase(levels, time)
    rising = (time < t_switch(110))
    diff[rising] = np.where(time[rising] > t_enable,
                            level_200 * (1 - np.exp(-(time[rising] - t_enable) / START_TAU)), 0.0)
    enable = np.interp(time, [0, en_rise, en_rise + CLOCK_EDGE, t_end], [0, 0, VDD, VDD])
    write_run(root / "spec/startup/tt", time, diff, [("v(en)", enable)])


def expected():
    """The figures that the synthetic run must give."""
    droop = np.sinc(26 / 128) / np.sinc(13 / 128)
    return {
        "dnl": 1.5 * 255 / (255 + DNL_EXTRA) - 1,
        "sfdr": -20 * math.log10(HARMONIC * droop),
        "glitch": {name: EDGE * LSB / 4 + height * width / 2
                   for name, (height, width) in GLITCH_PULSES.items()},
        "settle": {pair: STEP_DELAY - CLOCK_EDGE / 2 + tau * math.log(255 / 0.5)
                   for pair, tau in SETTLE_TAU.items()},
        "start_ns": START_TAU * math.log(72.5 / 0.5) * 1e9,
    }


def make(root):
    """Write the synthetic run under root, its stimuli in root/stimuli."""
    root = Path(root)
    stimuli = root / "stimuli"
    stimuli.mkdir(parents=True, exist_ok=True)
    for bench in (dnl, sfdr, glitch, settle, startup):
        bench(root, stimuli)
    return root, stimuli
