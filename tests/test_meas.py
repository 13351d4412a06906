"""Measurements against signals with known answers"""

import argparse

import numpy as np
import pytest

from meas.dynamic import glitch_impulse, settling_time, start_time
from meas.record import RecordError, read_codes, read_point, read_wrdata
from meas.run import extracted_cells, print_figures, work_folder
from meas.spectrum import sfdr_continuous, sfdr_ideal
from meas.static import (code_levels, differential_current, endpoint_error, full_scale,
                         linearity, settled_levels)

PERIOD = 4e-9
LSB = 1.569e-3


def staircase(levels, period=PERIOD, points=40, t0=0.0):
    """Zero-order hold of levels, with 10 ps edges, as a periodic piecewise-linear record."""
    time, value = [t0], [levels[-1]]
    edge = 10e-12
    for k, level in enumerate(levels):
        start = t0 + k * period + edge
        time += list(np.linspace(start, t0 + (k + 1) * period, points))
        value += [level] * points
    return np.array(time), np.array(value)


# static

def test_ramp_with_one_lsb_step_at_known_code():
    codes = np.arange(256)
    levels = codes * LSB
    levels[101:] += LSB  # code 100 -> 101 steps by 2 LSB
    time, value = staircase(levels)
    switch = np.arange(256) * PERIOD
    table = code_levels(codes, settled_levels(time, value, switch, PERIOD))
    dnl, inl = linearity(table)
    assert np.argmax(np.abs(dnl)) == 100
    assert abs(dnl).max() == pytest.approx(510 / 256 - 1, abs=1e-3)
    assert abs(inl).max() == pytest.approx(102 * 255 / 256 - 101, abs=1e-3)


def test_ramp_inl_of_a_bow_is_its_peak():
    codes = np.arange(256)
    bow = 0.4 * np.sin(np.pi * codes / 255)
    table = dict(zip(codes.tolist(), (codes + bow) * LSB))
    dnl, inl = linearity(table)
    assert abs(inl).max() == pytest.approx(0.4, abs=0.005)
    assert endpoint_error(table) == pytest.approx(0.4, abs=0.005)


def test_falling_output_fails_linearity():
    table = {code: -code * LSB for code in range(256)}
    with pytest.raises(RecordError):
        linearity(table)


def test_missing_code_fails():
    table = {code: code * LSB for code in range(256) if code != 77}
    with pytest.raises(RecordError):
        linearity(table)


def test_full_scale_is_signed_and_catches_partial_steering():
    r, vterm, total = 50.0, 3.3, 4e-3

    def voltages(i_p):
        i_n = total - i_p
        return vterm - i_p * r, vterm - i_n * r

    # clean, inverted, and 90/10 steering
    clean = [differential_current(total, *voltages(i), vterm) for i in (total, 0.0)]
    assert full_scale(*clean) == pytest.approx(4e-3, rel=1e-9)
    assert full_scale(*clean[::-1]) == pytest.approx(-4e-3, rel=1e-9)
    partial = [differential_current(total, *voltages(i), vterm) for i in (0.9 * total, 0.1 * total)]
    assert full_scale(*partial) == pytest.approx(3.2e-3, rel=1e-9)


def test_full_scale_does_not_depend_on_termination_value():
    for r in (45.0, 55.6):
        v_p, v_n = 3.3 - 4e-3 * r, 3.3
        assert differential_current(4e-3, v_p, v_n, 3.3) == pytest.approx(4e-3)


# spectrum

def test_sine_with_known_minus_40_dbc_harmonic():
    period = 128 * PERIOD
    time = np.linspace(0, period, 20001)
    tone = np.sin(2 * np.pi * 13 * time / period)
    harmonic = 0.01 * np.sin(2 * np.pi * 39 * time / period + 0.3)
    sfdr, spur = sfdr_continuous(time, tone + harmonic, 0.0, 128, PERIOD, 13)
    assert spur == 39
    assert sfdr == pytest.approx(40.0, abs=0.01)


