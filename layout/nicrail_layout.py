# ---------------------------------------------------------------------------
# nicrail_layout.py    leaf cell layouts from the kit's PCells
# ---------------------------------------------------------------------------
import os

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

# cut size, space, space between rows of a large array, enclosures below and above
VIAS = {
    "Via1":    ("Metal1", "Metal2",    0.19, 0.22, 0.29, 0.05, 0.05),
    "Via2":    ("Metal2", "Metal3",    0.19, 0.22, 0.29, 0.05, 0.05),
    "Via3":    ("Metal3", "Metal4",    0.19, 0.22, 0.29, 0.05, 0.05),
    "Via4":    ("Metal4", "Metal5",    0.19, 0.22, 0.29, 0.05, 0.05),
    "TopVia1": ("Metal5", "TopMetal1", 0.42, 0.42, 0.42, 0.10, 0.42),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


class LayoutError(Exception):
    pass


# ---------------------------------------------------------------------------
# Shared helpers
# ---------------------------------------------------------------------------

def layer(layout, name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(box)


def place(cell, pcell, x, y, anchor="Activ", rotation=0, **params):
    """Place one kit PCell with the lower left corner of anchor at (x, y)."""
    layout = cell.layout()
    variant = layout.create_cell(pcell, LIBRARY, params)
    if variant is None:
        raise LayoutError(f"PCell {pcell} is missing from library {LIBRARY}")
    turn = db.DTrans(rotation, False, 0, 0)
    corner = turn * variant.dbbox_per_layer(layer(layout, anchor))
    shift = db.DTrans(x - corner.left, y - corner.bottom)
    cell.insert(db.DCellInstArray(variant.cell_index(), shift * turn))
    return variant, shift * turn


def shapes(variant, transform, name):
    """Boxes of one layer of a placed PCell, left to right."""
    region = db.Region(variant.begin_shapes_rec(layer(variant.layout(), name)))
    region.merge()
    dbu = variant.layout().dbu
    boxes = [transform * poly.bbox().to_dtype(dbu) for poly in region.each()]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def cuts(cell, name, x1, y1, x2, y2):
    """Fill a box with as many cuts of one via layer as fit, centred."""
    size, space, row_space = VIAS[name][2:5]
    columns = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    rows = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))

    # Arrays of more than three by three cuts need the wider space one way.
    if columns > 3 and rows > 3:
        space_y = row_space
        rows = max(1, int((y2 - y1 + space_y) / (size + space_y) + 1e-6))
    else:
        space_y = space
    left = (x1 + x2 - columns * (size + space) + space) / 2
    bottom = (y1 + y2 - rows * (size + space_y) + space_y) / 2
    for column in range(columns):
        for row in range(rows):
            x = round((left + column * (size + space)) / 0.005) * 0.005
            y = round((bottom + row * (size + space_y)) / 0.005) * 0.005
            rect(cell, name, x, y, x + size, y + size)


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    """Metal on every level from bottom to top over the box, cuts between."""
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last + 1]:
        rect(cell, metal, x1, y1, x2, y2)
    for name, (lower, upper, _, _, _, below, above) in VIAS.items():
        if first <= METALS.index(lower) and METALS.index(upper) <= last:
            margin = max(below, above)
            cuts(cell, name, x1 + margin, y1 + margin, x2 - margin, y2 - margin)


