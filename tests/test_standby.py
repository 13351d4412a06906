"""Standby power against records with known answers"""

import numpy as np
import pytest

from meas import benches
from meas.record import RecordError

PERIOD = 4e-9
STEP = 10e-12
T_STOP = 100e-9
VDD = 1.2
VDDA = 3.3
V_IBIAS = 0.9
I_IBIAS = 251e-6


def square(time, period=PERIOD, high=1.0, edge=20e-12):
    """0/high square wave, high for the first half of each period, with linear edges."""
    phase = (time % period) / period
    wave = np.clip(np.minimum(phase, 0.5 - phase) * period / edge + 0.5, 0, 1)
    return high * wave


def write_run(folder, vdd_ua=10.0, vdd_pulse_ua=20.0, vdda_ua=5.0, vterm_ua=1.0,
              ck_swing=0.03, columns=None, stop=T_STOP, clock=True, garble=False):
    """A standby run: VDD draws vdd_ua plus vdd_pulse_ua while CLK is high (half of it on
    average), the VDDA pin vdda_ua, the terminations vterm_ua; the VDDA source also feeds the
    IBIAS branch. CK ripples by ck_swing, CKB sits at VDDA."""
    time = np.arange(0, stop + STEP / 2, STEP)
    clk = square(time, high=VDD) if clock else np.zeros_like(time)
    ones = np.ones_like(time)
    i_vterm = vterm_ua * 1e-6 * ones
    signals = {
        "v(clk)": clk,
        "v(vdd)": VDD * ones,
        "v(vdda)": VDDA * ones,
        "v(vterm)": VDDA * ones,
        "v(ibias)": V_IBIAS * ones,
        "i(vdd)": -(vdd_ua * 1e-6 + vdd_pulse_ua * 1e-6 * clk / VDD),
        "i(vdda)": -(vdda_ua * 1e-6 + I_IBIAS + i_vterm),
        "i(vterm)": i_vterm,
        "i_ibias": I_IBIAS * ones,
        "v(xdut.xcore.ck)": square(time, high=ck_swing),
        "v(xdut.xcore.ckb)": VDDA * ones,
    }
    names = columns or list(signals)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("")
    np.savetxt(folder / benches.OUTPUT, np.column_stack([time] + [signals[name] for name in names]),
               header=" ".join(["time"] + names), comments="")
    if garble:
        lines = (folder / benches.OUTPUT).read_text().splitlines()
        fields = lines[500].split()
        fields[names.index("i(vdd)") + 1] = "1.2.3"
        lines[500] = " ".join(fields)
        (folder / benches.OUTPUT).write_text("\n".join(lines) + "\n")
    return folder


def test_known_power_by_pin(tmp_path):
    print("standby: known pin currents give their power, the IBIAS branch left out")
    figures = benches.standby(write_run(tmp_path / "run"))
    assert figures["standby_vdd_uw"] == pytest.approx(VDD * (10 + 10), abs=0.05)
    assert figures["standby_vdda_uw"] == pytest.approx(VDDA * 5, abs=0.01)
    assert figures["standby_vterm_uw"] == pytest.approx(VDDA * 1, abs=0.01)
    assert figures["standby_uw"] == pytest.approx(VDD * 20 + VDDA * 6, abs=0.05)
    assert figures["ibias_pin_uw"] == pytest.approx(V_IBIAS * I_IBIAS * 1e6, abs=0.01)


def test_ibias_current_does_not_count(tmp_path):
    print("standby: a larger bias current moves ibias_pin_uw and not standby_uw")
    low = benches.standby(write_run(tmp_path / "low"))
    global I_IBIAS
    saved, I_IBIAS = I_IBIAS, 2 * I_IBIAS
    try:
        high = benches.standby(write_run(tmp_path / "high"))
    finally:
        I_IBIAS = saved
    assert high["standby_uw"] == pytest.approx(low["standby_uw"], abs=1e-6)
    assert high["ibias_pin_uw"] == pytest.approx(2 * low["ibias_pin_uw"], rel=1e-9)


def test_static_and_toggling_clock_lines(tmp_path):
    print("standby: a 30 mV ripple on CK reads 30 mV and no toggle, a full swing toggles")
    still = benches.standby(write_run(tmp_path / "still"))
    assert still["ck_pp_mv"] == pytest.approx(30, abs=0.1)
    assert still["ck_toggles"] == 0
    assert still["ckb_pp_mv"] == pytest.approx(0, abs=1e-9)
    assert still["clk_edges"] == 30
    running = benches.standby(write_run(tmp_path / "running", ck_swing=VDDA))
    assert running["ck_toggles"] == 30


def test_window_that_misses_the_record_fails(tmp_path):
    print("standby: a record that ends before the window, or a window outside it, must fail")
    with pytest.raises(RecordError):
        benches.standby(write_run(tmp_path / "short", stop=80e-9))
    folder = write_run(tmp_path / "run")
    with pytest.raises(RecordError):
        benches.standby(folder, start=-1e-9, stop=50e-9)
    with pytest.raises(RecordError):
        benches.standby(folder, start=60e-9, stop=40e-9)


def test_stopped_clock_pin_fails(tmp_path):
    print("standby: a run whose CLK pin does not run must fail")
    with pytest.raises(RecordError):
        benches.standby(write_run(tmp_path / "run", clock=False))


def test_pin_that_returns_power_fails(tmp_path):
    print("standby: a swapped supply sign (VDD returning power) must fail")
    with pytest.raises(RecordError):
        benches.standby(write_run(tmp_path / "run", vdd_ua=-10.0, vdd_pulse_ua=0.0))


@pytest.mark.parametrize("damage", ["missing record", "missing column", "garbled"])
def test_missing_or_garbled_record_fails(tmp_path, damage):
    print(f"standby: {damage} must fail")
    folder = tmp_path / "run"
    if damage == "missing record":
        folder.mkdir()
    elif damage == "missing column":
        write_run(folder, columns=[name for name in benches.STANDBY_SIGNALS if name != "i_ibias"])
    else:
        write_run(folder, garble=True)
    with pytest.raises(RecordError):
        benches.main(["standby", str(folder)])


def test_post_prints_the_figures(tmp_path, capsys):
    print("standby: the post command prints standby_uw and ibias_pin_uw")
    assert benches.main(["standby", str(write_run(tmp_path / "run"))]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["standby_uw"]) == pytest.approx(VDD * 20 + VDDA * 6, abs=0.05)
    assert float(lines["ibias_pin_uw"]) == pytest.approx(225.9, abs=0.01)
