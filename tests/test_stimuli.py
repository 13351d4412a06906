"""Tests of the stimulus generator"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stimuli  # noqa: E402


def zoh_sfdr(codes, cycles):
    """SFDR in dBc of a coherent record read as a zero-order hold: spurs in (0, fs/2], DC and tone out."""
    codes = np.asarray(codes, float)
    bins = np.arange(len(codes) // 2 + 1)
    amplitude = np.abs(np.fft.rfft(codes)) * np.abs(np.sinc(bins / len(codes)))
    spurs = np.delete(amplitude[1:], cycles - 1)
    return 20 * np.log10(amplitude[cycles] / spurs.max())


def measured(name):
    rec = stimuli.record(name)
    return rec.codes[rec.first:]


# tones


def test_sfdr13_record_at_its_phase():
    assert zoh_sfdr(measured("sfdr13"), 13) == pytest.approx(56.90, abs=0.05)


def test_sfdr13_at_fixed_phase():
    assert zoh_sfdr(stimuli.tone(13, 0.65), 13) == pytest.approx(62.32, abs=0.05)
    assert zoh_sfdr(stimuli.tone(13, 0.0), 13) == pytest.approx(58.23, abs=0.05)


def test_sfdr13_phase_is_the_worst():
    worst = min(zoh_sfdr(stimuli.tone(13, phase), 13) for phase in np.linspace(0, 2 * np.pi, 3000, endpoint=False))
    assert zoh_sfdr(stimuli.tone(13, stimuli.PHASE_K13), 13) == pytest.approx(worst, abs=0.01)


def test_sfdr53_record():
    assert zoh_sfdr(measured("sfdr53"), 53) == pytest.approx(60.23, abs=0.05)


@pytest.mark.parametrize("name", ["sfdr13", "sfdr53"])
def test_sfdr_record_runs_cyclic(name):
    rec = stimuli.record(name)
    assert len(measured(name)) == 128
    assert rec.codes[:rec.first] == rec.codes[-rec.first:]


# records


def test_convert_twos_sends_the_convert_levels_in_twos_complement():
    offset, twos = stimuli.record("convert"), stimuli.record("convert_twos")
    assert twos.codes == offset.codes and twos.first == offset.first
    assert [word - 256 * (word > 127) + 128 for word in twos.words] == offset.codes
    assert twos.words[:3] == [0x80, 0x80, 0x80] and offset.words == offset.codes
    assert "format=twos" in stimuli.codes_text(twos).split("\n")[0]


def test_dnl_covers_every_code_once():
    assert measured("dnl") == list(range(256))


def test_convert_covers_every_level():
    codes = set(stimuli.CONVERT_CODES)
    assert stimuli.CONVERT_CODES[:8] == [0, 255, 128, 127, 1, 254, 64, 191]
    assert len(stimuli.CONVERT_CODES) == 24
    assert {code >> 4 for code in codes} == set(range(16))
    assert {code & 15 for code in codes} == set(range(16))
    assert measured("convert") == [code for code in stimuli.CONVERT_CODES for _ in range(stimuli.CONVERT_HOLD)]


def test_glitch_and_settle():
    assert measured("glitch") == [127] * 6 + [128] * 6 + [127] * 6 + [128] * 6
    assert measured("settle") == [0] * 4 + [255] * 4 + [0] * 4 + [255, 0] * 4


def test_startup():
    rec = stimuli.record("startup")
    assert rec.en_rise > stimuli.T0
    assert stimuli.t_rise(rec.first - 1) < rec.en_rise < stimuli.t_rise(rec.first)
    assert set(rec.codes[:-8]) == {200}
    assert rec.codes[-8:] == [0] * 4 + [255] * 4


def test_smoke_record():
    rec = stimuli.record("smoke")
    fall, rise = rec.en_low
    assert stimuli.t_rise(rec.first) < fall < rise - 3 * stimuli.PERIOD < rise < rec.t_stop
    assert {code >> 4 for code in rec.codes} == set(range(16))
    assert {code & 15 for code in rec.codes} == set(range(16))


def test_en_cycle_record():
    rec = stimuli.record("en_cycle")
    fall, rise = rec.en_low
    assert stimuli.t_rise(4) < fall < rise - 100e-9 < rise < rec.t_stop
    assert stimuli.t_rise(rec.first - 1) < rise < stimuli.t_rise(rec.first)
    assert (rise - stimuli.T0) / stimuli.PERIOD % 1 == pytest.approx(0.5)
    assert rec.t_stop - rise > stimuli.STARTUP_HOLD
    assert set(rec.codes[:-8]) == {200}
    assert rec.codes[-8:] == [0] * 4 + [255] * 4


def test_every_record_leads_with_its_first_code():
    for name in stimuli.RECORDS:
        rec = stimuli.record(name)
        assert rec.first >= 4
        if not name.startswith("sfdr"):
            assert set(rec.codes[:rec.first + 1]) == {rec.codes[0]}


def test_timing_conventions():
    assert stimuli.t_rise(0) == pytest.approx(20e-9)
    assert stimuli.t_switch(3) == pytest.approx(20e-9 + 4.5 * 4e-9)
    assert stimuli.t_data(3) == pytest.approx(stimuli.t_rise(3) - 2e-9)


def test_bad_record_name_fails(tmp_path):
    with pytest.raises(ValueError):
        stimuli.record("nosuch")
    assert stimuli.main([str(tmp_path), "--only", "nosuch"]) != 0


# written files


def spice_seconds(word):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def parse_inc(text):
    """Elements of an include: name -> (nodes, value text), continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    elements = {}
    for line in joined.split("\n"):
        if line and line[0] not in "*.":
            name, first, second, value = line.split(None, 3)
            elements[name.upper()] = ((first, second), value)
    return elements