def test_ideal_stimulus_record_has_known_sfdr():
    n = np.arange(128)
    codes = np.round(127.5 + 127.5 * np.sin(2 * np.pi * 13 * n / 128 + 0.65))
    assert sfdr_ideal(codes, 13)[0] == pytest.approx(62.32, abs=0.02)
    codes = np.round(127.5 + 127.5 * np.sin(2 * np.pi * 13 * n / 128 + 0.466))
    assert sfdr_ideal(codes, 13)[0] == pytest.approx(56.90, abs=0.02)


def test_continuous_reading_of_zero_order_hold_matches_ideal():
    n = np.arange(128)
    codes = np.round(127.5 + 127.5 * np.sin(2 * np.pi * 13 * n / 128 + 0.65))
    time, value = staircase(codes * LSB, points=2)
    sfdr, _ = sfdr_continuous(time, value, 0.0, 128, PERIOD, 13)
    assert sfdr == pytest.approx(62.32, abs=0.1)


def test_short_pulses_count_by_their_area():
    # a 20 ps pulse every period, alternating in sign with the tone's 3rd harmonic pattern
    period = 128 * PERIOD
    time = np.linspace(0, period, 128 * 400 + 1)
    tone = np.sin(2 * np.pi * 13 * time / period)
    phase = (time % PERIOD) / PERIOD
    pulse = np.where(phase < 0.005, 1.0, 0.0) * np.sign(np.sin(2 * np.pi * 39 * time / period))
    sfdr_a, _ = sfdr_continuous(time, tone + 0.2 * pulse, 0.0, 128, PERIOD, 13)
    sfdr_b, _ = sfdr_continuous(time, tone + 0.4 * pulse, 0.0, 128, PERIOD, 13)
    assert sfdr_a - sfdr_b == pytest.approx(6.02, abs=0.1)


# glitch

def step_record(before, after, overshoot_vs=0.0, t_step=1e-9, tau=50e-12):
    """A settled step with a first-order edge, plus a triangular pulse of given area."""
    time = np.linspace(0, 12e-9, 24001)
    value = np.where(time < t_step, before,
                     after + (before - after) * np.exp(-(time - t_step) / tau))
    if overshoot_vs:
        width = 100e-12
        start = t_step + 200e-12
        shape = np.clip(1 - np.abs(time - start - width) / width, 0, None)
        value = value + shape * overshoot_vs / width
    return time, value


def test_clean_step_reads_no_glitch():
    before, after = 127 * 1.75e-3, 128.12 * 1.75e-3
    time, value = step_record(before, after)
    impulse = glitch_impulse(time, value, 0.5e-9, PERIOD, before, after)

    # a first-order edge leaves ln(2) tau times the step: 0.07 pV*s here, where a nominal
    # 1.569 mV LSB reference would read the 0.2 mV level error as about 0.8 pV*s
    assert impulse == pytest.approx(np.log(2) * 50e-12 * (after - before), rel=0.02)


def test_glitch_pulse_area_is_read():
    before, after = 0.0, 1.75e-3
    time, value = step_record(before, after, overshoot_vs=2e-12)
    impulse = glitch_impulse(time, value, 0.5e-9, PERIOD, before, after)
    assert impulse == pytest.approx(2e-12, rel=0.1)


def test_worst_glitch_in_both_orders():
    from meas.benches import worse
    assert worse(1e-12, 3e-12) == 3e-12
    assert worse(3e-12, 1e-12) == 3e-12


# settling and start-up

def test_settling_of_a_known_exponential():
    before, after = 0.0, 255 * LSB
    time, value = step_record(before, after, tau=200e-12, t_step=1e-9)
    # within 0.5 LSB of 255 LSB: tau * ln(510)
    settle = settling_time(time, value, 1e-9, 8e-9, LSB)
    assert settle == pytest.approx(200e-12 * np.log(510), rel=0.02)


