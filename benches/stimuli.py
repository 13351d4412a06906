"""Stimulus records of the tansy-steer benches"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

PERIOD = 4e-9
T0 = 20e-9
EDGE = 100e-12
SOURCE_OHMS = 50
LEAD = 4
BITS = 8

# k = 13: the phase whose ideal record has the worst SFDR over all phases (56.90 dBc, ZOH reading)
PHASE_K13 = 0.466
# k = 53: the phase fixed for the tones before any circuit (60.23 dBc ideal, ZOH reading)
PHASE_K53 = 0.65

CONVERT_CODES = [0, 255, 128, 127, 1, 254, 64, 191,
                 # MSB nibble m with LSB nibble (7 m + 3) mod 16: every level of both nibbles
                 3, 26, 33, 56, 79, 86, 109, 116, 139, 146, 169, 176, 199, 222, 229, 252]
CONVERT_HOLD = 2
GLITCH_HOLD = 6
SETTLE_HOLD = 4
SETTLE_TOGGLES = 8
STARTUP_CODE = 200
# EN rises at a CLK fall, half a period from either rise
STARTUP_EN = T0 + 5.5 * PERIOD
# code 200 held 640 ns after EN: about 100 ns past the slowest start seen on the blocks (534 ns)
STARTUP_HOLD = 640e-9
STARTUP_TAIL = 4
# logic smoke record: EN low inside a period, back high at a CLK fall
SMOKE_EN_LOW = (T0 + 30.3 * PERIOD, T0 + 34.5 * PERIOD)
# EN cycle: low inside a period while CLK runs, for about 100 ns, back high at a CLK fall
EN_CYCLE_LOW = (T0 + 12.3 * PERIOD, T0 + 37.5 * PERIOD)


@dataclass
class Record:
    """Codes sampled at CLK rises 0, 1, 2, ...; measured from index first."""

    name: str
    codes: list
    first: int
    en_rise: float = 0.0
    en_low: tuple = ()
    twos: bool = False

    @property
    def words(self):
        """Words on D: the codes themselves, or in two's complement for FMT high."""
        return [code ^ 0x80 for code in self.codes] if self.twos else self.codes

    @property
    def t_stop(self):
        """One whole period after the last code's switching instant."""
        return t_switch(len(self.codes) - 1) + PERIOD


def t_rise(k):
    """Mid-point of CLK rise k, which samples code k."""
    return T0 + k * PERIOD


def t_switch(k):
    """CLK fall at which the switches take code k."""
    return T0 + (k + 1.5) * PERIOD


def t_data(k):
    """Mid-point of the D edge that sets code k: the CLK fall before rise k."""
    return T0 + (k - 0.5) * PERIOD


def tone(cycles, phase, samples=128):
    return [math.floor(127.5 + 127.5 * math.sin(2 * math.pi * cycles * n / samples + phase) + 0.5)
            for n in range(samples)]


def _held(codes, periods):
    return [code for code in codes for _ in range(periods)]


def _led(codes, lead=LEAD):
    return [codes[0]] * lead + codes


def _convert():
    return Record("convert", _led(_held(CONVERT_CODES, CONVERT_HOLD)), LEAD)


def _convert_twos():
    # the convert record's levels, sent in two's complement
    return Record("convert_twos", _led(_held(CONVERT_CODES, CONVERT_HOLD)), LEAD, twos=True)


def _dnl():
    return Record("dnl", _led(list(range(256))), LEAD)


def _sfdr(cycles, phase):
    samples = tone(cycles, phase)
    # the record's last samples first, so that it runs as a steady cyclic tone
    return Record(f"sfdr{cycles}", samples[-LEAD:] + samples, LEAD)


def _glitch():
    return Record("glitch", _led(_held([127, 128, 127, 128], GLITCH_HOLD)), LEAD)