def pwl_points(value):
    words = re.fullmatch(r"PWL\((.*)\)", value.strip())[1].split()
    return [(spice_seconds(time), level) for time, level in zip(words[::2], words[1::2])]


def level_at(points, time):
    """Level of a PWL line at a time away from its edges: 1 high, 0 low."""
    before = [level for at, level in points if at <= time]
    return int(before[-1] == "{vdd}")


@pytest.mark.parametrize("name", list(stimuli.RECORDS))
def test_written_files(tmp_path, name):
    assert stimuli.main([str(tmp_path), "--only", name]) == 0
    rec = stimuli.record(name)
    lines = (tmp_path / f"{name}.codes").read_text().split("\n")
    header = dict(word.split("=") for word in lines[0].lstrip("# ").split())
    assert float(header["period"]) == pytest.approx(4e-9)
    assert float(header["t0"]) == pytest.approx(20e-9)
    assert int(header["first"]) == rec.first
    assert float(header["t_stop"]) == pytest.approx(rec.t_stop)
    assert [int(line) for line in lines[1:] if line] == rec.codes

    text = (tmp_path / f"{name}.inc").read_text()
    stop = re.search(r"(?m)^\.param t_stop=(\S+)$", text)
    assert stop and spice_seconds(stop[1]) == pytest.approx(rec.t_stop)
    elements = parse_inc(text)
    sources = {"VCLK", "VEN", *(f"VD{bit}" for bit in range(8))}
    pins = {"VCLK": "CLK", "VEN": "EN", **{f"VD{bit}": f"D{bit}" for bit in range(8)}}
    assert sources <= set(elements)
    for source, pin in pins.items():
        (node, ground), _ = elements[source]
        assert ground == "0"
        # one 50 ohm resistor from the source's node onto the pin
        resistors = [(nodes, value) for key, (nodes, value) in elements.items() if key[0] == "R" and node in nodes]
        assert resistors == [((node, pin), "50")]
    assert re.fullmatch(r"PULSE\(0 \{vdd\} 19950p 100p 100p 1900p 4000p\)", elements["VCLK"][1])
    for bit in range(8):
        points = pwl_points(elements[f"VD{bit}"][1])
        times = [time for time, _ in points]
        assert times[0] == 0 and all(b > a for a, b in zip(times, times[1:]))
        assert {level for _, level in points} <= {"0", "{vdd}"}
        # each code stands on the pins at the rise that samples it
        for k, word in enumerate(rec.words):
            assert level_at(points, stimuli.t_rise(k)) == (word >> bit) & 1
    if rec.en_rise or rec.en_low:
        points = pwl_points(elements["VEN"][1])
        times = [time for time, _ in points]
        assert all(b > a for a, b in zip(times, times[1:]))
        assert points[0][1] == ("0" if rec.en_rise else "{vdd}") and points[-1][1] == "{vdd}"
        assert points[-1][0] - points[-2][0] == pytest.approx(100e-12)
    else:
        assert elements["VEN"][1] == "DC {vdd}"
