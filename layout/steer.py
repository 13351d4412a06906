"""Steering cell layouts"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from kit import (ACTIV, CONT, CONT_IN_ACTIV, CONT_IN_POLY, CONT_SIZE, CONT_SPACE, CONT_TO_GATE,  # noqa: E402
                 GATPOLY, METAL1, METAL2, METAL3, METAL_END_CAP, POLY_END_CAP, PSD, THICK_OXIDE, VIA1,
                 VIA2, VIA_SIZE, Drawing, draw_layers, snap)


@dataclass(frozen=True)
class Variant:
    name: str
    cascode_finger: float    # width of one cascode finger
    cascode_ng: int
    switch_finger: float     # width of one switch finger
    switch_ng: int           # fingers of each switch


# Fingers run along x, stacked in y, so the cascode and the pair share one finger pitch and the
# cascode's drain strips line up with the pair's common-source strips.
VARIANTS = {
    "steer_msb": Variant("steer_msb", cascode_finger=20.0, cascode_ng=4, switch_finger=6.0, switch_ng=2),
    "steer_lsb": Variant("steer_lsb", cascode_finger=5.0, cascode_ng=1, switch_finger=0.75, switch_ng=1),
}

# finger pitch in y
GATE_L = 0.45
END_STRIP = CONT_IN_ACTIV + CONT_SIZE + CONT_TO_GATE
MID_STRIP = 2 * CONT_TO_GATE + CONT_SIZE
CONT_PITCH = CONT_SIZE + CONT_SPACE

# columns in x, shared by both cells so that they tile in one column
RING_WIDTH = 0.36
SRC_BAR = (1.50, 2.00)
CASCODE_RIGHT = 22.4
GAP = 1.6
COM_LINK_X = CASCODE_RIGHT + 0.95
SWITCH_LEFT = CASCODE_RIGHT + GAP
PAIR_SPAN = 6.0         # the MSB pair's finger; the LSB pair is centred in it
SWITCH_CENTRE = SWITCH_LEFT + PAIR_SPAN / 2
OUT_OFFSET = 1.5
STRAP_WIDTH = 1.0
VIA_STEP = 0.41
PAD_LENGTH = 0.40       # M1.d: 0.09 um^2 at 0.26 um high
GATE_HEAD = CONT_SIZE + 0.14 + CONT_IN_POLY     # Cnt.e: gate contact 0.14 from Activ
GN_VIA_X = SWITCH_LEFT + PAIR_SPAN + 0.6
GP_VIA_X = SWITCH_LEFT + PAIR_SPAN + 1.3
BAR_WIDTH = 0.4
RING_INNER_RIGHT = GP_VIA_X + 0.7
CELL_WIDTH = RING_INNER_RIGHT + RING_WIDTH

# dummy poly and the thick-oxide marker
DUMMY_SPACE = 0.10
DUMMY_CONT_X = 0.80
TGO_MARGIN = 0.6
RING_SPACE_Y = 0.35      # beyond the marker: TGO.b 0.27


def strips(count_gates):
    """(y0, y1) of each diffusion strip and each gate, bottom to top, for a row of gates."""
    diffusions, gates = [], []
    y = 0.0
    for k in range(count_gates + 1):
        width = END_STRIP if k in (0, count_gates) else MID_STRIP
        diffusions.append((snap(y), snap(y + width)))
        y += width
        if k < count_gates:
            gates.append((snap(y), snap(y + GATE_L)))
            y += GATE_L
    return diffusions, gates


def contact_y(diffusion, index, count):
    """Lower edge of a strip's contacts: CONT_TO_GATE from every gate beside it."""
    y0, y1 = diffusion
    if index == 0:
        return snap(y0 + CONT_IN_ACTIV)
    if index == count - 1:
        return snap(y1 - CONT_IN_ACTIV - CONT_SIZE)
    return snap((y0 + y1 - CONT_SIZE) / 2)