def test_settling_in_both_directions():
    up = step_record(0.0, 255 * LSB, tau=200e-12)
    down = step_record(255 * LSB, 0.0, tau=300e-12)
    t_up = settling_time(*up, 1e-9, 8e-9, LSB)
    t_down = settling_time(*down, 1e-9, 8e-9, LSB)
    assert t_down > t_up
    from meas.benches import worse
    assert worse(t_up, t_down) == t_down and worse(t_down, t_up) == t_down


def test_start_time_of_a_known_ramp():
    time = np.linspace(0, 1e-6, 10001)
    target = 200 * LSB
    value = np.clip(time / 400e-9, 0, 1) * target
    start = start_time(time, value, 0.0, 1e-6, target, LSB)
    assert start == pytest.approx(400e-9 * (1 - 0.5 / 200), rel=1e-3)


def test_output_that_never_settles_fails():
    time = np.linspace(0, 1e-6, 1001)
    value = np.sin(2 * np.pi * time / 100e-9)
    with pytest.raises(RecordError):
        start_time(time, value, 0.0, 1e-6, 0.0, 1e-3)


# records

def test_garbled_record_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("time v(outp)\n0 3.3\n1e-9 3.2x\n2e-9 3.1\n")
    with pytest.raises(RecordError):
        read_wrdata(path)


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("time v(outp)\n0 3.3\n1e-9 3.2\n2e-9 3.1\n3e-9\n")
    with pytest.raises(RecordError):
        read_wrdata(path)
    path.write_text("time v(outp)\n0 3.3\n1e-9 3.2\n2e-9 3.1\n")
    with pytest.raises(RecordError):
        read_wrdata(path, t_end=10e-9)


def test_missing_record_and_signal_fail(tmp_path):
    with pytest.raises(RecordError):
        read_wrdata(tmp_path / "none.txt")
    path = tmp_path / "out.txt"
    path.write_text("time v(outp)\n0 3.3\n1e-9 3.2\n2e-9 3.1\n")
    with pytest.raises(RecordError):
        read_wrdata(path, required=["v(outn)"])


def test_garbled_codes_fail(tmp_path):
    path = tmp_path / "x.codes"
    path.write_text("# period=4e-9\n1\n2\nthree\n")
    with pytest.raises(RecordError):
        read_codes(path)
    path.write_text("# period=4e-9\n1\n256\n")
    with pytest.raises(RecordError):
        read_codes(path)


# tail of a step

def test_tail_time_constant_reads_a_known_exponential():
    from meas.dynamic import tail_time_constant
    for tau in (60e-12, 120e-12):
        for sign in (1, -1):
            before, after = 0.0, sign * 1.6e-3
            time, value = step_record(before, after, tau=tau)
            read = tail_time_constant(time, value, 0.9e-9, 4e-9, after, after - before)
            assert read == pytest.approx(tau, rel=0.02)


def test_tail_time_constant_ignores_the_glitch_height():
    from meas.dynamic import tail_time_constant
    lsb, tau, t_step = 1.6e-3, 80e-12, 1e-9
    time = np.linspace(0, 12e-9, 24001)
    after = 128 * lsb
    for peak in (2.0, 6.0):
        # a doublet-like excursion of peak LSB, decaying with tau, after a short edge pulse
        tail = np.where(time < t_step, -lsb, peak * lsb * np.exp(-(time - t_step) / tau))
        pulse = np.clip(1 - np.abs(time - t_step - 20e-12) / 20e-12, 0, None) * 4 * lsb
        read = tail_time_constant(time, after + tail + pulse, 0.9e-9, 4e-9, after, lsb)
        assert read == pytest.approx(tau, rel=0.02)


def test_tail_time_constant_fails_without_a_step_or_a_settled_end():
    from meas.dynamic import tail_time_constant
    time = np.linspace(0, 12e-9, 24001)
    flat = np.full_like(time, 1.6e-3)
    with pytest.raises(RecordError):
        tail_time_constant(time, flat, 0.9e-9, 4e-9, 1.6e-3, 1.6e-3)
    # still far from its final level at the end of the period
    slow = 1.6e-3 * (1 - np.exp(-np.clip(time - 1e-9, 0, None) / 2e-9))
    with pytest.raises(RecordError):
        tail_time_constant(time, slow, 0.9e-9, 4e-9, 1.6e-3, 1.6e-3)


