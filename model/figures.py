"""Figures of the model runs and circuit spurs of a tone"""

import numpy as np

from meas import spectrum, static
from meas.record import RecordError


def inl_worst(table):
    """Worst absolute INL of a 256-code table, in LSB."""
    _, inl = static.linearity(table)
    return float(np.max(np.abs(inl)))


def percentile(values, percent):
    """The percent-th percentile of a set of figures, whatever their order."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise RecordError("no figures, or figures that are not finite")
    return float(np.percentile(values, percent))


def tone_window(stimulus):
    """Start, periods and period of the steady part of a tone record."""
    periods = len(stimulus["codes"]) - stimulus["first"]
    start = stimulus["t0"] + (stimulus["first"] + 1.5) * stimulus["period"]
    return start, periods, stimulus["period"]


def ideal_amplitudes(codes, harmonics):
    """Complex amplitudes of the zero-order hold of a code record over its length, harmonics
    0..harmonics, each hold starting at its sample instant."""
    codes = np.asarray(codes, float)
    count = len(codes)
    bins = np.arange(harmonics + 1)
    transform = np.fft.fft(codes)[: harmonics + 1]
    amplitudes = 2 * transform / count * np.sinc(bins / count) * np.exp(-1j * np.pi * bins / count)
    amplitudes[0] = transform[0] / count
    return amplitudes


def circuit_spurs(amplitudes, codes, tone):
    """The output spectrum less the ideal record's, matched in gain and delay at the tone: the
    largest remaining spur in dBc and its bin."""
    amplitudes = np.asarray(amplitudes, complex)
    harmonics = len(amplitudes) - 1
    ideal = ideal_amplitudes(codes, harmonics)
    if not 0 < tone <= harmonics or abs(ideal[tone]) == 0 or abs(amplitudes[tone]) == 0:
        raise RecordError(f"tone bin {tone} is empty or outside 1..{harmonics}")

    # gain and delay from the tone alone; delay within half a tone period
    ratio = amplitudes[tone] / ideal[tone]
    delay = -np.angle(ratio) / tone
    bins = np.arange(harmonics + 1)
    residual = amplitudes - abs(ratio) * ideal * np.exp(-1j * bins * delay)
    residual[0] = 0
    residual[tone] = 0
    worst = int(np.argmax(np.abs(residual)))
    if abs(residual[worst]) == 0:
        raise RecordError("no circuit spur at all: the output is the ideal record itself")
    return 20 * np.log10(abs(residual[worst]) / abs(amplitudes[tone])), worst
