"""Switch driver layout, both variants"""

import argparse
import fcntl
import json
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from kit import (ACTIV, CONT, GRID, CONT_SIZE, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5,  # noqa: E402
                 METAL_END_CAP, NWELL, PSD, THICK_OXIDE, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4,
                 VIA_SIZE, Drawing, draw_layers, snap)

KIT_PYTHON = "/opt/eda/bin/python3"

# slave dummy load: the MSB's MIM area and the LSB share on top of it, in um^2
SLAVE_LOAD = 1.3
LSB_SLAVE_SHARE = 5.0


def size_of(size, variant):
    return size[variant] if isinstance(size, dict) else size


# Devices. The cell is two mirror-image halves about a central channel: the upper half (A) holds
# the M, S, AS and GP side, the lower half (B) the MB, SB, ASB and GN side. Every device has its
# gate head on the channel, so that each stub is short; a slot is one column of the cell and holds
# one device a half, the p devices in wells of their own beside the n devices.
# Each entry: slot, half, kind, name, kit device, W and L (MSB, LSB where they differ), and the
# nets on the left strip, the gate and the right strip.
OUTPUT_UP = {"msb": (4.0, 0.45), "lsb": (0.43, 0.45)}
OUTPUT_DOWN = {"msb": (2.8, 0.45), "lsb": (1.0, 0.45)}
DEVICES = [
    (0, "A", "n", "MIN", "nmos", (0.75, 0.13), ("VSS", "D", "DB")),
    (0, "B", "p", "MIP", "pmos", (1.8, 0.13), ("VDD", "D", "DB")),
    (1, "A", "n", "MMC", "nmosHV", (3.0, 0.45), ("VSS", "CK", "TM")),
    (1, "B", "n", "MSC", "nmosHV", (3.0, 0.45), ("VSS", "CKB", "TS")),
    (2, "A", "n", "MMN2", "nmosHV", (8.0, 0.45), ("TM", "DB", "M")),
    (2, "B", "n", "MMN1", "nmosHV", (8.0, 0.45), ("TM", "D", "MB")),
    (3, "A", "n", "MMK1", "nmosHV", (0.3, 0.9), ("VSS", "MB", "M")),
    (3, "B", "n", "MMK2", "nmosHV", (0.3, 0.9), ("VSS", "M", "MB")),
    (4, "A", "p", "MMP1", "pmosHV", (0.5, 0.6), ("M", "MB", "VDDA")),
    (4, "B", "p", "MMP2", "pmosHV", (0.5, 0.6), ("MB", "M", "VDDA")),
    (5, "A", "n", "MSN1", "nmosHV", (3.0, 0.45), ("TS", "M", "S")),
    (5, "B", "n", "MSN2", "nmosHV", (3.0, 0.45), ("TS", "MB", "SB")),
    (6, "A", "n", "MSK1", "nmosHV", (0.3, 0.9), ("VSS", "SB", "S")),
    (6, "B", "n", "MSK2", "nmosHV", (0.3, 0.9), ("VSS", "S", "SB")),
    (7, "A", "p", "MSP1", "pmosHV", (1.5, 0.45), ("S", "SB", "VDDA")),
    (7, "B", "p", "MSP2", "pmosHV", (1.5, 0.45), ("SB", "S", "VDDA")),
    (8, "A", "n", "MAN", "nmosHV", {"msb": (2.4, 0.45), "lsb": (2.0, 0.45)}, ("VSS", "S", "AS")),
    (8, "B", "n", "MBN", "nmosHV", {"msb": (2.4, 0.45), "lsb": (2.0, 0.45)}, ("VSS", "SB", "ASB")),
    (9, "A", "p", "MAP", "pmosHV", {"msb": (0.5, 0.45), "lsb": (0.7, 0.45)}, ("AS", "S", "VDDA")),
    (9, "B", "p", "MBP", "pmosHV", {"msb": (0.5, 0.45), "lsb": (0.7, 0.45)}, ("ASB", "SB", "VDDA")),
    (10, "A", "p", "MUP", "pmosHV", OUTPUT_UP, ("VDDA", "S", "GP")),
    (10, "B", "p", "MUN", "pmosHV", OUTPUT_UP, ("VDDA", "SB", "GN")),
    (11, "A", "p", "MDP", "pmosHV", OUTPUT_DOWN, ("GP", "AS", "VLO")),
    (11, "B", "p", "MDN", "pmosHV", OUTPUT_DOWN, ("GN", "ASB", "VLO")),
]
SLOTS = 12
TALLEST = max(size_of(d[5], v)[0] for d in DEVICES for v in ("msb", "lsb"))
THIN = ("nmos", "pmos")
PAIRS = [("M", "MB"), ("S", "SB"), ("GP", "GN"), ("AS", "ASB"), ("D", "DB"), ("CK", "CKB"), ("TM", "TS")]
COMPLEMENT = {a: b for pair in PAIRS for a, b in (pair, pair[::-1])}
SUPPLIES = {"VSS", "VDDA", "VDD"}

