"""Unit current-source array layout"""

import argparse
import sys
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "layout"))
import placement  # noqa: E402
from kit import (ACTIV, CONT, CONT_IN_ACTIV, CONT_IN_POLY, CONT_SIZE, CONT_SPACE, CONT_TO_GATE,  # noqa: E402
                 GATPOLY, METAL1, METAL2, METAL3, METAL_END_CAP, POLY_END_CAP, PSD, THICK_OXIDE,
                 THICK_OXIDE_MARGIN, VIA1, VIA2, VIA_SIZE, Drawing, draw_layers, snap)

CELL = "src_array"

# unit device, sg13_hv_nmos W 5.4 L 8, gate length along x; origin at the Activ's lower left
UNIT_W = 5.4
UNIT_L = 8.0
DIFFUSION = CONT_IN_ACTIV + CONT_SIZE + CONT_TO_GATE
ACTIV_LENGTH = UNIT_L + 2 * DIFFUSION
GATE_X = DIFFUSION
GATE_CENTRE = (GATE_X + UNIT_L / 2, UNIT_W / 2)

# array pitch; a row is the gate head band, the device and the drain channel above it
PITCH_X = 10.0
PITCH_Y = 14.2

# gate head below the device
HEAD_CONT_Y = -0.62
HEAD_POLY_Y = HEAD_CONT_Y - CONT_IN_POLY
GATE_METAL = (0.69, HEAD_CONT_Y - METAL_END_CAP, 7.95, HEAD_CONT_Y + CONT_SIZE + METAL_END_CAP)
GATE_VIAS_X = [1.5, 3.5, 5.0, 6.5]
VBN_LINE = (-0.70, -0.38)
VBN_STRAP = (6.70, 7.50)

# substrate tap beside the source, and the source metal that covers both
TAP = (-0.90, -0.60)
SOURCE_METAL = (-0.83, DIFFUSION - CONT_TO_GATE)
SOURCE_VIAS_X = [-0.60, -0.15]
DRAIN_METAL = (ACTIV_LENGTH - 0.28, ACTIV_LENGTH - 0.02)
RAIL_VIAS_Y = [0.8 + 0.5 * k for k in range(8)]

# VSS: a metal 2 rail over every row's devices, metal 3 straps over every column
VSS_RAIL = (0.6, 4.8)
VSS_STRAP = (-0.90, 5.10)
STRAP_VIA_PITCH = 0.6

# drain channel above the device: one metal 2 track a slot
TRACK_FIRST = 6.0
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.24
SLOTS = 15

# An MSB row has four tracks: spread over the channel, each has the same neighbours and
# little coupling to the others.
MSB_SLOTS = (1, 5, 9, 13)

# spines and bars outside the ring
SPINE_WIDTH = 0.6
SPINE_PITCH = 1.2
SIDE_GAP = 2.0
VBN_SPINE_WIDTH = 1.0
BAR_HEIGHT = 3.0

# sheet resistances in ohm/sq: RPSQ of the kit's typical interconnect technology file (libs.tech/parasitics)
METAL2_OHM_SQ = 0.088
METAL3_OHM_SQ = 0.088
UNIT_CURRENT = 4e-3 / 255
DROP_LIMIT_MV = 0.6

RING_ROWS = range(-1, placement.ROWS + 1)
RING_COLUMNS = range(-1, placement.COLUMNS + 1)


def unit_origin(row, column):
    """Lower left of the unit's Activ, so that its gate centre sits at placement.centre in pitches."""
    x, y = placement.centre(row, column)
    return snap(x * PITCH_X - GATE_CENTRE[0]), snap(y * PITCH_Y - GATE_CENTRE[1])


def is_ring(row, column):
    return row in (-1, placement.ROWS) or column in (-1, placement.COLUMNS)


def net_of(row, column):
    """Drain net of the unit at a position of the ring frame; None for a dummy."""
    if is_ring(row, column):
        return None
    kind, index = next((k, i) for r, c, k, i in placement.unit_map() if (r, c) == (row, column))
    return None if kind == "X" else f"{kind}{index}"


def channel_tracks(row):
    """Drain nets of a row's channel in track order: the LSB row by index, an MSB row left to right."""
    nets = []
    for column in range(placement.COLUMNS):
        net = net_of(row, column)
        if net and net not in nets:
            nets.append(net)
    if row == placement.LSB_ROW:
        nets.sort(key=lambda net: int(net[1:]))
    return nets