def pair_nets(ng):
    """Strip nets and gate nets of the pair: OUTP | A | COM | B | OUTN | B | COM | A | OUTP for ng 2."""
    if ng == 2:
        return ["OUTP", "COM", "OUTN", "COM", "OUTP"], ["GP", "GN", "GN", "GP"]
    if ng == 1:
        return ["OUTP", "COM", "OUTN"], ["GP", "GN"]
    raise ValueError(f"switch ng {ng}")


def cascode_nets(ng, pair_strips):
    """Strip nets of the cascode, aligned with the pair's strips: drains on COM's rows."""
    nets = ["SRC" if k % 2 == 0 else "COM" for k in range(ng + 1)]
    for k, net in enumerate(nets):
        if net == "COM" and (k >= len(pair_strips) or pair_strips[k] != "COM"):
            raise ValueError(f"cascode drain strip {k} off the pair's common-source rows")
    return nets


def contact_row(draw, x0, x1, y):
    xs = np.arange(x0 + CONT_IN_ACTIV, x1 - CONT_IN_ACTIV - CONT_SIZE + 1e-9, CONT_PITCH)
    for x in xs:
        draw.box(CONT, x, y, x + CONT_SIZE, y + CONT_SIZE)
    return xs[0], xs[-1] + CONT_SIZE


def via_patch(draw, layers, x, y_centre, count=2):
    """Via stack from metal 1 up to the last layer at x, centred on a strip: patches with end caps."""
    y = y_centre - VIA_SIZE / 2
    xs = [x + k * VIA_STEP for k in range(count)]
    x0, x1 = xs[0] - METAL_END_CAP, xs[-1] + VIA_SIZE + METAL_END_CAP
    draw.box(METAL1, x0, y - 0.01, x1, y + VIA_SIZE + 0.01)
    for level, via in enumerate(layers):
        draw.vias(via, xs, [y])
        if level < len(layers) - 1:
            draw.box(METAL2, x0, y_centre - 0.145, x1, y_centre + 0.145)


def gate_head(draw, x_edge, gate, x_via):
    """Gate contact past the Activ's right edge and metal 1 out to a via at x_via."""
    y0, y1 = gate
    centre = (y0 + y1) / 2
    draw.box(GATPOLY, x_edge, y0, x_edge + GATE_HEAD, y1)
    cx = x_edge + 0.14
    draw.box(CONT, cx, centre - CONT_SIZE / 2, cx + CONT_SIZE, centre + CONT_SIZE / 2)
    right = max(cx - 0.065 + PAD_LENGTH, x_via + VIA_SIZE + METAL_END_CAP)
    draw.box(METAL1, cx - 0.065, centre - 0.13, right, centre + 0.13)
    draw.box(VIA1, x_via, centre - VIA_SIZE / 2, x_via + VIA_SIZE, centre + VIA_SIZE / 2)


