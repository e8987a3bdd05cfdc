"""Lizard-Ohm drawn blocks from the kit's PCells: the core (csa_ota, reset_switch, servo), the bias and the differentiator"""

import argparse
import math
import os
import shutil
import sys
import tempfile
import types
from collections import Counter

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402

# The kit's PCell library writes a preprocessed module to a fixed name in the temporary folder and removes it
# when imported; two drawings at once (make -j, or signoff's fault builds side by side) remove each other's
# file, so each run imports it with a temporary folder of its own (doc/failures.rst).
tempfile.tempdir = tempfile.mkdtemp(prefix="lizard_ohm_pycell_")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = None

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

# layers
ACTIV, GATPOLY, CONT, NSD, PSD, NWELL = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0)
SALBLOCK, EXTBLOCK, BOUNDARY = (28, 0), (111, 0), (189, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN, TEXT = 2, 25

# rules and pitches, um
GRID = 0.005
VIA_SIZE, VIA_SPACE = 0.19, 0.22
CONT_SIZE, CONT_SPACE = 0.16, 0.18
TRACK = 0.30
SLOT = 0.60
STRAP = 0.21
GATE_GAP = 0.36
GATE_BAR = 0.36
POLY_OVER = 0.09
DEVICE_GAP = 0.50
ROW_GAP = 0.60
CHANNEL_TRACKS = 16
PAD = 0.40
STACK_PITCH = 2.0
RES_PITCH = 1.0

# block floorplans
PAIR_ROWS = 2
FOLD_ROWS = 4
PLATE_GAP = 5.0

# core floorplan: a bus of Metal5 lines under the blocks, the port labels at its left end
BUS = ["PD", "PDB", "RST", "BOOST", "IB_SERVO", "IB_CSA", "SENSE", "DRIVE", "VCM", "VDD", "VSS"]
BUS_PITCH, BUS_WIDTH = 1.0, 0.4
SERVO_NETS = {"VDD": "VDD", "VSS": "VSS", "CSAOUT": "SENSE", "VCM": "VCM", "IN": "IN", "IBN": "IB_SERVO",
              "RST": "RST", "BOOST": "BOOST", "PD": "PD", "PDB": "PDB"}
OTA_NETS = {"VDD": "VDD", "VSS": "VSS", "INP": "VCM", "INN": "IN", "OUT": "DRIVE", "IBN": "IB_CSA",
            "PD": "PD", "PDB": "PDB", "RST": "RST"}
RESET_NETS = {"VDD": "VDD", "VSS": "VSS", "IN": "IN", "CSAOUT": "CSAOUT", "VCM": "VCM", "RST": "RST"}
RESET_GAP = 4.0

# differentiator floorplan
# R_f in ten segments: each joint adds two heads, and the ten simulate 0.63 % over the schematic's one device.
FEEDBACK_SEGMENT = 40.0
CD_SLOT = 2.8
STRIP_GAP = 2.0
STRAP_WIDTH = 2.0

# servo floorplan
# The RST columns sit at the far end from boost_late_b. The start-up switches' wires leave from there to the
# integral branch's loads, and beside boost_late_b one of them picked up 1.3 fF, which kicked the fixed share's
# source copy by 14 % at BOOST's fall.
SWITCHING = ["boost_late", "boost_late_b", "BOOST", "boost_b", "RST", "rst_b"]
QUIET = ["sink_mirror", "source_mirror", "gate_n", "hold", "integ", "control", "extra", "CSAOUT"]
# nets whose tracks, like the quiet nets', keep a track's room from a switching net's: C_s's plate, R_b's middle and VCM
HELD = ["hold_plate", "boost_middle", "VCM"]
LOGIC_PITCH = 1.8
MIRROR_ROWS_N, MIRROR_ROWS_P = 4, 8
SEGMENT = 14.0

# bias floorplan
BUFFER_COLUMN = 3.0


def snap(value):
    return round(value / GRID) * GRID


# schematic

def read_subckt(name):
    """Ports and devices of spice/NAME.spice, with terminals and sizes"""
    ports, devices = [], {}
    with open(os.path.join(ROOT, "spice", name + ".spice")) as deck:
        for line in deck:
            line = line.split(";")[0].split("$")[0].strip()
            if line.lower().startswith(".subckt"):
                ports = line.split()[2:]
            if not line or line[0] not in "Xx":
                continue
            words = line.split()
            sizes = dict(word.split("=") for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            model = nets.pop()
            devices[words[0]] = dict(
                model=model, nets=nets,
                w=float(sizes.get("w", "0").rstrip("u")),
                l=float(sizes.get("l", "0").rstrip("u")),
                ng=int(sizes.get("ng", "1")))
    return ports, devices


# drawing

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, spec, x0, y0, x1, y1, purpose=None):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        layer = self.layout.layer(spec[0], spec[1] if purpose is None else purpose)
        self.cell.shapes(layer).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def square(self, spec, size, x, y):
        x, y, half = snap(x), snap(y), size / 2
        self.box(spec, x - half, y - half, x + half, y + half)

    def via(self, level, x, y):
        self.square(VIA[level], VIA_SIZE, x, y)

    def column(self, spec, size, space, x, y0, y1, end=0.05):
        """Cuts of one size evenly up a strip, ends inside by end"""
        room = (y1 - y0) - 2 * end - size
        count = max(1, int(room / (size + space) + 1e-6) + 1) if room >= 0 else 1
        step = room / (count - 1) if count > 1 else 0
        first = y0 + end + size / 2 if count > 1 else (y0 + y1) / 2
        for index in range(count):
            self.square(spec, size, x, first + index * step)

    def row_of(self, spec, size, space, y, x0, x1, end=0.07):
        room = (x1 - x0) - 2 * end - size
        count = max(1, int(room / (size + space) + 1e-6) + 1) if room >= 0 else 1
        step = room / (count - 1) if count > 1 else 0
        first = x0 + end + size / 2 if count > 1 else (x0 + x1) / 2
        for index in range(count):
            self.square(spec, size, first + index * step, y)

    def stack(self, bottom, top, x, y, size=PAD):
        for level in range(bottom, top):
            self.via(level, x, y)
            if level > bottom:
                self.box(METAL[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, level, net, x, y, half=0.1):
        spec = METAL[level]
        self.box(spec, x - half, y - half, x + half, y + half, PIN)
        for purpose in (PIN, TEXT):
            layer = self.layout.layer(spec[0], purpose)
            self.cell.shapes(layer).insert(pya.DText(net, snap(x), snap(y)))

    def place(self, child, x, y):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(snap(x), snap(y))))


class Kit:
    """SG13_dev PCells, one variant for each parameter set"""

    def __init__(self, layout):
        self.layout, self.cache = layout, {}

    def cell(self, name, **params):
        key = (name,) + tuple(sorted(params.items()))
        if key not in self.cache:
            text = {k: (f"{v:.6g}u" if isinstance(v, float) else v) for k, v in params.items()}
            cell = self.layout.create_cell(name, "SG13_dev", text)
            if cell is None:
                raise RuntimeError(f"no PCell {name} {params}")
            self.cache[key] = cell
        return self.cache[key]

    def boxes(self, cell, spec):
        found = set()
        shapes = cell.begin_shapes_rec(self.layout.layer(*spec))
        while not shapes.at_end():
            if not shapes.shape().is_text():
                box = shapes.shape().dbbox().transformed(shapes.dtrans())
                found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
            shapes.next()
        return sorted(found)


# connection points

class Pin:
    """A net's reach into a row: a Metal2 strap (vertical) or a Metal1 bar (horizontal)"""

    def __init__(self, net, kind, x0, x1, y0, y1, side=None):
        self.net, self.kind, self.side = net, kind, side
        self.x0, self.x1, self.y0, self.y1 = x0, x1, y0, y1

    @property
    def x(self):
        return (self.x0 + self.x1) / 2

    def shifted(self, dx, dy):
        return Pin(self.net, self.kind, self.x0 + dx, self.x1 + dx, self.y0 + dy, self.y1 + dy, self.side)


class Piece:
    """One Metal3 track of a net in a row"""

    def __init__(self, row, net, pins, kind):
        self.row, self.net, self.pins, self.kind = row, net, pins, kind
        if kind == "bar":
            self.x0, self.x1 = min(pin.x0 for pin in pins), max(pin.x1 for pin in pins)
        else:
            self.x0, self.x1 = min(pin.x for pin in pins) - 0.25, max(pin.x for pin in pins) + 0.25
        self.slot, self.local = None, False

    def reaches(self, slot):
        """slot is (band, y) in the row's own frame"""
        band, y = slot
        if self.kind == "bar":
            return band == self.pins[0].side
        if band == "over":
            return all(pin.y0 + 0.15 <= y <= pin.y1 - 0.15 for pin in self.pins)
        return band in self.row.channels and all(pin.side in (None, band) for pin in self.pins)


# rows