def track_y(row, track):
    """Lower edge of a row's track (its index in channel_tracks) in the channel above the row."""
    slot = track if row == placement.LSB_ROW else MSB_SLOTS[track]
    return snap(unit_origin(row, 0)[1] + TRACK_FIRST + slot * TRACK_PITCH)


def draw_device(cell):
    """One unit: device, gate head, substrate tap and the metal 1 of its three terminals."""
    draw = Drawing(cell)
    draw.box(ACTIV, 0, 0, ACTIV_LENGTH, UNIT_W)
    draw.box(GATPOLY, GATE_X, HEAD_POLY_Y, GATE_X + UNIT_L, UNIT_W + POLY_END_CAP)

    # source and drain contacts, one column each
    contacts_y = np.arange(CONT_IN_ACTIV, UNIT_W - CONT_IN_ACTIV - CONT_SIZE + 1e-9, CONT_SIZE + CONT_SPACE)
    for x in (CONT_IN_ACTIV, ACTIV_LENGTH - CONT_IN_ACTIV - CONT_SIZE):
        for y in contacts_y:
            draw.box(CONT, x, y, x + CONT_SIZE, y + CONT_SIZE)

    # gate contacts in the head
    for k in range(8):
        x = 0.74 + k
        draw.box(CONT, x, HEAD_CONT_Y, x + CONT_SIZE, HEAD_CONT_Y + CONT_SIZE)
    draw.box(METAL1, *GATE_METAL)

    # substrate tap, within 20 um of every device (LU.b)
    draw.box(ACTIV, TAP[0], 0, TAP[1], UNIT_W)
    draw.box(PSD, TAP[0] - 0.03, -0.03, TAP[1] + 0.03, UNIT_W + 0.03)
    for y in contacts_y:
        draw.box(CONT, TAP[0] + CONT_IN_ACTIV, y, TAP[0] + CONT_IN_ACTIV + CONT_SIZE, y + CONT_SIZE)

    # source and tap metal with its vias to the VSS rail; drain metal over the device
    draw.box(METAL1, SOURCE_METAL[0], 0, SOURCE_METAL[1], UNIT_W)
    draw.vias(VIA1, SOURCE_VIAS_X, RAIL_VIAS_Y)
    draw.box(METAL1, DRAIN_METAL[0], 0, DRAIN_METAL[1], UNIT_W)
    return cell


