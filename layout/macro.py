"""Lizard-Ohm channel as one hard macro: the drawn core, differentiator and bias, and the routed sequencer"""

import argparse
import os

import csa_core as blocks
from csa_core import BOUNDARY, METAL, PIN, TEXT, TRACK, VIA, VIA_SIZE, VIA_SPACE, Canvas, Kit, pya, snap

SEQUENCER = os.path.join(blocks.ROOT, "build", "flow", "results", "ihp-sg13g2", "wake_seq", "base", "6_final.gds")
NAME = "lizard_ohm_macro"

TOP_VIA_2, TOP_METAL_2 = (133, 0), (134, 0)
LEF_LAYERS = {METAL[1]: "Metal1", METAL[2]: "Metal2", METAL[3]: "Metal3", METAL[4]: "Metal4", METAL[5]: "Metal5",
              METAL[6]: "TopMetal1", TOP_METAL_2: "TopMetal2"}

# floorplan, um
MARGIN = 10.0
EDGE = 1.0
STRAP = 3.0
STRAP_GAP = 2.0
EAR_GAP = 3.0
PIN_GAP = 6.0
SEQUENCER_GAP = 6.0
ESCAPE_PITCH = 0.9
SUPPLY_BARS = 6.0
ROW_GAP = 1.0

# channel: tracks from the core's bus upward, the top row's supply above them
# The PD pin's track lies with the other logic lines by the core and OUT's at the top, where no other track
# runs beside it to the edge: the sequencer couples each clock edge into its own PD input.
TRACKS = ["PD", "PD_BUFFERED", "PDB", "RST", "BOOST", "IB_SERVO", "IB_CSA", "CSAOUT", "VCM", "IB_DIFF", "IBIAS",
          "OUT"]
TRACK_PITCH, TRACK_WIDTH = 1.0, 0.5
SUPPLY_PITCH, SUPPLY_WIDTH = 2.6, 1.6
SUPPLIES = ["VDD", "VSS"]

# block ports and the macro's nets
CORE_LINES = {"PD": "PD_BUFFERED", "PDB": "PDB", "RST": "RST", "BOOST": "BOOST", "IB_SERVO": "IB_SERVO",
              "IB_CSA": "IB_CSA", "SENSE": "CSAOUT", "DRIVE": "CSAOUT", "VCM": "VCM"}
BIAS_PORTS = {"IBIAS": "IBIAS", "PDIN": "PD", "PD": "PD_BUFFERED", "PDB": "PDB", "IB_CSA": "IB_CSA",
              "IB_DIFF": "IB_DIFF", "IB_SERVO": "IB_SERVO"}
DIFFERENTIATOR_PORTS = {"IBN": "IB_DIFF", "VCM": "VCM", "DRIVE": "OUT", "OUT": "OUT", "PD": "PD_BUFFERED",
                        "PDB": "PDB"}