class MosRow:
    """One row of MOS units on a common bottom edge, neighbours sharing a strip where nets allow"""

    def __init__(self, name, devices, kind, units, channel="below", shift=0.0, shares_bar=False, flush=False):
        self.name, self.devices, self.kind, self.shift = name, devices, kind, shift
        self.shares_bar, self.flush = shares_bar, flush
        self.units, self.channels = units, {channel} if channel else set()
        self.pins, self.places, self.ties, self.gates = [], [], [], []
        self.bulk = "VDD" if kind == "pmos" else "VSS"

    def terminals(self, device, fingers, left):
        drain, gate, source, _ = self.devices[device]["nets"]
        other = {"s": "d", "d": "s"}[left]
        nets = {"s": source, "d": drain}
        return [nets[left] if index % 2 == 0 else nets[other] for index in range(fingers + 1)], gate

    def plan(self, kit):
        x, last_net, last_w = 0.0, None, None
        self.top = 0.0
        for number, unit in enumerate(self.units):
            if unit == "gap" or isinstance(unit, float):
                x += DEVICE_GAP if unit == "gap" else unit
                last_net = None
                continue
            if unit[0] == "at":
                x = max(x + DEVICE_GAP, unit[1])
                last_net = None
                continue
            if unit[0] == "dummy":
                device, fingers, strips, gate, outer = self._dummy(number)
                spec = self.devices[device]
                device = None
            else:
                device, fingers, left = unit[:3]
                spec = self.devices[device]
                strips, gate = self.terminals(device, fingers, left)
            width, length = spec["w"] / spec["ng"], spec["l"]
            cell = kit.cell(self.kind, w=snap(width * fingers), l=length, ng=fingers)
            activ = kit.boxes(cell, ACTIV)
            right = max(b[2] for b in activ)
            if last_net is not None:
                if last_net == strips[0] and abs(last_w - width) < 1e-6:
                    x -= 0.30
                else:
                    x += DEVICE_GAP
            self.places.append((cell, x))
            strip_pins = [Pin(net, "strap", x + b[0] - 0.025, x + b[2] + 0.025, b[1], b[3])
                          for net, b in zip(strips, kit.boxes(cell, METAL[1]))]
            self.pins.extend(strip_pins)
            self.gates.append(dict(
                net=gate, side=unit[3] if len(unit) > 3 else "top", dummy=device is None,
                fingers=[(x + b[0], x + b[2], b[1], b[3]) for b in kit.boxes(cell, GATPOLY)],
                strip=strip_pins[0] if device is None and outer == "left" else strip_pins[-1]))
            self.top = max(self.top, max(b[3] for b in activ))
            x += right
            last_net, last_w = strips[-1], width
        self.width = x
        for gate in self.gates:
            if gate["dummy"]:
                continue
            side = gate["side"]
            y = self.top + GATE_GAP + GATE_BAR / 2 if side == "top" else -(GATE_GAP + GATE_BAR / 2)
            x0 = gate["fingers"][0][0] - POLY_OVER
            x1 = gate["fingers"][-1][1] + POLY_OVER
            self.pins.append(Pin(gate["net"], "bar", x0, x1, y - GATE_BAR / 2, y + GATE_BAR / 2, side))
        if any(gate["side"] == "bottom" and not gate["dummy"] for gate in self.gates):
            self.channels.discard("below")
        self.slots = [("over", 0.20 + k * SLOT) for k in range(int((self.top - 0.4) / SLOT + 1e-6) + 1)]
        self.bar_y = {"top": self.top + GATE_GAP + GATE_BAR / 2, "bottom": -(GATE_GAP + GATE_BAR / 2)}

    def _dummy(self, number):
        """One finger that shares the strip of the unit beside it, gate and strips on that strip's net;
        the LVS drops it as a shorted device"""
        before = self.units[number - 1] if number > 0 else "gap"
        after = self.units[number + 1] if number + 1 < len(self.units) else "gap"
        if not isinstance(before, tuple) or before[0] == "dummy":
            device, fingers, left = after[:3]
            net = self.terminals(device, fingers, left)[0][0]
            outer = "left"
        else:
            device, fingers, left = before[:3]
            net = self.terminals(device, fingers, left)[0][-1]
            outer = "right"
        return device, 1, [net, net], net, outer

    def channel_y(self, band, index):
        if band == "below":
            return -0.55 - index * SLOT
        return self.top + 0.55 + index * SLOT

    def extent(self, used):
        bottom = -(GATE_GAP + GATE_BAR) if "below" not in self.channels else -0.3
        top = self.top + GATE_GAP + GATE_BAR
        for band, y in used:
            if band == "below":
                bottom = min(bottom, y - TRACK / 2)
            if band == "above":
                top = max(top, y + TRACK / 2)
        if self.kind == "pmos":
            bottom, top = min(bottom, -0.31), max(top, self.top + 0.31)
        return bottom, top

    def draw(self, canvas, dx, dy):
        for cell, x in self.places:
            canvas.place(cell, x + dx, dy)
        if self.kind == "pmos":
            canvas.box(PSD, dx - 0.18, dy - 0.30, dx + self.width + 0.18, dy + self.top + 0.30)
        for gate in self.gates:
            self._draw_gate(canvas, gate, dx, dy)

    def _draw_gate(self, canvas, gate, dx, dy):
        side = gate["side"]
        y = self.bar_y[side] + dy
        half = GATE_BAR / 2
        fingers = gate["fingers"]
        for x0, x1, y0, y1 in fingers:
            if side == "top":
                canvas.box(GATPOLY, x0 + dx, y1 + dy - 0.01, x1 + dx, y)
            else:
                canvas.box(GATPOLY, x0 + dx, y0 + dy + 0.01, x1 + dx, y)
        x0 = fingers[0][0] - POLY_OVER + dx
        x1 = fingers[-1][1] + POLY_OVER + dx
        canvas.box(GATPOLY, x0, y - half, x1, y + half)
        canvas.row_of(CONT, CONT_SIZE, CONT_SPACE, y, x0, x1)
        canvas.box(METAL[1], x0, y - 0.15, x1, y + 0.15)
        if gate["dummy"]:
            strip = gate["strip"]
            edge = strip.y1 if side == "top" else strip.y0
            canvas.box(METAL[1], strip.x0 + dx, edge + dy - 0.1 * (1 if side == "top" else -1),
                       strip.x1 + dx, y + 0.15 * (1 if side == "top" else -1))
            canvas.box(METAL[1], min(strip.x0 + dx, x0), y - 0.15, max(strip.x1 + dx, x1), y + 0.15)


class ResRow:
    """Poly resistor segments side by side, each (device, top net, bottom net)"""

    def __init__(self, name, devices, segments):
        self.name, self.devices, self.segments = name, devices, segments
        self.channels = {"above", "below"}
        self.pins, self.places = [], []

    def plan(self, kit):
        self.length = max(self.devices[device]["l"] for device, _, _ in self.segments)
        for index, (device, top_net, bottom_net) in enumerate(self.segments):
            spec = self.devices[device]
            width = spec["w"] / round(spec["w"] / 0.5)
            cell = kit.cell("rppd", w=width, l=spec["l"], b=0, ps=0.18)
            x = index * RES_PITCH
            self.places.append((cell, x))
            heads = sorted(kit.boxes(cell, METAL[1]), key=lambda b: b[1])
            low, high = heads[0], heads[-1]
            self.pins.append(Pin(bottom_net, "strap", x + low[0], x + low[2], low[1], low[3], "below"))
            self.pins.append(Pin(top_net, "strap", x + high[0], x + high[2], high[1], high[3], "above"))
        self.width = (len(self.segments) - 1) * RES_PITCH + 0.5
        self.top = self.length
        self.slots = []
        self.head_low = min(pin.y0 for pin in self.pins)
        self.head_high = max(pin.y1 for pin in self.pins)

    def channel_y(self, band, index):
        if band == "below":
            return self.head_low - 0.45 - index * SLOT
        return self.head_high + 0.45 + index * SLOT

    def extent(self, used):
        bottom, top = self.head_low - 0.61, self.head_high + 0.61
        for band, y in used:
            bottom, top = min(bottom, y - TRACK / 2), max(top, y + TRACK / 2)
        return bottom, top

    def draw(self, canvas, dx, dy):
        for cell, x in self.places:
            canvas.place(cell, x + dx, dy)
        right = (len(self.segments) - 1) * RES_PITCH + dx
        canvas.box(PSD, dx - 0.18, dy - 0.61, right + 0.68, dy + self.length + 0.61)
        canvas.box(EXTBLOCK, dx - 0.2, dy - 0.61, right + 0.7, dy + self.length + 0.61)
        canvas.box(SALBLOCK, dx - 0.2, dy, right + 0.7, dy + self.length)