# heights, in um
TAP = 0.40                  # tap Activ, in Metal1 0.05 wider each side
HEAD = 0.48                 # gate head: poly beyond the Activ, contact inside it
HEAD_CONT = (0.25, 0.41)
TRACK_PITCH = 0.70
TRACK_WIDTH = 0.20
CHANNEL_MARGIN = 0.40
WELL = 0.62                 # NW.e1, NW.f1 and the p devices' own well margin
SELECT_TO_TAP = 0.90        # the p devices' pSD ends 0.4 past the Activ

# widths, in um
DEVICE_GAP = 0.55
WELL_GAP = 1.40             # between an n and a p device: the well's margin and its space to N+ Activ
JOG = 0.32                  # a thin device's drain stub steps out past its gate stub
EDGE = 1.0
THIN_GAP = 2.6              # the VDD well and the thin devices clear the VDDA well and the thick oxide

# vertical metal 3 straps through the whole cell: a column of cells joins them by abutment
STRAP_WIDTH = {"CK": 0.5, "CKB": 0.5, "VDD": 0.6, "VDDA": 0.8, "VSS": 0.8, "VLO": 0.6}
JUMPER_WIDTH = 0.24
METAL3_CLEAR = 0.30

# MIM: its own Metal5 plate and a TopMetal1 stem to a TopVia1 over the slave node's track
MIM_PLATE_MARGIN = 0.6      # MIM.c
TOPMETAL_WIDTH = 1.64       # TM1.a, TM1.b
TOPVIA = 0.42               # TV1.a
TOPVIA_IN_METAL5 = 0.10     # TV1.c
TOPVIA_IN_TOPMETAL = 0.42   # TV1.d
STEM_OFFSET = 1.1           # the stem's Metal3 landing clears the VSS strap
LANDING = 0.40              # M2.d to M4.d, least area 0.144 um^2


def pcell_script():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    return f"""
import json, sys
sys.path[:0] = [{str(kit)!r}, {str(kit / 'pycell4klayout-api' / 'source' / 'python')!r}]
import pya, sg13g2_pycell_lib
layout = pya.Layout()
cell = layout.create_cell(sys.argv[1], "SG13_dev", json.loads(sys.argv[2]))
shapes = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    it = cell.begin_shapes_rec(index)
    while not it.at_end():
        polygon = it.shape().polygon
        if polygon is not None:
            points = [[p.x * layout.dbu, p.y * layout.dbu] for p in polygon.transformed(it.trans()).each_point_hull()]
            shapes.append([info.layer, info.datatype, points])
        it.next()
print(json.dumps(shapes))
"""


def kit_device(name, params, cache={}):
    """Shapes of one kit PCell as (layer, datatype, points), taken once per size; pin shapes dropped."""
    key = (name, json.dumps(params, sort_keys=True))
    if key not in cache:
        python = os.environ.get("PYTHON_EXE") or KIT_PYTHON
        # The kit's PCell library writes fixed files under /tmp as it loads, so two builds at
        # once break each other: take a lock around each run.
        with open(Path(tempfile.gettempdir()) / "sg13g2_pycell.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            done = subprocess.run([python, "-c", pcell_script(), name, key[1]], capture_output=True, text=True,
                                  timeout=120)
        if done.returncode != 0:
            raise RuntimeError(f"PCell {name} {params} failed:\n{done.stderr[-2000:]}")
        shapes = [s for s in json.loads(done.stdout) if s[1] == 0]
        if not shapes:
            raise RuntimeError(f"PCell {name} {params} drew nothing")
        cache[key] = shapes
    return cache[key]


def um(value):
    return f"{value:g}u"


