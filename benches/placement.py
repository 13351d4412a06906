"""Placement check of the drawn unit array"""

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import array, placement  # noqa: E402
from meas.record import RecordError  # noqa: E402


def layout_script():
    """The layout script as a module; design/ holds another src_array.py, so load it by path."""
    spec = importlib.util.spec_from_file_location("layout_src_array", ROOT / "layout" / "src_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    gds = Path(argv[0] if argv else ROOT / "build" / "gds" / "src_array.gds")
    layout = layout_script()

    # read and compare the unit centres
    try:
        centres = placement.read_centres(gds)
        print(f"placement: {len(centres)} gates read from {gds}")
        expected = placement.expected_centres(layout.PITCH_X, layout.PITCH_Y)
        matched = placement.match_centres(centres, expected)
        print(f"placement: every centre equals design/placement.py on a {layout.PITCH_X} x {layout.PITCH_Y} um pitch")
        order = array.read_order()

        # the extracted netlist holds one unit device for every gate read
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if netlist:
            sizes = placement.netlist_units(netlist)
            units = [size for size in sizes if size == (layout.UNIT_W, layout.UNIT_L)]
            if len(units) != len(centres):
                raise RecordError(f"{netlist}: {len(units)} unit devices for {len(centres)} gates in the GDS")
            print(f"placement: {len(units)} unit devices in {netlist}")
        else:
            print("placement: no extracted netlist given, device count not compared")
    except RecordError as error:
        print(f"placement: {error}", file=sys.stderr)
        return 1

    # figures under the gradients
    msb, lsb = placement.positions(matched, layout.PITCH_X, layout.PITCH_Y)
    for name, value in placement.figures(msb, lsb, order).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
