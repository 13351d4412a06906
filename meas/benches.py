"""Figures of each bench from its records"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import dynamic, spectrum, static
from .record import RecordError, header_float, read_codes, read_wrdata
from .waveform import crossing, mean, window

OUTPUT = "out.txt"
ROOT = Path(__file__).resolve().parent.parent

# ngspice goes on after these, with the logic's outputs stuck
LOG_FAULTS = re.compile(r"unable to open|mismatched xspice|cannot open|co-simulator.*fail",
                        re.IGNORECASE)


def check_log(path):
    """A simulation log that shows the logic or an input file was not loaded fails."""
    path = Path(path)
    if not path.exists():
        return
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if LOG_FAULTS.search(line):
            raise RecordError(f"{path}:{number}: {line.strip()}")


def worse(first, second):
    """The worse (larger) of two figures, whichever order they come in."""
    return first if first >= second else second


class Run:
    """One bench run: its stimulus record and the simulated waveforms."""

    def __init__(self, record, folder, stimuli=None, signals=(), log="run.log"):
        check_log(Path(folder) / log)
        stimuli = Path(stimuli or ROOT / "build" / "stimuli")
        self.codes_path = stimuli / f"{record}.codes"
        self.header, self.codes = read_codes(self.codes_path)
        self.period = header_float(self.header, "period", self.codes_path)
        self.t0 = header_float(self.header, "t0", self.codes_path)
        t_end = self.switch_time(len(self.codes))
        required = ["v(outp)", "v(outn)", "v(clk)", *signals]
        self.wave = read_wrdata(Path(folder) / OUTPUT, required=required, t_end=t_end)
        self.time = self.wave["time"]
        self.diff = self.wave["v(outn)"] - self.wave["v(outp)"]
        self.vdd = float(np.max(self.wave["v(clk)"]))

    def switch_time(self, index):
        """Nominal instant at which code index reaches the switches (the CLK fall after the
        rise that follows its sampling rise)."""
        return self.t0 + (index + 1.5) * self.period

    def clock_fall(self, index):
        """Measured CLK fall at the IP's pin that moves code index into the switches."""
        nominal = self.switch_time(index)
        return crossing(self.time, self.wave["v(clk)"], self.vdd / 2,
                        nominal - 0.25 * self.period, rising=False)

    def holds(self):
        """Runs of one code: (code, first index, periods)."""
        runs = []
        for index, code in enumerate(self.codes):
            if runs and runs[-1][0] == code:
                runs[-1][2] += 1
            else:
                runs.append([code, index, 1])
        return [tuple(run) for run in runs]

    def hold_level(self, first, count, signal=None):
        """Settled level of a hold: mean over the last quarter period before it ends."""
        stop = self.switch_time(first + count)
        value = self.diff if signal is None else self.wave[signal]
        return mean(self.time, value, stop - self.period / 4, stop)

    def code_table(self):
        table = {}
        spread = None
        for code, first, count in self.holds():
            level = self.hold_level(first, count)
            if code in table:
                spread = spread or 1e-3 * abs(self.diff.max() - self.diff.min())
                if abs(table[code] - level) > spread:
                    raise RecordError(f"code {code} read {table[code]:.6g} and {level:.6g} V")
            table.setdefault(code, level)
        return table


def termination_current(run, first, count):
    """I(OUTP) - I(OUTN) of a hold, from the termination current and voltages."""
    total = run.hold_level(first, count, "i(vterm)")
    v_outp = run.hold_level(first, count, "v(outp)")
    v_outn = run.hold_level(first, count, "v(outn)")
    v_term = run.hold_level(first, count, "v(vterm)")
    return static.differential_current(total, v_outp, v_outn, v_term)


def convert(folder, record="convert"):
    run = Run(record, folder, signals=["i(vterm)", "v(vterm)"])
    table = run.code_table()
    first = {code: (start, count) for code, start, count in reversed(run.holds())}
    current_255 = termination_current(run, *first[255])
    current_0 = termination_current(run, *first[0])
    return {
        "err_lsb": static.endpoint_error(table),
        "fs_ma": static.full_scale(current_255, current_0) * 1e3,
        "lsb_mv": static.lsb_size(table) * 1e3,
    }


def dnl(folder):
    return dnl_figures(Run("dnl", folder))


def dnl_figures(run):
    dnl_steps, inl = static.linearity(run.code_table())
    return {"dnl_lsb": float(np.max(np.abs(dnl_steps))), "inl_lsb": float(np.max(np.abs(inl)))}