def draw_array(library):
    device = draw_device(library.new_cell(f"{CELL}_unit"))
    top = library.new_cell(CELL)
    draw = Drawing(top)
    left = unit_origin(0, -1)[0] + VSS_STRAP[0]
    right = unit_origin(0, placement.COLUMNS)[0] + DRAIN_METAL[1]
    bottom = unit_origin(-1, 0)[1] + VBN_LINE[0] - 1.0
    top_edge = unit_origin(placement.ROWS, 0)[1] + PITCH_Y
    spine_x = {f"D{s}": right + SIDE_GAP + s * SPINE_PITCH for s in range(16)}
    lsb_end = right + SIDE_GAP + 16 * SPINE_PITCH + SIDE_GAP
    vbn_x = left - SIDE_GAP - VBN_SPINE_WIDTH

    # place every unit and ring dummy
    for row in RING_ROWS:
        for column in RING_COLUMNS:
            x, y = unit_origin(row, column)
            top.add(gdstk.Reference(device, (x, y)))
            net = net_of(row, column)
            if net is None:
                # dummy: gate and drain to its own source
                draw.box(METAL1, x + SOURCE_METAL[0], y + GATE_METAL[1], x + GATE_METAL[0] + 0.05, y)
                draw.vias(VIA1, [x + DRAIN_METAL[0] + 0.035], [y + v for v in RAIL_VIAS_Y])
                continue

            # gate to the row's VBN line
            draw.vias(VIA1, [x + v for v in GATE_VIAS_X], [y + (GATE_METAL[1] + GATE_METAL[3] - VIA_SIZE) / 2])

            # drain up to its source's track
            track = channel_tracks(row).index(net)
            via_y = track_y(row, track) + (TRACK_WIDTH - VIA_SIZE) / 2
            draw.box(METAL1, x + DRAIN_METAL[0], y + UNIT_W, x + DRAIN_METAL[1], via_y + VIA_SIZE + METAL_END_CAP)
            draw.vias(VIA1, [x + DRAIN_METAL[0] + 0.035], [via_y])

    # one thick-oxide marker over every device
    draw.box(THICK_OXIDE, left - THICK_OXIDE_MARGIN, bottom, right + THICK_OXIDE_MARGIN,
             unit_origin(placement.ROWS, 0)[1] + UNIT_W + POLY_END_CAP + THICK_OXIDE_MARGIN)

    # VSS rails on every row and straps on every column, joined at each crossing
    for row in RING_ROWS:
        y = unit_origin(row, 0)[1]
        draw.box(METAL2, left, y + VSS_RAIL[0], right, y + VSS_RAIL[1])
    bar_low = (bottom - BAR_HEIGHT, bottom)
    bar_high = (top_edge, top_edge + BAR_HEIGHT)
    for column in RING_COLUMNS:
        x = unit_origin(0, column)[0]
        draw.box(METAL3, x + VSS_STRAP[0], bar_low[0], x + VSS_STRAP[1], bar_high[1])
        for row in RING_ROWS:
            y = unit_origin(row, column)[1]
            draw.via_array(VIA2, x + VSS_STRAP[0], y + VSS_RAIL[0], x + VSS_STRAP[1], y + VSS_RAIL[1],
                           STRAP_VIA_PITCH)
    for y0, y1 in (bar_low, bar_high):
        draw.box(METAL3, left, y0, right, y1)
    draw.pin(METAL3, "VSS", left, bar_low[0], right, bar_low[1])

    # VBN lines on every row, to a spine on the left
    for row in range(placement.ROWS):
        y = unit_origin(row, 0)[1]
        line_right = unit_origin(row, placement.COLUMNS - 1)[0] + GATE_METAL[2]
        draw.box(METAL2, vbn_x, y + VBN_LINE[0], line_right, y + VBN_LINE[1])
        draw.vias(VIA2, [vbn_x + (VBN_SPINE_WIDTH - VIA_SIZE) / 2], [y + (sum(VBN_LINE) - VIA_SIZE) / 2])
    vbn_low = unit_origin(0, 0)[1] + VBN_LINE[0]
    vbn_high = unit_origin(placement.ROWS - 1, 0)[1] + VBN_LINE[1]
    draw.box(METAL3, vbn_x, vbn_low, vbn_x + VBN_SPINE_WIDTH, vbn_high)

    # VBN straps between the VSS straps, joining the lines into a mesh
    for column in range(placement.COLUMNS):
        x = unit_origin(0, column)[0]
        draw.box(METAL3, x + VBN_STRAP[0], vbn_low, x + VBN_STRAP[1], vbn_high)
        for row in range(placement.ROWS):
            y = unit_origin(row, column)[1]
            draw.vias(VIA2, [x + (sum(VBN_STRAP) - VIA_SIZE) / 2], [y + (sum(VBN_LINE) - VIA_SIZE) / 2])
    draw.pin(METAL3, "VBN", vbn_x, vbn_low, vbn_x + VBN_SPINE_WIDTH, vbn_low + 2.0)

    # drain tracks across the whole array; MSB tracks join a spine each, LSB tracks leave on the right
    track_left = unit_origin(0, 0)[0] + DRAIN_METAL[0] - 0.5
    for row in range(placement.ROWS):
        for track, net in enumerate(channel_tracks(row)):
            y = track_y(row, track)
            if net.startswith("D"):
                end = spine_x[net] + SPINE_WIDTH
                draw.box(METAL2, track_left, y, end, y + TRACK_WIDTH)
                draw.vias(VIA2, [spine_x[net] + (SPINE_WIDTH - VIA_SIZE) / 2], [y + (TRACK_WIDTH - VIA_SIZE) / 2])
            else:
                draw.box(METAL2, track_left, y, lsb_end, y + TRACK_WIDTH)
                draw.pin(METAL2, net, lsb_end - 1.0, y, lsb_end, y + TRACK_WIDTH)
    spine_low = track_y(0, 0) - 0.5
    spine_high = track_y(placement.ROWS - 1, 3) + 0.5
    for net, x in spine_x.items():
        draw.box(METAL3, x, spine_low, x + SPINE_WIDTH, spine_high)
        draw.pin(METAL3, net, x, spine_high - 2.0, x + SPINE_WIDTH, spine_high)
    return top


