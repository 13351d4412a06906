"""Model runs in Icarus over code records"""

import re
import subprocess
from pathlib import Path

import numpy as np

from meas.record import RecordError, header_float, read_codes

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/dec4to15.sv", "rtl/tansy_logic.sv", "rtl/sim/sg13g2_lgcp_1.sv", "model/tansy_model.sv",
           "model/tansy_model_bench.sv"]
STIMULI = ROOT / "build" / "stimuli"
FAILED = re.compile(r"FATAL|ERROR|error:|unable|cannot", re.IGNORECASE)

# settled current is read at each CLK rise, two rises after its code was sampled
SETTLED_LAG = 2


class ModelError(RuntimeError):
    """A model run that did not compile, stopped, or wrote no output."""


def compile_bench(folder):
    """The model bench, compiled into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "tansy_model_bench.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-s", "tansy_model_bench",
               "-o", str(target), *(str(ROOT / source) for source in SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"iverilog failed: {(result.stderr or result.stdout).strip()[:400]}")
    return target


def record(name, stimuli=STIMULI):
    """Codes and timing of a stimulus record."""
    path = Path(stimuli) / f"{name}.codes"
    header, codes = read_codes(path)
    return {
        "path": path,
        "codes": codes,
        "period": header_float(header, "period", path),
        "t0": header_float(header, "t0", path),
        "first": int(header_float(header, "first", path)),
    }


def run(bench, folder, parameters, stimulus, output, draws=0, settled=False, fine=False, minutes=5):
    """Run the bench over one record; a stop, an error line or a missing output raises."""
    folder = Path(folder).resolve()
    output = folder / output
    output.unlink(missing_ok=True)
    arguments = [f"+codes={Path(stimulus['path']).resolve()}", f"+out={output}", f"+period_ns={stimulus['period'] * 1e9:.9g}",
                 f"+t0_ns={stimulus['t0'] * 1e9:.9g}", f"+draws={draws}"]
    if parameters is not None:
        arguments.append(f"+params={Path(parameters).resolve()}")
    if settled:
        arguments += ["+mode=settled", "+settled_outputs"]
    if fine:
        arguments.append("+fine_grid")
    try:
        result = subprocess.run(["vvp", "-n", str(bench), *arguments], cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model ran past {minutes} minutes on {stimulus['path'].name}") from None
    log = result.stdout + result.stderr
    (folder / f"{output.stem}.log").write_text(log)
    failed = [line for line in log.splitlines() if FAILED.search(line)]
    if result.returncode != 0 or failed:
        raise ModelError(f"the model stopped on {stimulus['path'].name}: {(failed or [f'exit {result.returncode}'])[0]}")
    if not output.exists():
        raise ModelError(f"the model wrote no {output.name}")
    return output


def split_draws(path, columns, draws):
    """Rows of an output file, one array per draw; each draw's times start again near zero."""
    text = Path(path).read_text()
    values = np.array(text.split(), dtype=float) if text.strip() else np.empty(0)
    if values.size == 0 or values.size % columns:
        raise RecordError(f"{path}: {values.size} values do not fill rows of {columns}")
    rows = values.reshape(-1, columns)
    if not np.all(np.isfinite(rows)):
        raise RecordError(f"{path}: values that are not finite")
    starts = np.concatenate([[0], np.nonzero(np.diff(rows[:, 0]) <= 0)[0] + 1, [len(rows)]])
    if len(starts) - 1 != max(draws, 1):
        raise RecordError(f"{path}: {len(starts) - 1} draws, expected {max(draws, 1)}")
    return [rows[begin:end] for begin, end in zip(starts[:-1], starts[1:])]


def waveforms(path, draws):
    """(time in s, v_outn - v_outp in V) of each draw."""
    result = []
    for rows in split_draws(path, 3, draws):
        result.append((rows[:, 0] * 1e-9, rows[:, 2] - rows[:, 1]))
    return result


def settled_tables(path, draws, stimulus):
    """{code: settled differential current} of each draw, from the CLK-rise readings."""
    tables = []
    count = len(stimulus["codes"])
    for rows in split_draws(path, 2, draws):
        rises = np.rint((rows[:, 0] * 1e-9 - stimulus["t0"]) / stimulus["period"]).astype(int)
        if list(rises) != list(range(count + 2)):
            raise RecordError(f"{path}: {len(rises)} CLK rises in a draw, expected {count + 2}")
        table = {}
        for index in range(stimulus["first"], count):
            table.setdefault(stimulus["codes"][index], rows[index + SETTLED_LAG, 1])
        tables.append(table)
    return tables