def draw_cell(library, variant):
    cell = library.new_cell(variant.name)
    draw = Drawing(cell)
    pair_strip_nets, pair_gate_nets = pair_nets(variant.switch_ng)
    pair_diffusions, pair_gates = strips(2 * variant.switch_ng)
    cascode_diffusions, cascode_gates = strips(variant.cascode_ng)
    cascode_strip_nets = cascode_nets(variant.cascode_ng, pair_strip_nets)
    top = max(pair_diffusions[-1][1], cascode_diffusions[-1][1])

    # place the cascode on the array side and the pair centred between the output straps
    cascode_x = (CASCODE_RIGHT - variant.cascode_finger, CASCODE_RIGHT)
    switch_x = (snap(SWITCH_CENTRE - variant.switch_finger / 2), snap(SWITCH_CENTRE + variant.switch_finger / 2))
    draw.box(ACTIV, cascode_x[0], 0, cascode_x[1], cascode_diffusions[-1][1])
    draw.box(ACTIV, switch_x[0], 0, switch_x[1], pair_diffusions[-1][1])
    for gate in cascode_gates:
        draw.box(GATPOLY, cascode_x[0] - POLY_END_CAP, gate[0], cascode_x[1], gate[1])
    for gate in pair_gates:
        draw.box(GATPOLY, switch_x[0] - POLY_END_CAP, gate[0], switch_x[1], gate[1])

    # contact every source and drain strip
    count = len(cascode_diffusions)
    strip_ends = {}
    for k, diffusion in enumerate(cascode_diffusions):
        y = contact_y(diffusion, k, count)
        first, last = contact_row(draw, *cascode_x, y)
        strip_ends[("cascode", k)] = (first, last, y)
    count = len(pair_diffusions)
    for k, diffusion in enumerate(pair_diffusions):
        y = contact_y(diffusion, k, count)
        first, last = contact_row(draw, *switch_x, y)
        strip_ends[("pair", k)] = (first, last, y)

    # join the cascode's sources on the SRC bar
    for k, net in enumerate(cascode_strip_nets):
        first, last, y = strip_ends[("cascode", k)]
        if net == "SRC":
            draw.box(METAL1, SRC_BAR[0] - METAL_END_CAP, y, last + METAL_END_CAP, y + CONT_SIZE)
            via_patch(draw, [VIA1], SRC_BAR[0] + 0.055, y + CONT_SIZE / 2, count=1)
    source_rows = [strip_ends[("cascode", k)][2] for k, n in enumerate(cascode_strip_nets) if n == "SRC"]
    draw.box(METAL2, *(SRC_BAR[0], min(source_rows) - 0.2), *(SRC_BAR[1], max(source_rows) + CONT_SIZE + 0.2))
    draw.pin(METAL2, "SRC", SRC_BAR[0], min(source_rows) - 0.2, SRC_BAR[1], max(source_rows) + CONT_SIZE + 0.2)

    # run the cascode's drain strips straight on into the pair's COM strips, and take the
    # pair's drains to the output straps
    for k, net in enumerate(pair_strip_nets):
        first, last, y = strip_ends[("pair", k)]
        if net == "COM":
            start = strip_ends[("cascode", k)][0]
            draw.box(METAL1, start - METAL_END_CAP, y, last + METAL_END_CAP, y + CONT_SIZE)
        elif net == "OUTP":
            x_via = SWITCH_CENTRE - OUT_OFFSET - VIA_STEP / 2 - VIA_SIZE / 2
            left = min(first, x_via) - METAL_END_CAP
            draw.box(METAL1, left, y, last + METAL_END_CAP, y + CONT_SIZE)
            via_patch(draw, [VIA1, VIA2], x_via, y + CONT_SIZE / 2)
        else:
            x_via = SWITCH_CENTRE + OUT_OFFSET - VIA_STEP / 2 - VIA_SIZE / 2
            right = max(last, x_via + VIA_STEP + VIA_SIZE) + METAL_END_CAP
            draw.box(METAL1, first - METAL_END_CAP, y, right, y + CONT_SIZE)
            via_patch(draw, [VIA1, VIA2], x_via, y + CONT_SIZE / 2)

    # join the MSB's two COM rows in the gap, clear of the pair
    com_rows = [strip_ends[("pair", k)][2] + CONT_SIZE / 2 for k, n in enumerate(pair_strip_nets) if n == "COM"]
    if len(com_rows) > 1:
        for y in com_rows:
            via_patch(draw, [VIA1], COM_LINK_X, y, count=1)
        centre = COM_LINK_X + VIA_SIZE / 2
        draw.box(METAL2, centre - 0.15, min(com_rows) - 0.15, centre + 0.15, max(com_rows) + 0.15)

    # bring the cascode gates to the VBC line in the gap
    vbc_via_x = cascode_x[1] + 0.14 + CONT_SIZE / 2 - VIA_SIZE / 2
    for gate in cascode_gates:
        gate_head(draw, cascode_x[1], gate, vbc_via_x)

    # bring the switch gates out at the latch side, each to its own bar
    for gate, net in zip(pair_gates, pair_gate_nets):
        gate_head(draw, switch_x[1], gate, GP_VIA_X if net == "GP" else GN_VIA_X)

    # tie the dummy poly below and above the devices to the substrate ring
    bottom, ceiling = outline(variant)
    dummy_right = switch_x[1] + GATE_HEAD
    dummies = [(-DUMMY_SPACE - GATE_L, -DUMMY_SPACE), (top + DUMMY_SPACE, top + DUMMY_SPACE + GATE_L)]
    for y0, y1 in dummies:
        draw.box(GATPOLY, DUMMY_CONT_X - CONT_IN_POLY, y0, dummy_right, y1)
        centre = (y0 + y1) / 2
        draw.box(CONT, DUMMY_CONT_X, centre - CONT_SIZE / 2, DUMMY_CONT_X + CONT_SIZE, centre + CONT_SIZE / 2)
        draw.box(METAL1, 0, centre - 0.13, DUMMY_CONT_X + CONT_SIZE + 0.065, centre + 0.13)
    draw_ring(draw, bottom, ceiling)

    # cover both devices with the thick-oxide marker
    draw.box(THICK_OXIDE, cascode_x[0] - TGO_MARGIN, -TGO_MARGIN, switch_x[1] + TGO_MARGIN, top + TGO_MARGIN)

    # run OUTP and OUTN on metal 3 and VBC on metal 2 across the cell, so stacked cells join
    for net, centre in (("OUTP", SWITCH_CENTRE - OUT_OFFSET), ("OUTN", SWITCH_CENTRE + OUT_OFFSET)):
        x0, x1 = centre - STRAP_WIDTH / 2, centre + STRAP_WIDTH / 2
        draw.box(METAL3, x0, bottom, x1, ceiling)
        draw.pin(METAL3, net, x0, bottom, x1, bottom + 1.0)
    vbc_centre = vbc_via_x + VIA_SIZE / 2
    draw.box(METAL2, vbc_centre - BAR_WIDTH / 2, bottom, vbc_centre + BAR_WIDTH / 2, ceiling)
    draw.pin(METAL2, "VBC", vbc_centre - BAR_WIDTH / 2, bottom, vbc_centre + BAR_WIDTH / 2, bottom + 1.0)

    # draw the gate bars
    for net, x_via in (("GP", GP_VIA_X), ("GN", GN_VIA_X)):
        rows = [(g[0] + g[1]) / 2 for g, n in zip(pair_gates, pair_gate_nets) if n == net]
        x0, x1 = x_via + VIA_SIZE / 2 - BAR_WIDTH / 2, x_via + VIA_SIZE / 2 + BAR_WIDTH / 2
        y0, y1 = min(rows) - 0.3, max(rows) + 0.3
        draw.box(METAL2, x0, y0, x1, y1)
        draw.pin(METAL2, net, x0, y0, x1, y1)
    return cell