# operating points and run folders

def test_operating_point_reads_by_lower_case_name(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text("V(OUTP) i(vmd0)\n 3.2 2.5e-4\n")
    assert read_point(path) == {"v(outp)": 3.2, "i(vmd0)": 2.5e-4}


@pytest.mark.parametrize("text", ["", "a b\n1 2\n3 4\n", "a b\n1\n", "a b\n1 x\n", "a b\n1 nan\n", "a b\ninf 1\n"])
def test_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_point(path)
    with pytest.raises(RecordError):
        read_point(tmp_path / "missing.txt")


def test_extracted_cells_are_named_in_order(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells\n* src_array, extracted by Magic\n"
                                          "* tansy_logic, extracted by Magic\n.subckt src_array\n.ends\n")
    assert extracted_cells(tmp_path) == ["src_array extracted (C only)", "tansy_logic extracted (C only)"]
    (tmp_path / "cells.spice").write_text("* The cells\n.subckt src_array\n.ends\n")
    assert extracted_cells(tmp_path) == []
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(RecordError):
        extracted_cells(tmp_path)


def test_figures_print_floats_to_their_digits(capsys):
    print_figures({"dnl_lsb": 0.123456789, "worst_code": 16, "failures": 0})
    print_figures({"dnl_lsb": 0.123456789}, digits=6)
    assert capsys.readouterr().out.splitlines() == ["dnl_lsb = 0.1235", "worst_code = 16", "failures = 0",
                                                    "dnl_lsb = 0.123457"]


def test_work_folder_is_the_given_one_else_signoffs(tmp_path, monkeypatch):
    parser = argparse.ArgumentParser()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert work_folder(parser, tmp_path / "given") == (tmp_path / "given").resolve()
    assert (tmp_path / "given").is_dir()
    assert work_folder(parser, None) == (tmp_path / "signoff").resolve()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit):
        work_folder(parser, None)


# switch common node of the glitch bench

COM = "v(xdut.xcore.xsm1.com)"
CASCODE_SOURCE = "v(xdut.xcore.d1)"
GLITCH_CODES = [127] * 10 + [128] * 6 + [127] * 6 + [128] * 6
COM_LEVEL = 0.9
T0 = 20e-9


def write_glitch_run(root, bumps, columns=None, garble=False):
    """A glitch run under root/build/stimuli and root/run: the output steps 200 ps after each
    switching CLK fall, and the common node carries a triangle 200 ps wide of the given height
    (V, negative for a dip) 100 ps after the fall at each code index in bumps."""
    stimuli = root / "build" / "stimuli"
    stimuli.mkdir(parents=True, exist_ok=True)
    t_stop = T0 + (len(GLITCH_CODES) + 1.5) * PERIOD
    header = f"# record=glitch period={PERIOD} t0={T0} first=4 t_stop={t_stop}"
    (stimuli / "glitch.codes").write_text(header + "\n" + "\n".join(map(str, GLITCH_CODES)) + "\n")

    # output steps with a 50 ps tail
    time = np.linspace(0, t_stop, int(round(t_stop / 5e-12)) + 1)
    level = np.full_like(time, GLITCH_CODES[0] * LSB)
    for index in range(1, len(GLITCH_CODES)):
        start = T0 + (index + 1.5) * PERIOD + 200e-12
        step = (GLITCH_CODES[index] - GLITCH_CODES[index - 1]) * LSB
        level += step * (1 - np.exp(-np.clip(time - start, 0, None) / 50e-12))

    # common node and cascode source
    com = np.full_like(time, COM_LEVEL)
    for index, height in bumps.items():
        start = T0 + (index + 1.5) * PERIOD + 100e-12
        com += height * np.clip(1 - np.abs(time - start - 100e-12) / 100e-12, 0, None)
    phase = ((time - T0) % PERIOD) / PERIOD
    clock = np.where((time >= T0 - 50e-12) & (phase < 0.5), 1.2, 0.0)
    signals = {"v(outp)": 3.3 - level / 2, "v(outn)": 3.3 + level / 2 - 255 * LSB / 2,
               "v(clk)": clock, COM: com, CASCODE_SOURCE: np.full_like(time, 0.5)}
    names = columns or list(signals)
    folder = root / "run"
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text("")
    np.savetxt(folder / "out.txt", np.column_stack([time] + [signals[name] for name in names]),
               header=" ".join(["time"] + names), comments="")
    if garble:
        lines = (folder / "out.txt").read_text().splitlines()
        fields = lines[1000].split()
        fields[names.index(COM) + 1] = "0.9.1"
        lines[1000] = " ".join(fields)
        (folder / "out.txt").write_text("\n".join(lines) + "\n")
    return folder