class Serpentine(ResRow):
    """Series rhigh segments side by side, joined at alternate ends on Metal1, one group for each
    (device, first net, last net). A group takes the fewest segments, an even number so that both
    ends lie below, no longer than segment and with a length on the 10 nm grid."""

    def __init__(self, name, devices, groups, segment):
        super().__init__(name, devices, [])
        self.groups, self.segment = groups, segment
        self.channels = {"below"}

    def plan(self, kit):
        x, heads = 0.0, []
        self.spans, self.bridges = [], []
        for device, first, last in self.groups:
            total = self.devices[device]["l"]
            counts = range(2 * math.ceil(total / self.segment / 2), 2 * math.ceil(total / self.segment / 2) + 40, 2)
            count = min(counts, key=lambda count: (abs(total / count - round(total / count, 2)) > 1e-9, count))
            lengths = [round(total / count, 2)] * count
            start, ends = x, []
            for length in lengths:
                cell = kit.cell("rhigh", w=self.devices[device]["w"], l=length, b=0, ps=0.18)
                self.places.append((cell, x))
                low, high = sorted(kit.boxes(cell, METAL[1]), key=lambda b: b[1])
                ends.append(((x + low[0], low[1], x + low[2], low[3]), (x + high[0], high[1], x + high[2], high[3])))
                x += RES_PITCH
            for index in range(count - 1):
                end = index % 2 == 0
                left, right = ends[index][end], ends[index + 1][end]
                self.bridges.append((left[0], min(left[1], right[1]), right[2], max(left[3], right[3])))
            for net, box in ((first, ends[0][0]), (last, ends[-1][0])):
                self.pins.append(Pin(net, "strap", box[0], box[2], box[1], box[3], "below"))
            heads += [box for pair in ends for box in pair]
            self.spans.append((start, x - RES_PITCH + 0.5, max(lengths)))
            x += RES_PITCH + 1.0
        self.width = x - 2 * RES_PITCH - 0.5
        self.length = self.top = max(span[2] for span in self.spans)
        self.slots = []
        self.head_low = min(box[1] for box in heads)
        self.head_high = max(box[3] for box in heads)

    def draw(self, canvas, dx, dy):
        for cell, x in self.places:
            canvas.place(cell, x + dx, dy)
        for x0, y0, x1, y1 in self.bridges:
            canvas.box(METAL[1], x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        for x0, x1, length in self.spans:
            for spec in (PSD, NSD, EXTBLOCK):
                canvas.box(spec, x0 + dx - 0.2, dy - 0.61, x1 + dx + 0.2, dy + length + 0.61)
            canvas.box(SALBLOCK, x0 + dx - 0.2, dy, x1 + dx + 0.2, dy + length)


class Mirror:
    """Diode-connected mirror fingers in pairs of rows around one shared gate bar, the lower row's gates up
    and the upper row's down. Drains on the gate's own net cross the bar on Metal1 and sources reach the
    taps on Metal1, so the gate net has no strap or track over the array. pairs holds (lower, upper) rows,
    each a list of segments of units with one gate net, lined up in every row. Each segment ends in a
    contacted poly tab, where the block takes the gate net; the node between two stacked diodes (middle)
    runs on Metal2 along each row."""

    TAB = 0.8
    BAR_LOW, BAR_HIGH = 0.37, 0.67
    UPPER_ROW = 0.74

    def __init__(self, name, devices, kind, pairs, middle=None, gap_below=0.0):
        self.name, self.devices, self.kind, self.pairs = name, devices, kind, pairs
        self.middle, self.gap_below = middle, gap_below
        self.shift, self.flush = 0.0, True
        self.bulk = "VDD" if kind == "pmos" else "VSS"
        self.channels, self.slots = set(), []

    def _row(self, units):
        row = MosRow(self.name, self.devices, self.kind, units)
        row.plan(self.kit)
        return row

    def plan(self, kit):
        self.kit = kit
        specs = [row for pair in self.pairs for row in pair]
        # the first fingers a gap in from the left end, inside the taps' Metal1 between the pairs
        units = [[("at", 0.0)] for _ in specs]
        self.tabs = []
        for segment in range(len(specs[0])):
            for index, spec in enumerate(specs):
                units[index] += spec[segment]
            end = max(self._row(row).width for row in units)
            self.tabs.append((end + 0.3, end + 0.3 + self.TAB))
            units = [row + [("at", end + 0.6 + self.TAB)] for row in units]
        self.rows = [self._row(row[:-1]) for row in units]
        self.width = self.tabs[-1][1] + 0.3

        # Between two pairs of an NMOS array a substrate tap; in the well a Metal1 rail alone, because
        # the buried layer under a well tap wants 1.5 um to the next one.
        self.between = 2 * 0.33 + 0.78 if self.kind == "nmos" else 0.62
        pitch = self.UPPER_ROW + 0.30 + self.between
        self.pair_y = [index * pitch for index in range(len(self.pairs))]
        self.top = self.pair_y[-1] + self.UPPER_ROW + 0.30
        self.pins, self.bar_y = [], {}
        for number, y in enumerate(self.pair_y[1:]):
            side, y = f"{self.bulk}_{number}", y - self.between / 2
            half = 0.39 if self.kind == "nmos" else 0.15
            self.bar_y[side] = y
            self.pins.append(Pin(self.bulk, "bar", 0.0, self.width, y - half, y + half, side))
        for number, y in enumerate(self.pair_y):
            for segment, (x0, x1) in enumerate(self.tabs):
                side = f"tab_{number}_{segment}"
                self.bar_y[side] = y + (self.BAR_LOW + self.BAR_HIGH) / 2
                self.pins.append(Pin(self._gate_net(number, segment), "bar", x0, x1,
                                     y + self.BAR_LOW, y + self.BAR_HIGH, side))

    def _pair(self, number):
        return self.rows[2 * number:2 * number + 2]

    def _gate_net(self, number, segment):
        return self.devices[self.pairs[number][0][segment][0][0]]["nets"][1]

    def _on_bar(self, number, strip):
        return any(strip.net == self._gate_net(number, segment) for segment in range(len(self.tabs)))

    @staticmethod
    def _strips(row):
        seen, strips = set(), []
        for pin in row.pins:
            if pin.kind == "strap" and round(pin.x, 3) not in seen:
                seen.add(round(pin.x, 3))
                strips.append(pin)
        return strips

    def extent(self, used):
        return -0.30, self.top + 0.30

    def draw(self, canvas, dx, dy):
        outer = 0.30 + (0.24 if self.kind == "pmos" else 0.03) + 0.20
        last = len(self.pair_y) - 1
        middle_x, middle_y = None, []
        for number, y in enumerate(self.pair_y):
            base = y + dy
            bar = base + (self.BAR_LOW + self.BAR_HIGH) / 2
            for level, row in enumerate(self._pair(number)):
                row_y = base + level * self.UPPER_ROW
                for cell, x in row.places:
                    canvas.place(cell, x + dx, row_y)
                for strip in self._strips(row):
                    x, x0, x1 = strip.x + dx, strip.x0 + 0.025 + dx, strip.x1 - 0.025 + dx
                    low, high = row_y + strip.y0, row_y + strip.y1
                    if strip.net == self.bulk:
                        # sources into the taps
                        reach = outer if (number, level) in ((0, 0), (last, 1)) else 0.53
                        edge = low - reach if level == 0 else high + reach
                        canvas.box(METAL[1], x0, min(low, edge), x1, max(high, edge))
                    elif strip.net == self.middle:
                        canvas.box(METAL[1], x - 0.145, (low + high) / 2 - 0.165, x + 0.145, (low + high) / 2 + 0.165)
                        canvas.via(1, x, (low + high) / 2)
                        middle_x = x if middle_x is None else middle_x
                    elif self._on_bar(number, strip):
                        canvas.box(METAL[1], x0, min(low, bar - 0.13), x1, max(high, bar + 0.13))
                        canvas.square(CONT, CONT_SIZE, x, bar)
                if self.middle is not None:
                    xs = [strip.x for strip in self._strips(row) if strip.net == self.middle]
                    y_line = row_y + 0.15
                    canvas.box(METAL[2], min(xs) - 0.15 + dx, y_line - STRAP / 2, max(xs) + 0.15 + dx,
                               y_line + STRAP / 2)
                    middle_y.append(y_line)

            # gate bars and their tabs
            for segment, (x0, x1) in enumerate(self.tabs):
                net = self._gate_net(number, segment)
                left = min(finger[0] for row in self._pair(number) for gate in row.gates if gate["net"] == net
                           for finger in gate["fingers"])
                canvas.box(GATPOLY, left + dx, base + self.BAR_LOW, x1 + dx, base + self.BAR_HIGH)
                canvas.row_of(CONT, CONT_SIZE, CONT_SPACE, bar, x0 + dx, x1 + dx)
            if self.kind == "nmos" and number < last:
                canvas.place(self.kit.cell("ptap1", w=snap(self.width), l=0.78), dx, base + self.UPPER_ROW + 0.63)
        if self.kind == "pmos":
            canvas.box(PSD, dx - 0.18, dy - 0.225, dx + self.width, dy + self.top + 0.225)
        if middle_y:
            canvas.box(METAL[2], middle_x - STRAP / 2, min(middle_y) - 0.15, middle_x + STRAP / 2, max(middle_y) + 0.15)


class TapRow:
    """A substrate or well tap strip across the cell"""

    def __init__(self, name, kind, gap_below=ROW_GAP):
        self.name, self.kind, self.gap_below = name, kind, gap_below
        self.net = "VSS" if kind == "ptap1" else "VDD"
        self.channels, self.slots = set(), []

    def plan(self, kit):
        height = 0.78 if self.kind == "ptap1" else 1.0
        self.cell = kit.cell(self.kind, w=snap(self.width), l=height)
        self.top = height
        self.pins = [Pin(self.net, "bar", 0.0, self.width, 0.0, height, "tap")]
        self.bar_y = {"tap": height / 2}

    def extent(self, used):
        return (-0.24, self.top + 0.24) if self.kind == "ntap1" else (-0.03, self.top + 0.03)

    def draw(self, canvas, dx, dy):
        canvas.place(self.cell, dx, dy)


# routing: Metal2 straps, Metal3 tracks in each row, Metal4 spines between rows

class Block:
    def __init__(self, layout, kit, name, ports, rows, sides=None, exits=None, quiet=(), switching=(), held=()):
        self.layout, self.kit, self.name, self.ports = layout, kit, name, ports
        self.rows, self.sides, self.exits, self.quiet = rows, sides or {}, exits or {}, set(quiet)
        self.switching, self.held = set(switching), set(held)
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell)

    def build(self, wells=()):
        for row in self.rows:
            if not isinstance(row, TapRow):
                row.plan(self.kit)
        width = max(row.width for row in self.rows if not isinstance(row, TapRow)) + 2.0
        for row in self.rows:
            if isinstance(row, TapRow):
                row.width = width
                row.plan(self.kit)
        self.width = width
        self.left = {row.name: -width / 2 + 1.0 if getattr(row, "flush", False)
                     else -row.width / 2 + getattr(row, "shift", 0.0) for row in self.rows}
        pieces = self._pieces()
        spines = self._spines(pieces, width)
        for piece in pieces:
            if piece.net in spines:
                piece.x0 = min(piece.x0, spines[piece.net] - 0.25)
                piece.x1 = max(piece.x1, spines[piece.net] + 0.25)
        used = self._colour(pieces)
        self.spine_x = spines
        self._stack(used)
        for row in self.rows:
            row.draw(self.canvas, self.left[row.name], self.base[row.name])
        for piece in pieces:
            self._draw_piece(piece)
        self._draw_spines(pieces, spines)
        for first, last in wells:
            self._well(first, last)
        self.spines = spines
        return self

    def _pieces(self):
        pieces = []
        for number, row in enumerate(self.rows):
            dx = self.left[row.name]
            groups = {}
            for pin in row.pins:
                shifted = pin.shifted(dx, 0)
                if getattr(row, "shares_bar", False) and pin.kind == "bar" and pin.side == "bottom":
                    below = self.rows[number - 1]
                    key = (pin.net, "bar", "top")
                    piece = next(p for p in pieces if p.row is below and (p.net, p.kind, p.pins[0].side) == key)
                    piece.pins.append(shifted)
                    piece.x0, piece.x1 = min(piece.x0, shifted.x0), max(piece.x1, shifted.x1)
                    continue
                key = (pin.net, pin.kind, pin.side if pin.kind == "bar" else None)
                groups.setdefault(key, []).append(shifted)
            for (net, kind, _), pins in groups.items():
                pieces.append(Piece(row, net, pins, kind))
        # a node inside a series stack lies on one shared strip and needs no wire
        count = Counter(piece.net for piece in pieces)
        for piece in pieces:
            piece.local = (count[piece.net] == 1 and piece.net not in self.ports and piece.kind == "strap"
                           and len({round(pin.x, 3) for pin in piece.pins}) == 1)
        return pieces

    def _spines(self, pieces, width):
        by_net = {}
        for piece in pieces:
            by_net.setdefault(piece.net, []).append(piece)
        wanted = {net: self._room(group) for net, group in by_net.items()
                  if len(group) > 1 or net in self.ports or net in self.exits}
        # A quiet net's spine keeps an empty slot on either side.
        taken, spines = [], {}
        order = sorted(wanted, key=lambda net: (net not in self.sides, net not in self.quiet,
                                                wanted[net][1] - wanted[net][0], net))
        for net in order:
            low, high, wish = wanted[net]
            side = self.sides.get(net)
            if side == "left":
                wish = -width / 2 - SLOT
            elif side == "right":
                wish = width / 2 + SLOT
            quiet = net in self.quiet
            x = self._free(wish, taken, quiet, outward=side in ("left", "right"), right=side == "right",
                           room=None if side else (low, high))
            taken.append((x, quiet))
            spines[net] = x
        return spines

    @staticmethod
    def _room(group):
        """Where a spine meets every piece, else every gate bar, else anywhere; with the mean"""
        mean = sum((p.x0 + p.x1) / 2 for p in group) / len(group)
        for chosen in (group, [p for p in group if p.kind == "bar"]):
            if not chosen:
                continue
            low = max(p.x0 + (0.25 if p.kind == "strap" else 0.15) for p in chosen)
            high = min(p.x1 - (0.25 if p.kind == "strap" else 0.15) for p in chosen)
            if low <= high:
                return low, high, min(max(mean, low), high)
        return -1e3, 1e3, mean

    def _free(self, wish, taken, quiet=False, outward=False, right=False, room=None):
        """The free slot nearest the wish, inside the room where one is free"""
        def free(x):
            return all(abs(x - other) > (2 if quiet or other_quiet else 1) * SLOT - 1e-6
                       for other, other_quiet in taken)

        if room is not None:
            inside = [slot * SLOT + SLOT / 2 for slot in range(math.ceil((room[0] - SLOT / 2) / SLOT - 1e-6),
                                                              math.floor((room[1] - SLOT / 2) / SLOT + 1e-6) + 1)]
            inside = [x for x in inside if free(x)]
            if inside:
                return min(inside, key=lambda x: abs(x - wish))
        start = round(wish / SLOT)
        for step in range(0, 400):
            if outward:
                candidates = [start + step] if right else [start - step]
            else:
                candidates = [start + step, start - step]
            for slot in candidates:
                x = slot * SLOT + SLOT / 2
                if free(x):
                    return x
        raise RuntimeError("no spine slot left")

    def _colour(self, pieces):
        used = {row.name: [] for row in self.rows}
        busy = {}
        for row in self.rows:
            mine = sorted((p for p in pieces if p.row is row), key=lambda p: (p.kind != "bar", p.x0))
            for piece in mine:
                if piece.local:
                    continue
                if piece.kind == "bar":
                    slot = (piece.pins[0].side, row.bar_y[piece.pins[0].side])
                    candidates = [slot]
                else:
                    candidates = [s for s in row.slots if piece.reaches(s)]
                    for band in sorted(row.channels):
                        for index in range(CHANNEL_TRACKS):
                            slot = (band, row.channel_y(band, index))
                            if piece.reaches(slot):
                                candidates.append(slot)
                for slot in candidates:
                    others = busy.get((row.name, slot), [])
                    margin = 0.19 if piece.kind == "bar" else 0.3
                    if (all(o.x1 + margin < piece.x0 or piece.x1 + margin < o.x0 for o in others)
                            and not self._beside_switching(busy, row, piece, slot)):
                        break
                else:
                    raise RuntimeError(f"{self.name}/{row.name}: no track for {piece.net} "
                                       f"from {piece.x0:.2f} to {piece.x1:.2f} um")
                busy.setdefault((row.name, slot), []).append(piece)
                piece.slot = slot
                used[row.name].append(slot)
        return used

    def _beside_switching(self, busy, row, piece, slot):
        """A held net's track (a quiet net, C_s's plate, R_b's middle or VCM) and a switching net's keep an empty track
        between them where they run side by side: adjacent, boost_b's track along hold's picked up 0.9 fF
        and stepped the current at IN at BOOST's fall"""
        def kind(net):
            return "held" if net in self.held else "switching" if net in self.switching else None

        mine = kind(piece.net)
        if piece.kind == "bar" or mine is None:
            return False
        band, y = slot
        for (name, (other_band, other_y)), others in busy.items():
            if name != row.name or other_band != band or abs(abs(other_y - y) - SLOT) > 1e-6:
                continue
            for other in others:
                if (other.kind != "bar" and kind(other.net) not in (None, mine)
                        and other.x0 < piece.x1 and piece.x0 < other.x1):
                    return True
        return False

    def _stack(self, used):
        self.base, y = {}, 0.0
        previous_top, previous = None, None
        for row in self.rows:
            bottom, top = row.extent(used[row.name])
            gap = getattr(row, "gap_below", ROW_GAP)
            base = 0.0 - bottom if previous_top is None else previous_top + gap - bottom
            if getattr(row, "shares_bar", False):
                base = self.base[previous.name] + previous.bar_y["top"] - row.bar_y["bottom"]
            self.base[row.name] = base
            previous_top, previous = base + top, row
        self.height = previous_top

    def _draw_piece(self, piece):
        canvas, row = self.canvas, piece.row
        dy = self.base[row.name]
        if piece.local:
            pin = piece.pins[0]
            grow = max(0.0, 0.45 - (pin.y1 - pin.y0)) / 2
            canvas.box(METAL[1], pin.x0, pin.y0 + dy - grow, pin.x1, pin.y1 + dy + grow)
            return
        band, y_local = piece.slot
        y = y_local + dy
        if piece.kind == "bar":
            self._bar_stacks(piece, y)
            return
        canvas.box(METAL[3], piece.x0, y - TRACK / 2, piece.x1, y + TRACK / 2)
        for pin in piece.pins:
            y0, y1 = pin.y0 + dy, pin.y1 + dy
            grow = max(0.0, 0.45 - (y1 - y0)) / 2
            y0, y1 = y0 - grow, y1 + grow
            canvas.box(METAL[1], pin.x0, y0, pin.x1, y1)
            canvas.column(VIA[1], VIA_SIZE, VIA_SPACE, pin.x, y0, y1)
            low, high = min(y0, y - TRACK / 2), max(y1, y + TRACK / 2)
            low = min(low, high - 0.70)
            canvas.box(METAL[2], pin.x - STRAP / 2, low, pin.x + STRAP / 2, high)
            canvas.via(2, pin.x, y)

    def _bar_stacks(self, piece, y):
        """Gate bars and taps: Metal1 along the bars, bridged where under a micron apart, and one
        via stack for each stretch, at its point nearest the spine; Metal3 only between stacks"""
        segments = []
        for pin in sorted(piece.pins, key=lambda p: p.x0):
            if segments and pin.x0 - segments[-1][1] < 1.0:
                segments[-1][1] = max(segments[-1][1], pin.x1)
            else:
                segments.append([pin.x0, pin.x1])
        spine = self.spine_x.get(piece.net)
        stacks = []
        for x0, x1 in segments:
            self.canvas.box(METAL[1], x0, y - 0.15, x1, y + 0.15)
            target = (x0 + x1) / 2 if spine is None else spine
            stacks.append(min(max(target, x0 + 0.25), x1 - 0.25) if x1 - x0 > 0.5 else (x0 + x1) / 2)
            self.canvas.stack(1, 3, stacks[-1], y)
        ends = stacks + ([spine] if spine is not None else [])
        low, high = min(ends) - 0.2, max(ends) + 0.2
        if high - low < 0.5:
            low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
        self.canvas.box(METAL[3], low, y - TRACK / 2, high, y + TRACK / 2)

    def _draw_spines(self, pieces, spines):
        self.spine_span = {}
        for net, x in spines.items():
            ys = [p.slot[1] + self.base[p.row.name] for p in pieces if p.net == net]
            low, high = min(ys) - 0.3, max(ys) + 0.3
            exit = self.exits.get(net, "")
            low = 0.0 if "bottom" in exit else low
            high = self.height if "top" in exit else high
            self.canvas.box(METAL[4], x - TRACK / 2, low, x + TRACK / 2, high)
            for y in ys:
                self.canvas.via(3, x, y)
            self.spine_span[net] = (low, high)
            if net in self.ports:
                self.canvas.label(4, net, x, (low + high) / 2)

    def _well(self, first, last):
        names = [row.name for row in self.rows]
        rows = self.rows[names.index(first):names.index(last) + 1]
        left = min(self.left[row.name] for row in rows)
        right = max(self.left[row.name] + row.width for row in rows)
        bottom = self.base[rows[0].name] - 0.31
        top = self.base[rows[-1].name] + rows[-1].top + 0.31
        self.canvas.box(NWELL, left - 0.31, bottom, right + 0.31, top)