def draw_ring(draw, bottom, ceiling):
    """p+ substrate ring on the cell's outline, metal 1 over it, labelled VSS."""
    width = RING_WIDTH
    sides = [(0, bottom, CELL_WIDTH, bottom + width), (0, ceiling - width, CELL_WIDTH, ceiling),
             (0, bottom, width, ceiling), (CELL_WIDTH - width, bottom, CELL_WIDTH, ceiling)]
    for x0, y0, x1, y1 in sides:
        draw.box(ACTIV, x0, y0, x1, y1)
        draw.box(METAL1, x0, y0, x1, y1)
    draw.box(PSD, -0.03, bottom - 0.03, CELL_WIDTH + 0.03, bottom + width + 0.03)
    draw.box(PSD, -0.03, ceiling - width - 0.03, CELL_WIDTH + 0.03, ceiling + 0.03)
    draw.box(PSD, -0.03, bottom - 0.03, width + 0.03, ceiling + 0.03)
    draw.box(PSD, CELL_WIDTH - width - 0.03, bottom - 0.03, CELL_WIDTH + 0.03, ceiling + 0.03)

    # contact the ring, off its corners
    inset = (width - CONT_SIZE) / 2
    for y in (bottom + inset, ceiling - width + inset):
        for x in np.arange(width + 0.1, CELL_WIDTH - width - 0.1 - CONT_SIZE, CONT_PITCH):
            draw.box(CONT, x, y, x + CONT_SIZE, y + CONT_SIZE)
    for x in (inset, CELL_WIDTH - width + inset):
        for y in np.arange(bottom + inset, ceiling - inset - CONT_SIZE + 1e-9, CONT_PITCH):
            draw.box(CONT, x, y, x + CONT_SIZE, y + CONT_SIZE)
    draw.pin(METAL1, "VSS", width, bottom, width + 2.0, bottom + width)


