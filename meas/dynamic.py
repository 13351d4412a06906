"""Glitch, settling and start-up of the differential output"""

import numpy as np

from .record import RecordError
from .waveform import crossing, integral_abs, last_outside, mean, window


def glitch_impulse(time, value, t_clock, period, before, after):
    """Glitch impulse (V*s) of one code step.

    Integrates |v - v_ideal| over one period from t_clock, the clock edge that moves the
    switches; v_ideal steps from the settled level before to the one after at the time
    where v first crosses the middle of the step.
    """
    if before == after:
        raise RecordError("a glitch needs two different settled levels")
    t, v = window(time, value, t_clock, t_clock + period)
    middle = 0.5 * (before + after)
    t_mid = crossing(t, v, middle, t_clock, rising=after > before)

    # split the window at the ideal step
    k = np.searchsorted(t, t_mid)
    t = np.insert(t, k, t_mid)
    v = np.insert(v, k, middle)
    early = integral_abs(t[: k + 1], v[: k + 1] - before)
    late = integral_abs(t[k:], v[k:] - after)
    return early + late


def tail_time_constant(time, value, t_clock, period, after, lsb, high=0.2, low=0.02):
    """Time constant (s) of the exponential tail after a step: from the last exits of the
    error |v - after| from two bands, high and low LSB wide, within one period of t_clock.
    For e(t) = A exp(-t / tau) the exits lie tau ln(high / low) apart, whatever A is."""
    if not 0 < low < high:
        raise RecordError(f"tail bands {low} and {high} LSB are not in order")
    stop = t_clock + period
    t_high = last_outside(time, value, after, high * abs(lsb), t_clock, stop)
    t_low = last_outside(time, value, after, low * abs(lsb), t_clock, stop)
    if t_high <= t_clock:
        raise RecordError(f"the output never leaves {high} LSB of its final level after the step")
    if t_low >= stop or t_low <= t_high:
        raise RecordError("the tail does not settle within the period")
    return (t_low - t_high) / np.log(high / low)


def excursions(time, value, start, settled):
    """Largest fall below and largest rise above a settled level, from start to the end of
    the record."""
    after = value[time >= start]
    if len(after) == 0:
        raise RecordError(f"the record ends before {start:.4g} s")
    return float(settled - np.min(after)), float(np.max(after) - settled)


def settling_time(time, value, t_clock, hold, lsb, band_lsb=0.5):
    """Time from t_clock until the output stays within band_lsb of the level it settles
    to at the end of the hold."""
    final = mean(time, value, t_clock + 0.75 * hold, t_clock + hold)
    return last_outside(time, value, final, band_lsb * abs(lsb), t_clock, t_clock + 0.75 * hold) - t_clock


def start_time(time, value, t_enable, t_stop, target, lsb, band_lsb=0.5, min_hold=20e-9):
    """Time from the enable edge until the output enters and stays within band of target;
    it must stay there for at least min_hold before t_stop."""
    exit_time = last_outside(time, value, target, band_lsb * abs(lsb), t_enable, t_stop)
    if t_stop - exit_time < min_hold:
        raise RecordError(f"the output was within the band only for the last "
                          f"{(t_stop - exit_time) * 1e9:.3g} ns")
    return exit_time - t_enable


def ripple(time, value, start, stop):
    """Peak-to-peak of a waveform over a window."""
    _, v = window(time, value, start, stop)
    return float(np.ptp(v))
