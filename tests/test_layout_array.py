"""Array DNL from the 31 source currents"""

from pathlib import Path

import numpy as np
import pytest

from meas import array
from meas.record import RecordError

ROOT = Path(__file__).resolve().parent.parent
ORDER = [10, 2, 9, 12, 14, 4, 11, 1, 3, 5, 13, 6, 7, 8, 0]


def ideal():
    return np.full(15, 16.0), np.ones(15)


def test_ideal_currents_read_zero():
    values = array.figures(*ideal(), ORDER)
    assert values["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert values["full_scale_ma"] == pytest.approx(255e3)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("index", [0, 6, 14])
def test_one_lsb_on_a_source_at_its_code(sign, index):
    msb, lsb = ideal()
    msb[ORDER[index]] += sign
    values = array.figures(msb, lsb, ORDER)
    size = (255 + sign) / 255
    expected = abs((16 + sign - 15) / size - 1)
    print(f"array: source {ORDER[index]} {sign:+d} LSB: DNL {values['dnl_lsb']:.4f} at code {values['dnl_worst_code']}")
    assert values["dnl_lsb"] == pytest.approx(expected, rel=1e-9)
    assert values["dnl_worst_code"] == 16 * (index + 1)


@pytest.mark.parametrize("first, second", [(1.0, -0.5), (-0.5, 1.0)])
def test_worst_of_two_errors_in_both_orders(first, second):
    msb, lsb = ideal()
    msb[ORDER[2]] += first
    msb[ORDER[9]] += second
    values = array.figures(msb, lsb, ORDER)
    size = (255 + first + second) / 255
    big = 2 if abs(first) > abs(second) else 9
    worst = max(first, second, key=abs)
    assert values["dnl_worst_code"] == 16 * (big + 1)
    assert values["dnl_lsb"] == pytest.approx(abs((16 + worst - 15) / size - 1), rel=1e-9)


def test_lsb_unit_error_at_its_code():
    msb, lsb = ideal()
    lsb[3] = 0.5
    values = array.figures(msb, lsb, ORDER)
    size = 254.5 / 255
    # L3 joins at codes 16 m + 4 with half a unit, and each MSB step then adds 1.5 units
    assert values["dnl_lsb"] == pytest.approx(1.5 / size - 1, rel=1e-9)
    assert values["dnl_worst_code"] == 16


def test_order_matters():
    msb, lsb = ideal()
    msb[ORDER[0]] += 1
    swapped = ORDER[1:] + ORDER[:1]
    assert array.figures(msb, lsb, swapped)["dnl_worst_code"] == 16 * 15


def test_record_parses(tmp_path):
    names = ["vdda"] + [f"i(vmd{k})" for k in range(15)] + [f"i(vml{k})" for k in range(15)] + ["i(vmr)"]
    values = [3.3] + [16e-6 * 16] * 15 + [16e-6] * 15 + [256e-6]
    path = tmp_path / "currents.txt"
    path.write_text(" ".join(names) + "\n" + " ".join(f"{v:.10e}" for v in values) + "\n")
    msb, lsb = array.read_currents(path)
    assert msb[0] == pytest.approx(256e-6) and lsb[14] == pytest.approx(16e-6)


@pytest.mark.parametrize("text", [
    "",
    "vdda i(vmd0)\n3.3 1e-4\n",
    "vdda " + " ".join(f"i(vmd{k})" for k in range(15)) + " " + " ".join(f"i(vml{k})" for k in range(15))
    + "\n3.3 " + " ".join(["1e-4"] * 29) + " nan\n",
    "vdda " + " ".join(f"i(vmd{k})" for k in range(15)) + " " + " ".join(f"i(vml{k})" for k in range(15))
    + "\n3.3 " + " ".join(["1e-4"] * 29) + " x\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "currents.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        array.read_currents(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        array.read_currents(tmp_path / "currents.txt")
    assert array.main([str(tmp_path)]) != 0


# the array bench's copies of the bias reference path and the cascodes

def device_sizes(path, name):
    """Model and size fields of one device line, from the model name on."""
    for line in (ROOT / path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            model = next(k for k, field in enumerate(fields) if field.startswith(("sg13_", "rppd")))
            return fields[model:]
    raise AssertionError(f"{path} has no {name}")


@pytest.mark.parametrize("bench_name, cell, cell_name", [
    ("XRIN", "cells/bias.sp", "XRIN"),
    ("XMPC", "cells/bias.sp", "XMPC"),
    ("XMCR", "cells/bias.sp", "XMCR"),
    ("XMC0", "cells/steer_msb.sp", "XMC"),
    ("XMC14", "cells/steer_msb.sp", "XMC"),
    ("XLC0", "cells/steer_lsb.sp", "XMC"),
    ("XLC14", "cells/steer_lsb.sp", "XMC"),
])
def test_bench_devices_follow_their_cells(bench_name, cell, cell_name):
    print(f"array bench: {bench_name} against {cell} {cell_name}")
    assert device_sizes("benches/array.sp", bench_name) == device_sizes(cell, cell_name)