def via1(cell, x, y):
    """One Via1 with a narrow Metal1 landing, for drops between fingers."""
    rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect(cell, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def wire(cell, name, x1, y1, x2, y2, width):
    """Straight wire of a given width between two points on one axis."""
    half = width / 2
    if x1 == x2:
        rect(cell, name, x1 - half, y1, x2 + half, y2)
    else:
        rect(cell, name, x1, y1 - half, x2, y2 + half)


def port(cell, name, net, x1, y1, x2, y2):
    """Pin shape and label of a top-cell port on one metal."""
    number = LAYERS[name][0]
    layout = cell.layout()
    rect(cell, name, x1, y1, x2, y2)
    cell.shapes(layout.layer(number, 2)).insert(db.DBox(x1, y1, x2, y2))
    text = db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    cell.shapes(layout.layer(number, 25)).insert(text)


def mos(cell, pcell, x, y, w, l, ng, gate_side, contacts):
    """One HV MOS with its fingers extended on the gate side.

    The gate poly of every finger is carried past the active on gate_side
    ("top" or "bottom"), joined by a bar when there are several, and
    contacted at the listed fingers. Returns the strip and gate-contact
    centres and the active edges.
    """
    variant, transform = place(cell, pcell, x, y, w=w, l=l, ng=str(ng))
    active = shapes(variant, transform, "Activ")[0]
    gates = [box for box in shapes(variant, transform, "GatPoly") if box.height() > 0]
    strips = shapes(variant, transform, "Metal1")
    if gate_side == "top":
        edge, reach, sign = active.top, active.top + 0.62, 1
    else:
        edge, reach, sign = active.bottom, active.bottom - 0.62, -1
    for gate in gates:
        rect(cell, "GatPoly", gate.left, edge, gate.right, reach)
    if len(gates) > 1:
        rect(cell, "GatPoly", gates[0].left, edge + 0.22 * sign, gates[-1].right, reach)
    contact_y = edge + 0.45 * sign
    centres = []
    for index in contacts:
        centre = gates[index].center().x
        rect(cell, "Cont", centre - 0.08, contact_y - 0.08, centre + 0.08, contact_y + 0.08)
        rect(cell, "Metal1", centre - 0.08, contact_y - 0.13, centre + 0.08, contact_y + 0.13)
        centres.append(centre)
    return {
        "strips": [box.center().x for box in strips],
        "gates": centres,
        "gate_y": contact_y,
        "bottom": active.bottom,
        "top": active.top,
    }


def drop(cell, x, y_from, y_to, via=True):
    """Metal1 drop of strip width, with a Via1 at its far end."""
    rect(cell, "Metal1", x - 0.08, y_from, x + 0.08, y_to)
    if via:
        via1(cell, x, y_to)


# ---------------------------------------------------------------------------
# nicrail_trigger
# ---------------------------------------------------------------------------

def draw_trigger(layout):
    cell = layout.create_cell("nicrail_trigger")
    right = 101.5

    # floorplan rows, um
    rail_vss   = (0.0, 2.2)
    nmos_top   = 13.0
    tracks     = {"LOWER": 14.4, "DETECT": 15.2, "STAGE1": 16.0, "STAGE2": 16.8, "UPPER": 17.6}
    pmos_bot   = 18.8
    rail_vdd   = (29.6, 31.6)
    res_low    = 33.0
    res_high   = 34.5

    # rails and taps
    via_stack(cell, "Metal1", "Metal2", 0.0, rail_vss[0], right, rail_vss[1])
    via_stack(cell, "Metal1", "Metal2", 0.0, rail_vdd[0], right, rail_vdd[1])
    place(cell, "ptap1", 1.0, 0.6, w="99.5u", l="1u")
    place(cell, "ntap1", 31.0, 29.8, w="69.3u", l="1u")
    port(cell, "Metal2", "VSS", 60.0, 0.4, 64.0, 1.8)
    port(cell, "Metal2", "VDD", 60.0, 29.8, 64.0, 31.4)

    # wells and thick oxide
    rect(cell, "NWell", 30.3, 17.7, 101.0, 31.1)
    rect(cell, "ThickGateOx", 30.3, 17.7, 101.0, 29.5)
    rect(cell, "ThickGateOx", 41.5, 2.45, 53.6, 14.1)

    # Schmitt PMOS, gates below
    mp1 = mos(cell, "pmosHV", 31.0, pmos_bot, "8u", "0.4u", 1, "bottom", [0])
    mp2 = mos(cell, "pmosHV", 33.5, pmos_bot, "8u", "0.4u", 1, "bottom", [0])
    mpf = mos(cell, "pmosHV", 36.0, pmos_bot, "8u", "0.4u", 1, "bottom", [0])
    mp3 = mos(cell, "pmosHV", 38.5, pmos_bot, "10u", "0.4u", 1, "bottom", [0])

    # Schmitt NMOS and predriver pull-down, gates above
    mn2 = mos(cell, "nmosHV", 42.0, nmos_top - 4.0, "4u", "0.45u", 1, "top", [0])
    mn1 = mos(cell, "nmosHV", 44.5, nmos_top - 4.0, "4u", "0.45u", 1, "top", [0])
    mnf = mos(cell, "nmosHV", 47.0, nmos_top - 4.0, "4u", "0.45u", 1, "top", [0])
    mn3 = mos(cell, "nmosHV", 49.5, nmos_top - 10.0, "40u", "0.45u", 4, "top", [0])

    # strips to the rails
    for device in (mp1, mp3):
        rect(cell, "Metal1", device["strips"][0] - 0.08, device["top"], device["strips"][0] + 0.08, rail_vdd[0])
    drop(cell, mpf["strips"][1], mpf["bottom"], rail_vss[1], via=False)
    drop(cell, mnf["strips"][1], mnf["top"], rail_vdd[0], via=False)
    drop(cell, mn2["strips"][0], mn2["bottom"], rail_vss[1], via=False)
    for strip in mn3["strips"][0::2]:
        drop(cell, strip, mn3["bottom"], rail_vss[1], via=False)

    # drops from the PMOS row into the channel
    for device, terminals in ((mp1, (("gate", "DETECT"), (1, "UPPER"))),
                              (mp2, ((0, "UPPER"), ("gate", "DETECT"), (1, "STAGE1"))),
                              (mpf, ((0, "UPPER"), ("gate", "STAGE1"))),
                              (mp3, (("gate", "STAGE1"), (1, "STAGE2")))):
        for terminal, net in terminals:
            if terminal == "gate":
                drop(cell, device["gates"][0], device["gate_y"], tracks[net])
            else:
                drop(cell, device["strips"][terminal], device["bottom"], tracks[net])

    # rises from the NMOS row into the channel
    for device, terminals in ((mn2, (("gate", "DETECT"), (1, "LOWER"))),
                              (mn1, ((0, "LOWER"), ("gate", "DETECT"), (1, "STAGE1"))),
                              (mnf, ((0, "LOWER"), ("gate", "STAGE1"))),
                              (mn3, (("gate", "STAGE1"), (1, "STAGE2"), (3, "STAGE2")))):
        for terminal, net in terminals:
            if terminal == "gate":
                drop(cell, device["gates"][0], device["gate_y"], tracks[net])
            else:
                drop(cell, device["strips"][terminal], device["top"], tracks[net])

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
        wire(cell, "Metal2", x1 - 0.15, tracks[net], x2 + 0.15, tracks[net], 0.3)

    # ---------------------------------------------------------------------
    # Gate driver
    # ---------------------------------------------------------------------
    mpd = mos(cell, "pmosHV", 56.0, pmos_bot, "500u", "0.5u", 50, "bottom", range(50))
    gate_y = mpd["gate_y"]
    rect(cell, "Metal1", stage2_stub - 0.145, gate_y - 0.13, mpd["gates"][-1] + 0.08, gate_y + 0.13)
    via1(cell, stage2_stub, gate_y)
    wire(cell, "Metal2", stage2_stub, tracks["STAGE2"], stage2_stub, gate_y, 0.3)

    # Sources are widened to the VDD rail. Each drain carries a via column
    # and a 1 um Metal2 strap down to the GATE bus, because the driver
    # charges about 40 pF of clamp gate in about 1 ns.
    bus = (9.7, 17.7)
    for index, strip in enumerate(mpd["strips"]):
        if index % 2 == 0:
            rect(cell, "Metal1", strip - 0.2, mpd["bottom"], strip + 0.2, rail_vdd[0])
        else:
            rect(cell, "Metal1", strip - 0.105, mpd["bottom"], strip + 0.105, mpd["top"])
            cuts(cell, "Via1", strip - 0.095, mpd["bottom"] + 0.1, strip + 0.095, mpd["top"] - 0.1)
            rect(cell, "Metal2", strip - 0.5, bus[1], strip + 0.5, mpd["top"])
    drains = mpd["strips"][1::2]
    via_stack(cell, "Metal2", "Metal3", drains[0] - 0.5, bus[0], drains[-1] + 0.5, bus[1])
    port(cell, "Metal3", "GATE", 76.0, 12.0, 80.0, 15.0)

    # ---------------------------------------------------------------------
    # Edge detector
    # ---------------------------------------------------------------------
    # capacitor, top plate on DETECT, bottom plate tied down to the VSS rail
    place(cell, "cmim", 0.6, 3.0, anchor="MIM", w="25u", l="25u")
    rect(cell, "Metal5", 0.0, 0.2, 26.2, 2.4)
    via_stack(cell, "Metal2", "Metal5", 0.5, 0.4, 25.7, 1.9)
    rect(cell, "TopMetal1", 24.0, 11.0, 27.5, 13.0)
    via_stack(cell, "Metal5", "TopMetal1", 27.5, 11.0, 29.6, 13.0)
    via_stack(cell, "Metal3", "Metal5", 28.3, 11.8, 28.7, 12.2)

    # resistor as two 95 um segments in series, body on the substrate
    segment_low, low = place(cell, "rppd", 2.0, res_low, anchor="PolyRes", rotation=3, w="0.5u", l="95u", b="0")
    segment_high, high = place(cell, "rppd", 2.0, res_high, anchor="PolyRes", rotation=3, w="0.5u", l="95u", b="0")
    heads_low = shapes(segment_low, low, "Metal1")
    heads_high = shapes(segment_high, high, "Metal1")
    rect(cell, "Metal1", heads_low[-1].left, heads_low[-1].bottom, heads_high[-1].right, heads_high[-1].top)
    rect(cell, "Metal1", heads_low[0].left, rail_vdd[1], heads_low[0].right, heads_low[0].top)

    # DETECT from the resistor over to the channel and the capacitor
    head = heads_high[0]
    x, y = head.center().x, head.center().y
    via_stack(cell, "Metal1", "Metal3", x - 0.15, y - 0.23, x + 0.15, y + 0.23)
    rect(cell, "Metal2", x - 0.2, y - 0.23, x + 0.2, y + 0.23)
    wire(cell, "Metal3", x - 0.15, y, 28.65, y, 0.4)
    wire(cell, "Metal3", 28.5, 11.8, 28.5, y + 0.2, 0.4)
    via_stack(cell, "Metal2", "Metal3", 28.35, tracks["DETECT"] - 0.15, 28.65, tracks["DETECT"] + 0.15)

    return cell


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

DRAWERS = {
    "nicrail_trigger": draw_trigger,
}


def main(names):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    if not os.path.isdir(kit):
        raise LayoutError(f"kit not found at {kit}")
    if db.Library.library_by_name(LIBRARY) is None:
        raise LayoutError(f"PCell library {LIBRARY} not loaded, set KLAYOUT_PATH to the kit's klayout folder")
    os.makedirs(OUTPUT, exist_ok=True)
    for name in names:
        if name not in DRAWERS:
            raise LayoutError(f"no drawing for cell {name}")
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        top = DRAWERS[name](layout)
        # Write the PCell variants as plain cells, so the GDS reads without the kit.
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        top.write(os.path.join(OUTPUT, f"{name}.gds"), options)
        print(f"wrote {name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


main(globals().get("cells", ",".join(DRAWERS)).split(","))