def glitch(folder, com=None, cascode_source=None):
    signals = [name for name in (com, cascode_source) if name]
    return glitch_figures(Run("glitch", folder, signals=signals), com, cascode_source)


def glitch_figures(run, com=None, cascode_source=None):
    holds = run.holds()
    figures = {}
    impulses = {"up": [], "down": []}
    tails = []
    for (code_a, first_a, count_a), (code_b, first_b, count_b) in zip(holds, holds[1:]):
        if {code_a, code_b} != {127, 128}:
            raise RecordError(f"glitch record steps {code_a} -> {code_b}")
        before = run.hold_level(first_a, count_a)
        after = run.hold_level(first_b, count_b)
        t_clock = run.clock_fall(first_b)
        impulse = dynamic.glitch_impulse(run.time, run.diff, t_clock, run.period, before, after)
        impulses["up" if code_b == 128 else "down"].append(impulse)
        tails.append(dynamic.tail_time_constant(run.time, run.diff, t_clock, run.period, after,
                                                after - before))
    if not impulses["up"] or not impulses["down"]:
        raise RecordError("the glitch record lacks a step in one direction")
    figures["glitch_up_pvs"] = max(impulses["up"]) * 1e12
    figures["glitch_down_pvs"] = max(impulses["down"]) * 1e12
    figures["glitch_pvs"] = worse(figures["glitch_up_pvs"], figures["glitch_down_pvs"])
    figures["tail_tau_ps"] = max(tails) * 1e12

    # switch common node and cascode headroom over the steps
    if com:
        start = run.switch_time(holds[1][1]) - run.period / 2
        settled = run.hold_level(holds[0][1], holds[0][2], com)
        dip, rise = dynamic.excursions(run.time, run.wave[com], start, settled)
        figures["src_dip_mv"] = dip * 1e3
        figures["com_rise_mv"] = rise * 1e3
        if cascode_source:
            vds = run.wave[com] - run.wave[cascode_source]
            figures["cascode_vds_min_v"] = float(np.min(vds[run.time >= start]))
    return figures


def settle(folder, vlo=None):
    run = Run("settle", folder, signals=[vlo] if vlo else [])
    holds = run.holds()
    long_holds = [hold for hold in holds if hold[2] >= 4]
    levels = {code: run.hold_level(first, count) for code, first, count in long_holds}
    if 0 not in levels or 255 not in levels:
        raise RecordError("the settle record lacks held codes 0 and 255")
    lsb = (levels[255] - levels[0]) / 255
    times = []
    for (code_a, _, _), (code_b, first_b, count_b) in zip(long_holds, long_holds[1:]):
        if code_a == code_b or first_b == 0:
            continue
        t_clock = run.clock_fall(first_b)
        times.append(dynamic.settling_time(run.time, run.diff, t_clock, count_b * run.period, lsb))
    if len(times) < 2:
        raise RecordError("the settle record lacks a step in each direction")
    figures = {"settle_ns": max(times) * 1e9}

    # VLO over the section that toggles every period
    if vlo:
        toggling = [hold for hold in holds if hold[2] == 1]
        start = run.switch_time(toggling[0][1])
        stop = run.switch_time(toggling[-1][1] + 1)
        figures["vlo_ripple_mv"] = dynamic.ripple(run.time, run.wave[vlo], start, stop) * 1e3
    return figures


def startup(folder):
    return startup_figures(Run("startup", folder, signals=["v(en)"]))


def startup_figures(run):
    t_enable = crossing(run.time, run.wave["v(en)"], run.vdd / 2, 0.0, rising=True)
    holds = run.holds()
    levels = {code: run.hold_level(first, count) for code, first, count in holds}
    if not {0, 200, 255} <= set(levels):
        raise RecordError("the startup record lacks codes 0, 200 or 255")
    lsb = (levels[255] - levels[0]) / 255
    code_200 = next(hold for hold in holds if hold[0] == 200)

    # The next code enters the latches' masters on the CLK rise half a period before it reaches
    # the switches, and the masters' flips kick the outputs by up to half an LSB: code 200 is
    # held until that rise.
    t_stop = run.switch_time(code_200[1] + code_200[2]) - run.period / 2
    start = dynamic.start_time(run.time, run.diff, t_enable, t_stop, levels[200], lsb)
    return {"start_ns": start * 1e9}


