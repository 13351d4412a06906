"""tansy SFDR and power near fs/10"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import benches, spectrum, waveform  # noqa: E402
from meas.record import RecordError, header_float  # noqa: E402
from model import figures, params, simulate  # noqa: E402
from model.spice import SimulationError  # noqa: E402

FATAL = re.compile(r"^\s*error\b|aborted|interrupted|timestep too small|unable to open|"
                   r"mismatched xspice", re.IGNORECASE | re.MULTILINE)


LOGIC = "$ROOT/build/rtl/tansy_logic.vvp"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def project_file(relative, folder):
    """A project file as a deck reads it: $ROOT replaced, and the logic's build named by a
    link in the run folder, because ngspice lowercases the path in sim_args."""
    text = (ROOT / relative).read_text()
    if LOGIC in text:
        link = folder / "tansy_logic.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(ROOT / "build/rtl/tansy_logic.vvp")
        text = text.replace(LOGIC, "tansy_logic.vvp")
    return text.replace("$ROOT", str(ROOT))


def deck(header, netlist, folder):
    """benches/sfdr.sp with the corner's header and netlist, as signoff would run it."""
    lines = (ROOT / "benches/sfdr.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include $root/"):
            body.append(project_file(line.split("/", 1)[1], folder))
        else:
            body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {STDCELLS}", *body, ""])


def tone_amplitudes(folder, record, log):
    """Complex bins of the transistor run's differential output over the steady tone, and the
    codes of that window."""
    run = benches.Run(record, folder, log=log)
    first = int(header_float(run.header, "first", run.codes_path))
    periods = len(run.codes) - first
    start = run.switch_time(first)
    amplitudes = waveform.fourier(run.time, run.diff, start, start + periods * run.period, periods // 2)
    return amplitudes, run.codes[first:]


def model_tone(folder, header, netlist, corner, record):
    """The model's complex bins on the same record, its parameters from block simulations
    run here at the same corner."""
    parameters = params.measure(folder, header, netlist, corner, lambda text: print(text, flush=True))
    parameters.write(folder / "model_params.txt")
    bench = simulate.compile_bench(folder)
    stimulus = simulate.record(record)
    print(f"sfdr: running the model on {record}", flush=True)
    output = simulate.run(bench, folder, folder / "model_params.txt", stimulus, "model_waveform.txt", fine=True)
    time_axis, diff = simulate.waveforms(output, 1)[0]
    start, periods, period = figures.tone_window(stimulus)
    return waveform.fourier(time_axis, diff, start, start + periods * period, periods // 2)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdda = float(os.environ["SIGNOFF_VDDA"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # transistor tone
    path = folder / "sfdr13.sp"
    path.write_text(deck(header, netlist, folder))
    print(f"sfdr: simulating {path.name} at {corner}", flush=True)
    with open(folder / "sfdr13.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "sfdr13.log").read_text()
    if result.returncode != 0 or FATAL.search(text):
        print(f"sfdr: ngspice failed (exit {result.returncode}), see {folder}/sfdr13.log", flush=True)
        return 1

    # figures of the tone and the supplies over the same window
    try:
        values = benches.sfdr(folder, "sfdr13", 13, supplies=[("i(vdda)", vdda), ("i(vdd)", vdd)],
                              log="sfdr13.log")
    except RecordError as error:
        print(f"sfdr: {error}", flush=True)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)

    # the model at the same corner, and the circuit spurs of both against the ideal record
    try:
        amplitudes, codes = tone_amplitudes(folder, "sfdr13", "sfdr13.log")
        model_amplitudes = model_tone(folder, header, netlist, corner, "sfdr13")
        model_sfdr, model_bin = spectrum.sfdr_from_amplitudes(model_amplitudes, 13)
        circuit_spur, circuit_bin = figures.circuit_spurs(amplitudes, codes, 13)
        model_spur, model_spur_bin = figures.circuit_spurs(model_amplitudes, codes, 13)
    except (RecordError, SimulationError, simulate.ModelError) as error:
        print(f"sfdr: model: {error}", flush=True)
        return 1
    model = {
        "model_sfdr_dbc": model_sfdr,
        "model_spur_bin": model_bin,
        "model_gap_db": abs(model_sfdr - values["sfdr_dbc"]),
        "circuit_spur_dbc": circuit_spur,
        "circuit_spur_bin": circuit_bin,
        "model_spur_dbc": model_spur,
        "model_circuit_spur_bin": model_spur_bin,
        "spur_gap_db": abs(model_spur - circuit_spur),
    }
    for name, value in model.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
