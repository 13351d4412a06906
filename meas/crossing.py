"""Crossing level of the switch gate pair GP/GN after each CLK fall"""

import os
import sys
from pathlib import Path

import numpy as np

from .record import RecordError, read_wrdata
from .run import print_figures

RECORD = "crossing.txt"
LATCHES = {"msb": ("v(gpm)", "v(gnm)"), "lsb": ("v(gpl)", "v(gnl)")}
# the data edges: D rises before the first of these falls and falls before the second
EDGES = ("rise", "fall")
FIRST_FALL_AFTER = 6e-9
WINDOW = 3e-9
SETTLED_BEFORE = 0.1e-9
LEAST_SWING = 0.4


def clock_falls(time, clk, after, count):
    """Times at which CLK falls through half its high level, the first count after a time."""
    half = np.max(clk) / 2
    above = clk > half
    falls = []
    for k in np.nonzero(above[:-1] & ~above[1:])[0]:
        t = time[k] + (clk[k] - half) / (clk[k] - clk[k + 1]) * (time[k + 1] - time[k])
        if t > after:
            falls.append(t)
    if len(falls) < count:
        raise RecordError(f"{len(falls)} CLK falls after {after * 1e9:g} ns, {count} needed")
    return falls[:count]


def level_at(time, wave, t):
    return float(np.interp(t, time, wave))


def pair_crossing(time, gp, gn, start, stop):
    """First time after start at which GP and GN cross, with their level there."""
    difference = gp - gn
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    for k in inside[:-1]:
        a, b = difference[k], difference[k + 1]
        if a == 0 or a * b < 0:
            fraction = 0.0 if a == 0 else a / (a - b)
            t = time[k] + fraction * (time[k + 1] - time[k])
            return t, level_at(time, gp, t)
    raise RecordError(f"GP and GN do not cross between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")


def switch(time, gp, gn, fall):
    """Crossing of one switching edge: its level in per cent of the settled swing, and its delay."""
    before = fall - SETTLED_BEFORE
    low = min(level_at(time, gp, before), level_at(time, gn, before))
    high = max(level_at(time, gp, before), level_at(time, gn, before))
    if high - low < LEAST_SWING:
        raise RecordError(f"swing of {high - low:.3f} V before the CLK fall at {fall * 1e9:.3f} ns")
    t, level = pair_crossing(time, gp, gn, fall, fall + WINDOW)
    sign_before = np.sign(level_at(time, gp, before) - level_at(time, gn, before))
    after = min(t + 1e-9, time[-1])
    sign_after = np.sign(level_at(time, gp, after) - level_at(time, gn, after))
    if sign_after != -sign_before:
        raise RecordError(f"GP and GN cross at {t * 1e9:.3f} ns but do not stay swapped")
    return 100 * (level - low) / (high - low), t - fall, sign_before


def figures(columns):
    time, clk = columns["time"], columns["v(clk)"]
    falls = clock_falls(time, clk, FIRST_FALL_AFTER, len(EDGES))
    values, delays = {}, {}
    for latch, (gp_name, gn_name) in LATCHES.items():
        signs = []
        for edge, fall in zip(EDGES, falls):
            pct, delay, sign = switch(time, columns[gp_name], columns[gn_name], fall)
            values[f"crossing_{latch}_{edge}_pct"] = pct
            delays[(latch, edge)] = delay
            signs.append(sign)
        if signs[0] == signs[1]:
            raise RecordError(f"{latch}: both edges switch the same way")
    result = {"crossing_pct": min(values.values())}
    result.update(values)
    result["delay_ps"] = max(delays.values()) * 1e12
    for edge in EDGES:
        result[f"skew_{edge}_ps"] = (delays[("lsb", edge)] - delays[("msb", edge)]) * 1e12
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    names = ["v(clk)"] + [name for pair in LATCHES.values() for name in pair]
    try:
        values = figures(read_wrdata(folder / RECORD, required=names))
    except RecordError as error:
        print(f"crossing: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
