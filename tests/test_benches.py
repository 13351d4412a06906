"""Bench figures from synthetic records with known answers"""

import numpy as np
import pytest

from meas import benches
from meas.record import RecordError

PERIOD = 4e-9
T0 = 20e-9
LSB = 1.75e-3
VDD = 1.2


def write_run(folder, name, codes, pulses=(), first=4, log_text=""):
    """Codes file, log and out.txt of an ideal DAC that steps 200 ps after each switching
    CLK fall, with triangular pulses of given area (V*s) 300 ps after the fall at the given
    code indices."""
    stimuli = folder / "stimuli"
    stimuli.mkdir(exist_ok=True)
    t_stop = T0 + (len(codes) + 1.5) * PERIOD
    header = f"# record={name} period={PERIOD} t0={T0} first={first} t_stop={t_stop} en_rise=0"
    (stimuli / f"{name}.codes").write_text(header + "\n" + "\n".join(map(str, codes)) + "\n")
    (folder / "run.log").write_text(log_text)

    time = np.linspace(0, t_stop, int(round(t_stop / 5e-12)) + 1)
    level = np.zeros_like(time)
    for index, code in enumerate(codes):
        start = T0 + (index + 1.5) * PERIOD + 200e-12
        level[time >= start] = code * LSB
    pulses = dict(pulses)
    for index, area in pulses.items():
        start = T0 + (index + 1.5) * PERIOD + 300e-12
        width = 100e-12
        level += np.clip(1 - np.abs(time - start - width) / width, 0, None) * area / width

    # CLK rises at t0 + k T, falls half a period later
    phase = ((time - T0) % PERIOD) / PERIOD
    clock = np.where((time >= T0 - 50e-12) & (phase < 0.5), VDD, 0.0)
    v_outp = 3.3 - level / 2
    v_outn = 3.3 + level / 2 - 255 * LSB / 2
    columns = np.column_stack([time, v_outp, v_outn, clock])
    np.savetxt(folder / benches.OUTPUT, columns, header="time v(outp) v(outn) v(clk)", comments="")
    return stimuli


def glitch_codes():
    return [127] * 10 + [128] * 6 + [127] * 6 + [128] * 6


def test_glitch_worse_direction_in_both_orders(tmp_path):
    # up steps at indices 10 and 22, down at 16
    for areas, worst in (({10: 1e-12, 16: 2.5e-12, 22: 0.5e-12}, "down"),
                         ({10: 2.5e-12, 16: 1e-12, 22: 0.5e-12}, "up")):
        stimuli = write_run(tmp_path, "glitch", glitch_codes(), pulses=areas)
        run_figures = _glitch(tmp_path, stimuli)
        assert run_figures["glitch_pvs"] == pytest.approx(2.5, rel=0.02)
        other = "up" if worst == "down" else "down"
        assert run_figures[f"glitch_{worst}_pvs"] == pytest.approx(2.5, rel=0.02)
        assert run_figures[f"glitch_{other}_pvs"] == pytest.approx(1.0, rel=0.02)


def _glitch(folder, stimuli):
    return benches.glitch_figures(benches.Run("glitch", folder, stimuli=stimuli))


def test_clean_glitch_record_reads_near_zero(tmp_path):
    stimuli = write_run(tmp_path, "glitch", glitch_codes())
    figures = _glitch(tmp_path, stimuli)
    assert figures["glitch_pvs"] < 0.01


def test_log_showing_the_logic_not_loaded_fails(tmp_path):
    stimuli = write_run(tmp_path, "glitch", glitch_codes(),
                        log_text="Error: Unable to open input file tansy_logic.vvp\n")
    with pytest.raises(RecordError):
        benches.Run("glitch", tmp_path, stimuli=stimuli)


def test_record_ending_early_fails(tmp_path):
    stimuli = write_run(tmp_path, "glitch", glitch_codes())
    text = (tmp_path / benches.OUTPUT).read_text().splitlines()
    (tmp_path / benches.OUTPUT).write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(RecordError):
        benches.Run("glitch", tmp_path, stimuli=stimuli)


def test_dnl_of_an_ideal_ramp_with_one_wide_step(tmp_path):
    codes = [0] * 4 + list(range(256))
    stimuli = write_run(tmp_path, "dnl", codes)
    run = benches.Run("dnl", tmp_path, stimuli=stimuli)
    table = run.code_table()
    assert table[255] - table[0] == pytest.approx(255 * LSB, abs=0.01 * LSB)
    figures = benches.dnl_figures(run)
    assert figures["dnl_lsb"] < 0.01
    assert figures["inl_lsb"] < 0.01