def _settle():
    steps = _held([0, 255, 0], SETTLE_HOLD) + [255, 0] * (SETTLE_TOGGLES // 2)
    return Record("settle", _led(steps), LEAD)


def _startup():
    # code 200 from the start; the first code sampled after EN rises is measured
    first = math.ceil((STARTUP_EN - T0) / PERIOD)
    held = first + math.ceil(STARTUP_HOLD / PERIOD)
    codes = [STARTUP_CODE] * held + [0] * STARTUP_TAIL + [255] * STARTUP_TAIL
    return Record("startup", codes, first, STARTUP_EN)


def _smoke():
    # every level of both nibbles, both ways, EN low for four periods in between
    codes = CONVERT_CODES + [255, 255] + CONVERT_CODES[::-1] + [0, 0]
    return Record("smoke", _led(codes), LEAD, en_low=SMOKE_EN_LOW)


def _en_cycle():
    # code 200 throughout; the first code sampled after EN rises again is measured
    rise = EN_CYCLE_LOW[1]
    first = math.ceil((rise - T0) / PERIOD)
    held = first + math.ceil(STARTUP_HOLD / PERIOD)
    codes = [STARTUP_CODE] * held + [0] * STARTUP_TAIL + [255] * STARTUP_TAIL
    return Record("en_cycle", codes, first, en_low=EN_CYCLE_LOW)


RECORDS = {
    "convert": _convert,
    "convert_twos": _convert_twos,
    "dnl": _dnl,
    "sfdr13": lambda: _sfdr(13, PHASE_K13),
    "sfdr53": lambda: _sfdr(53, PHASE_K53),
    "glitch": _glitch,
    "settle": _settle,
    "startup": _startup,
    "smoke": _smoke,
    "en_cycle": _en_cycle,
}


def record(name):
    if name not in RECORDS:
        raise ValueError(f"no stimulus record {name!r}; records: {', '.join(RECORDS)}")
    return RECORDS[name]()


def _seconds(value):
    """A time in whole picoseconds."""
    picoseconds = round(value * 1e12)
    return f"{picoseconds}p" if picoseconds else "0"


def _pwl(points):
    """PWL point list as continuation lines, four points a line."""
    words = [f"{_seconds(time)} {level}" for time, level in points]
    return ["+ " + "  ".join(words[k:k + 4]) for k in range(0, len(words), 4)]


def _bit_points(levels, times, stop, high="{vdd}"):
    """Edges of one line: levels[k] from times[k] on, 100 ps edges centred on each change."""
    level = lambda bit: high if bit else "0"
    points = [(0.0, level(levels[0]))]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points += [(times[k] - EDGE / 2, level(levels[k - 1])), (times[k] + EDGE / 2, level(levels[k]))]
    return points + [(stop, level(levels[-1]))]


def codes_text(rec):
    header = (f"# record={rec.name} period={PERIOD:g} t0={T0:g} first={rec.first} t_stop={rec.t_stop:g} "
              f"en_rise={rec.en_rise:g} codes={len(rec.codes)}")
    if rec.en_low:
        header += " en_low={:g},{:g}".format(*rec.en_low)
    if rec.twos:
        header += " format=twos"
    return "\n".join([header, *(str(code) for code in rec.codes)]) + "\n"


def inc_text(rec):
    lines = [
        f"* Stimulus record {rec.name}: {len(rec.codes)} codes, first measured {rec.first}, "
        f"t_stop {rec.t_stop * 1e9:g} ns",
        f".param t_stop={_seconds(rec.t_stop)}",
        "* CLK",
        f"VCLK stim_clk 0 PULSE(0 {{vdd}} {_seconds(T0 - EDGE / 2)} {_seconds(EDGE)} {_seconds(EDGE)} "
        f"{_seconds(PERIOD / 2 - EDGE)} {_seconds(PERIOD)})",
        f"RSRC_CLK stim_clk CLK {SOURCE_OHMS}",
        "* EN",
    ]
    if rec.en_rise:
        lines.append(f"VEN stim_en 0 PWL(0 0 {_seconds(rec.en_rise - EDGE / 2)} 0 "
                     f"{_seconds(rec.en_rise + EDGE / 2)} {{vdd}})")
    elif rec.en_low:
        fall, rise = rec.en_low
        lines.append(f"VEN stim_en 0 PWL(0 {{vdd}} {_seconds(fall - EDGE / 2)} {{vdd}} {_seconds(fall + EDGE / 2)} 0 "
                     f"{_seconds(rise - EDGE / 2)} 0 {_seconds(rise + EDGE / 2)} {{vdd}})")
    else:
        lines.append("VEN stim_en 0 DC {vdd}")
    lines.append(f"RSRC_EN stim_en EN {SOURCE_OHMS}")
    times = [t_data(k) for k in range(len(rec.codes))]
    for bit in range(BITS):
        levels = [(word >> bit) & 1 for word in rec.words]
        lines += [f"* D{bit}", f"VD{bit} stim_d{bit} 0 PWL("]
        lines += _pwl(_bit_points(levels, times, rec.t_stop)) + ["+ )", f"RSRC_D{bit} stim_d{bit} D{bit} {SOURCE_OHMS}"]
    return "\n".join(lines) + "\n"


def write(outdir, names=None):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for name in names or RECORDS:
        rec = record(name)
        (outdir / f"{name}.codes").write_text(codes_text(rec))
        (outdir / f"{name}.inc").write_text(inc_text(rec))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the stimulus records: NAME.codes and NAME.inc")
    parser.add_argument("outdir", nargs="?", default="build/stimuli")
    parser.add_argument("--only", nargs="+", metavar="NAME", help="records to write (default: all)")
    args = parser.parse_args(argv)
    try:
        write(args.outdir, args.only)
    except ValueError as error:
        print(f"stimuli: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