# blocks

def reset_switch(layout, kit):
    ports, devices = read_subckt("reset_switch")
    rows = [
        TapRow("substrate", "ptap1"),
        MosRow("drivers_n", devices, "nmos", [("XN1", 1, "s"), "gap", ("XN2", 1, "s"), "gap", ("XN3", 1, "s")],
               shift=-3.28),
        TapRow("well", "ntap1", gap_below=1.2),
        MosRow("drivers_p", devices, "pmos", [("XP1", 1, "s"), "gap", ("XP2", 1, "s"), "gap", ("XP3", 1, "s")],
               shift=-3.28),
        MosRow("switch", devices, "pmos", [1.2, ("XMT", 1, "d"), "gap", ("XMO", 1, "d")]),
        # the inner device on its own at the top, next to IN's exit and away from the drivers
        TapRow("substrate_top", "ptap1", gap_below=1.2),
        MosRow("switch_n", devices, "nmos", [("XMI", 1, "s")]),
    ]
    sides = {"RST": "left"}
    exits = {"IN": "top", "CSAOUT": "top", "VCM": "bottom", "RST": "bottom", "VDD": "bottom", "VSS": "bottom"}
    return Block(layout, kit, "reset_switch", ports, rows, sides, exits).build(wells=[("well", "switch")])