def write_startup(folder, start_ns, kick_lsb=0.0):
    """A start-up record: EN rises at 42 ns, the output approaches code 200 as a ramp that
    reaches it start_ns later, then codes 0 and 255; a kick of kick_lsb sits 0.7 ns before
    the switching fall that ends code 200."""
    stimuli = folder / "stimuli"
    stimuli.mkdir(exist_ok=True)
    codes = [200] * 170 + [0] * 4 + [255] * 4
    t_en = 42e-9
    t_stop = T0 + (len(codes) + 1.5) * PERIOD
    header = f"# record=startup period={PERIOD} t0={T0} first=6 t_stop={t_stop} en_rise={t_en}"
    (stimuli / "startup.codes").write_text(header + "\n" + "\n".join(map(str, codes)) + "\n")
    (folder / "run.log").write_text("")

    time = np.linspace(0, t_stop, int(round(t_stop / 10e-12)) + 1)
    level = 200 * LSB * np.clip((time - t_en) / (start_ns * 1e-9), 0, 1)
    for index in (170, 174):
        start = T0 + (index + 1.5) * PERIOD + 200e-12
        level[time >= start] = codes[index] * LSB
    kick_at = T0 + (170 + 1.5) * PERIOD - 0.7e-9
    level += kick_lsb * LSB * np.clip(1 - np.abs(time - kick_at) / 100e-12, 0, None)
    phase = ((time - T0) % PERIOD) / PERIOD
    clock = np.where((time >= T0 - 50e-12) & (phase < 0.5), VDD, 0.0)
    enable = np.where(time >= t_en, VDD, 0.0)
    columns = np.column_stack([time, 3.3 - level / 2, 3.3 + level / 2 - 255 * LSB / 2, clock, enable])
    np.savetxt(folder / benches.OUTPUT, columns, header="time v(outp) v(outn) v(clk) v(en)", comments="")
    return stimuli


def test_startup_reads_a_known_start_and_ignores_the_next_codes_kick(tmp_path):
    for start_ns in (300, 450):
        stimuli = write_startup(tmp_path, start_ns, kick_lsb=0.8)
        run = benches.Run("startup", tmp_path, stimuli=stimuli, signals=["v(en)"])
        # within 0.5 LSB of 200 once the ramp is 199.5/200 of the way
        assert benches.startup_figures(run)["start_ns"] == pytest.approx(start_ns * 199.5 / 200, abs=0.5)


def test_startup_that_never_settles_fails(tmp_path):
    stimuli = write_startup(tmp_path, 700)
    run = benches.Run("startup", tmp_path, stimuli=stimuli, signals=["v(en)"])
    with pytest.raises(RecordError):
        benches.startup_figures(run)


def write_tone_with_supplies(folder, vdda_ma, vdd_ma):
    """A 13-cycle tone of 128 periods after four lead-in codes, with supply currents that hold
    the given means over the tone's window, a clock-rate ripple that averages out there, and a
    large draw during the lead-in that the window must leave out."""
    first = 4
    tone = np.round(127.5 + 127.5 * np.sin(2 * np.pi * 13 * np.arange(128) / 128 + 0.3))
    codes = [128] * first + [int(code) for code in tone]
    stimuli = write_run(folder, "sfdr13", codes, first=first)
    data = np.loadtxt(folder / benches.OUTPUT, skiprows=1)
    time = data[:, 0]
    start = T0 + (first + 1.5) * PERIOD
    ripple = 0.4e-3 * np.sin(2 * np.pi * (time - start) / PERIOD)
    lead_in = np.where(time < start, 20e-3, 0.0)

    # ngspice gives a source that delivers power a negative current
    i_vdda = -(vdda_ma * 1e-3 + ripple + lead_in)
    i_vdd = -(vdd_ma * 1e-3 - ripple + lead_in)
    columns = np.column_stack([data, i_vdda, i_vdd])
    np.savetxt(folder / benches.OUTPUT, columns, comments="",
               header="time v(outp) v(outn) v(clk) i(vdda) i(vdd)")
    return stimuli


def test_sfdr_power_by_supply_with_known_currents(tmp_path, monkeypatch):
    # sfdr() reads its codes from ROOT/build/stimuli
    monkeypatch.setattr(benches, "ROOT", tmp_path)
    folder = tmp_path / "build"
    folder.mkdir()

    # unequal currents in both assignments and supplies in both orders, so a swapped current
    # or voltage shows
    for vdda_ma, vdd_ma in ((5.0, 0.5), (0.5, 5.0)):
        write_tone_with_supplies(folder, vdda_ma, vdd_ma)
        for supplies in ([("i(vdda)", 3.3), ("i(vdd)", 1.2)], [("i(vdd)", 1.2), ("i(vdda)", 3.3)]):
            figures = benches.sfdr(folder, "sfdr13", 13, supplies=supplies)
            assert figures["power_vdda_mw"] == pytest.approx(3.3 * vdda_ma, rel=1e-3)
            assert figures["power_vdd_mw"] == pytest.approx(1.2 * vdd_ma, rel=1e-3)
            assert figures["power_mw"] == pytest.approx(3.3 * vdda_ma + 1.2 * vdd_ma, rel=1e-3)
            assert figures["sfdr_dbc"] > 45


def test_sfdr_without_a_supply_current_fails(tmp_path):
    stimuli = write_tone_with_supplies(tmp_path, 5.0, 0.5)
    text = (tmp_path / benches.OUTPUT).read_text().splitlines()
    rows = [" ".join(line.split()[:-1]) for line in text]
    (tmp_path / benches.OUTPUT).write_text("\n".join(rows) + "\n")
    with pytest.raises(RecordError):
        benches.Run("sfdr13", tmp_path, stimuli=stimuli, signals=["i(vdda)", "i(vdd)"])