class Latch:
    def __init__(self, variant, cell):
        self.variant = variant
        self.cell = cell
        self.draw = Drawing(cell)
        self.stubs = {}      # (half, net) -> list of (facing, x, width, start y)

    # heights

    def floorplan(self, tracks_a, tracks_b):
        """y of every row from the cell's lower edge; the B half mirrors the A half. Outward from the
        channel: devices, well taps (in the p devices' wells only), substrate tie rail."""
        y = {}
        tie_b = (0.30, 0.30 + TAP)
        tap_b = (snap(tie_b[1] + WELL + 0.1 + WELL), snap(tie_b[1] + WELL + 0.1 + WELL + TAP))
        y["edge_b"] = snap(tap_b[1] + SELECT_TO_TAP + TALLEST)                # top of the B devices
        y["band_b"] = snap(y["edge_b"] + HEAD + CHANNEL_MARGIN)              # lowest B track
        y["band_a"] = snap(y["band_b"] + (tracks_b + tracks_a - 1) * TRACK_PITCH)   # highest A track
        y["edge_a"] = snap(y["band_a"] + TRACK_WIDTH + CHANNEL_MARGIN + HEAD)
        tap_a = (snap(y["edge_a"] + TALLEST + SELECT_TO_TAP), snap(y["edge_a"] + TALLEST + SELECT_TO_TAP + TAP))
        tie_a = (snap(tap_a[1] + WELL + 0.1 + WELL), snap(tap_a[1] + WELL + 0.1 + WELL + TAP))
        self.height = snap(tie_a[1] + 0.30)
        y["tie_a"], y["tie_b"], y["tap_a"], y["tap_b"] = tie_a, tie_b, tap_a, tap_b
        self.y = y

    def edge(self, half, kind):
        return self.y[f"edge_{half.lower()}"]

    # devices

    def place(self):
        self.slot_x = []
        x = EDGE
        kinds = {(d[0], d[1]): d[2] for d in DEVICES}
        for slot in range(SLOTS):
            here = [d for d in DEVICES if d[0] == slot]
            if slot == 1:
                x += THIN_GAP
            elif slot > 1 and any(kinds[(slot, h)] != kinds[(slot - 1, h)] for h in "AB"):
                x += WELL_GAP - DEVICE_GAP
            span = 0.0
            for _, _, _, _, kind, size, _ in here:
                longest = max(size_of(size, v)[1] for v in ("msb", "lsb"))
                span = max(span, 0.68 + longest + (JOG if kind in THIN else 0.0))
            self.slot_x.append((snap(x), snap(x + span)))
            x += span + DEVICE_GAP
        self.width = snap(x - DEVICE_GAP + EDGE)
        for slot, half, kind, name, device, size, nets in DEVICES:
            w, l = size_of(size, self.variant)
            self.device(half, kind, device, self.slot_x[slot][0], w, l, nets)

    def device(self, half, kind, device, x, w, l, nets):
        facing = 1 if half == "B" else -1
        edge = self.edge(half, kind)
        bottom = edge - w if facing == 1 else edge
        for layer, datatype, points in kit_device(device, {"w": um(w), "l": um(l), "ng": 1}):
            self.cell.add(gdstk.Polygon([(snap(x + px), snap(bottom + py)) for px, py in points],
                                        layer=layer, datatype=datatype))
        gate = 0.34
        centre = x + gate + l / 2

        # gate head toward the channel
        pad = max(l, 0.30) / 2
        self.draw.box(GATPOLY, x + gate, edge, x + gate + l, edge + facing * HEAD)
        self.draw.box(GATPOLY, centre - pad, edge + facing * 0.18, centre + pad, edge + facing * HEAD)
        cont = sorted((edge + facing * HEAD_CONT[0], edge + facing * HEAD_CONT[1]))
        self.draw.box(CONT, centre - CONT_SIZE / 2, cont[0], centre + CONT_SIZE / 2, cont[1])
        self.draw.box(METAL1, centre - 0.08, cont[0] - METAL_END_CAP, centre + 0.08, cont[1] + METAL_END_CAP)
        self.stub(half, nets[1], facing, centre - 0.08, cont[0] if facing == 1 else cont[1])

        # source and drain strips: supplies to the half's rail, the rest to the channel
        for net, strip in ((nets[0], x + 0.07), (nets[2], x + gate + l + 0.11)):
            if net in SUPPLIES:
                rail = self.rail_edge(half, kind, net)
                far = edge - facing * w
                self.draw.box(METAL1, strip, min(rail, far), strip + 0.16, max(rail, far))
                continue
            if device in THIN:
                # step out past the gate stub, along the Activ's channel-side edge
                step = strip + JOG if strip > centre else strip - JOG
                inner = edge - facing * 0.16
                self.draw.box(METAL1, min(strip, step), min(edge, inner), max(strip, step) + 0.16, max(edge, inner))
                strip = step
            self.stub(half, net, facing, strip, edge)

    def rail_edge(self, half, kind, net):
        """y where a source strip meets its tap's Metal1: the tie rail for n, the well tap for p"""
        low, high = self.y[f"{'tie' if kind == 'n' else 'tap'}_{half.lower()}"]
        return high + 0.05 if half == "B" else low - 0.05

    def stub(self, half, net, facing, x, start):
        self.stubs.setdefault((half, net), []).append((facing, x, 0.16, start))

    # channel

    def spans(self):
        spans = {}
        for key, stubs in self.stubs.items():
            xs = [s[1] for s in stubs] + [s[1] + s[2] for s in stubs]
            spans[key] = [min(xs), max(xs)]
        return spans

    def assign_tracks(self):
        """Band A above band B. S and SB on the outer tracks, next to their devices, GP and GN
        beside them; the rest packed, never beside a complement."""
        spans = self.spans()

        # equal gate lines: both start together and end on the cell's right edge
        start = min(spans[("A", "GP")][0], spans[("B", "GN")][0])
        spans[("A", "GP")] = [start, self.width]
        spans[("B", "GN")] = [start, self.width]
        spans[("A", "D")][0] = 0.0
        for net, x in self.strap_x.items():
            for half in "AB":
                if (half, net) in spans:
                    lo, hi = spans[(half, net)]
                    spans[(half, net)] = [min(lo, x - 0.3), max(hi, x + STRAP_WIDTH[net] + 0.3)]
        for net, x in self.stems().items():
            key = ("A" if net == "S" else "B", net)
            spans[key] = [min(spans[key][0], x - 0.4), max(spans[key][1], x + 0.4)]
        self.track = {}
        for half, fixed in (("A", ["S", "GP"]), ("B", ["SB", "GN"])):
            nets = [net for h, net in spans if h == half]
            order = fixed + sorted(n for n in nets if n not in fixed)
            tracks = []
            for net in order:
                lo, hi = spans[(half, net)]
                k = len(tracks) if net in fixed else 0
                while True:
                    if k == len(tracks):
                        tracks.append([])
                    free = net in fixed or all(hi + 1.0 < a or lo - 1.0 > b for _, a, b in tracks[k])
                    apart = all(other != COMPLEMENT.get(net) or hi < a or lo > b
                                for j in (k - 1, k + 1) if 0 <= j < len(tracks) for other, a, b in tracks[j])
                    if free and apart:
                        tracks[k].append((net, lo, hi))
                        self.track[(half, net)] = k
                        break
                    k += 1
            setattr(self, f"count_{half}", len(tracks))
        self.span = spans

    def track_y(self, half, net):
        k = self.track[(half, net)]
        if half == "A":
            return snap(self.y["band_a"] - k * TRACK_PITCH)
        return snap(self.y["band_b"] + k * TRACK_PITCH)

    def choose_jumpers(self):
        """A Metal3 jumper joins the A and B tracks of a net, clear of the straps and each other."""
        taken = [(x, x + STRAP_WIDTH[net]) for net, x in self.strap_x.items()]
        for net, x in self.stems().items():
            taken.append((x - LANDING / 2, x + LANDING / 2))
        self.jumper_x = {}
        both = sorted(net for half, net in self.span if half == "A" and ("B", net) in self.span)
        for net in both:
            if net in self.strap_x:
                continue
            lo = max(self.span[("A", net)][0], self.span[("B", net)][0])
            hi = min(self.span[("A", net)][1], self.span[("B", net)][1])
            centre = (lo + hi) / 2
            candidates = sorted((snap(EDGE + 0.05 * k) for k in range(int((self.width - 2 * EDGE) / 0.05))),
                                key=lambda c: (not (lo <= c <= hi - JUMPER_WIDTH), abs(c - centre)))
            for x in candidates:
                if all(x + JUMPER_WIDTH + METAL3_CLEAR <= a or x - METAL3_CLEAR >= b for a, b in taken):
                    self.jumper_x[net] = x
                    taken.append((x, x + JUMPER_WIDTH))
                    break
            else:
                raise RuntimeError(f"no room for the {net} jumper")

    def draw_channel(self):
        for (half, net), (lo, hi) in self.span.items():
            y = self.track_y(half, net)
            if net in self.jumper_x:
                lo, hi = min(lo, self.jumper_x[net] - 0.3), max(hi, self.jumper_x[net] + JUMPER_WIDTH + 0.3)
            self.draw.box(METAL2, lo - 0.1, y, hi + 0.1 if hi < self.width else hi, y + TRACK_WIDTH)
        for (half, net), stubs in self.stubs.items():
            y = self.track_y(half, net)
            for facing, x, width, start in stubs:
                via_x = x + width / 2 - VIA_SIZE / 2
                via_y = y + (TRACK_WIDTH - VIA_SIZE) / 2
                low, high = (start, via_y + VIA_SIZE + METAL_END_CAP) if facing == 1 else (via_y - METAL_END_CAP, start)
                self.draw.box(METAL1, x, low, x + width, high)
                self.draw.box(METAL1, via_x - 0.01, via_y - METAL_END_CAP, via_x + VIA_SIZE + 0.01,
                              via_y + VIA_SIZE + METAL_END_CAP)
                self.draw.box(VIA1, via_x, via_y, via_x + VIA_SIZE, via_y + VIA_SIZE)
        for net, x in self.jumper_x.items():
            low = self.track_y("B", net) + TRACK_WIDTH / 2
            high = self.track_y("A", net) + TRACK_WIDTH / 2
            centre = x + JUMPER_WIDTH / 2
            self.draw.box(METAL3, x, low - VIA_SIZE / 2 - METAL_END_CAP, x + JUMPER_WIDTH, high + VIA_SIZE / 2 + METAL_END_CAP)
            self.via(VIA2, centre, low)
            self.via(VIA2, centre, high)

    # rails, wells and markers

    def wells(self, half):
        """Runs of neighbouring p slots in a half, each one well: (first slot, last slot)"""
        slots = sorted(d[0] for d in DEVICES if d[1] == half and d[2] == "p")
        runs = []
        for slot in slots:
            if runs and runs[-1][1] == slot - 1 and slot != 1:
                runs[-1][1] = slot
            else:
                runs.append([slot, slot])
        return runs

    def draw_rails(self):
        left, right = EDGE / 2, self.width - EDGE / 2
        thick = self.slot_x[1][0] - 1.0
        for half in "AB":
            facing = 1 if half == "B" else -1
            edge = self.y[f"edge_{half.lower()}"]
            tap = self.y[f"tap_{half.lower()}"]
            tie = self.y[f"tie_{half.lower()}"]

            # each run of p devices in its own well, with its tap on the outer side
            for first, last in self.wells(half):
                x0, x1 = self.slot_x[first][0], self.slot_x[last][1]
                outer = tap[0] - WELL if half == "B" else tap[1] + WELL
                self.draw.box(NWELL, x0 - WELL, edge + facing * WELL, x1 + WELL, outer)
                self.draw.box(PSD, x0 - 0.18, edge + facing * 0.4, x1 + 0.18, edge - facing * (TALLEST + 0.4))
                self.draw.box(ACTIV, x0, tap[0], x1, tap[1])
                self.draw.box(METAL1, x0, tap[0] - 0.05, x1, tap[1] + 0.05)
                self.contact_row(x0, x1, tap)
                if first == 0:
                    continue
                for k in range(max(1, int((x1 - x0) / 0.6))):
                    self.via(VIA1, x0 + 0.3 + k * 0.6, sum(tap) / 2)

            # VDDA on metal 2 along the well taps, clear of the thin device's VDD well
            start = self.slot_x[1][0] - 0.3
            self.draw.box(METAL2, start, tap[0] - 0.05, right, tap[1] + 0.05)

            # substrate tie rail, split where the thick oxide begins
            for lo, hi in ((left, thick - 0.4), (thick + 0.4, right)):
                self.draw.box(ACTIV, lo, tie[0], hi, tie[1])
                self.draw.box(PSD, lo - 0.03, tie[0] - 0.03, hi + 0.03, tie[1] + 0.03)
                self.contact_row(lo, hi, tie)
            self.draw.box(METAL1, left, tie[0] - 0.05, right, tie[1] + 0.05)

        # one thick-oxide marker over every thick device
        self.draw.box(THICK_OXIDE, thick, 0.0, self.width, self.height)

    def contact_row(self, lo, hi, band):
        y = (band[0] + band[1] - CONT_SIZE) / 2
        x = lo + 0.12
        while x + CONT_SIZE <= hi - 0.12:
            self.draw.box(CONT, x, y, x + CONT_SIZE, y + CONT_SIZE)
            x += 0.5

    # straps and ports

    def choose_straps(self):
        slot = self.slot_x
        self.strap_x = {
            "VDD": slot[0][0] + 0.2,
            "CK": slot[1][0] - 0.9,
            "CKB": slot[2][1] - 0.1,
            "VDDA": slot[4][1] + 0.1,
            "VSS": (slot[8][1] + slot[9][0]) / 2 - 0.4,
            "VLO": slot[11][1] + 0.1,
        }

    def draw_straps(self):
        for net, x in self.strap_x.items():
            width = STRAP_WIDTH[net]
            centre = x + width / 2
            self.draw.box(METAL3, x, 0, x + width, self.height)
            self.draw.pin(METAL3, net, x, self.height - 1.0, x + width, self.height)
            for half in "AB":
                if (half, net) in self.span:
                    self.via(VIA2, centre, self.track_y(half, net) + TRACK_WIDTH / 2)
            if net == "VSS":
                for half in "AB":
                    self.stack(centre, sum(self.y[f"tie_{half.lower()}"]) / 2, (VIA1, VIA2))
            elif net == "VDDA":
                for half in "AB":
                    self.via(VIA2, centre, sum(self.y[f"tap_{half.lower()}"]) / 2)
            elif net == "VDD":
                self.stack(centre, sum(self.y["tap_b"]) / 2, (VIA1, VIA2))
        y = self.track_y("A", "D")
        self.draw.pin(METAL2, "D", 0, y, 0.6, y + TRACK_WIDTH)
        for half, net in (("A", "GP"), ("B", "GN")):
            y = self.track_y(half, net)
            self.draw.pin(METAL2, net, self.width - 0.6, y, self.width, y + TRACK_WIDTH)

    def via(self, layer, cx, cy):
        x, y = snap(cx - VIA_SIZE / 2), snap(cy - VIA_SIZE / 2)
        self.draw.box(layer, x, y, x + VIA_SIZE, y + VIA_SIZE)

    def stack(self, cx, cy, vias, on_track=False):
        """Vias at one place with a metal landing between each pair; on a track, the track is the
        Metal2 landing, because a square one would come too near the next track."""
        metals = {VIA1: (METAL1, METAL2), VIA2: (METAL2, METAL3), VIA3: (METAL3, METAL4), VIA4: (METAL4, METAL5)}
        for layer in vias:
            self.via(layer, cx, cy)
            for metal in metals[layer]:
                if metal == METAL2 and on_track:
                    continue
                half = LANDING / 2 if metal in (METAL2, METAL3, METAL4) else VIA_SIZE / 2 + METAL_END_CAP
                self.draw.box(metal, cx - half, cy - half, cx + half, cy + half)

    # dummy loads

    def stems(self):
        """x of each load's TopMetal1 stem, beside the VSS strap"""
        centre = self.strap_x["VSS"] + STRAP_WIDTH["VSS"] / 2
        return {"S": centre + STEM_OFFSET, "SB": centre + STEM_OFFSET}

    def draw_loads(self):
        area = SLAVE_LOAD + (LSB_SLAVE_SHARE if self.variant == "lsb" else 0.0)
        # the least square that holds the area, on the grid (MIM.f: at least 1.3 um^2)
        side = math.ceil(math.sqrt(area) / GRID - 1e-6) * GRID
        self.load_side = side
        strap = self.strap_x["VSS"] + STRAP_WIDTH["VSS"] / 2
        cover = max(TOPMETAL_WIDTH, side + 0.12)
        for half, net in (("A", "S"), ("B", "SB")):
            # the MIM beyond the node's track, away from the channel
            facing = 1 if half == "A" else -1
            track = self.track_y(half, net) + TRACK_WIDTH / 2
            stem_x = self.stems()[net]
            land = TOPVIA / 2 + TOPVIA_IN_METAL5
            near = track + facing * (land + 0.4 + MIM_PLATE_MARGIN)
            cy = near + facing * side / 2
            x0, y0 = stem_x - side / 2, cy - side / 2
            for layer, datatype, points in kit_device("cmim", {"w": um(side), "l": um(side)}):
                self.cell.add(gdstk.Polygon([(snap(x0 + px), snap(y0 + py)) for px, py in points],
                                            layer=layer, datatype=datatype))
            self.draw.box(TOPMETAL1, stem_x - cover / 2, cy - cover / 2, stem_x + cover / 2, cy + cover / 2)

            # plate out to the VSS strap
            plate = sorted((near - facing * MIM_PLATE_MARGIN, near + facing * (side + MIM_PLATE_MARGIN)))
            self.draw.box(METAL5, strap - 0.5, plate[0], x0 + side + MIM_PLATE_MARGIN, plate[1])
            self.stack(strap, (plate[0] + plate[1]) / 2, (VIA3, VIA4))

            # top plate down a TopMetal1 stem to the node's track
            self.draw.box(METAL5, stem_x - land, track - land, stem_x + land, track + land)
            self.draw.box(TOPVIA1, stem_x - TOPVIA / 2, track - TOPVIA / 2, stem_x + TOPVIA / 2, track + TOPVIA / 2)
            reach = track - facing * (TOPVIA / 2 + TOPVIA_IN_TOPMETAL)
            self.draw.box(TOPMETAL1, stem_x - TOPMETAL_WIDTH / 2, min(reach, cy), stem_x + TOPMETAL_WIDTH / 2, max(reach, cy))
            self.stack(stem_x, track, (VIA2, VIA3, VIA4), on_track=True)

    def build(self):
        # first pass finds the tracks, then the rows are set around them
        for tracks in ((6, 6), None):
            if tracks is None:
                tracks = (self.count_A, self.count_B)
                for polygon in list(self.cell.polygons):
                    self.cell.remove(polygon)
            self.stubs = {}
            self.floorplan(*tracks)
            self.place()
            self.choose_straps()
            self.assign_tracks()
        self.choose_jumpers()
        self.draw_channel()
        self.draw_rails()
        self.draw_straps()
        self.draw_loads()
        self.tracks = self.count_A + self.count_B
        return self