def sfdr(folder, record="sfdr13", tone=13, supplies=(), log="run.log"):
    run = Run(record, folder, signals=[current for current, _ in supplies], log=log)
    first = int(header_float(run.header, "first", run.codes_path))
    periods = len(run.codes) - first

    # the window is a whole number of periods of a steady tone, so it starts at the nominal
    # switching instant: the measured one can put its end past the record by a fraction of a ps
    start = run.switch_time(first)
    value, spur = spectrum.sfdr_continuous(run.time, run.diff, start, periods, run.period, tone)
    figures = {"sfdr_dbc": value, "sfdr_spur_bin": spur}

    # power over the same window, in all and by supply
    if supplies:
        stop = start + periods * run.period
        power = 0.0
        each = {}
        for current, volts in supplies:
            source = re.fullmatch(r"i\((\w+)\)", current.strip().lower())
            if not source:
                raise ValueError(f"supply current {current!r} is not of the form i(SOURCE)")
            watts = volts * -mean(run.time, run.wave[current], start, stop)
            each[f"power_{source.group(1)}_mw"] = watts * 1e3
            power += watts
        figures["power_mw"] = power * 1e3
        figures.update(each)
    return figures


# standby: 15 CLK periods, from 40 ns (every latch settled) to the end of the run
STANDBY_WINDOW = (40e-9, 100e-9)
# a supply pin that returns more than this is a sign slip or a garbled record
PIN_RETURN_MAX = 1e-6
STANDBY_SIGNALS = ["v(clk)", "v(vdd)", "v(vdda)", "v(vterm)", "v(ibias)", "i(vdd)", "i(vdda)",
                   "i(vterm)", "i_ibias", "v(xdut.xcore.ck)", "v(xdut.xcore.ckb)"]


def standby(folder, start=None, stop=None, log="run.log"):
    check_log(Path(folder) / log)
    start = STANDBY_WINDOW[0] if start is None else float(start)
    stop = STANDBY_WINDOW[1] if stop is None else float(stop)
    wave = read_wrdata(Path(folder) / OUTPUT, required=STANDBY_SIGNALS, t_end=stop)
    return standby_figures(wave, start, stop)


def crossings(time, value, level, start, stop):
    """Number of times value crosses level between start and stop."""
    t, v = window(time, value, start, stop)
    side = np.sign(v - level)
    side = side[side != 0]
    return int(np.count_nonzero(np.diff(side)))


def standby_figures(wave, start, stop):
    time = wave["time"]

    # power into each pin
    # The VDDA source also feeds the IBIAS branch and, through VTERM, the terminations, so both
    # are taken out of its current to leave the VDDA pin's own.
    i_vdda_pin = -wave["i(vdda)"] - wave["i(vterm)"] - wave["i_ibias"]
    pins = {
        "vdd": -wave["i(vdd)"] * wave["v(vdd)"],
        "vdda": i_vdda_pin * wave["v(vdda)"],
        "vterm": wave["i(vterm)"] * wave["v(vterm)"],
    }
    power = {name: mean(time, value, start, stop) for name, value in pins.items()}
    for name, watts in power.items():
        if watts < -PIN_RETURN_MAX:
            raise RecordError(f"the {name.upper()} pin returns {-watts * 1e6:.3g} uW")
    figures = {"standby_uw": sum(power.values()) * 1e6}
    figures.update({f"standby_{name}_uw": watts * 1e6 for name, watts in power.items()})
    figures["ibias_pin_uw"] = mean(time, wave["v(ibias)"] * wave["i_ibias"], start, stop) * 1e6

    # the clock runs at the pin and stops at the lines
    vdd = float(np.max(wave["v(clk)"]))
    clock_edges = crossings(time, wave["v(clk)"], vdd / 2, start, stop)
    if clock_edges < 4:
        raise RecordError(f"CLK crosses VDD/2 {clock_edges} times in the window: it does not run")
    figures["clk_edges"] = clock_edges
    vdda = float(np.mean(wave["v(vdda)"]))
    for line in ("ck", "ckb"):
        t, v = window(time, wave[f"v(xdut.xcore.{line})"], start, stop)
        figures[f"{line}_pp_mv"] = float(np.max(v) - np.min(v)) * 1e3
        figures[f"{line}_toggles"] = crossings(t, v, vdda / 2, start, stop)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m meas.benches BENCH [FOLDER] [KEY:VALUE ...]", file=sys.stderr)
        return 2
    bench, *rest = argv
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if rest and ":" not in rest[0]:
        folder, rest = rest[0], rest[1:]
    options = dict(item.split(":", 1) for item in rest)
    functions = {"convert": convert, "dnl": dnl, "glitch": glitch, "settle": settle,
                 "startup": startup, "standby": standby}
    if bench not in functions:
        print(f"no bench {bench}", file=sys.stderr)
        return 2
    figures = functions[bench](folder, **options)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
