"""tansy SFDR and power near fs/10"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import benches  # noqa: E402
from meas.record import RecordError  # noqa: E402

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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdda = float(os.environ["SIGNOFF_VDDA"])

    # transistor tone
    path = folder / "sfdr13.sp"
    path.write_text(deck(header, netlist, folder))
    print(f"sfdr: simulating {path.name} at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    with open(folder / "sfdr13.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "sfdr13.log").read_text()
    if result.returncode != 0 or FATAL.search(text):
        print(f"sfdr: ngspice failed (exit {result.returncode}), see {folder}/sfdr13.log", flush=True)
        return 1

    # figures of the tone and the supplies over the same window
    try:
        figures = benches.sfdr(folder, "sfdr13", 13, supplies=[("i(vdda)", vdda), ("i(vdd)", vdd)],
                                 log="sfdr13.log")
    except RecordError as error:
        print(f"sfdr: {error}", flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
