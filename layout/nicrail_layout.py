# ---------------------------------------------------------------------------
# nicrail_layout.py    leaf cells of nicrail from the kit's PCells
# ---------------------------------------------------------------------------
import os
import re
import sys

import klayout.db as db

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT  = os.path.join(ROOT, "build", "layout")
LIBRARY = "SG13_dev"

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "DigiBnd":     (16, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "MIM":         (36, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "PolyRes":     (128, 0),
}
PIN_DATATYPE  = 2
TEXT_DATATYPE = 25

# layers below and above, cut size, space, space in arrays over three by
# three, enclosures below and above
VIAS = {
    "Cont":    ("GatPoly", "Metal1",    0.16, 0.20, 0.20, 0.07, 0.07),
    "Via1":    ("Metal1",  "Metal2",    0.19, 0.22, 0.29, 0.05, 0.05),
    "Via2":    ("Metal2",  "Metal3",    0.19, 0.22, 0.29, 0.05, 0.05),
    "Via3":    ("Metal3",  "Metal4",    0.19, 0.22, 0.29, 0.05, 0.05),
    "Via4":    ("Metal4",  "Metal5",    0.19, 0.22, 0.29, 0.05, 0.05),
    "TopVia1": ("Metal5",  "TopMetal1", 0.42, 0.42, 0.42, 0.10, 0.42),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
GRID   = 0.005


def fail(message):
    print(f"nicrail_layout: {message}", file=sys.stderr)
    sys.exit(1)


# ===========================================================================
# Shared helpers
# ===========================================================================

class Drawing:
    """One top cell, drawn in a frame that trans places in the cell."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self.trans = db.DTrans()

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.trans)
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def wire(self, name, x1, y1, x2, y2, width):
        """Straight wire of a given width between two points on one axis."""
        half = width / 2
        if x1 == x2:
            return self.rect(name, x1 - half, y1, x2 + half, y2)
        return self.rect(name, x1, y1 - half, x2, y2 + half)

    def place(self, pcell, x, y, anchor=None, rotation=0, **params):
        """Place a kit PCell at (x, y), or with the lower left of anchor there."""
        variant = self.layout.create_cell(pcell, LIBRARY, params)
        if variant is None:
            fail(f"PCell {pcell} could not be made from {LIBRARY} with {params}")
        turn = db.DTrans(rotation, False, 0, 0)
        if anchor is None:
            shift = db.DTrans(x, y)
        else:
            corner = turn * variant.dbbox_per_layer(self.layer(anchor))
            shift = db.DTrans(x - corner.left, y - corner.bottom)
        local = shift * turn
        self.cell.insert(db.DCellInstArray(variant.cell_index(), self.trans * local))
        return variant, local

    def shapes(self, variant, local, name):
        """Merged boxes of one layer of a placed PCell, left to right."""
        region = db.Region(variant.begin_shapes_rec(self.layer(name))).merged()
        dbu = self.layout.dbu
        boxes = [local * polygon.bbox().to_dtype(dbu) for polygon in region.each()]
        return sorted(boxes, key=lambda box: (box.left, box.bottom))

    def cuts(self, name, x1, y1, x2, y2):
        """Fill a metal box, less the enclosure, with centred cuts."""
        size, space, array_space, below, above = VIAS[name][2:]
        margin = max(below, above)
        x1, y1, x2, y2 = x1 + margin, y1 + margin, x2 - margin, y2 - margin
        columns = int((x2 - x1 + space) / (size + space) + 1e-6)
        rows = int((y2 - y1 + space) / (size + space) + 1e-6)

        # Arrays of more than three by three cuts need the wider space one way.
        space_y = space
        if columns > 3 and rows > 3:
            space_y = array_space
            rows = int((y2 - y1 + space_y) / (size + space_y) + 1e-6)
        if columns < 1 or rows < 1:
            fail(f"no {name} fits in ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f})")
        left = (x1 + x2 - columns * (size + space) + space) / 2
        bottom = (y1 + y2 - rows * (size + space_y) + space_y) / 2
        for column in range(columns):
            for row in range(rows):
                x = round((left + column * (size + space)) / GRID) * GRID
                y = round((bottom + row * (size + space_y)) / GRID) * GRID
                self.rect(name, x, y, x + size, y + size)
        return columns * rows

    def via_stack(self, bottom, top, x1, y1, x2, y2):
        """Metal on every level from bottom to top over the box, cuts between."""
        first, last = METALS.index(bottom), METALS.index(top)
        for metal in METALS[first:last + 1]:
            self.rect(metal, x1, y1, x2, y2)
        for name, (lower, upper, *_) in VIAS.items():
            if lower in METALS and first <= METALS.index(lower) and METALS.index(upper) <= last:
                self.cuts(name, x1, y1, x2, y2)

    def region(self, boxes):
        return db.Region([box.to_itype(self.layout.dbu) for box in boxes])

    def crossings(self, via, lower, upper):
        """Via arrays where two regions of one net cross, in cell coordinates."""
        saved, self.trans = self.trans, db.DTrans()
        overlap = lower & upper
        for polygon in overlap.decompose_trapezoids_to_region().each():
            box = polygon.bbox().to_dtype(self.layout.dbu)
            self.cuts(via, box.left, box.bottom, box.right, box.top)
        self.trans = saved

    def port(self, name, net, x1, y1, x2, y2):
        """Metal, pin shape and label of a top-cell port."""
        box = self.rect(name, x1, y1, x2, y2)
        number = LAYERS[name][0]
        self.cell.shapes(self.layout.layer(number, PIN_DATATYPE)).insert(box)
        text = db.DText(net, db.DTrans(box.center().x, box.center().y))
        self.cell.shapes(self.layout.layer(number, TEXT_DATATYPE)).insert(text)

    def write(self):
        os.makedirs(OUTPUT, exist_ok=True)
        path = os.path.join(OUTPUT, self.cell.name + ".gds")

        # Plain cells for the PCell variants, so the GDS reads without the kit.
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.cell.write(path, options)
        box = self.cell.dbbox()
        print(f"wrote {path}  {box.width():.2f} x {box.height():.2f} um")


def via1(drawing, x, y):
    """One Via1 with a narrow Metal1 landing, for drops between fingers."""
    drawing.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    drawing.rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    drawing.rect("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def drop(drawing, x, y_from, y_to, via=True):
    """Metal1 drop of strip width, with a Via1 at its far end."""
    drawing.rect("Metal1", x - 0.08, y_from, x + 0.08, y_to)
    if via:
        via1(drawing, x, y_to)


def gate_contacts(drawing, x1, x2, y1, y2, middle):
    """Poly pad over the finger ends with one row of contacts on it."""
    drawing.rect("GatPoly", x1, y1, x2, y2)
    size, margin = VIAS["Cont"][2], VIAS["Cont"][5]
    drawing.cuts("Cont", x1, middle - size / 2 - margin, x2, middle + size / 2 + margin)


def mos(drawing, pcell, x, y, w, l, ng, gate_side, contacts):
    """One HV MOS with its fingers extended on the gate side.

    The gate poly of every finger is carried past the active on gate_side
    ("top" or "bottom"), joined by a bar when there are several, and
    contacted at the listed fingers. Returns the strip and gate-contact
    centres and the active edges.
    """
    variant, local = drawing.place(pcell, x, y, anchor="Activ", w=w, l=l, ng=str(ng))
    active = drawing.shapes(variant, local, "Activ")[0]
    gates = [box for box in drawing.shapes(variant, local, "GatPoly") if box.height() > 0]
    strips = drawing.shapes(variant, local, "Metal1")
    if gate_side == "top":
        edge, reach, sign = active.top, active.top + 0.62, 1
    else:
        edge, reach, sign = active.bottom, active.bottom - 0.62, -1
    for gate in gates:
        drawing.rect("GatPoly", gate.left, edge, gate.right, reach)
    if len(gates) > 1:
        drawing.rect("GatPoly", gates[0].left, edge + 0.22 * sign, gates[-1].right, reach)
    contact_y = edge + 0.45 * sign
    centres = []
    for index in contacts:
        centre = gates[index].center().x
        drawing.rect("Cont", centre - 0.08, contact_y - 0.08, centre + 0.08, contact_y + 0.08)
        drawing.rect("Metal1", centre - 0.08, contact_y - 0.13, centre + 0.08, contact_y + 0.13)
        centres.append(centre)
    return {
        "strips": [box.center().x for box in strips],
        "gates": centres,
        "gate_y": contact_y,
        "bottom": active.bottom,
        "top": active.top,
        "right": active.right,
    }


# ===========================================================================
# nicrail_steer
# ===========================================================================

STEER_PAIRS    = 25       # finger pairs in a row, a tap on each side
STEER_TAP_GAP  = 0.8      # tap to device Activ, for nBuLay to P+ Activ
STEER_PAIR_GAP = 0.3
STEER_RAIL     = 3.0      # shared gate and tap rail of two mirrored rows
STEER_ROW_GAP  = 1.0
STEER_WELL_GAP = 2.0      # NWell and nBuLay clear of the NMOS rows
STEER_HEIGHT   = 10.0


def steer_row(drawing, kind):
    """One row of single fingers in pairs, taps between the pairs."""
    device, tap, length = {
        "p": ("pmosHV", "ntap1", "0.4u"),
        "n": ("nmosHV", "ptap1", "0.45u"),
    }[kind]
    rail_bottom = STEER_HEIGHT + 0.22
    x = 0.0
    pad_strips = []

    for pair in range(STEER_PAIRS + 1):
        drawing.place(tap, x, 0.0, w="1u", l=f"{STEER_HEIGHT:g}u")
        drawing.rect("Metal1", x + 0.08, STEER_HEIGHT - 0.5, x + 0.92, rail_bottom + 0.3)
        x += 1.0
        if pair == STEER_PAIRS:
            break
        x += STEER_TAP_GAP
        for finger in range(2):
            variant, local = drawing.place(device, x, 0.0, w=f"{STEER_HEIGHT:g}u", l=length, ng="1")
            pad_strips += [box.center().x for box in drawing.shapes(variant, local, "Metal1")]
            gate, = drawing.shapes(variant, local, "GatPoly")
            gate_contacts(drawing, gate.left, gate.right, STEER_HEIGHT - 0.1, STEER_HEIGHT + 0.6, STEER_HEIGHT + 0.35)
            width = variant.dbbox_per_layer(drawing.layer("Activ")).width()
            x += width + (STEER_PAIR_GAP if finger == 0 else STEER_TAP_GAP)

    # strips up to Metal2, half of the shared rail
    for centre in pad_strips:
        drawing.via_stack("Metal1", "Metal2", centre - 0.15, 0.0, centre + 0.15, STEER_HEIGHT)
    drawing.rect("Metal1", 0.0, rail_bottom, x, rail_bottom + STEER_RAIL / 2 + 0.01)
    boxes = [db.DBox(centre - 0.15, 0.0, centre + 0.15, STEER_HEIGHT) for centre in pad_strips]
    return x, [box.transformed(drawing.trans) for box in boxes]


def draw_steer():
    drawing = Drawing("nicrail_steer")
    pairs = [("p", "VDD")] + [("n", "VSS")] * 4
    pitch = 2 * (STEER_HEIGHT + 0.22) + STEER_RAIL
    rails = {"VDD": [], "VSS": []}
    strips_pad = []
    y = 0.0
    well_top = 0.0

    # mirrored row pairs around their rails
    for kind, net in pairs:
        mirror = y + pitch / 2
        for trans in (db.DTrans(0.0, y), db.DTrans(db.DTrans.M0, db.DVector(0.0, 2 * mirror - y))):
            drawing.trans = trans
            width, boxes = steer_row(drawing, kind)
            strips_pad += boxes
        drawing.trans = db.DTrans()
        rail = db.DBox(0.5, mirror - STEER_RAIL / 2 + 0.38, width - 0.5, mirror + STEER_RAIL / 2 - 0.38)
        drawing.via_stack("Metal1", "Metal3", rail.left, rail.bottom, rail.right, rail.top)
        rails[net].append(rail)
        if kind == "p":
            well_top = y + pitch
            y += STEER_WELL_GAP - STEER_ROW_GAP
        y += pitch + STEER_ROW_GAP
    height = y - STEER_ROW_GAP

    # wells and thick oxide
    drawing.rect("NWell", -0.62, -0.62, width + 0.62, well_top + 0.62)
    drawing.rect("ThickGateOx", -0.6, -0.8, width + 0.6, height + 0.8)

    # pad plate on Metal3, open around the rails
    plate = drawing.region([db.DBox(-2.0, 0.0, width + 2.0, height)])
    plate -= drawing.region(rails["VDD"] + rails["VSS"]).sized(600)
    drawing.cell.shapes(drawing.layer("Metal3")).insert(plate)
    for box in strips_pad:
        drawing.cuts("Via2", box.left, box.bottom, box.right, box.top)

    # Metal4 straps, pad and rail in turn
    strap, gap = 5.0, 1.0
    split = well_top + STEER_WELL_GAP / 2
    straps = {"PAD": [], "VDD": [], "VSS": []}
    x = 0.5
    column = 0
    while x + strap <= width - 0.5:
        if column % 2 == 0:
            straps["PAD"].append(db.DBox(x, 0.0, x + strap, height))
        else:
            straps["VDD"].append(db.DBox(x, 0.0, x + strap, split - 0.5))
            straps["VSS"].append(db.DBox(x, split + 0.5, x + strap, height))
        x += strap + gap
        column += 1
    for net, boxes in straps.items():
        for box in boxes:
            drawing.rect("Metal4", box.left, box.bottom, box.right, box.top)
        lower = plate if net == "PAD" else drawing.region(rails[net])
        drawing.crossings("Via3", lower, drawing.region(boxes))
        first = boxes[0]
        drawing.port("Metal4", net, first.left, first.bottom, first.right, first.top)

    drawing.write()


# ===========================================================================
# nicrail_clamp
# ===========================================================================

CLAMP_DEVICES = 8         # instances in a row, two mirrored rows
CLAMP_HEIGHT  = 50.0
CLAMP_TAP_GAP = 0.8
CLAMP_BUS     = 3.0       # shared inner gate bus of the two rows
CLAMP_SPINE   = 2.0


def clamp_row(drawing):
    """Eight 20-finger instances with a tap column on each side."""
    source, drain = [], []
    x = 0.0

    for index in range(CLAMP_DEVICES + 1):
        drawing.place("ptap1", x, 0.0, w="1u", l=f"{CLAMP_HEIGHT:g}u")
        source.append(db.DBox(x + 0.08, 0.11, x + 0.92, CLAMP_HEIGHT - 0.11))
        x += 1.0
        if index == CLAMP_DEVICES:
            break
        x += CLAMP_TAP_GAP
        variant, local = drawing.place("nmosHV", x, 0.0, w="1000u", l="0.45u", ng="20")
        for number, strip in enumerate(drawing.shapes(variant, local, "Metal1")):
            centre = strip.center().x
            box = db.DBox(centre - 0.15, 0.0, centre + 0.15, CLAMP_HEIGHT)
            (source if number % 2 == 0 else drain).append(box)
        poly = drawing.shapes(variant, local, "GatPoly")
        left, right = poly[0].left, poly[-1].right
        gate_contacts(drawing, left, right, CLAMP_HEIGHT + 0.1, CLAMP_HEIGHT + 0.6, CLAMP_HEIGHT + 0.35)
        gate_contacts(drawing, left, right, -0.6, -0.1, -0.35)
        x += variant.dbbox_per_layer(drawing.layer("Activ")).width() + CLAMP_TAP_GAP
    width = x

    # strips up to Metal2
    for box in source + drain:
        drawing.via_stack("Metal1", "Metal2", box.left, box.bottom, box.right, box.top)

    # gate buses, Metal1 and Metal2
    inner = (CLAMP_HEIGHT + 0.22, CLAMP_HEIGHT + 0.22 + CLAMP_BUS / 2 + 0.01)
    outer = (-1.5, -0.22)
    for bottom, top in (inner, outer):
        drawing.rect("Metal1", -CLAMP_SPINE - 2.0, bottom, width + CLAMP_SPINE + 2.0, top)
    drawing.rect("Metal2", -CLAMP_SPINE - 2.0, inner[0] + 0.3, width + CLAMP_SPINE + 2.0, inner[1])
    drawing.rect("Metal2", -CLAMP_SPINE - 2.0, outer[0], width + CLAMP_SPINE + 2.0, outer[1] - 0.08)
    drawing.via_stack("Metal1", "Metal2", -1.5, outer[0], width + 1.5, outer[1] - 0.08)

    placed = lambda boxes: [box.transformed(drawing.trans) for box in boxes]
    return width, placed(source), placed(drain)


def draw_clamp():
    drawing = Drawing("nicrail_clamp")
    mirror = CLAMP_HEIGHT + 0.22 + CLAMP_BUS / 2
    strips_net = {"VSS": [], "VDD": []}

    # two rows, mirrored about the inner gate bus
    for flip in (False, True):
        drawing.trans = db.DTrans(db.DTrans.M0, db.DVector(0, 2 * mirror)) if flip else db.DTrans()
        width, source, drain = clamp_row(drawing)
        strips_net["VSS"] += source
        strips_net["VDD"] += drain
    drawing.trans = db.DTrans()
    bottom, top = -1.5, 2 * mirror + 1.5

    # inner gate bus via row, and the spines
    drawing.via_stack("Metal1", "Metal2", -1.5, mirror - 0.6, width + 1.5, mirror + 0.6)
    for x in (-CLAMP_SPINE - 2.0, width + 2.0):
        drawing.via_stack("Metal1", "Metal2", x, bottom, x + CLAMP_SPINE, top)
    drawing.port("Metal2", "GATE", -CLAMP_SPINE - 2.0, mirror - 1.0, -2.0, mirror + 1.0)

    drawing.rect("ThickGateOx", -0.6, bottom - 0.3, width + 0.6, top + 0.3)

    # Metal3 straps across each row, source and drain in turn
    straps = {"VSS": [], "VDD": []}
    for offset in (0.0, 2 * mirror - CLAMP_HEIGHT):
        for number in range(10):
            y = offset + 0.5 + 5.0 * number
            net = "VSS" if number % 2 == 0 else "VDD"
            straps[net].append(drawing.rect("Metal3", 0.0, y, width, y + 4.0))
    for net in straps:
        drawing.crossings("Via2", drawing.region(strips_net[net]), drawing.region(straps[net]))

    # Metal4 straps over both rows
    columns = {"VSS": [], "VDD": []}
    strap, gap = 5.0, 1.0
    x = 0.5
    number = 0
    while x + strap <= width - 0.5:
        net = "VSS" if number % 2 == 0 else "VDD"
        columns[net].append(drawing.rect("Metal4", x, 0.0, x + strap, 2 * mirror))
        x += strap + gap
        number += 1
    for net in columns:
        drawing.crossings("Via3", drawing.region(straps[net]), drawing.region(columns[net]))
        first = columns[net][0]
        drawing.port("Metal4", net, first.left, first.bottom, first.right, first.top)

    drawing.write()


# ===========================================================================
# nicrail_trigger
# ===========================================================================

def draw_trigger():
    drawing = Drawing("nicrail_trigger")
    right = 101.5

    # floorplan rows, um
    rail_vss   = (0.0, 2.2)
    nmos_top   = 13.0
    tracks     = {"LOWER": 14.4, "DETECT": 15.2, "STAGE1": 16.0, "STAGE2": 16.8, "UPPER": 17.6}
    pmos_bot   = 18.8
    rail_vdd   = (29.6, 31.6)
    res_low    = 33.0
    res_high   = 34.5
    leak_base  = 37.0

    # rails and taps
    drawing.via_stack("Metal1", "Metal2", 0.0, rail_vss[0], right, rail_vss[1])
    drawing.via_stack("Metal1", "Metal2", 0.0, rail_vdd[0], right, rail_vdd[1])
    drawing.place("ptap1", 1.0, 0.6, anchor="Activ", w="99.5u", l="1u")
    drawing.place("ntap1", 31.0, 29.8, anchor="Activ", w="69.3u", l="1u")
    drawing.port("Metal2", "VSS", 60.0, 0.4, 64.0, 1.8)
    drawing.port("Metal2", "VDD", 60.0, 29.8, 64.0, 31.4)

    # wells and thick oxide
    drawing.rect("NWell", 30.3, 17.7, 101.0, 31.1)
    drawing.rect("ThickGateOx", 30.3, 17.7, 101.0, 29.5)
    drawing.rect("ThickGateOx", 41.5, 2.45, 53.6, 14.1)

    # Schmitt PMOS, gates below
    mp1 = mos(drawing, "pmosHV", 31.0, pmos_bot, "8u", "0.4u", 1, "bottom", [0])
    mp2 = mos(drawing, "pmosHV", 33.5, pmos_bot, "8u", "0.4u", 1, "bottom", [0])
    mpf = mos(drawing, "pmosHV", 36.0, pmos_bot, "8u", "0.4u", 1, "bottom", [0])
    mp3 = mos(drawing, "pmosHV", 38.5, pmos_bot, "10u", "0.4u", 1, "bottom", [0])

    # Schmitt NMOS and predriver pull-down, gates above
    mn2 = mos(drawing, "nmosHV", 42.0, nmos_top - 4.0, "4u", "0.45u", 1, "top", [0])
    mn1 = mos(drawing, "nmosHV", 44.5, nmos_top - 4.0, "4u", "0.45u", 1, "top", [0])
    mnf = mos(drawing, "nmosHV", 47.0, nmos_top - 4.0, "4u", "0.45u", 1, "top", [0])
    mn3 = mos(drawing, "nmosHV", 49.5, nmos_top - 10.0, "40u", "0.45u", 4, "top", [0])

    # strips to the rails
    for device in (mp1, mp3):
        drawing.rect("Metal1", device["strips"][0] - 0.08, device["top"], device["strips"][0] + 0.08, rail_vdd[0])
    drop(drawing, mpf["strips"][1], mpf["bottom"], rail_vss[1], via=False)
    drop(drawing, mnf["strips"][1], mnf["top"], rail_vdd[0], via=False)
    drop(drawing, mn2["strips"][0], mn2["bottom"], rail_vss[1], via=False)
    for strip in mn3["strips"][0::2]:
        drop(drawing, strip, mn3["bottom"], rail_vss[1], via=False)

    # drops from the PMOS row into the channel
    for device, terminals in ((mp1, (("gate", "DETECT"), (1, "UPPER"))),
                              (mp2, ((0, "UPPER"), ("gate", "DETECT"), (1, "STAGE1"))),
                              (mpf, ((0, "UPPER"), ("gate", "STAGE1"))),
                              (mp3, (("gate", "STAGE1"), (1, "STAGE2")))):
        for terminal, net in terminals:
            if terminal == "gate":
                drop(drawing, device["gates"][0], device["gate_y"], tracks[net])
            else:
                drop(drawing, device["strips"][terminal], device["bottom"], tracks[net])

    # rises from the NMOS row into the channel
    for device, terminals in ((mn2, (("gate", "DETECT"), (1, "LOWER"))),
                              (mn1, ((0, "LOWER"), ("gate", "DETECT"), (1, "STAGE1"))),
                              (mnf, ((0, "LOWER"), ("gate", "STAGE1"))),
                              (mn3, (("gate", "STAGE1"), (1, "STAGE2"), (3, "STAGE2")))):
        for terminal, net in terminals:
            if terminal == "gate":
                drop(drawing, device["gates"][0], device["gate_y"], tracks[net])
            else:
                drop(drawing, device["strips"][terminal], device["top"], tracks[net])

    # channel tracks
    stage2_stub = 55.2
    spans = {
        "LOWER":  (mn2["strips"][1], mnf["strips"][0]),
        "DETECT": (28.5, mn1["gates"][0]),
        "STAGE1": (mp2["strips"][1], mn3["gates"][0]),
        "STAGE2": (mp3["strips"][1], stage2_stub),
        "UPPER":  (mp1["strips"][1], mpf["strips"][0]),
    }
    for net, (x1, x2) in spans.items():
        drawing.wire("Metal2", x1 - 0.15, tracks[net], x2 + 0.15, tracks[net], 0.3)

    # ---------------------------------------------------------------------
    # Gate driver
    # ---------------------------------------------------------------------
    mpd = mos(drawing, "pmosHV", 56.0, pmos_bot, "500u", "0.5u", 50, "bottom", range(50))
    gate_y = mpd["gate_y"]
    drawing.rect("Metal1", stage2_stub - 0.145, gate_y - 0.13, mpd["gates"][-1] + 0.08, gate_y + 0.13)
    via1(drawing, stage2_stub, gate_y)
    drawing.wire("Metal2", stage2_stub, tracks["STAGE2"], stage2_stub, gate_y, 0.3)

    # Sources are widened to the VDD rail. Each drain carries a via column
    # and a 1 um Metal2 strap down to the GATE bus, because the driver
    # charges about 40 pF of clamp gate in about 1 ns.
    bus = (9.7, 17.7)
    for index, strip in enumerate(mpd["strips"]):
        if index % 2 == 0:
            drawing.rect("Metal1", strip - 0.2, mpd["bottom"], strip + 0.2, rail_vdd[0])
        else:
            drawing.rect("Metal1", strip - 0.105, mpd["bottom"], strip + 0.105, mpd["top"])
            drawing.cuts("Via1", strip - 0.145, mpd["bottom"] + 0.05, strip + 0.145, mpd["top"] - 0.05)
            drawing.rect("Metal2", strip - 0.5, bus[1], strip + 0.5, mpd["top"])
    drains = mpd["strips"][1::2]
    drawing.via_stack("Metal2", "Metal3", drains[0] - 0.5, bus[0], drains[-1] + 0.5, bus[1])
    drawing.port("Metal3", "GATE", 76.0, 12.0, 80.0, 15.0)

    # ---------------------------------------------------------------------
    # Edge detector
    # ---------------------------------------------------------------------
    # capacitor, top plate on DETECT, bottom plate tied down to the VSS rail
    drawing.place("cmim", 0.6, 3.0, anchor="MIM", w="25u", l="25u")
    drawing.rect("Metal5", 0.0, 0.2, 26.2, 2.4)
    drawing.via_stack("Metal2", "Metal5", 0.5, 0.4, 25.7, 1.9)
    drawing.rect("TopMetal1", 24.0, 11.0, 27.5, 13.0)
    drawing.via_stack("Metal5", "TopMetal1", 27.5, 11.0, 29.6, 13.0)
    drawing.via_stack("Metal3", "Metal5", 28.3, 11.8, 28.7, 12.2)

    # resistor as two 95 um segments in series, body on the substrate
    segment_low, low = drawing.place("rppd", 2.0, res_low, anchor="PolyRes", rotation=3, w="0.5u", l="95u", b="0")
    segment_high, high = drawing.place("rppd", 2.0, res_high, anchor="PolyRes", rotation=3, w="0.5u", l="95u", b="0")
    heads_low = drawing.shapes(segment_low, low, "Metal1")
    heads_high = drawing.shapes(segment_high, high, "Metal1")
    drawing.rect("Metal1", heads_low[-1].left, heads_low[-1].bottom, heads_high[-1].right, heads_high[-1].top)
    drawing.rect("Metal1", heads_low[0].left, rail_vdd[1], heads_low[0].right, heads_low[0].top)

    # DETECT from the resistor over to the channel and the capacitor
    head = heads_high[0]
    x, y = head.center().x, head.center().y
    drawing.via_stack("Metal1", "Metal3", x - 0.15, y - 0.23, x + 0.15, y + 0.23)
    drawing.rect("Metal2", x - 0.2, y - 0.23, x + 0.2, y + 0.23)
    drawing.wire("Metal3", x - 0.15, y, 28.65, y, 0.4)
    drawing.wire("Metal3", 28.5, 11.8, 28.5, y + 0.2, 0.4)
    drawing.via_stack("Metal2", "Metal3", 28.35, tracks["DETECT"] - 0.15, 28.65, tracks["DETECT"] + 0.15)

    # ---------------------------------------------------------------------
    # STAGE1 leak
    # ---------------------------------------------------------------------
    # Nine rows of rhigh above the Schmitt stage, in series from STAGE1 at
    # the left to VSS at the right. STAGE1 is taken straight down on Metal3
    # to keep the node light.
    rows = 9
    heads = []
    for row in range(rows):
        variant, local = drawing.place("rhigh", 31.0, leak_base + 1.5 * row, anchor="PolyRes", rotation=3,
                                       w="0.5u", l=f"{segment(620.0, rows):g}u", b="0")
        heads.append(drawing.shapes(variant, local, "Metal1"))
    for row in range(rows - 1):
        side = 1 if row % 2 == 0 else 0
        a, b = heads[row][side], heads[row + 1][side]
        drawing.rect("Metal1", a.left, a.bottom, b.right, b.top)

    # STAGE1 end down to its track
    head = heads[0][0]
    x, y = head.center().x, head.center().y
    drawing.via_stack("Metal1", "Metal3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    drop_x = mp2["strips"][1] + 0.6
    drawing.wire("Metal3", x - 0.15, y, drop_x + 0.15, y, 0.4)
    drawing.wire("Metal3", drop_x, tracks["STAGE1"] - 0.15, drop_x, y + 0.2, 0.3)
    drawing.rect("Via2", drop_x - 0.095, tracks["STAGE1"] - 0.095, drop_x + 0.095, tracks["STAGE1"] + 0.095)

    # VSS end down the right edge on Metal4
    head = heads[-1][1]
    y = head.center().y
    drawing.rect("Metal1", head.left, head.bottom, right - 0.2, head.top)
    drawing.via_stack("Metal1", "Metal4", right - 0.7, y - 0.25, right - 0.2, y + 0.25)
    drawing.via_stack("Metal2", "Metal4", right - 0.7, rail_vss[0] + 0.4, right - 0.2, rail_vss[1] - 0.4)
    drawing.rect("Metal4", right - 0.7, rail_vss[0] + 0.4, right - 0.2, y + 0.25)

    drawing.write()


# ===========================================================================
# nicrail_hold
# ===========================================================================

HOLD_GAP       = 1.0      # Activ to Activ in a MOS row
HOLD_TAP_GAP   = 0.8
HOLD_TRACK     = 0.3      # channel track widths and space
HOLD_RAIL      = 1.0
HOLD_TRACK_GAP = 0.5
HOLD_ROW_TOP   = 11.0     # active top of both MOS rows
HOLD_NMOS_TAP  = 10.0     # tap lengths, the tallest finger of each row
HOLD_PMOS_TAP  = 10.0
HOLD_ROW_GAP   = 3.0      # NMOS row to PMOS row, for the NWell edge
HOLD_RES_GAP   = 1.0      # poly to poly in a resistor bank
HOLD_GROUP_GAP = 2.5
HOLD_PNP_PITCH = (6.4, 6.92)

# track order from the bottom, which only sets the crossings
HOLD_TRACKS = [
    "VSS", "SL", "REL", "HOLDB", "HOLDN", "HS2", "HOLD", "GCX", "Q4", "VREP", "P3E", "P3", "P4", "PP", "D4", "D3",
    "S2", "D2", "D1", "S1", "SP", "VREPP", "PB", "NC", "NB", "E", "B", "A", "X", "VSS_SENSE", "VDD_SENSE", "GATE",
    "VDD",
]
HOLD_PORTS = ["VDD", "VSS", "VDD_SENSE", "VSS_SENSE", "GATE"]
SPACE = {"Metal1": 0.18, "Metal3": 0.21}


class Channel:
    """Metal2 tracks, one a net, reached on Metal1 from below and Metal3 from above."""

    def __init__(self, drawing, nets, bottom):
        self.drawing = drawing
        self.track = {}
        y = bottom
        for net in nets:
            width = HOLD_RAIL if net in ("VDD", "VSS") else HOLD_TRACK
            self.track[net] = (y + width / 2, width)
            y += width + HOLD_TRACK_GAP
        self.bottom, self.top = bottom, y - HOLD_TRACK_GAP
        self.pins = []
        self.pads = []

    def pad(self, layer, net, x1, y1, x2, y2):
        """Metal beside the channel that its wires must keep clear of."""
        self.pads.append((layer, net, db.DBox(x1, y1, x2, y2)))

    def pin(self, net, x, y, layer):
        self.pins.append((net, x, y, layer))

    def fall(self, net, x, y):
        """Pin from Metal1 above the channel, taken down on Metal3."""
        stack13(self.drawing, x, y)
        self.pad("Metal3", net, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.pin(net, x, y, "Metal3")

    def draw(self):
        drawing = self.drawing
        wires = []
        for net, x, y, layer in self.pins:
            centre = self.track[net][0]
            half = 0.1 if layer == "Metal1" else 0.15
            landing = 0.105 if layer == "Metal1" else 0.15
            wires.append((layer, net, db.DBox(x - half, min(y, centre), x + half, max(y, centre))))
            wires.append((layer, net, db.DBox(x - landing, centre - 0.145, x + landing, centre + 0.145)))
        wires += self.pads

        # Wires of two nets on one layer must keep the metal space.
        for index, (layer, net, box) in enumerate(wires):
            grown = box.enlarged(SPACE[layer] - 0.001, SPACE[layer] - 0.001)
            for other_layer, other_net, other in wires[index + 1:]:
                if other_layer == layer and other_net != net and grown.overlaps(other):
                    fail(f"{layer} of {net} at {box} runs into {other_net} at {other}")

        for layer, net, box in wires[:len(wires) - len(self.pads)]:
            drawing.rect(layer, box.left, box.bottom, box.right, box.top)
        for net, x, y, layer in self.pins:
            centre = self.track[net][0]
            via = "Via1" if layer == "Metal1" else "Via2"
            drawing.rect(via, x - 0.095, centre - 0.095, x + 0.095, centre + 0.095)
            drawing.rect("Metal2", x - 0.145, centre - 0.145, x + 0.145, centre + 0.145)

        # tracks from the first pin to the last
        for net, (centre, width) in self.track.items():
            xs = [x for pin_net, x, _, _ in self.pins if pin_net == net]
            if not xs:
                fail(f"net {net} has no pin on the channel")
            left, right = min(xs) - 0.3, max(xs) + 0.3
            if net in HOLD_PORTS:
                drawing.port("Metal2", net, left, centre - width / 2, left + 2.0, centre + width / 2)
                right = max(right, left + 2.0)
            drawing.rect("Metal2", left, centre - width / 2, right, centre + width / 2)


def stack13(drawing, x, y):
    """Metal1 to Metal3 on one cut each, centred at (x, y).

    The Metal1 and Metal2 pads are drawn long in y to meet the minimum
    areas (0.09 and 0.144 um2) where nothing else joins them.
    """
    drawing.rect("Metal1", x - 0.105, y - 0.225, x + 0.105, y + 0.225)
    drawing.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    drawing.rect("Metal2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    drawing.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    drawing.rect("Metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def hold_mos(drawing, channel, pcell, x, edge, w, l, ng, nets, gate):
    """One device hanging below the channel from its active top at edge.

    The strips and the gate reach the channel on Metal1. nets names the
    strips from the left, repeated over the fingers. Returns the right
    edge of the active.
    """
    device = mos(drawing, pcell, x, edge - w / ng, f"{w:g}u", f"{l:g}u", ng, "top", [0])
    for index, strip in enumerate(device["strips"]):
        channel.pin(nets[index % len(nets)], strip, device["top"], "Metal1")
    channel.pin(gate, device["gates"][0], device["gate_y"], "Metal1")
    return device["right"]


def hold_row(drawing, channel, kind, x, items):
    """A MOS row from x to the right, of taps and (w, l, ng, nets, gate) devices."""
    pcell, tap, length, net = {
        "n": ("nmosHV", "ptap1", HOLD_NMOS_TAP, "VSS"),
        "p": ("pmosHV", "ntap1", HOLD_PMOS_TAP, "VDD"),
    }[kind]
    edge = HOLD_ROW_TOP
    last = None
    for item in items:
        if item == "tap":
            x += HOLD_TAP_GAP if last == "device" else 0.0
            drawing.place(tap, x, edge - length, anchor="Activ", w="1u", l=f"{length:g}u")
            channel.pin(net, x + 0.5, edge - 0.15, "Metal1")
            x += 1.0 + HOLD_TAP_GAP
            last = "tap"
        else:
            w, l, ng, nets, gate = item
            if last == "device":
                x += HOLD_GAP
            x = hold_mos(drawing, channel, pcell, x, edge, w, l, ng, nets, gate)
            last = "device"
    return x


def segment(length, count):
    """Length of one of count equal segments, on the 5 nm grid."""
    return round(length / count / GRID) * GRID


def resistor_bank(drawing, channel, pcell, x, base, w, l, chains, columns, tie=None):
    """Straight segments of length l side by side, joined in series into chains.

    columns names the chain of each column from the left ("" for a dummy,
    tied to tie at both heads). Each chain runs up its first column, and
    neighbours are joined on Metal1 and others on Metal2 over the heads
    between. The top end of an odd chain comes down a Metal1 rail on the
    right, so it must end in the last column. Returns the right edge of
    the poly.
    """
    pitch = w + HOLD_RES_GAP
    heads = []
    for column in range(len(columns)):
        variant, local = drawing.place(pcell, x + column * pitch, base, w=f"{w:g}u", l=f"{l:g}u", b="0")
        bottom, top = drawing.shapes(variant, local, "Metal1")
        heads.append((bottom, top))

    for name, (first, last) in chains.items():
        members = [index for index, owner in enumerate(columns) if owner == name]
        if len(members) % 2 and members[-1] != len(columns) - 1:
            fail(f"chain {name} has an odd number of segments and ends inside the group")
        for step in range(len(members) - 1):
            left, right = members[step], members[step + 1]
            end = 1 if step % 2 == 0 else 0
            a, b = heads[left][end], heads[right][end]
            if right == left + 1:
                drawing.rect("Metal1", a.left, a.bottom, b.right, a.top)
            else:
                y = a.center().y
                for head in (a, b):
                    drawing.rect("Via1", head.center().x - 0.095, y - 0.095, head.center().x + 0.095, y + 0.095)
                    drawing.rect("Metal2", head.center().x - 0.145, y - 0.145, head.center().x + 0.145, y + 0.145)
                drawing.rect("Metal2", a.center().x, y - 0.15, b.center().x, y + 0.15)
        channel.fall(first, heads[members[0]][0].center().x, heads[members[0]][0].center().y)
        bottom, top = heads[members[-1]]
        if len(members) % 2:
            rail = top.right + 0.6
            drawing.rect("Metal1", top.left, top.bottom, rail + 0.1, top.top)
            drawing.rect("Metal1", rail - 0.1, bottom.bottom, rail + 0.1, top.top)
            channel.fall(last, rail, bottom.center().y)
        else:
            channel.fall(last, bottom.center().x, bottom.center().y)

    # dummies, both heads on the tie net
    for column, owner in enumerate(columns):
        if owner:
            continue
        bottom, top = heads[column]
        side = -1 if column == 0 else 1
        rail = bottom.center().x + side * (w / 2 + 0.6)
        drawing.rect("Metal1", min(rail, bottom.left) - 0.1, bottom.bottom, max(rail, bottom.right) + 0.1, bottom.top)
        drawing.rect("Metal1", min(rail, top.left) - 0.1, top.bottom, max(rail, top.right) + 0.1, top.top)
        drawing.rect("Metal1", rail - 0.1, bottom.bottom, rail + 0.1, top.top)
        channel.fall(tie, bottom.center().x, bottom.center().y)
    return x + (len(columns) - 1) * pitch + w


def pnp_array(drawing, channel, x, y):
    """3 x 3 pnpMPA, the unit emitter A in the middle, eight on E around it.

    Bases and collectors are joined to VSS_SENSE on Metal1. E is a Metal2
    ring through the outer emitters, and A leaves the middle on Metal3.
    Returns the right edge.
    """
    pitch_x, pitch_y = HOLD_PNP_PITCH
    centre_x, centre_y = x + 2.95 + pitch_x, y + 3.21 + pitch_y
    for row in (-1, 0, 1):
        for column in (-1, 0, 1):
            cx, cy = centre_x + column * pitch_x, centre_y + row * pitch_y
            drawing.place("pnpMPA", cx, cy, w="1u", l="2u")

            # base ring to collector ring, and collector to the next one
            drawing.rect("Metal1", cx - 2.5, cy - 0.3, cx - 1.3, cy + 0.3)
            if column < 1:
                drawing.rect("Metal1", cx + 2.7, cy - 1.0, cx + pitch_x - 2.7, cy + 1.0)
            if row < 1:
                drawing.rect("Metal1", cx - 1.0, cy + 2.9, cx + 1.0, cy + pitch_y - 2.9)

            # emitter up to Metal2
            drawing.rect("Metal2", cx - 0.48, cy - 0.98, cx + 0.48, cy + 0.98)
            drawing.cuts("Via1", cx - 0.48, cy - 0.98, cx + 0.48, cy + 0.98)

    # E ring, A out through it on Metal3
    left, right = centre_x - pitch_x, centre_x + pitch_x
    bottom, top = centre_y - pitch_y, centre_y + pitch_y
    for xs in (left, right):
        drawing.rect("Metal2", xs - 0.3, bottom, xs + 0.3, top)
    for ys in (bottom, top):
        drawing.rect("Metal2", left, ys - 0.3, right, ys + 0.3)
    drawing.rect("Via2", centre_x - 0.095, centre_y - 0.095, centre_x + 0.095, centre_y + 0.095)
    drawing.rect("Metal3", centre_x - 0.15, centre_y - 0.15, centre_x + 0.15, centre_y + 0.15)
    channel.pin("A", centre_x, centre_y, "Metal3")
    exit_x = centre_x + pitch_x / 2
    drawing.rect("Via2", exit_x - 0.095, bottom - 0.095, exit_x + 0.095, bottom + 0.095)
    drawing.rect("Metal3", exit_x - 0.15, bottom - 0.15, exit_x + 0.15, bottom + 0.15)
    channel.pin("E", exit_x, bottom, "Metal3")
    ring_bottom = centre_y - pitch_y - 3.01
    channel.fall("VSS_SENSE", centre_x - pitch_x, ring_bottom + 0.175)
    return centre_x + pitch_x + 2.95


def mim(drawing, channel, x, bottom, w, l, plates):
    """One cap_cmim over the resistors, its plates taken down to the channel on Metal3.

    plates names the top and bottom plate nets. Returns the right edge of
    the bottom plate.
    """
    upper, lower = plates
    drawing.place("cmim", x + 0.6, bottom, anchor="MIM", w=f"{w:g}u", l=f"{l:g}u")
    left, right = x + 0.6, x + 0.6 + w

    # bottom plate tab to Metal3
    drawing.rect("Metal5", left + 1.0, bottom - 3.0, left + 3.0, bottom)
    drawing.via_stack("Metal3", "Metal5", left + 1.0, bottom - 3.0, left + 3.0, bottom - 1.6)
    channel.pad("Metal3", lower, left + 1.0, bottom - 3.0, left + 3.0, bottom - 1.6)
    channel.pin(lower, left + 2.0, bottom - 2.3, "Metal3")

    # top plate over a landing below the bottom plate, down to Metal3
    drawing.rect("TopMetal1", right - 4.0, bottom - 3.4, right - 1.0, bottom + 3.0)
    drawing.via_stack("Metal5", "TopMetal1", right - 4.0, bottom - 3.4, right - 1.0, bottom - 1.6)
    drawing.via_stack("Metal3", "Metal5", right - 3.0, bottom - 3.0, right - 2.0, bottom - 2.0)
    channel.pad("Metal3", upper, right - 3.0, bottom - 3.0, right - 2.0, bottom - 2.0)
    channel.pin(upper, right - 2.5, bottom - 2.5, "Metal3")
    return right + 0.6


def draw_hold():
    drawing = Drawing("nicrail_hold")
    channel = Channel(drawing, HOLD_TRACKS, HOLD_ROW_TOP + 1.2)

    # -----------------------------------------------------------------------
    # MOS rows below the channel
    # -----------------------------------------------------------------------
    # Mr and Mrp are single fingers as wide as one finger of Mon and Mop,
    # placed between the two halves of their device, so each 1:20 ratio is
    # a count of equal fingers.
    load_d1 = (2.0, 4.0, 1, ("D1", "VSS"), "D1")
    load_d2 = (2.0, 4.0, 1, ("D2", "VSS"), "D2")
    cross_1 = (1.6, 4.0, 1, ("D1", "VSS"), "D2")
    cross_2 = (1.6, 4.0, 1, ("D2", "VSS"), "D1")
    load_dummy = (2.0, 4.0, 1, ("VSS",), "VSS")
    sink_half = (5.0, 1.0, 10, ("VSS", "GCX"), "Q4")
    nmos_right = hold_row(drawing, channel, "n", 0.0, [
        "tap",
        (2.0, 4.0, 1, ("NB", "VSS"), "NB"),                  # Mnb
        (2.0, 4.0, 1, ("PB", "VSS"), "NB"),                  # Mnbo
        (1.4, 4.0, 1, ("VREPP", "VSS"), "NB"),               # Mnrep
        (2.0, 4.0, 1, ("NC", "VSS"), "NC"),                  # Mnc
        (10.0, 4.0, 1, ("PB", "VSS"), "NC"),                 # Mnco
        "tap",
        load_dummy, load_d1, load_d2, cross_1, cross_2,
        "tap",
        cross_2, cross_1, load_d2, load_d1, load_dummy,
        "tap",
        (4.0, 2.0, 2, ("D3", "VSS"), "D3"),                  # Mn3
        (2.0, 2.0, 1, ("Q4", "VSS"), "D3"),                  # Mn3a
        (2.0, 2.0, 1, ("P4", "P3E"), "D3"),                  # Mn3b
        (4.0, 2.0, 2, ("P3E", "P3"), "D3"),                  # Mn3o
        (4.0, 1.0, 1, ("P3E", "VSS"), "X"),                  # Men
        "tap",
        (2.0, 2.0, 1, ("D4", "VSS"), "D4"),                  # Mn4
        (2.0, 2.0, 1, ("PP", "VSS"), "D4"),                  # Mn4m
        (2.0, 2.0, 1, ("HOLD", "VSS"), "D4"),                # Mhs
        (8.0, 2.0, 1, ("HOLD", "HS2"), "D4"),                # Mhs2
        (2.0, 0.5, 1, ("HS2", "VSS"), "HOLDN"),              # Mhsw
        "tap",
        sink_half,
        (0.5, 1.0, 1, ("VREP", "VSS"), "VREP"),              # Mr
        sink_half,
        (12.0, 1.0, 2, ("GCX", "GATE"), "X"),                # Mcx
        "tap",
        (0.5, 4.0, 1, ("HOLDN", "VSS"), "HOLD"),             # Min
        (1.0, 2.0, 1, ("HOLDB", "VSS"), "HOLDN"),            # Mbn
        (2.0, 0.5, 1, ("REL", "VSS"), "HOLDB"),              # Mdn
        "tap",
        (100.0, 0.45, 10, ("SL", "GATE"), "REL"),            # Ms
        (10.0, 0.5, 1, ("REL", "VSS"), "SL"),                # Mlim
        "tap",
    ])

    pair_1 = (5.0, 1.0, 1, ("D1", "S1"), "A")
    pair_2 = (5.0, 1.0, 1, ("D2", "S1"), "B")
    pair_dummy = (5.0, 1.0, 1, ("VDD",), "VDD")
    out_3 = (2.5, 1.0, 1, ("S2", "D3"), "D2")
    out_4a = (2.5, 1.0, 1, ("S2", "Q4"), "D1")
    out_4b = (2.5, 1.0, 1, ("S2", "D4"), "D1")
    out_dummy = (2.5, 1.0, 1, ("VDD",), "VDD")
    source_half = (20.0, 1.0, 10, ("SP", "GATE"), "P4")
    pmos_left = nmos_right + HOLD_ROW_GAP
    pmos_right = hold_row(drawing, channel, "p", pmos_left, [
        "tap",
        (2.8, 2.0, 1, ("VREP", "VDD"), "PB"),                # Mprep
        (12.0, 2.0, 3, ("S1", "VDD"), "PB"),                 # Mt1
        (4.0, 2.0, 1, ("PB", "VDD"), "PB"),                  # Mpb
        (8.0, 2.0, 2, ("S2", "VDD"), "PB"),                  # Mt2
        "tap",
        pair_dummy, pair_1, pair_2, pair_2, pair_1, pair_dummy,
        "tap",
        out_dummy, out_3, out_4a, out_3, out_4b,
        "tap",
        out_4b, out_3, out_4a, out_3, out_dummy,
        "tap",
        (4.0, 2.0, 1, ("P3", "VDD"), "P3"),                  # Mp3
        (16.0, 2.0, 2, ("HOLD", "VDD"), "P3"),               # Mhf
        (0.5, 4.0, 1, ("HOLDN", "VDD"), "HOLD"),             # Mip
        (1.0, 2.0, 1, ("HOLDB", "VDD"), "HOLDN"),            # Mbp
        (2.0, 1.0, 1, ("REL", "VDD"), "HOLDB"),              # Mup
        "tap",
        (4.0, 2.0, 1, ("PP", "VDD"), "PP"),                  # Mpp
        (4.0, 2.0, 1, ("P4", "VDD"), "PP"),                  # Mppo
        "tap",
        source_half,
        (2.0, 1.0, 1, ("VREPP", "VDD"), "VREPP"),            # Mrp
        source_half,
        "tap",
        (100.0, 1.0, 10, ("VDD", "SP"), "PB"),               # Mcasp
        "tap",
    ])
    drawing.rect("NWell", pmos_left - 1.0, HOLD_ROW_TOP - HOLD_PMOS_TAP - 0.9, pmos_right + 1.0, HOLD_ROW_TOP + 0.9)
    drawing.rect("ThickGateOx", -0.8, HOLD_ROW_TOP - HOLD_NMOS_TAP - 0.8, pmos_right + 1.0, HOLD_ROW_TOP + 0.9)

    # -----------------------------------------------------------------------
    # Resistors and the trip reference above the channel
    # -----------------------------------------------------------------------
    base = channel.top + 1.6
    x = 0.0
    for pcell, name, w, l, count, ends in (
        ("rhigh", "Rb",  0.5, 4216.0, 68, ("VDD", "NB")),
        ("rhigh", "Rhf", 0.5, 1550.0, 20, ("HOLD", "VSS")),
        ("rhigh", "Rbl", 0.5, 310.0,  4,  ("GATE", "VSS")),
        ("rhigh", "Rhn", 0.5, 620.0,  8,  ("HOLDN", "VDD")),
        ("rhigh", "Rhb", 0.5, 620.0,  8,  ("HOLDB", "VSS")),
        ("rhigh", "Rnc", 0.5, 620.0,  8,  ("NC", "VSS")),
        ("rppd",  "Rs",  1.0, 14.3,   1,  ("VSS", "SL")),
    ):
        x = resistor_bank(drawing, channel, pcell, x, base, w, segment(l, count), {name: ends}, [name] * count)
        x += HOLD_GROUP_GAP

    # expansion resistors, interleaved between dummies
    w, l, count = 0.5, 262.5, 6
    x = resistor_bank(drawing, channel, "rhigh", x + 0.6, base, w, segment(l, count),
                      {"Re": ("Q4", "VREP"), "Rep": ("P4", "VREPP")},
                      [""] + ["Re", "Rep", "Rep", "Re"] * (count // 2) + [""], tie="VSS")
    x += HOLD_GROUP_GAP + 0.6

    # Trip reference. DigiBnd marks its substrate as a net of its own for
    # extraction, so the PNP collectors and the resistor bodies land on
    # VSS_SENSE through the collector rings and not on VSS.
    reference = x + 1.0
    x = reference + 2.0
    divider = (
        ("Rtop", 1.0, 950.0, 16, ("VDD_SENSE", "X")),
        ("Rsh",  1.0, 419.0, 6,  ("X", "VSS_SENSE")),
    )
    branch = (0.5, 620.0, 10)
    emitter = (0.5, 83.0, 2)
    for name, w, l, count, ends in divider:
        x = resistor_bank(drawing, channel, "rhigh", x, base, w, segment(l, count), {name: ends}, [name] * count)
        x += HOLD_GROUP_GAP
    w, l, count = branch
    x = resistor_bank(drawing, channel, "rhigh", x + 0.6, base, w, segment(l, count),
                      {"R2a": ("X", "A"), "R2b": ("X", "B")},
                      [""] + ["R2a", "R2b", "R2b", "R2a"] * (count // 2) + [""], tie="VSS_SENSE")
    x += HOLD_GROUP_GAP + 0.6
    w, l, count = emitter
    x = resistor_bank(drawing, channel, "rhigh", x, base, w, segment(l, count), {"R1": ("B", "E")}, ["R1"] * count)
    x = pnp_array(drawing, channel, x + HOLD_GROUP_GAP, base)
    lengths = [(l, count) for _, _, l, count, _ in divider] + [branch[1:], emitter[1:]]
    height = max(segment(l, count) for l, count in lengths)
    drawing.rect("DigiBnd", reference, base - 1.4, x + 1.0, base + height + 1.0)

    # -----------------------------------------------------------------------
    # Capacitors over the resistors
    # -----------------------------------------------------------------------
    # A capacitor is moved right in 0.5 um steps until both of its plate
    # tabs, 2 and 3 um wide, clear the wires to the channel.
    falls = [box.center().x for layer, _, box in channel.pads if layer == "Metal3"]
    falls += [x for _, x, _, layer in channel.pins if layer == "Metal3"]
    x = -0.6
    for side, plates in ((72.83, ("VDD", "GATE")), (72.83, ("VDD", "GATE")), (14.0, ("VDD", "NC")),
                         (14.0, ("VDD", "P3")), (20.0, ("VDD", "P4")), (20.6, ("VDD_SENSE", "X")),
                         (33.0, ("X", "VSS_SENSE"))):
        while any(abs(pin - fall) < clear for pin, clear in ((x + 2.6, 1.5), (x + side - 1.9, 2.0)) for fall in falls):
            x += 0.5
        x = mim(drawing, channel, x, base + 3.5, side, side, plates) + 1.0

    channel.draw()
    drawing.write()


# ===========================================================================
# Main
# ===========================================================================

CELLS = {
    "nicrail_steer":   draw_steer,
    "nicrail_clamp":   draw_clamp,
    "nicrail_trigger": draw_trigger,
    "nicrail_hold":    draw_hold,
}


def main(names):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    if not os.path.isdir(kit):
        fail(f"no IHP SG13G2 kit under {kit}")
    if db.Library.library_by_name(LIBRARY) is None:
        fail(f"PCell library {LIBRARY} is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        fail(f"unknown cell {' '.join(unknown)}; known: {' '.join(CELLS)}")
    for name in names:
        CELLS[name]()


# cell names from -rd cells="A B" or "A,B", all cells by default
requested = globals().get("cells", "").strip()
main(re.split(r"[\s,]+", requested) if requested else list(CELLS))