def split(total, parts):
    return [total // parts + (1 if index < total % parts else 0) for index in range(parts)]


def alternate(first, first_count, second, second_count):
    sequence, i, j = [], 0, 0
    while i < first_count or j < second_count:
        if j >= second_count or (i < first_count and (i + 1) / (first_count + 1) <= (j + 1) / (second_count + 1)):
            sequence.append(first)
            i += 1
        else:
            sequence.append(second)
            j += 1
    return sequence


def interleaved(devices, first, second, rows, side):
    """Finger rows of a matched pair on a shared source: odd halves at the ends, two-finger units
    alternating, the pair swapped from row to row, a dummy finger at each end"""
    first_counts = split(devices[first]["ng"], rows)
    second_counts = list(reversed(split(devices[second]["ng"], rows)))
    result = []
    for row in range(rows):
        lead, follow = (first, second) if row % 2 == 0 else (second, first)
        lead_count, follow_count = ((first_counts[row], second_counts[row]) if row % 2 == 0
                                    else (second_counts[row], first_counts[row]))
        units = [("dummy",)]
        if lead_count % 2:
            units.append((lead, 1, "d", side(row, lead)))
            order = alternate(follow, follow_count // 2, lead, lead_count // 2)
        else:
            order = alternate(lead, lead_count // 2, follow, follow_count // 2)
        units += [(device, 2, "s", side(row, device)) for device in order]
        if follow_count % 2:
            units.append((follow, 1, "s", side(row, follow)))
        units.append(("dummy",))
        result.append(units)
    return result


def csa_ota(layout, kit):
    ports, devices = read_subckt("csa_ota")

    def halves(device, count):
        return [(device, count // 2, "s")], [(device, count - count // 2, "s")]

    tail_left, tail_right = halves("XMT", devices["XMT"]["ng"])
    tail_segments = [("XRT", "tdeg", "VSS")] * round(devices["XRT"]["w"] / devices["XRD"]["w"])
    middle_segments = ([("XRB", "bdeg", "VSS")] * round(devices["XRB"]["w"] / devices["XRD"]["w"])
                       + [("XRD", "ddeg", "VSS"), ("XRP", "pdeg", "VSS")])
    half = len(tail_segments) // 2
    pair = interleaved(devices, "XM1A", "XM1B", PAIR_ROWS,
                       lambda row, device: "top" if (device == "XM1B") == (row % 2 == 0) else "bottom")
    fold = interleaved(devices, "XM3A", "XM3B", FOLD_ROWS, lambda row, device: "top")
    def drawn(units):
        """Units of the devices the schematic has, "all" standing for every finger"""
        kept = []
        for unit in units:
            if isinstance(unit, tuple) and unit[0] != "dummy":
                if unit[0] not in devices:
                    continue
                if unit[1] == "all":
                    unit = (unit[0], devices[unit[0]]["ng"]) + unit[2:]
            kept.append(unit)
        return kept

    # XMT's gates on the far side from the IBN gates of the mirror units between its halves
    tail_left = [unit + ("bottom",) for unit in tail_left]
    tail_right = [unit + ("bottom",) for unit in tail_right]
    rows = [
        TapRow("substrate", "ptap1"),
        MosRow("clamps", devices, "nmos", [("XSCN", 1, "d"), ("XSMR", 1, "s"), "gap", ("XSOUT", 1, "d"),
                                           "gap", ("XSIBN", 1, "s")]),
        MosRow("levels_n", devices, "nmos", [("XRSN", 1, "s"), "gap", ("XMGD", 1, "s"), ("XMGT", 1, "d"), "gap",
                                             ("XMGK", 1, "s")]),
        MosRow("sinks_n", devices, "nmos", [("XMUK", 1, "s")]),
        MosRow("filter", devices, "nmos", drawn([("XSF", 1, "d"), ("XMFR", 1, "s"), ("XMFB", "all", "s")])),
        MosRow("footers", devices, "nmos", [("XMTS", devices["XMTS"]["ng"], "s"), "gap", ("XMNBS", 1, "s"),
                                            "gap", ("XMNPS", 1, "s")]),
        ResRow("degeneration", devices, tail_segments[:half] + middle_segments + tail_segments[half:]),
        MosRow("mirrors", devices, "nmos", [("dummy",)] + tail_left + [("XMNB", 2, "s"), ("XMD", 1, "s"),
                                            ("XMNP", 1, "s")] + tail_right + [("dummy",)]),
        TapRow("substrate_pair", "ptap1"),
    ]
    # The two pair rows share one INN bar between them, which halves IN's gate wiring.
    rows += [MosRow(f"pair_{index}", devices, "nmos", units, shares_bar=index % 2 == 1)
             for index, units in enumerate(pair)]
    rows += [
        MosRow("cascodes_l", devices, "nmos", [("dummy",), ("XMLA", devices["XMLA"]["ng"], "s"), "gap",
                                               ("XMLB", devices["XMLB"]["ng"], "s"), ("dummy",)]),
        MosRow("cascodes_n", devices, "nmos", [("dummy",), ("XMCA", devices["XMCA"]["ng"], "s"), "gap",
                                               ("XMCB", devices["XMCB"]["ng"], "s"), ("dummy",)]),
        MosRow("load", devices, "nmos", [("XMNC", 1, "s"), "gap",
                                         ("dummy",), ("XM7A", devices["XM7A"]["ng"], "s"), ("dummy",), "gap",
                                         ("dummy",), ("XM5A", 2, "s", "bottom"), ("XM5B", 2, "s", "bottom"),
                                         ("XM5B", 2, "s", "bottom"), ("XM5A", 2, "s", "bottom"), ("dummy",), "gap",
                                         ("dummy",), ("XM7B", devices["XM7B"]["ng"], "s"), ("dummy",)]),
        TapRow("substrate_load", "ptap1"),
        TapRow("well", "ntap1", gap_below=1.2),
    ]
    rows += [MosRow(f"fold_{index}", devices, "pmos", units) for index, units in enumerate(fold[:FOLD_ROWS // 2])]
    rows += [TapRow("well_middle", "ntap1")]
    rows += [MosRow(f"fold_{index}", devices, "pmos", units)
             for index, units in enumerate(fold) if index >= FOLD_ROWS // 2]
    rows += [
        MosRow("cascodes_p", devices, "pmos", [("dummy",), ("XM4A", devices["XM4A"]["ng"], "s"), "gap",
                                               ("XM4B", devices["XM4B"]["ng"], "s"), ("dummy",)]),
        # a well tap under the bias and level rows: with the level generators and pseudo-resistors above
        # them, the top tap alone is more than the 20 um of LU.a from the bias row's lower edge
        TapRow("well_upper", "ntap1"),
        MosRow("bias_p", devices, "pmos", drawn([("XSBP", 1, "d"), ("XSCP", 1, "s"), "gap",
                                                 ("XMPD", devices["XMPD"]["ng"], "s"), ("XMPC", 2, "s"), "gap",
                                                 ("XMFS", 1, "d"), "gap", ("XMPP", 1, "s")])),
        # gates on the left-edge spines first in their rows
        MosRow("levels_p", devices, "pmos", [("XRSP", 1, "d"), "gap", ("XSL", 1, "d"), ("XMGB", 1, "s"),
                                             ("XMGS", 1, "d"), "gap", ("XMUB", 1, "s")]),
        MosRow("pseudo_resistors", devices, "pmos", [("XSU", 1, "d"), "gap", ("XMGR", 1, "d"), "gap",
                                                     ("XMUR", 1, "d")]),
        TapRow("well_top", "ntap1"),
    ]
    rows = [row for row in rows if not isinstance(row, MosRow) or row.units]
    # switching nets at the left edge, IN alone at the right
    sides = {"PD": "left", "PDB": "left", "INP": "left", "RST": "left", "INN": "right"}
    exits = {net: "bottom" for net in ports if net != "INN"}
    exits["VSS"] = "bottom top"
    block = Block(layout, kit, "csa_ota", ports, rows, sides, exits).build(wells=[("well", "well_top")])

    # MIM plates over the top rows: XCL at the top, XCF and XCU side by side under it
    def plate(name, x, y):
        """A MIM whose bottom plate is reached by a Metal5 strap where its net's spine is not under it,
        and its top plate fed through TopVia1 from a landing just below the plate on its own spine"""
        spec = devices[name]
        top_net, bottom_net = spec["nets"]
        canvas = block.canvas
        cap = kit.cell("cmim", w=spec["w"], l=spec["l"])
        box = pya.DBox(*kit.boxes(cap, METAL[5])[0])
        canvas.place(cap, x, y)
        spine = block.spines[bottom_net]
        middle = y + spec["l"] / 2
        low, high = block.spine_span[bottom_net]
        if not low + 0.3 < middle < high - 0.3:
            canvas.box(METAL[4], spine - TRACK / 2, min(low, middle - 0.3), spine + TRACK / 2, max(high, middle + 0.3))
        if not x + box.left + 0.5 < spine < x + box.right - 0.5:
            edge = x + box.left if spine < x + box.left else x + box.right
            canvas.box(METAL[5], min(spine, edge) - 0.3, middle - 0.5, max(spine, edge) + 0.3, middle + 0.5)
        canvas.via(4, spine, middle)
        spine = block.spines[top_net]
        landing_y = y + box.bottom - 1.2
        low, high = block.spine_span[top_net]
        canvas.box(METAL[4], spine - TRACK / 2, min(low + 0.3, landing_y - 0.3), spine + TRACK / 2,
                   max(high - 0.3, landing_y + 0.3))
        canvas.via(4, spine, landing_y)
        landing = min(max(spine, x + 1.2), x + spec["w"] - 1.2)
        canvas.box(METAL[5], min(spine, landing) - 0.5, landing_y - 0.5, max(spine, landing) + 0.5, landing_y + 0.5)
        canvas.square(VIA[5], 0.42, landing, landing_y)
        canvas.box(METAL[6], landing - 0.9, landing_y - 0.9, landing + 0.9, y + 1.5)

    # The lower pair stays clear of the INN spine, where the core takes IN up to Metal5.
    top = block.height - 1.5
    plate("XCL", -devices["XCL"]["w"] / 2, top - devices["XCL"]["l"])
    lower = top - devices["XCL"]["l"] - PLATE_GAP - devices["XCF"]["l"]
    right = block.spines["INN"] - PLATE_GAP - devices["XCU"]["w"]
    plate("XCU", right, lower)
    plate("XCF", right - PLATE_GAP - devices["XCF"]["w"], lower)
    return block


def folded(devices, widest=5.0, finger=4.0):
    """Wide single fingers folded into several; LVS compares a device's total width, not its fingers"""
    for spec in devices.values():
        if spec["model"].endswith("mos") and spec["w"] / spec["ng"] > widest:
            spec["ng"] = max(1, round(spec["w"] / finger))
    return devices


def chained(devices, names, side="top"):
    """Whole devices in a row, each turned to share a strip with the one before it, else with the one after"""
    units, last = [], None
    for number, name in enumerate(names):
        drain, _, source, _ = devices[name]["nets"]
        fingers = devices[name]["ng"]
        after = devices[names[number + 1]]["nets"][0::2][:2] if number + 1 < len(names) else []

        def ends(left):
            near = source if left == "s" else drain
            return near, near if fingers % 2 == 0 else {source: drain, drain: source}[near]

        left = max(("s", "d"), key=lambda left: 2 * (ends(left)[0] == last) + (ends(left)[1] in after))
        units.append((name, fingers, left, side))
        last = ends(left)[1]
    return units


def draw_servo(layout, kit):
    ports, devices = read_subckt("servo")
    folded(devices)

    # R_b is rhigh and rppd in series: one serpentine row whose groups each keep their own material
    class Material:
        def __init__(self, kit, model):
            self.kit, self.model = kit, model

        def cell(self, name, **params):
            return self.kit.cell(self.model, **params)

        def boxes(self, cell, spec):
            return self.kit.boxes(cell, spec)

    class Resistors(Serpentine):
        def plan(self, kit):
            self.places, self.bridges, self.pins, self.spans, self.models = [], [], [], [], []
            offset, heads = 0.0, []
            for group in self.groups:
                model = self.devices[group[0]]["model"]
                part = Serpentine(self.name, self.devices, [group], self.segment)
                part.plan(Material(kit, model))
                self.places += [(cell, x + offset) for cell, x in part.places]
                self.bridges += [(x0 + offset, y0, x1 + offset, y1) for x0, y0, x1, y1 in part.bridges]
                self.pins += [pin.shifted(offset, 0) for pin in part.pins]
                self.spans += [(x0 + offset, x1 + offset, length) for x0, x1, length in part.spans]
                self.models += [model] * len(part.spans)
                heads += [part.head_low, part.head_high]
                self.width = offset + part.width
                offset += part.width + 2 * RES_PITCH + 0.5
            self.length = self.top = max(span[2] for span in self.spans)
            self.slots = []
            self.head_low, self.head_high = min(heads), max(heads)

        def draw(self, canvas, dx, dy):
            for cell, x in self.places:
                canvas.place(cell, x + dx, dy)
            for x0, y0, x1, y1 in self.bridges:
                canvas.box(METAL[1], x0 + dx, y0 + dy, x1 + dx, y1 + dy)
            for (x0, x1, length), model in zip(self.spans, self.models):
                x0, x1 = x0 + dx, x1 + dx
                if model == "rhigh":
                    for spec in (PSD, NSD, EXTBLOCK):
                        canvas.box(spec, x0 - 0.2, dy - 0.61, x1 + 0.2, dy + length + 0.61)
                else:
                    canvas.box(PSD, x0 - 0.18, dy - 0.61, x1 + 0.18, dy + length + 0.61)
                    canvas.box(EXTBLOCK, x0 - 0.2, dy - 0.61, x1 + 0.2, dy + length + 0.61)
                canvas.box(SALBLOCK, x0 - 0.2, dy, x1 + 0.2, dy + length)

    def matched(*names):
        return [(name, devices[name]["ng"], "s") for name in names]

    def stack(prefix):
        return chained(devices, [name for name in devices if name.startswith(prefix) and name[len(prefix):].isdigit()])

    # Power-down pulls end their rows, because their gate bars run out to the PD and PDB spines at the right edge.
    def pulls(*stems):
        return ["gap"] + chained(devices, [name for stem in stems for name in devices if name.startswith(f"X{stem}_")
                                           and devices[name]["nets"][1] in ("PD", "PDB")])

    # switching logic in columns, so that each gate net's NMOS and PMOS bars overlap
    logic = {"nmos": [], "pmos": []}
    x = 0.0
    for gate in SWITCHING:
        groups = {kind: [name for name, spec in devices.items()
                         if spec["model"] == "sg13_lv_" + kind and spec["nets"][1] == gate] for kind in logic}
        for kind, group in groups.items():
            logic[kind] += [("at", x)] + chained(devices, group)
        x += LOGIC_PITCH * max(map(len, groups.values()))

    # input pairs side by side, each interleaved over two rows; the gm pair crossed, at the left over R_b's hold end
    def pair_side(row, device):
        return "top" if device.endswith("_in") == (row % 2 == 0) else "bottom"

    pairs = [interleaved(devices, f"X{name}_ref", f"X{name}_in", 2, pair_side) for name in ("prop", "int", "extra")]
    pair_rows = [sum((["gap"] + pair[row] for pair in pairs), []) for row in range(2)]
    pair_rows[0] = [("Xgm_ref", 1, "s", "bottom"), ("Xgm_hold", 1, "s", "top")] + pair_rows[0]
    pair_rows[1] = [("Xgm_hold", 1, "s", "bottom"), ("Xgm_ref", 1, "s", "top")] + pair_rows[1]

    # attenuator mirrors, each output stack at the left end of the row next to the splitter
    def series(upper, lower, count):
        """Fingers of two stacked devices, the inner node on the strips between them"""
        units = [(lower, 1, "s"), (upper, 2, "s"), (lower, 1, "d")] * (count // 2)
        return units + ([(lower, 1, "s"), (upper, 1, "s")] if count % 2 else [])

    sink_counts = split(devices["Xsink_mirror_0"]["ng"], MIRROR_ROWS_N)
    sink_rows = [[series("Xsink_mirror_0", "Xsink_mirror_1", count)] for count in sink_counts]
    source_counts = {name: split(devices[name]["ng"], MIRROR_ROWS_P)
                     for name in ("Xsource_mirror_0", "Xreplica_mirror_0")}
    source_rows = [[[(name, counts[row], "s")] for name, counts in source_counts.items()]
                   for row in range(MIRROR_ROWS_P)]

    # Each output stack in a row of its own beside its mirror, IN's strip at the left end by IN's spine, so
    # that IN's track crosses no other net's spine; the capacitors on its upper inner nodes in a row of their
    # own on the far side of the stack from the splitter, their gate bars facing the inner nodes' tracks.
    def output_rows(name, kind, prefix, caps):
        return (MosRow(name + "_caps", devices, kind, chained(devices, caps), flush=True),
                MosRow(name, devices, kind, stack(prefix), flush=True))

    tail_a, tail_b = (devices[name]["ng"] // 2 for name in ("Xgm_tail_a", "Xgm_tail_b"))
    gm_tails = [(name, 2, "s") for name in alternate("Xgm_tail_a", tail_a, "Xgm_tail_b", tail_b)]
    reference = devices["Xint_tail_reference"]["ng"]

    rows = [
        TapRow("substrate", "ptap1"),
        MosRow("logic_n", devices, "nmos", logic["nmos"] + pulls("park_n"), flush=True),
        TapRow("well", "ntap1", gap_below=1.2),
        MosRow("logic_p", devices, "pmos", logic["pmos"] + pulls("park_p"), flush=True),
        # integ's drains at the left ends, next to the switches
        MosRow("cascodes_int", devices, "pmos", [("Xint_source_cascode", 1, "d")]
               + matched("Xint_pcascode_diode", "Xint_flip_source_cascode") + pulls("int_pcascode")),
        MosRow("loads_int", devices, "pmos", matched("Xint_flip_source", "Xint_load_in", "Xint_load_ref", "Xint_source")
               + pulls("int_load_in", "int_load_ref")),
        MosRow("reference", devices, "pmos", [("dummy",), ("Xint_tail_reference", reference // 2, "s"),
                                              ("Xint_tail_source", 1, "s"),
                                              ("Xint_tail_reference", reference - reference // 2, "s"),
                                              ("Xint_cascode_source", devices["Xint_cascode_source"]["ng"], "s"),
                                              ("dummy",)] + pulls("int_tail_reference")),
        TapRow("well_logic", "ntap1"),
        TapRow("substrate_long", "ptap1"),
        MosRow("long_1", devices, "nmos", [("Xint_sink_cascode", 1, "d")] + matched("Xint_flip_cascode")),
        MosRow("long_0", devices, "nmos", matched("Xint_flip", "Xint_sink")),
        MosRow("long_2", devices, "nmos", matched("Xint_cascode_diode", "Xint_pcascode_sink") + pulls("int_cascode")),
        Resistors("resistors", devices, [("Xboost_resistor_high", "hold", "boost_middle"),
                                         ("Xboost_resistor_poly", "boost_middle", "hold_plate"),
                                         ("Xgm_degeneration", "gm_source_a", "gm_source_b")], SEGMENT),
        TapRow("substrate_pairs", "ptap1"),
        MosRow("pair_0", devices, "nmos", pair_rows[0]),
        MosRow("pair_1", devices, "nmos", pair_rows[1], shares_bar=True),
        MosRow("flips", devices, "nmos", matched("Xprop_flip_cascode", "Xprop_sink_cascode", "Xprop_flip", "Xprop_sink")
               + matched("Xgm_flip_cascode", "Xgm_sink_cascode", "Xgm_flip", "Xgm_sink")
               + matched("Xextra_flip_cascode", "Xextra_sink_cascode", "Xextra_cascode_diode", "Xextra_pcascode_sink",
                         "Xextra_flip", "Xextra_sink")
               + pulls("extra_cascode", "sink_mirror")),
        TapRow("substrate_sink", "ptap1"),
        Mirror("sink", devices, "nmos", list(zip(sink_rows[0::2], sink_rows[1::2])), middle="sink_mirror_1"),
        TapRow("substrate_split", "ptap1", gap_below=0.0),
        *output_rows("sink_out", "nmos", "Xsink_out_", ["Xsink_cap_1", "Xsink_cap_2"]),
        MosRow("split_n", devices, "nmos", matched("Xreplica_n", "Xsplit_n"), flush=True),
        TapRow("well_source", "ntap1", gap_below=1.2),
        MosRow("split_p", devices, "pmos", matched("Xsplit_p", "Xreplica_p") + pulls("source_mirror", "gate_p"),
               flush=True),
        *output_rows("source_out", "pmos", "Xsource_out_", ["Xsource_cap_1"]),
        TapRow("well_mirror", "ntap1"),
        Mirror("source", devices, "pmos", list(zip(source_rows[0::2], source_rows[1::2]))),
        TapRow("well_loads", "ntap1", gap_below=0.0),
        MosRow("loads_prop", devices, "pmos", matched("Xcascode_bias", "Xextra_cascode_source",
                                                      "Xprop_source_cascode", "Xprop_flip_source_cascode")
               + matched("Xprop_source", "Xprop_load_ref", "Xprop_load_in", "Xprop_flip_source") + ["gap"]
               + matched("Xextra_source", "Xextra_load_ref", "Xextra_load_in", "Xextra_flip_source")
               + matched("Xextra_source_cascode", "Xextra_flip_source_cascode", "Xextra_pcascode_diode")
               + pulls("prop_load_in", "prop_load_ref", "extra_load_in", "extra_load_ref", "extra_pcascode"),
               flush=True),
        MosRow("loads_gm", devices, "pmos", matched("Xgm_source_cascode", "Xgm_flip_source_cascode")
               + matched("Xgm_source", "Xgm_load", "Xgm_ref_load", "Xgm_flip_source") + ["gap"]
               + pulls("gm_load", "gm_ref_load"), flush=True),
        TapRow("well_top", "ntap1"),
        TapRow("substrate_bias", "ptap1"),
        MosRow("bias", devices, "nmos", chained(devices, ["Xbias_diode", "Xprop_tail", "Xextra_tail",
                                                          "Xcascode_bias_sink"]) + gm_tails
               + ["gap"] + chained(devices, ["Xint_tail_diode", "Xint_tail"]) + pulls("bias", "int_tail_diode")),
        MosRow("stacks", devices, "nmos", stack("Xint_tail_stack_") + ["gap"] + stack("Xquiescent_")
               + pulls("footer_switch")),
        TapRow("substrate_top", "ptap1"),
    ]
    sides = {"IN": "left", "PD": "right", "PDB": "right"}
    exits = {net: "bottom" for net in ports if net != "IN"}
    exits["VSS"] = "bottom top"
    block = Block(layout, kit, "servo", ports, rows, sides, exits, QUIET, SWITCHING, QUIET + HELD).build(
        wells=[("well", "well_logic"), ("well_source", "well_top")])
    for spec in devices.values():
        if spec["model"] == "cap_cmim":
            plate_over(block, kit, spec)
    return block


def plate_over(block, kit, spec):
    """A MIM with its bottom plate on VSS laid over a block's top rows: the plate shields the top one,
    which is reached through TopVia1 just below the plate from its own spine"""
    top_net, bottom_net = spec["nets"]
    canvas = block.canvas
    cap = kit.cell("cmim", w=spec["w"], l=spec["l"])
    plate = pya.DBox(*kit.boxes(cap, METAL[5])[0])
    x, y = -spec["w"] / 2, block.height - spec["l"] - 1.5
    canvas.place(cap, x, y)
    spine = block.spines[bottom_net]
    canvas.via(4, spine, y + spec["l"] / 2)
    spine = block.spines[top_net]
    landing_y = y + plate.bottom - 1.2
    canvas.box(METAL[4], spine - TRACK / 2, block.spine_span[top_net][1] - 0.3, spine + TRACK / 2, landing_y + 0.3)
    canvas.via(4, spine, landing_y)
    landing = min(max(spine, x + 1.2), x + spec["w"] - 1.2)
    canvas.box(METAL[5], min(spine, landing) - 0.5, landing_y - 0.5, max(spine, landing) + 0.5, landing_y + 0.5)
    canvas.square(VIA[5], 0.42, landing, landing_y)
    canvas.box(METAL[6], landing - 0.9, landing_y - 0.9, landing + 0.9, y + 1.5)


def attach(canvas, block, x, y, nets, bus_y, drops):
    """Place a block whose bus ports leave its bottom edge, and drop its spines to the bus"""
    canvas.place(block.cell, x, y)
    for port, net in nets.items():
        if net in bus_y and port in block.spines:
            spine = x + block.spines[port]
            canvas.box(METAL[4], spine - TRACK / 2, bus_y[net] - 0.3, spine + TRACK / 2, y + 0.3)
            drops[net].append(spine)


def csa_core(layout, kit, ota, reset, servo):
    _, devices = read_subckt("csa_core")
    cell = layout.create_cell("csa_core")
    canvas = Canvas(layout, cell)
    bus_y = {net: 0.6 + index * BUS_PITCH for index, net in enumerate(BUS)}
    base = len(BUS) * BUS_PITCH + 1.0
    drops = {net: [] for net in BUS}

    # csa_ota
    ota_box = ota.cell.dbbox()
    ota_x = -ota_box.left + 1.0
    attach(canvas, ota, ota_x, base, OTA_NETS, bus_y, drops)

    # C_int beside the input pair, its bottom plate on IN
    side = devices["xcint"]["w"]
    cint = kit.cell("cmim", w=side, l=side)
    plate = pya.DBox(*kit.boxes(cint, METAL[5])[0])
    in_x = ota_x + ota.spines["INN"]
    in_y = base + sum(ota.spine_span["INN"]) / 2
    cint_x = in_x + 1.0 - plate.left
    cint_y = in_y - side / 2
    canvas.place(cint, cint_x, cint_y)
    canvas.via(4, in_x, in_y)
    canvas.box(METAL[5], in_x - 0.3, in_y - 0.3, cint_x + plate.left + 0.6, in_y + 0.3)
    canvas.label(5, "IN", cint_x + plate.left + 0.3, in_y)

    # reset switch under C_int: IN straight up into the plate, CSAOUT through TopVia1 to the top plate
    reset_box = reset.cell.dbbox()
    plate_bottom = cint_y + plate.bottom
    reset_x = max(cint_x + 1.5 - reset.spines["IN"], ota_x + ota_box.right + 2.0 - reset_box.left)
    reset_y = plate_bottom - RESET_GAP - reset_box.top
    attach(canvas, reset, reset_x, reset_y, RESET_NETS, bus_y, drops)
    top = reset_y + reset_box.top
    x = reset_x + reset.spines["IN"]
    canvas.box(METAL[4], x - TRACK / 2, top - 0.3, x + TRACK / 2, plate_bottom + 0.7)
    canvas.via(4, x, plate_bottom + 0.4)
    x = reset_x + reset.spines["CSAOUT"]
    y = top + 1.2
    canvas.box(METAL[4], x - TRACK / 2, top - 0.3, x + TRACK / 2, y + 0.3)
    canvas.via(4, x, y)
    landing = min(max(x, cint_x + 1.2), cint_x + side - 1.2)
    canvas.box(METAL[5], min(x, landing) - 0.5, y - 0.5, max(x, landing) + 0.5, y + 0.5)
    canvas.square(VIA[5], 0.42, landing, y)
    canvas.box(METAL[6], landing - 0.9, y - 0.9, landing + 0.9, cint_y + 1.5)
    canvas.label(5, "CSAOUT", landing, y)

    # servo beside C_int, IN through a via on its IN spine
    servo_box = servo.cell.dbbox()
    servo_x = max(cint_x + plate.right, reset_x + reset_box.right) + 3.0 - servo_box.left
    attach(canvas, servo, servo_x, base, SERVO_NETS, bus_y, drops)
    x = servo_x + servo.spines["IN"]
    low, high = (base + y for y in servo.spine_span["IN"])
    canvas.box(METAL[4], x - TRACK / 2, min(low, in_y - 0.3), x + TRACK / 2, max(high, in_y + 0.3))
    canvas.via(4, x, in_y)
    canvas.box(METAL[5], cint_x + plate.right - 0.6, in_y - 0.3, x + 0.3, in_y + 0.3)
    height = base + max(ota_box.top, servo_box.top)

    # bus
    for net in BUS:
        y = bus_y[net]
        canvas.box(METAL[5], 0.0, y - BUS_WIDTH / 2, max(drops[net]) + 0.3, y + BUS_WIDTH / 2)
        for x in drops[net]:
            canvas.via(4, x, y)
        canvas.label(5, net, 0.3, y)
    canvas.box(BOUNDARY, 0.0, 0.0, servo_x + servo_box.right + 1.0, height)
    return cell


def draw_bias(layout, kit):
    ports, devices = read_subckt("bias")

    # PMOS master and outputs: each cell of a 2 by 13 grid holds one self-cascode unit, each device's cells
    # point symmetric about the grid's centre, the servo's one unit and a master unit in the middle column
    halves = {"R": ("XPML", "XPMU"), "C": ("XCL", "XCU"), "D": ("XDL", "XDU"), "S": ("XSL", "XSU")}
    pattern = "CDRDCDSCDRCDC"
    grid = [pattern, pattern[::-1].replace("S", "R")]
    lower_cell, upper_cell = (kit.cell("pmos", w=snap(devices[name]["w"] / devices[name]["ng"]),
                                       l=devices[name]["l"], ng=1) for name in halves["R"])
    lower_width, upper_width = (max(box[2] for box in kit.boxes(cell, ACTIV)) for cell in (lower_cell, upper_cell))
    pitch = lower_width + DEVICE_GAP

    # the upper half centred over the lower, both rows flush, the first unit sharing a strip with its dummy
    # Each row keeps its own gate bar: the halves' bars differ in length, and the contacts of two unequal bars
    # drawn over each other merge into slots that the deck refuses.
    def units(letters, half):
        first = lower_width - 0.30 + (lower_width - upper_width) / 2 * half
        lead = [first - (upper_width - 0.30)] if half else []
        row = lead + [("dummy",)]
        for index, letter in enumerate(letters):
            if index:
                row.append(("at", first + index * pitch))
            row.append((halves[letter][half], 1, "s"))
        return row + [("dummy",)]

    mirror_p = []
    for number, letters in enumerate(grid):
        mirror_p += [MosRow(f"lower_{number}", devices, "pmos", units(letters, 0), flush=True),
                     MosRow(f"upper_{number}", devices, "pmos", units(letters, 1), flush=True)]

    # NMOS reference and its copy, the upper halves in common centroid over the lower halves
    order = [("XNRU", "s"), ("XNMU", "s"), ("XNMU", "d"), ("XNRU", "s"), ("XNRU", "d"), ("XNMU", "s"),
             ("XNMU", "d"), ("XNRU", "s")]
    upper_n = [("dummy",)] + [(name, 1, left) for name, left in order] + [("dummy",)]
    lower_n = [("dummy",), ("XNRL", 1, "d"), ("XNML", 1, "s"), ("dummy",)]

    # the buffers in columns after the PDB switches, so that each gate net's NMOS and PMOS bars overlap
    def columns(kind):
        return [unit for stage in (1, 2, 3) for unit in (("at", BUFFER_COLUMN + (stage - 1) * LOGIC_PITCH),
                                                          (f"XI{stage}{kind}", 1, "s"))]

    rows = [
        TapRow("substrate", "ptap1"),
        MosRow("switches_n", devices, "nmos", [("XSR", 1, "s"), ("XSM", 1, "s")] + columns("N")
               + [("XPDR", 1, "d")], flush=True),
        TapRow("well", "ntap1", gap_below=1.2),
        MosRow("switches_p", devices, "pmos", [("XPUG", 1, "s")] + columns("P")[:-1]
               + chained(devices, ["XI3P", "XCS", "XSPM", "XSS", "XDS"]), flush=True),
        TapRow("well_mirror", "ntap1"),
        *mirror_p[:2],
        TapRow("well_middle", "ntap1"),
        *mirror_p[2:],
        TapRow("well_top", "ntap1"),
        TapRow("substrate_mirror", "ptap1"),
        MosRow("lower_n", devices, "nmos", lower_n),
        MosRow("upper_n", devices, "nmos", upper_n),
        TapRow("substrate_top", "ptap1"),
    ]
    exits = {net: "bottom" for net in ports}
    block = Block(layout, kit, "bias", ports, rows, exits=exits).build(wells=[("well", "well_top")])

    # VDD and VSS as Metal5 straps along the bottom edge, for the macro's column straps
    canvas, width = block.canvas, block.width
    for index, net in enumerate(("VSS", "VDD")):
        y = -1.2 - index * 2.0
        x = block.spines[net]
        canvas.box(METAL[4], x - TRACK / 2, y - 0.3, x + TRACK / 2, 0.3)
        canvas.via(4, x, y)
        canvas.box(METAL[5], -width / 2, y - 0.6, width / 2, y + 0.6)
        canvas.label(5, net, -width / 2 + 1.0, y)
    canvas.box(BOUNDARY, -width / 2, -3.8, width / 2, block.height)
    return block


def differentiator(layout, kit):
    ports, parts = read_subckt("differentiator")
    ota_ports, ota = read_subckt("diff_ota")
    nets = dict(zip(ota_ports, parts.pop("xdiff")["nets"]))
    devices = {name: dict(spec, nets=[nets.get(net, net) for net in spec["nets"]]) for name, spec in ota.items()}
    devices.update(parts)

    class Resistors(ResRow):
        """The OTA's resistors as full-length segments, one group for each length, then R_f as a serpentine
        between two dummy segments, each shorted on Metal1 and tied to VSS"""

        def __init__(self, name, devices, groups):
            super().__init__(name, devices, [])
            self.groups = groups

        def plan(self, kit):
            self.places, self.pins, self.spans, self.slots, heads = [], [], [], [], []
            x = 0.0
            for segments in self.groups:
                part = ResRow(self.name, self.devices, segments)
                part.plan(kit)
                self.places += [(cell, x0 + x) for cell, x0 in part.places]
                self.pins += [pin.shifted(x, 0) for pin in part.pins]
                self.spans.append((x, x + part.width, part.length))
                heads += [part.head_low, part.head_high]
                x += part.width + 1.0
            # Serpentine plans rhigh, so it is handed a kit that draws rppd.
            feedback = Serpentine(self.name, self.devices, [("xrf", "INN", "OUT")], FEEDBACK_SEGMENT)
            feedback.plan(types.SimpleNamespace(cell=lambda name, **params: kit.cell("rppd", **params),
                                                boxes=kit.boxes))
            offset = x + RES_PITCH
            last = offset + feedback.width + RES_PITCH - 0.5
            self.places += [(cell, x0 + offset) for cell, x0 in feedback.places]
            self.pins += [pin.shifted(offset, 0) for pin in feedback.pins]
            self.bridges = [(x0 + offset, y0, x1 + offset, y1) for x0, y0, x1, y1 in feedback.bridges]
            dummy = feedback.places[0][0]
            low, high = sorted(kit.boxes(dummy, METAL[1]), key=lambda b: b[1])
            for x0 in (x, last):
                self.places.append((dummy, x0))
                self.bridges.append((x0 + low[0], low[1], x0 + low[2], high[3]))
                self.pins.append(Pin("VSS", "strap", x0 + low[0], x0 + low[2], low[1], low[3], "below"))
            self.spans.append((x, last + 0.5, feedback.length))
            self.width = last + 0.5
            self.length = self.top = max(span[2] for span in self.spans)
            self.head_low = min(heads + [feedback.head_low])
            self.head_high = max(heads + [feedback.head_high])

        def draw(self, canvas, dx, dy):
            for cell, x in self.places:
                canvas.place(cell, x + dx, dy)
            for x0, y0, x1, y1 in self.bridges:
                canvas.box(METAL[1], x0 + dx, y0 + dy, x1 + dx, y1 + dy)
            for x0, x1, length in self.spans:
                canvas.box(PSD, x0 + dx - 0.18, dy - 0.61, x1 + dx + 0.18, dy + length + 0.61)
                canvas.box(EXTBLOCK, x0 + dx - 0.2, dy - 0.61, x1 + dx + 0.2, dy + length + 0.61)
                canvas.box(SALBLOCK, x0 + dx - 0.2, dy, x1 + dx + 0.2, dy + length)

    pair = interleaved(devices, "XM1", "XM2", PAIR_ROWS,
                       lambda row, device: "top" if (device == "XM1") == (row % 2 == 0) else "bottom")
    loads = interleaved(devices, "XM3", "XM4", 1, lambda row, device: "top")[0]
    rows = [
        TapRow("substrate", "ptap1"),
        MosRow("switches", devices, "nmos", chained(devices, ["XPIB", "XPOUT"]) + ["gap"]
               + chained(devices, ["XSB", "XST", "XSS"])),
        MosRow("mirrors", devices, "nmos", [("dummy",), ("XMS", 6, "s"), ("XMT", 4, "s"), ("XMB", 2, "s"),
                                            ("XMT", 4, "s"), ("XMS", 6, "s"), ("dummy",)]),
        TapRow("substrate_pair", "ptap1"),
        MosRow("pair_0", devices, "nmos", pair[0]),
        MosRow("pair_1", devices, "nmos", pair[1], shares_bar=True),
        TapRow("substrate_resistors", "ptap1"),
        Resistors("resistors", devices, [[("XR3", "S3", "VDD")] * 2 + [("XR4", "S4", "VDD")] * 2,
                                         [("XRZ", "NC", "N1")] * 2]),
        TapRow("well", "ntap1", gap_below=1.2),
        MosRow("loads", devices, "pmos", loads),
        MosRow("output", devices, "pmos", chained(devices, ["XS6", "XM6", "XPN1"])),
        TapRow("well_top", "ntap1"),
    ]
    # Power-down gates at the row ends, PD's at the left and PDB's at the right. N0, VSS and OUT take edge spines,
    # so that each MIM above C_d lies over the spines of both its nets, and NC gets a spine up to its MIM.
    sides = {"PD": "left", "PDB": "right", "N0": "left", "VSS": "left", "OUT": "right"}
    exits = {net: "bottom" for net in ports} | {"NC": "top"}
    block = Block(layout, kit, "differentiator", ports, rows, sides, exits, quiet=("INN",))
    block.build(wells=[("well", "well_top")])
    canvas = block.canvas

    def spine_to(net, y):
        low, high = block.spine_span[net]
        x = block.spines[net]
        canvas.box(METAL[4], x - TRACK / 2, min(low, y - 0.3), x + TRACK / 2, max(high, y + 0.3))
        block.spine_span[net] = (min(low, y - 0.3), max(high, y + 0.3))
        return x

    def top_plate(x, y, landing_x, landing_y):
        """TopVia1 on a Metal5 landing outside the plates, TopMetal1 from it onto a top plate at y"""
        canvas.via(4, x, landing_y)
        canvas.box(METAL[5], min(x, landing_x) - 0.5, landing_y - 0.5, max(x, landing_x) + 0.5, landing_y + 0.5)
        canvas.square(VIA[5], 0.42, landing_x, landing_y)
        canvas.box(METAL[6], landing_x - 0.9, min(landing_y, y) - 0.9, landing_x + 0.9, max(landing_y, y) + 0.9)

    # C_d's halves over the rows, their bottom plates joined around INN's landing in the slot between them
    half = devices["xcd_lower"]
    lower = 1.2
    upper = lower + half["l"] + CD_SLOT
    cd = kit.cell("cmim", w=half["w"], l=half["l"])
    left = -half["w"] / 2
    for y in (lower, upper):
        canvas.place(cd, left, y)
    slot = lower + half["l"] + CD_SLOT / 2
    x = spine_to("INN", slot)
    canvas.box(METAL[5], left - 0.6, slot - 0.8, x - 0.8, slot + 0.8)
    canvas.box(METAL[5], x + 0.8, slot - 0.8, left + half["w"] + 0.6, slot + 0.8)
    top_plate(x, slot, x, slot)
    canvas.box(METAL[6], x - 0.9, slot - 2.5, x + 0.9, slot + 2.5)
    canvas.label(5, "CSAOUT", left - 0.3, lower + half["l"] / 2)

    # C_f and the OTA's MIMs in a row above C_d, each over its bottom plate's spine and its top plate's
    # landing, from left to right
    strip = upper + half["l"] + PLATE_GAP
    right = left - STRIP_GAP
    for name in sorted(("XCR", "XCC", "xcf"), key=lambda name: block.spines[devices[name]["nets"][1]]):
        spec = devices[name]
        top_net, bottom_net = spec["nets"]
        reach = [block.spines[bottom_net]] + ([block.spines[top_net]] if top_net != "INN" else [])
        x = max(right + STRIP_GAP, max(reach) + 1.2 - spec["w"])
        if min(reach) < x + 1.2:
            raise RuntimeError(f"differentiator: no room for {name} over the spines of {spec['nets']}")
        cap = kit.cell("cmim", w=spec["w"], l=spec["l"])
        canvas.place(cap, x, strip)
        canvas.via(4, spine_to(bottom_net, strip + spec["l"] / 2), strip + spec["l"] / 2)
        if top_net == "INN":
            canvas.box(METAL[6], x + 1.2, upper + half["l"] - 1.5, x + spec["w"] - 1.2, strip + 1.5)
        else:
            landing_y = strip - 1.8
            top_plate(spine_to(top_net, landing_y), strip + 0.6, block.spines[top_net], landing_y)
        right = x + spec["w"]

    # VDD and VSS straps along the bottom edge, under the ports' spines
    bottom = -2 * (STRAP_WIDTH + 0.6)
    for index, net in enumerate(("VSS", "VDD")):
        y = -0.6 - STRAP_WIDTH / 2 - index * (STRAP_WIDTH + 0.6)
        canvas.box(METAL[5], left - 0.6, y - STRAP_WIDTH / 2, left + half["w"] + 0.6, y + STRAP_WIDTH / 2)
        canvas.label(5, net, left, y)
        x = spine_to(net, y)
        for dy in (-0.5, 0.0, 0.5):
            canvas.via(4, x, y + dy)
    for net in ports:
        if net in block.spines:
            spine_to(net, bottom + 0.3)
    box = block.cell.dbbox()
    canvas.box(BOUNDARY, box.left, bottom, box.right, box.top)
    return block


def picture(gds, png, width=900):
    """A small picture of the core in the kit's layer colours"""
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    shown = {ACTIV, GATPOLY, NWELL, METAL[1], METAL[2], METAL[3], METAL[4], METAL[5], METAL[6], BOUNDARY}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layers.next()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, width, int(width * box.height() / box.width()))


def write(layout, cell, path):
    options = pya.SaveLayoutOptions()
    options.select_all_cells = False
    options.add_cell(cell.cell_index())
    layout.write(path, options)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--png", action="store_true", help="also draw build/layout/csa_core.png")
    arguments = parser.parse_args()
    os.makedirs(OUT, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    ota = csa_ota(layout, kit)
    reset = reset_switch(layout, kit)
    servo = draw_servo(layout, kit)
    core = csa_core(layout, kit, ota, reset, servo)
    bias = draw_bias(layout, kit)
    leaf = differentiator(layout, kit)
    for cell in (ota.cell, reset.cell, servo.cell, core, bias.cell, leaf.cell):
        box = cell.dbbox()
        print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um")
        write(layout, cell, os.path.join(OUT, cell.name + ".gds"))
    if arguments.png:
        picture(os.path.join(OUT, "csa_core.gds"), os.path.join(OUT, "csa_core.png"))


if __name__ == "__main__":
    main()
