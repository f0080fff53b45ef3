# ---------------------------------------------------------------------------
# nicrail_layout.py    leaf cells of nicrail from the kit's PCells
# ---------------------------------------------------------------------------
# Run with klayout -zz -r layout/nicrail_layout.py, and -rd cells="NAME ..."
# to draw fewer cells. Lengths are in um.
import os
import sys

import klayout.db as db

LIBRARY = "SG13_dev"
OUTPUT  = "build/layout"

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1":      (8, 0),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
}
TEXT_DATATYPE = 25

# cut size, array space and enclosure by both metals
CUTS = {
    "Cont": (0.16, 0.20, 0.07),
    "Via1": (0.19, 0.29, 0.05),
    "Via2": (0.19, 0.29, 0.05),
    "Via3": (0.19, 0.29, 0.05),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]


def fail(message):
    print(f"nicrail_layout: {message}", file=sys.stderr)
    sys.exit(1)


# ===========================================================================
# Shared helpers
# ===========================================================================

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self.trans = db.DTrans()
        self.library = db.Library.library_by_name(LIBRARY)
        if self.library is None:
            fail(f"PCell library {LIBRARY} is not loaded; check KLAYOUT_PATH")

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def wire(self, name, x1, y1, x2, y2):
        box = db.DBox(x1, y1, x2, y2).transformed(self.trans)
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def device(self, pcell, x, y, **params):
        if self.library.layout().pcell_declaration(pcell) is None:
            fail(f"PCell {pcell} is missing from {LIBRARY}")
        variant = self.layout.create_cell(pcell, LIBRARY, params)
        if variant is None:
            fail(f"PCell {pcell} could not be made with {params}")
        placement = self.trans * db.DTrans(x, y)
        self.cell.insert(db.DCellInstArray(variant.cell_index(), placement))
        return variant

    def cuts(self, name, box):
        """Fill a box, in the cell's own coordinates, with one cut layer."""
        size, space, margin = CUTS[name]
        pitch = size + space
        columns = int((box.width() - 2 * margin + space) / pitch + 1e-6)
        rows = int((box.height() - 2 * margin + space) / pitch + 1e-6)
        if columns < 1 or rows < 1:
            return 0
        x0 = box.center().x - (columns * pitch - space) / 2
        y0 = box.center().y - (rows * pitch - space) / 2
        shapes = self.cell.shapes(self.layer(name))
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                shapes.insert(db.DBox(x, y, x + size, y + size))
        return columns * rows

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal on every level from bottom to top, with full via arrays."""
        levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
        box = db.DBox(x1, y1, x2, y2).transformed(self.trans)
        for name in levels:
            if name.startswith("Metal"):
                self.cell.shapes(self.layer(name)).insert(box)
            elif self.cuts(name, box) == 0:
                fail(f"{name} does not fit in {box}")

    def crossings(self, via, lower, upper):
        """Via arrays where two regions of one net cross."""
        overlap = lower & upper
        for polygon in overlap.decompose_trapezoids_to_region().each():
            self.cuts(via, polygon.bbox().to_dtype(self.layout.dbu))

    def region(self, boxes):
        return db.Region([box.to_itype(self.layout.dbu) for box in boxes])

    def label(self, name, text, x, y):
        layer = self.layer(name, TEXT_DATATYPE)
        self.cell.shapes(layer).insert(db.DText(text, db.DTrans(x, y)))

    def write(self):
        os.makedirs(OUTPUT, exist_ok=True)
        path = os.path.join(OUTPUT, self.cell.name + ".gds")
        self.layout.write(path)
        print(f"wrote {path}  {self.cell.dbbox().width():.2f} x {self.cell.dbbox().height():.2f} um")


def strips(variant, drawing):
    """x centres of the source and drain strips of a placed device."""
    metal = db.Region(variant.begin_shapes_rec(drawing.layer("Metal1"))).merged()
    centres = [polygon.bbox().center().x * drawing.layout.dbu for polygon in metal.each()]
    return sorted(centres)


def fingers(variant, drawing):
    """x extents of the gate fingers of a placed device."""
    poly = db.Region(variant.begin_shapes_rec(drawing.layer("GatPoly"))).merged()
    dbu = drawing.layout.dbu
    return sorted((p.bbox().left * dbu, p.bbox().right * dbu) for p in poly.each())


def gate_contacts(drawing, x1, x2, y1, y2, middle):
    """Poly pad over the finger ends with one row of contacts on it."""
    drawing.wire("GatPoly", x1, y1, x2, y2)
    size, space, margin = CUTS["Cont"]
    row = db.DBox(x1, middle - size / 2 - margin, x2, middle + size / 2 + margin)
    if drawing.cuts("Cont", row.transformed(drawing.trans)) == 0:
        fail("no room for a gate contact")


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
        drawing.device(tap, x, 0.0, w="1u", l=f"{STEER_HEIGHT:g}u")
        drawing.wire("Metal1", x + 0.08, STEER_HEIGHT - 0.5, x + 0.92, rail_bottom + 0.3)
        x += 1.0
        if pair == STEER_PAIRS:
            break
        x += STEER_TAP_GAP
        for finger in range(2):
            variant = drawing.device(device, x, 0.0, w=f"{STEER_HEIGHT:g}u", l=length, ng="1")
            for centre in strips(variant, drawing):
                pad_strips.append(x + centre)
            (left, right), = fingers(variant, drawing)
            gate_contacts(drawing, x + left, x + right, STEER_HEIGHT - 0.1, STEER_HEIGHT + 0.6, STEER_HEIGHT + 0.35)
            width = variant.dbbox_per_layer(drawing.layer("Activ")).width()
            x += width + (STEER_PAIR_GAP if finger == 0 else STEER_TAP_GAP)

    # strips up to Metal2, half of the shared rail
    for centre in pad_strips:
        drawing.stack("Metal1", "Metal2", centre - 0.15, 0.0, centre + 0.15, STEER_HEIGHT)
    drawing.wire("Metal1", 0.0, rail_bottom, x, rail_bottom + STEER_RAIL / 2 + 0.01)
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
        drawing.stack("Metal1", "Metal3", rail.left, rail.bottom, rail.right, rail.top)
        rails[net].append(rail)
        if kind == "p":
            well_top = y + pitch
            y += STEER_WELL_GAP - STEER_ROW_GAP
        y += pitch + STEER_ROW_GAP
    height = y - STEER_ROW_GAP

    # wells and thick oxide
    drawing.wire("NWell", -0.62, -0.62, width + 0.62, well_top + 0.62)
    drawing.wire("ThickGateOx", -0.6, -0.8, width + 0.6, height + 0.8)

    # pad plate on Metal3, open around the rails
    plate = drawing.region([db.DBox(-2.0, 0.0, width + 2.0, height)])
    rail_region = drawing.region(rails["VDD"] + rails["VSS"])
    plate -= rail_region.sized(600)
    drawing.cell.shapes(drawing.layer("Metal3")).insert(plate)
    for box in strips_pad:
        drawing.cuts("Via2", box)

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
            drawing.wire("Metal4", box.left, box.bottom, box.right, box.top)
        lower = plate if net == "PAD" else drawing.region(rails[net])
        drawing.crossings("Via3", lower, drawing.region(boxes))
        drawing.label("Metal4", net, boxes[0].center().x, boxes[0].center().y)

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
        drawing.device("ptap1", x, 0.0, w="1u", l=f"{CLAMP_HEIGHT:g}u")
        source.append(db.DBox(x + 0.08, 0.11, x + 0.92, CLAMP_HEIGHT - 0.11))
        x += 1.0
        if index == CLAMP_DEVICES:
            break
        x += CLAMP_TAP_GAP
        variant = drawing.device("nmosHV", x, 0.0, w="1000u", l="0.45u", ng="20")
        for number, centre in enumerate(strips(variant, drawing)):
            box = db.DBox(x + centre - 0.15, 0.0, x + centre + 0.15, CLAMP_HEIGHT)
            (source if number % 2 == 0 else drain).append(box)
        poly = fingers(variant, drawing)
        left, right = x + poly[0][0], x + poly[-1][1]
        gate_contacts(drawing, left, right, CLAMP_HEIGHT + 0.1, CLAMP_HEIGHT + 0.6, CLAMP_HEIGHT + 0.35)
        gate_contacts(drawing, left, right, -0.6, -0.1, -0.35)
        x += variant.dbbox_per_layer(drawing.layer("Activ")).width() + CLAMP_TAP_GAP
    width = x

    # strips up to Metal2
    for box in source + drain:
        drawing.stack("Metal1", "Metal2", box.left, box.bottom, box.right, box.top)

    # gate buses, Metal1 and Metal2
    inner = (CLAMP_HEIGHT + 0.22, CLAMP_HEIGHT + 0.22 + CLAMP_BUS / 2 + 0.01)
    outer = (-1.5, -0.22)
    for bottom, top in (inner, outer):
        drawing.wire("Metal1", -CLAMP_SPINE - 2.0, bottom, width + CLAMP_SPINE + 2.0, top)
    drawing.wire("Metal2", -CLAMP_SPINE - 2.0, inner[0] + 0.3, width + CLAMP_SPINE + 2.0, inner[1])
    drawing.wire("Metal2", -CLAMP_SPINE - 2.0, outer[0], width + CLAMP_SPINE + 2.0, outer[1] - 0.08)
    drawing.stack("Metal1", "Metal2", -1.5, outer[0], width + 1.5, outer[1] - 0.08)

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
    height = top - bottom

    # inner gate bus via row, and the spines
    drawing.stack("Metal1", "Metal2", -1.5, mirror - 0.6, width + 1.5, mirror + 0.6)
    for x in (-CLAMP_SPINE - 2.0, width + 2.0):
        drawing.stack("Metal1", "Metal2", x, bottom, x + CLAMP_SPINE, top)
    drawing.label("Metal2", "GATE", -2.0 - CLAMP_SPINE / 2, mirror)

    drawing.wire("ThickGateOx", -0.6, bottom - 0.3, width + 0.6, top + 0.3)

    # Metal3 straps across each row, source and drain in turn
    straps = {"VSS": [], "VDD": []}
    for offset in (0.0, 2 * mirror - CLAMP_HEIGHT):
        for number in range(10):
            y = offset + 0.5 + 5.0 * number
            net = "VSS" if number % 2 == 0 else "VDD"
            straps[net].append(drawing.wire("Metal3", 0.0, y, width, y + 4.0))
    for net in straps:
        drawing.crossings("Via2", drawing.region(strips_net[net]), drawing.region(straps[net]))

    # Metal4 straps over both rows
    columns = {"VSS": [], "VDD": []}
    strap, gap = 5.0, 1.0
    x = 0.5
    number = 0
    while x + strap <= width - 0.5:
        net = "VSS" if number % 2 == 0 else "VDD"
        columns[net].append(drawing.wire("Metal4", x, 0.0, x + strap, 2 * mirror))
        x += strap + gap
        number += 1
    for net in columns:
        drawing.crossings("Via3", drawing.region(straps[net]), drawing.region(columns[net]))
        box = columns[net][0]
        drawing.label("Metal4", net, box.center().x, box.center().y)

    drawing.write()


# ===========================================================================
# Main
# ===========================================================================

CELLS = {
    "nicrail_steer": draw_steer,
    "nicrail_clamp": draw_clamp,
}


def main():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not os.path.isdir(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout")):
        fail(f"no IHP SG13G2 kit under {pdk}")
    names = (globals().get("cells") or " ".join(CELLS)).split()
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        fail(f"unknown cell {' '.join(unknown)}; known: {' '.join(CELLS)}")
    for name in names:
        CELLS[name]()


main()