def draw(variant):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(f"latch_drv_{variant}")
    latch = Latch(variant, cell).build()
    return library, latch


def plot(path, gds_files):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = [(NWELL, "#dddddd", 0.5), (ACTIV, "#2e8b57", 0.6), (GATPOLY, "#c0392b", 0.85),
             (METAL1, "#1f5fa0", 0.3), (METAL2, "#6a5acd", 0.35), (METAL3, "#b39ddb", 0.35),
             (TOPMETAL1, "#e6a23c", 0.3)]
    figure, axes_list = plt.subplots(1, len(gds_files), figsize=(3.4 * len(gds_files), 3.6), dpi=80)
    for axes, gds in zip(axes_list, gds_files):
        library = gdstk.read_gds(gds)
        top = library.top_level()[0]
        draw_layers(axes, top, shown)
        axes.set_title(top.name, fontsize=9)
        axes.set_xlabel("x (um)", fontsize=7)
        axes.tick_params(labelsize=7)
    figure.suptitle("Activ green, gates red, Metal1 to Metal3 blue, TopMetal1 orange", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw latch_drv_msb or latch_drv_lsb")
    parser.add_argument("variant", choices=["msb", "lsb"], nargs="?")
    parser.add_argument("--out")
    parser.add_argument("--plot", nargs="+", metavar="GDS", help="draw a picture of these GDS files into --out")
    args = parser.parse_args(argv)

    if args.plot:
        plot(args.out, args.plot)
        print(f"latch_drv: picture in {args.out}")
        return 0
    if not args.variant or not args.out:
        parser.error("give a variant and --out")

    # draw
    library, latch = draw(args.variant)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"latch_drv_{args.variant}: {args.out}, {latch.width:.2f} x {latch.height:.2f} um, "
          f"{latch.tracks} tracks, slave MIM {latch.load_side:.3f} um square")
    return 0


if __name__ == "__main__":
    sys.exit(main())