SEQUENCER_PINS = {"clk": "CLK", "pd": "PD", "rst": "RST", "boost": "BOOST", "ready": "READY"}
LEFT_PORTS = ["VCM", "IBIAS"]
RIGHT_PORTS = ["OUT", "PD"]
# The logic's own ports leave the sequencer at its pins' height and take no track of the channel, so that no
# clock edge couples into PD's track and from it into OUT's, the next one down.
LOGIC_PORTS = ["READY", "CLK"]
DIRECTIONS = {"IN": "INPUT", "OUT": "OUTPUT", "VCM": "INPUT", "IBIAS": "INPUT", "PD": "INPUT", "CLK": "INPUT",
              "READY": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT", "DVDD": "INOUT", "DVSS": "INOUT"}
USES = {"VDD": "POWER", "VSS": "GROUND", "DVDD": "POWER", "DVSS": "GROUND", "CLK": "CLOCK"}

# the core's IN and CSAOUT, in its own frame: IN's landing between the input stage's plates and C_int, and
# CSAOUT on C_int's top-plate strip above the reset switch
IN_LANDING = (106.2, 70.15)
IN_PAD = (104.6, 69.5, 108.5, 70.8)
CSAOUT_LANDING = (120.375, 61.0)


class Macro:
    def __init__(self, layout, top):
        self.layout, self.canvas = layout, Canvas(layout, top)
        self.verticals, self.taps, self.pins = [], {net: [] for net in TRACKS + SUPPLIES}, {}

    def box(self, spec, x0, y0, x1, y1):
        self.canvas.box(spec, x0, y0, x1, y1)

    def vertical(self, net, x, y0, y1, width=TRACK):
        """A Metal4 riser, checked against every other one"""
        y0, y1 = sorted((y0, y1))
        for other, low, high, half in self.verticals:
            if other[0] != net and low < y1 + 0.3 and y0 - 0.3 < high and abs(other[1] - x) < half + width / 2 + 0.25:
                raise RuntimeError(f"Metal4 riser of {net} at x = {x:.2f} um meets {other[0]}'s")
        self.verticals.append(((net, x), y0, y1, width / 2))
        self.box(METAL[4], x - width / 2, y0, x + width / 2, y1)

    def drop(self, net, x, y):
        """A riser from a point at y down or up to its net's track"""
        track = self.track_y[net]
        self.vertical(net, x, y + (0.3 if track < y else -0.3), track + (-0.3 if track < y else 0.3))
        self.canvas.via(4, x, track)
        self.taps[net].append(x)

    def label(self, spec, net, x0, y0, x1, y1):
        """A port's shape on its metal at the edge: pin box, text and LEF rectangle"""
        self.box((spec[0], PIN), x0, y0, x1, y1)
        for purpose in (PIN, TEXT):
            layer = self.layout.layer(spec[0], purpose)
            self.canvas.cell.shapes(layer).insert(pya.DText(net, snap((x0 + x1) / 2), snap((y0 + y1) / 2)))
        self.pins.setdefault(net, []).append((LEF_LAYERS[spec], (x0, y0, x1, y1)))


def shapes(cell, spec, purpose=None):
    """Merged boxes of one layer of a cell, with its hierarchy"""
    layout = cell.layout()
    index = layout.find_layer(spec[0], spec[1] if purpose is None else purpose)
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def labelled(cell, spec, text):
    """The merged boxes of a layer of a cell that hold one of its top-level labels"""
    layout = cell.layout()
    points = [shape.dtext.position() for purpose in (PIN, TEXT)
              if (index := layout.find_layer(spec[0], purpose)) is not None
              for shape in cell.shapes(index).each() if shape.is_text() and shape.text_string == text]
    return [box for box in shapes(cell, spec) if any(box.contains(point) for point in points)]


def labelled_pin(cell, spec, text):
    """The pin shape of a layer that holds a top-level label"""
    layout = cell.layout()
    index = layout.find_layer(spec[0], TEXT)
    point = next(shape.dtext.position() for shape in cell.shapes(index).each()
                 if shape.is_text() and shape.text_string == text)
    return next(box for box in shapes(cell, spec, PIN) if box.contains(point))


def pins_of(cell):
    """{pin: (layer, pin shape)} of the routed sequencer's signal pins"""
    layout, found = cell.layout(), {}
    for spec in (METAL[2], METAL[3], METAL[4]):
        index = layout.find_layer(spec[0], TEXT)
        texts = {shape.text_string for shape in cell.shapes(index).each() if shape.is_text()} if index is not None else set()
        found |= {name: (spec, labelled_pin(cell, spec, name)) for name in texts & set(SEQUENCER_PINS)}
    return found


def build(layout, kit):
    ota = blocks.csa_ota(layout, kit)
    reset = blocks.reset_switch(layout, kit)
    servo = blocks.draw_servo(layout, kit)
    core = blocks.csa_core(layout, kit, ota, reset, servo)
    bias = blocks.draw_bias(layout, kit)
    differentiator = blocks.differentiator(layout, kit)
    layout.read(SEQUENCER)
    sequencer = layout.cell("wake_seq")
    top = layout.create_cell(NAME)
    macro = Macro(layout, top)
    box = macro.box
    canvas = macro.canvas

    # core at the bottom, mirrored so that its bus faces the channel
    core_box, bias_box = core.dbbox(), bias.cell.dbbox()
    core_x, core_y, height = MARGIN, EDGE, core_box.height()
    canvas.cell.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans(pya.DTrans.M0, core_x, core_y + height)))

    def in_core(x, y):
        return core_x + x, core_y + height - y

    bus_y = {net: in_core(0, 0.6 + index * blocks.BUS_PITCH)[1] for index, net in enumerate(blocks.BUS)}
    channel = core_y + height + 0.6
    macro.track_y = {net: channel + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    supply = channel + len(TRACKS) * TRACK_PITCH + 0.5
    macro.track_y |= {net: supply + index * SUPPLY_PITCH for index, net in enumerate(SUPPLIES)}
    row = supply + (len(SUPPLIES) - 1) * SUPPLY_PITCH + SUPPLY_WIDTH / 2 + ROW_GAP

    # top row: bias, differentiator, sequencer, bottom edges aligned
    differentiator_box, sequencer_box = differentiator.cell.dbbox(), sequencer.dbbox()
    bias_x, bias_y = core_x - bias_box.left, row - bias_box.bottom
    differentiator_x = bias_x + bias_box.right + EAR_GAP - differentiator_box.left
    differentiator_y = row - differentiator_box.bottom
    # The sequencer is mirrored so that its pins, CLK's among them, face away from the differentiator. Charge
    # that a clock edge puts on C_d's bottom plate (CSAOUT) reaches OUT through C_d and C_f, about 0.2 pA at
    # OUT for each aF.
    sequencer_x = differentiator_x + differentiator_box.right + SEQUENCER_GAP + sequencer_box.right
    sequencer_y = row - sequencer_box.bottom
    in_sequencer = pya.DTrans(pya.DTrans.M90, sequencer_x, sequencer_y)
    canvas.place(bias.cell, bias_x, bias_y)
    canvas.place(differentiator.cell, differentiator_x, differentiator_y)
    canvas.cell.insert(pya.DCellInstArray(sequencer.cell_index(), in_sequencer))
    die = in_sequencer * sequencer_box
    right = max(core_x + core_box.width(), die.right + PIN_GAP)
    width = right + 2 * STRAP + 2 * STRAP_GAP + EDGE - 0.5
    top_y = max(bias_y + bias_box.top, differentiator_y + differentiator_box.top, die.top + SUPPLY_BARS) + EDGE

    # core bus: each line out to the left margin and up to its track
    for index, (port, net) in enumerate(CORE_LINES.items()):
        x = core_x - 1.0 - index * 0.6
        y = bus_y[port]
        box(METAL[5], x - 0.3, y - blocks.BUS_WIDTH / 2, core_x + 0.3, y + blocks.BUS_WIDTH / 2)
        canvas.via(4, x, y)
        macro.drop(net, x, y)

    # block ports down to their tracks
    for block, x0, y0, ports in ((bias, bias_x, bias_y, BIAS_PORTS),
                                 (differentiator, differentiator_x, differentiator_y, DIFFERENTIATOR_PORTS)):
        for port, net in ports.items():
            macro.drop(net, x0 + block.spines[port], y0 + block.spine_span[port][0])

    # CSAOUT from C_int's top plate over the core on TopMetal2, down onto its track
    x, y = in_core(*CSAOUT_LANDING)
    track = macro.track_y["CSAOUT"]
    box(METAL[6], x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    canvas.square(TOP_VIA_2, 0.9, x, y)
    box(TOP_METAL_2, x - 1.0, y - 1.0, x + 1.0, track + 1.0)
    box(METAL[6], x - 1.0, track - 1.0, x + 1.0, track + 1.0)
    canvas.square(TOP_VIA_2, 0.9, x, track)
    box(METAL[5], x - 0.35, track - 0.35, x + 0.35, track + 0.35)
    canvas.square(VIA[5], 0.42, x, track)
    macro.taps["CSAOUT"].append(x)

    # CSAOUT from C_d's bottom plates, out at the differentiator's left edge
    plate = labelled(differentiator.cell, METAL[5], "CSAOUT")[0]
    x = differentiator_x + differentiator_box.left - EAR_GAP / 2
    y = differentiator_y + plate.bottom + 2.0
    box(METAL[5], x - 0.4, y - 0.6, differentiator_x + plate.left + 0.5, y + 0.6)
    for dy in (-0.3, 0.3):
        canvas.via(4, x, y + dy)
    macro.vertical("CSAOUT", x, y + 0.6, macro.track_y["CSAOUT"] - 0.3, width=0.5)
    canvas.via(4, x, macro.track_y["CSAOUT"])
    macro.taps["CSAOUT"].append(x)

    # IN from the left edge on TopMetal2, over the input stage's plates
    x, y = in_core(*IN_LANDING)
    left, bottom, right_pad, top_pad = IN_PAD
    (x0, y0), (x1, y1) = in_core(left, bottom), in_core(right_pad, top_pad)
    box(METAL[5], x0, y0, x1, y1)
    canvas.square(VIA[5], 0.42, x, y)
    box(METAL[6], x - 1.2, y - 1.2, x + 1.2, y + 1.2)
    canvas.square(TOP_VIA_2, 0.9, x, y)
    box(TOP_METAL_2, 0.0, y - 1.0, x + 1.2, y + 1.0)
    macro.label(TOP_METAL_2, "IN", 0.0, y - 1.0, 2.0, y + 1.0)

    # sequencer pins, all on the mirrored die's right edge: READY and CLK straight out to the macro's edge on
    # their own metal, the rest out to risers beside the die, each down to its track
    pins = sorted(pins_of(sequencer).items(), key=lambda item: -item[1][1].top)
    for index, (name, (spec, pin)) in enumerate(pins):
        pin = in_sequencer * pin
        if abs(pin.right - die.right) > 0.01:
            raise RuntimeError(f"sequencer pin {name} is not on the die's right edge")
        net = SEQUENCER_PINS[name]
        if net in LOGIC_PORTS:
            box(spec, pin.left, pin.bottom, width, pin.top)
            macro.label(spec, net, width - 1.0, pin.bottom, width, pin.top)
            continue
        x, y = die.right + 1.0 + index * ESCAPE_PITCH, pin.center().y
        box(spec, pin.left, pin.bottom, x, pin.top)
        box(spec, x - 0.2, y - 0.15, x + 0.2, y + 0.15)
        level = next(number for number, layer in METAL.items() if layer == spec)
        for step in range(level, 4):
            canvas.via(step, x, y)
            if step > level:
                box(METAL[step], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        macro.drop(net, x, y)

    # the logic's own supply: its Metal4 straps up to bars over the die, out to the right-hand straps
    straps = {"DVSS": right + STRAP_GAP, "DVDD": right + 2 * STRAP_GAP + STRAP}
    for index, net in enumerate(("DVSS", "DVDD")):
        strap = in_sequencer * labelled_pin(sequencer, METAL[4], net)
        y = die.top + 1.8 + index * 2.6
        box(METAL[4], strap.left, strap.top - 0.3, strap.right, y + 0.8)
        box(METAL[5], strap.left, y - 0.8, straps[net] + STRAP, y + 0.8)
        for dy in (-0.45, 0.0, 0.45):
            canvas.row_of(VIA[4], VIA_SIZE, VIA_SPACE, y + dy, strap.left, strap.right)
        for dy in (-0.45, 0.45):
            canvas.row_of(VIA[5], 0.42, 0.42, y + dy, straps[net], straps[net] + STRAP, end=0.5)

    # analog supply: left-hand straps, the core's lines and the top row's straps through the channel
    # The core's VSS line reaches the strap on its own, so that no other block's current, and none of the logic's,
    # flows in the ground that ties the core's substrate.
    straps |= {"VSS": EDGE - 0.5, "VDD": EDGE - 0.5 + STRAP + STRAP_GAP}
    for net in SUPPLIES:
        y = bus_y[net]
        x0, x1 = straps[net], straps[net] + STRAP
        box(METAL[5], x0, y - 0.35, core_x + 0.3, y + 0.35)
        canvas.row_of(VIA[5], 0.42, 0.42, y, x0, x1, end=0.5)
        y = macro.track_y[net]
        box(METAL[5], x0, y - SUPPLY_WIDTH / 2, differentiator_x + differentiator_box.right, y + SUPPLY_WIDTH / 2)
        for dy in (-0.45, 0.45):
            canvas.row_of(VIA[5], 0.42, 0.42, y + dy, x0, x1, end=0.5)
    for block, x0, y0 in ((bias, bias_x, bias_y), (differentiator, differentiator_x, differentiator_y)):
        spines = [x0 + x for x in block.spines.values()]
        for net in SUPPLIES:
            strap = labelled(block.cell, METAL[5], net)[0].moved(x0, y0)
            slots = [strap.left + 2.0 + 1.2 * step for step in range(int((strap.width() - 4.0) / 1.2))]
            free = [x for x in slots if all(abs(x - spine) > 1.2 for spine in spines)
                    and all(abs(x - other[1]) > 1.5 for other, *_ in macro.verticals)]
            for x in (free[0], free[-1]):
                for dx in (-0.21, 0.21):
                    for y in (strap.center().y - 0.25, strap.center().y + 0.25):
                        canvas.via(4, x + dx, y)
                    canvas.via(4, x + dx, macro.track_y[net])
                macro.vertical(net, x, strap.center().y + 0.55, macro.track_y[net] - 0.55, width=0.8)
    for net, x in straps.items():
        box(METAL[6], x, 0.0, x + STRAP, top_y)
        macro.label(METAL[6], net, x, 0.0, x + STRAP, top_y)

    # channel tracks, the ports out to the edges
    for net in TRACKS:
        xs = macro.taps[net]
        if not xs:
            continue
        y = macro.track_y[net]
        x0 = 0.0 if net in LEFT_PORTS else min(xs) - 0.3
        x1 = width if net in RIGHT_PORTS else max(xs) + 0.3
        box(METAL[5], x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
        if net in LEFT_PORTS:
            macro.label(METAL[5], net, 0.0, y - TRACK_WIDTH / 2, 1.0, y + TRACK_WIDTH / 2)
        if net in RIGHT_PORTS:
            macro.label(METAL[5], net, width - 1.0, y - TRACK_WIDTH / 2, width, y + TRACK_WIDTH / 2)

    box(BOUNDARY, 0.0, 0.0, width, top_y)
    return top, macro, (width, top_y)


def lef(path, macro, size):
    """The macro's abstract: size, each port on its metal, every metal layer obstructed"""
    width, height = size
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {NAME}", "  CLASS BLOCK ;",
             f"  FOREIGN {NAME} 0 0 ;", "  ORIGIN 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    for net, rectangles in macro.pins.items():
        lines += [f"  PIN {net}", f"    DIRECTION {DIRECTIONS[net]} ;", f"    USE {USES.get(net, 'SIGNAL')} ;", "    PORT"]
        for layer, (x0, y0, x1, y1) in rectangles:
            lines += [f"      LAYER {layer} ;", f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"]
        lines += ["    END", f"  END {net}"]
    lines += ["  OBS"]
    for layer in LEF_LAYERS.values():
        lines += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
    lines += ["  END", f"END {NAME}", "", "END LIBRARY", ""]
    with open(path, "w") as output:
        output.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--png", action="store_true", help=f"also draw doc/{NAME}.png")
    arguments = parser.parse_args()
    os.makedirs(blocks.OUT, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    top, macro, (width, height) = build(layout, Kit(layout))
    gds = os.path.join(blocks.OUT, NAME + ".gds")
    blocks.write(layout, top, gds)
    lef(os.path.join(blocks.OUT, NAME + ".lef"), macro, (width, height))
    print(f"{NAME}: {width:.2f} x {height:.2f} um, {width * height:,.0f} um2")
    if arguments.png:
        blocks.picture(gds, os.path.join(blocks.ROOT, "doc", NAME + ".png"), width=600)


if __name__ == "__main__":
    main()