def outline(variant):
    """(bottom, ceiling) of a cell's substrate ring: cells in a column abut on these edges."""
    pair_diffusions, _ = strips(2 * variant.switch_ng)
    cascode_diffusions, _ = strips(variant.cascode_ng)
    top = max(pair_diffusions[-1][1], cascode_diffusions[-1][1])
    margin = TGO_MARGIN + RING_SPACE_Y + RING_WIDTH
    return snap(-margin), snap(top + margin)


def draw_column(library, names):
    """Cells stacked bottom to top on their ring edges, as they tile beside the array."""
    cells = {name: draw_cell(library, VARIANTS[name]) for name in sorted(set(names))}
    column = library.new_cell("steer_column")
    y = 0.0
    for name in names:
        bottom, ceiling = outline(VARIANTS[name])
        column.add(gdstk.Reference(cells[name], (0, snap(y - bottom))))
        y += ceiling - bottom
    return column


def cell_size(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


def plot(path, gds_files):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = [(ACTIV, "#2e8b57", 0.45), (GATPOLY, "#c0392b", 0.8), (METAL1, "#1f5fa0", 0.30),
             (METAL2, "#e08e0b", 0.35), (METAL3, "#8e44ad", 0.35)]
    figure, axes = plt.subplots(len(gds_files), 1, figsize=(7.0, 4.2), dpi=100)
    for axis, gds in zip(np.atleast_1d(axes), gds_files):
        library = gdstk.read_gds(str(gds))
        top = library.top_level()[0]
        width, height = draw_layers(axis, top, shown)
        axis.set_title(f"{top.name}: {width:.2f} x {height:.2f} um", fontsize=9)
        axis.tick_params(labelsize=7)
    np.atleast_1d(axes)[-1].set_xlabel("x (um); Activ green, poly red, Metal1 blue, Metal2 orange, Metal3 violet",
                                       fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a steering cell")
    parser.add_argument("cell", nargs="?", choices=sorted(VARIANTS))
    parser.add_argument("--out", help="GDS to write")
    parser.add_argument("--plot", nargs="+", metavar="GDS", help="draw these GDS files into --png")
    parser.add_argument("--png", default="doc/plots/steer_layout.png")
    parser.add_argument("--column", nargs="+", metavar="CELL", choices=sorted(VARIANTS),
                        help="with --out, stack these cells bottom to top instead")
    args = parser.parse_args(argv)

    # draw a picture of built cells
    if args.plot:
        plot(args.png, args.plot)
        print(f"steer: picture in {args.png}")
        return 0
    if args.column and args.out:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        column = draw_column(library, args.column)
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(args.out)
        width, height = cell_size(column)
        print(f"steer_column: {args.out}, {len(args.column)} cells, {width:.2f} x {height:.2f} um")
        return 0
    if not args.cell or not args.out:
        parser.error("a cell and --out are needed to draw")

    # draw one cell
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = draw_cell(library, VARIANTS[args.cell])
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    width, height = cell_size(cell)
    print(f"{args.cell}: {args.out}, {width:.2f} x {height:.2f} um, {width * height:.1f} um^2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
