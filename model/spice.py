"""Block simulations of the model's parameters"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FATAL = re.compile(r"^\s*(error|fatal)\b|aborted|interrupted|timestep too small|unable to open|"
                   r"no such command|undefined parameter|not a valid .* line|too (few|many) parameters",
                   re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    """A block simulation that failed or wrote no record."""


def project_file(relative):
    """A project file as a deck reads it, with $ROOT replaced."""
    path = ROOT / relative
    if not path.exists():
        raise SimulationError(f"{path}: no such file")
    return path.read_text().replace("$ROOT", str(ROOT))


def assemble(deck, header, netlist, parameters=None, stdcells=False):
    """A deck with the corner's header and netlist, its $ROOT includes inlined and parameters set."""
    lines = project_file(deck).splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include $root/") or line.lower().startswith(f".include {str(ROOT).lower()}/"):
            body.append(project_file(line.split(None, 1)[1].replace("$ROOT/", "").replace(f"{ROOT}/", "")))
        else:
            body.append(line)
    head = [lines[0], f".include {header}", f".include {netlist}"]
    if stdcells:
        head.append(f".include {STDCELLS}")
    head += [f".param {name}={value!r}" for name, value in (parameters or {}).items()]
    return "\n".join([*head, *body, ""])


def run(deck, folder, name, header, netlist, parameters=None, stdcells=False, records=(), minutes=10,
        sparse=False):
    """Run one deck in folder; a nonzero exit, an error in the log or a missing record raises.
    With sparse, the deck's KLU option is dropped."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    text = assemble(deck, header, netlist, parameters, stdcells)
    if sparse:
        text = re.sub(r"(?im)^(\.options?\b.*?)\bklu\b", r"\1", text)
    path.write_text(text)
    for record in records:
        (folder / record).unlink(missing_ok=True)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path.name} ran past {minutes} minutes, see {log}") from None
    text = log.read_text(errors="replace")
    found = FATAL.search(text)
    if result.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit {result.returncode}"
        raise SimulationError(f"{path.name} failed ({reason}), see {log}")
    missing = [record for record in records if not (folder / record).exists()]
    if missing:
        raise SimulationError(f"{path.name} wrote no {', '.join(missing)}, see {log}")
    return text