def glitch_post(root, monkeypatch, capsys):
    """Figures printed by the glitch bench's post command, by name."""
    from meas import benches
    monkeypatch.setattr(benches, "ROOT", root)
    assert benches.main(["glitch", str(root / "run"), f"com:{COM}",
                         f"cascode_source:{CASCODE_SOURCE}"]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names.index("com_rise_mv") == names.index("src_dip_mv") + 1
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_common_node_bump_reads_its_height(tmp_path, monkeypatch, capsys):
    write_glitch_run(tmp_path, {10: 0.12})
    figures = glitch_post(tmp_path, monkeypatch, capsys)
    assert figures["com_rise_mv"] == pytest.approx(120, abs=0.1)
    assert figures["src_dip_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["cascode_vds_min_v"] == pytest.approx(COM_LEVEL - 0.5, abs=1e-6)


@pytest.mark.parametrize("height, dip, rise", [(-0.08, 80, 0), (0.08, 0, 80)])
def test_dip_and_rise_read_apart(tmp_path, monkeypatch, capsys, height, dip, rise):
    write_glitch_run(tmp_path, {16: height})
    figures = glitch_post(tmp_path, monkeypatch, capsys)
    assert figures["src_dip_mv"] == pytest.approx(dip, abs=0.1)
    assert figures["com_rise_mv"] == pytest.approx(rise, abs=0.1)


@pytest.mark.parametrize("bumps", [{10: 0.12, 16: 0.05}, {10: 0.05, 16: 0.12},
                                   {16: 0.05, 22: 0.12}, {16: 0.12, 22: 0.05}])
def test_worst_rise_over_both_directions_in_both_orders(tmp_path, monkeypatch, capsys, bumps):
    write_glitch_run(tmp_path, bumps)
    assert glitch_post(tmp_path, monkeypatch, capsys)["com_rise_mv"] == pytest.approx(120, abs=0.1)


@pytest.mark.parametrize("bumps, dip, rise", [({10: 0.12, 16: -0.05}, 50, 120),
                                              ({10: -0.12, 16: 0.05}, 120, 50)])
def test_dip_and_rise_in_one_record(tmp_path, monkeypatch, capsys, bumps, dip, rise):
    write_glitch_run(tmp_path, bumps)
    figures = glitch_post(tmp_path, monkeypatch, capsys)
    assert figures["src_dip_mv"] == pytest.approx(dip, abs=0.1)
    assert figures["com_rise_mv"] == pytest.approx(rise, abs=0.1)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_missing_or_garbled_common_node_fails(tmp_path, monkeypatch, damage):
    from meas import benches
    if damage == "missing":
        write_glitch_run(tmp_path, {10: 0.12}, columns=["v(outp)", "v(outn)", "v(clk)", CASCODE_SOURCE])
    else:
        write_glitch_run(tmp_path, {10: 0.12}, garble=True)
    monkeypatch.setattr(benches, "ROOT", tmp_path)
    with pytest.raises(RecordError):
        benches.main(["glitch", str(tmp_path / "run"), f"com:{COM}", f"cascode_source:{CASCODE_SOURCE}"])