def solve_network(nodes, resistors, injected, grounded):
    """Node voltages of a resistor network: resistors as (a, b, ohm), currents injected into nodes,
    and the grounded nodes held at 0 V."""
    index = {node: k for k, node in enumerate(nodes)}
    size = len(nodes)
    conductance = np.zeros((size, size))
    for a, b, ohm in resistors:
        if ohm <= 0:
            raise ValueError(f"resistor {a}-{b} of {ohm} ohm")
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohm
        conductance[j, j] += 1 / ohm
        conductance[i, j] -= 1 / ohm
        conductance[j, i] -= 1 / ohm
    current = np.zeros(size)
    for node, amps in injected.items():
        current[index[node]] += amps
    free = [k for k, node in enumerate(nodes) if node not in grounded]
    if len(free) == size:
        raise ValueError("the network has no grounded node")
    voltage = np.zeros(size)
    voltage[free] = np.linalg.solve(conductance[np.ix_(free, free)], current[free])
    return {node: voltage[index[node]] for node in nodes}


def ground_network():
    """The drawn VSS mesh: rail and strap crossings as nodes, strap ends on the bars, and the
    reference at the middle of each bar."""
    nodes, resistors = [], []
    strap_width = VSS_STRAP[1] - VSS_STRAP[0]
    rail_width = VSS_RAIL[1] - VSS_RAIL[0]
    rows, columns = list(RING_ROWS), list(RING_COLUMNS)
    for row in rows:
        for column in columns:
            nodes.append((row, column))
            if column != columns[-1]:
                resistors.append(((row, column), (row, column + 1), METAL2_OHM_SQ * PITCH_X / rail_width))
            if row != rows[-1]:
                resistors.append(((row, column), (row + 1, column), METAL3_OHM_SQ * PITCH_Y / strap_width))

    # strap ends into the bars
    rail_centre = sum(VSS_RAIL) / 2
    low_length = unit_origin(rows[0], 0)[1] + rail_centre - (unit_origin(-1, 0)[1] + VBN_LINE[0] - 1.0)
    high_length = unit_origin(placement.ROWS, 0)[1] + PITCH_Y - (unit_origin(rows[-1], 0)[1] + rail_centre)
    for column in columns:
        for end, row, length in (("low", rows[0], low_length), ("high", rows[-1], high_length)):
            nodes.append((end, column))
            resistors.append(((row, column), (end, column), METAL3_OHM_SQ * length / strap_width))
            if column != columns[-1]:
                resistors.append(((end, column), (end, column + 1), METAL3_OHM_SQ * PITCH_X / BAR_HEIGHT))

    # The level above is assumed to reach each bar only at its middle, which reads higher than
    # joining it at its ends or along its length.
    middle = columns[len(columns) // 2 - 1], columns[len(columns) // 2]
    grounded = {(end, column) for end in ("low", "high") for column in middle}

    injected = {}
    for row, column, kind, _ in placement.unit_map():
        if kind != "X":
            injected[(row, column)] = UNIT_CURRENT
    return nodes, resistors, injected, grounded


def ground_drop():
    """Largest VSS difference between any two units, in volts, with every unit on."""
    nodes, resistors, injected, grounded = ground_network()
    voltage = solve_network(nodes, resistors, injected, grounded)
    levels = [voltage[node] for node in injected]
    return max(levels) - min(levels), sum(injected.values())


def plot(path, gds):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    library = gdstk.read_gds(gds)
    top = next(cell for cell in library.top_level() if cell.name == CELL)
    shown = [(METAL3, "#b39ddb", 0.35), (METAL2, "#1f5fa0", 0.35), (GATPOLY, "#c0392b", 0.85)]
    figure, axes = plt.subplots(figsize=(4.6, 5.8), dpi=90)
    draw_layers(axes, top, shown)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("src_array: gates (red), Metal2 (blue), Metal3 (violet)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the unit array and print its VSS drop")
    parser.add_argument("--out", default="build/gds/src_array.gds")
    parser.add_argument("--plot", help="also draw a picture of the GDS into this PNG")
    args = parser.parse_args(argv)

    # draw
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = draw_array(library)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"src_array: {args.out}, {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um^2")

    # ground drop
    drop, total = ground_drop()
    print(f"src_array: VSS mesh, metal 2 {METAL2_OHM_SQ} and metal 3 {METAL3_OHM_SQ} ohm/sq, "
          f"{total * 1e3:.2f} mA in {round(total / UNIT_CURRENT)} units, VSS taken at the middle of both bars")
    print(f"ground_drop_mv = {drop * 1e3:.4f}")
    if drop * 1e3 > DROP_LIMIT_MV:
        print(f"src_array: ground drop above {DROP_LIMIT_MV} mV")
        return 1

    if args.plot:
        plot(args.plot, args.out)
        print(f"src_array: picture in {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
