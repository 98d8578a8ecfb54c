# ==============================================================================
# rdac.py  Layout of the rppd ladder DAC
# ==============================================================================
import math
import os

import pya

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# the schematic's sizes, each in one place
SEGMENT       = {"w": "50u", "l": "4.54u", "b": "0"}
TAP_N         = {"w": "24u", "l": "0.13u", "ng": "6"}
TAP_P         = {"w": "48u", "l": "0.13u", "ng": "12"}
CAL_N         = {"w": "16u", "l": "0.13u", "ng": "4"}
CAL_P         = {"w": "32u", "l": "0.13u", "ng": "8"}
WELL_TIE      = {"w": "1u",  "l": "1u"}
SUBSTRATE_TIE = {"w": "1u",  "l": "1u"}

CALIBRATED = (7, 8, 9)
OUTPUT     = "build/gds/rdac.gds"

# ------------------------------------------------------------------------------
# Layers and spacings
# ------------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
TEXT = 25

GRID        = 0.005
CUT         = 0.16
CUT_SPACE   = 0.20
VIA         = 0.19
VIA_SPACE   = 0.25
ARRAY_SPACE = 0.30   # V1.b1, via arrays over three by three
PAD         = 0.30
SPACE       = 0.25
WIDE        = 0.50
NARROW      = 0.20
DRAIN_SPACE = 0.80   # keeps the X drain track off the tap track
WELL_EDGE   = 0.31
WELL_GAP    = 1.80   # NW.b1, wells of two taps
ROW_GAP     = 1.00   # beside each device, room for its gate stub
TIE_GAP     = 0.80   # tie active to device active, NBL.f with the ntap1's own nBuLay
LINE_GAP    = 2.00   # X line to the nearest gate rail
RAIL        = 0.30
RAIL_PITCH  = RAIL + SPACE

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rdac")
kit_cells = {}


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(layer, text, x, y):
    top.shapes(layout.layer(layer[0], TEXT)).insert(pya.DText(text, x, y))


def cuts(layer, area, size, space):
    """An array of square cuts centred in a box."""
    columns = max(1, int((area.width() + space) // (size + space)))
    rows = max(1, int((area.height() + space) // (size + space)))
    x0 = area.center().x - (columns * size + (columns - 1) * space) / 2
    y0 = area.center().y - (rows * size + (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            box(layer, x, y, x + size, y + size)


def via(cut, lower, upper, x, y, width=PAD):
    box(cut, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    box(lower, x - width / 2, y - PAD / 2, x + width / 2, y + PAD / 2)
    box(upper, x - width / 2, y - PAD / 2, x + width / 2, y + PAD / 2)


def kit_cell(name, params):
    """One PCell variant of SG13_dev, made once."""
    key = (name, tuple(sorted(params.items())))
    if key not in kit_cells:
        kit_cells[key] = layout.create_cell(name, "SG13_dev", params)
    return kit_cells[key]


def place(cell, rotation, anchor_layer, x, y, corner):
    """Place a cell so that the corner of its largest shape on a layer lands on (x, y)."""
    instance = top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, 0, 0)))
    anchor = shapes(instance, anchor_layer)[0]
    point = {"top_left": anchor.p1 + pya.DVector(0, anchor.height()), "centre": anchor.center(),
             "bottom_left": anchor.p1}[corner]
    instance.transform(pya.DTrans(x - point.x, y - point.y))
    return instance


def shapes(instance, layer):
    """Merged shapes of an instance on a layer, as boxes, largest first."""
    region = pya.Region(instance.cell.begin_shapes_rec(layout.layer(*layer))).merged()
    boxes = [polygon.bbox().to_dtype(layout.dbu).transformed(instance.dcplx_trans) for polygon in region.each()]
    return sorted(boxes, key=lambda item: -item.area())


def microns(text):
    return float(text.rstrip("u"))


def finger(params):
    return microns(params["w"]) / int(params["ng"])


# ------------------------------------------------------------------------------
# Column plan
# ------------------------------------------------------------------------------
# Each tap owns one column under its ladder joint, mirrored about its well tie:
# the xp switches above it, the xn switches below. Metal2 tracks run down the
# column. The drain track has only the tap track beside it, to keep the gate
# drops off X. The pitch follows the widest finger, so a wider gate widens
# every column and the ladder with it.
TRACKS = [("drain", WIDE), ("tap", WIDE),
          ("g_np", NARROW), ("g_pp", NARROW), ("g_pn", NARROW), ("g_nn", NARROW),
          ("c_np", NARROW), ("c_pp", NARROW), ("c_pn", NARROW), ("c_nn", NARROW)]
TRACK_X, TRACK_WIDTH = {}, dict(TRACKS)
edge = 0.05
for name, width in TRACKS:
    TRACK_X[name] = edge + width / 2
    edge += width + (DRAIN_SPACE if name == "drain" else SPACE)

WIDEST     = math.ceil(max(finger(size) for size in (TAP_N, TAP_P, CAL_N, CAL_P)) / GRID - 1e-6) * GRID
BAR        = (-0.85, -0.15)
WELL_LEFT  = BAR[0] - 0.30
WELL_RIGHT = WIDEST + WELL_EDGE
PITCH      = round(max(WELL_RIGHT - WELL_LEFT + WELL_GAP, edge - BAR[0] + SPACE) + 0.049, 1)
TIE_X      = TRACK_X["g_pn"]
ALL        = range(16)

# rows from the top: (kind, size, drain, gate drop, taps, stub side)
ROWS = [
    ("ptap1", SUBSTRATE_TIE, None, None,   ALL,        None),
    ("nmos",  CAL_N,         "xp", "c_np", CALIBRATED, "below"),
    ("nmos",  TAP_N,         "xp", "g_np", ALL,        "below"),
    ("pmos",  TAP_P,         "xp", "g_pp", ALL,        "below"),
    ("pmos",  CAL_P,         "xp", "c_pp", CALIBRATED, "below"),
    ("ntap1", WELL_TIE,      None, None,   ALL,        None),
    ("pmos",  CAL_P,         "xn", "c_pn", CALIBRATED, "above"),
    ("pmos",  TAP_P,         "xn", "g_pn", ALL,        "above"),
    ("nmos",  TAP_N,         "xn", "g_nn", ALL,        "above"),
    ("nmos",  CAL_N,         "xn", "c_nn", CALIBRATED, "above"),
    ("ptap1", SUBSTRATE_TIE, None, None,   ALL,        None),
]

# NMOS gate lines run above the switches, PMOS gate lines below
UPWARD = ("g_np", "g_nn", "c_np", "c_nn")


def gate_net(drop, tap):
    """Switch j joins xp to tap j and xn to tap 15-j."""
    return {"g_np": f"g{tap}", "g_nn": f"g{15 - tap}", "g_pp": f"gb{tap}", "g_pn": f"gb{15 - tap}",
            "c_np": f"cgp{tap}", "c_nn": f"cgn{tap}", "c_pp": f"cgbp{tap}", "c_pn": f"cgbn{tap}"}[drop]


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------
# Segments stand turned by 90 degrees, side by side, so that each joint is a
# short Metal1 bridge and current flows the same way through all of them.
def draw_ladder():
    segment = kit_cell("rppd", SEGMENT)
    strips = []
    for column in range(18):
        instance = place(segment, pya.DTrans.R90, GATPOLY, column * PITCH, 0, "bottom_left")
        strips.append(sorted(shapes(instance, METAL1), key=lambda item: item.left))
    joints = []
    for column in range(17):
        left, right = strips[column][-1], strips[column + 1][0]
        joint = pya.DBox(left.left, left.bottom, right.right, left.top)
        box(METAL1, joint.left, joint.bottom, joint.right, joint.top)
        box(METAL2, joint.left, joint.bottom, joint.right, joint.top)
        cuts(VIA1, joint.enlarged(-0.1, -0.1), VIA, ARRAY_SPACE)
        joints.append(joint)

    # dummy segments at both ends, each shorted across its body
    for column in (0, 17):
        first, last = strips[column][0], strips[column][-1]
        box(METAL1, first.left, first.top - 1.0, last.right, first.top)
    return joints


# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
def draw_device(kind, size, left, top_edge, drain, drop, stub_side):
    """A MOS turned so that its fingers run across the column, gate bar on its left.
    Returns its active box and the y of its gate stub."""
    instance = place(kit_cell(kind, size), pya.DTrans.R270, ACTIV, left, top_edge, "top_left")
    active = shapes(instance, ACTIV)[0]
    fingers = sorted((shape for shape in shapes(instance, GATPOLY) if shape.width() > shape.height()),
                     key=lambda item: item.bottom)
    strips = sorted((shape for shape in shapes(instance, METAL1) if shape.width() > shape.height()),
                    key=lambda item: item.bottom)

    # sources and drains alternate, sources outermost
    for index, strip in enumerate(strips):
        track = "tap" if index % 2 == 0 else "drain"
        via(VIA1, METAL1, METAL2, left + TRACK_X[track], strip.center().y, TRACK_WIDTH[track])

    # gate bar, contacted along its length
    bar = pya.DBox(left + BAR[0], fingers[0].bottom, left + BAR[1], fingers[-1].top)
    box(GATPOLY, bar.left, bar.bottom, bar.right, bar.top)
    for shape in fingers:
        box(GATPOLY, bar.right - 0.01, shape.bottom, shape.left + 0.01, shape.top)
    contact_x = bar.center().x - 0.08
    cuts(CONT, pya.DBox(contact_x - CUT / 2, bar.bottom + 0.07, contact_x + CUT / 2, bar.top - 0.07), CUT, CUT_SPACE)

    # stub beside the device to its gate drop
    if stub_side == "below":
        stub_y = active.bottom - 0.25 - PAD / 2
        box(METAL1, contact_x - 0.13, stub_y - PAD / 2, contact_x + 0.13, bar.top - 0.02)
    else:
        stub_y = active.top + 0.25 + PAD / 2
        box(METAL1, contact_x - 0.13, bar.bottom + 0.02, contact_x + 0.13, stub_y + PAD / 2)
    drop_x = left + TRACK_X[drop]
    box(METAL1, contact_x - 0.13, stub_y - PAD / 2, drop_x + PAD / 2, stub_y + PAD / 2)
    via(VIA1, METAL1, METAL2, drop_x, stub_y, TRACK_WIDTH[drop])
    drains = [strip.center().y for strip in strips[1::2]]
    return active, stub_y, drains


def draw_ties(kind, size, origins, y):
    """One tie a column: the well tie on the tap track, the substrate ties on a vss line.
    Returns the y of the row."""
    tie_y = y - TIE_GAP - microns(size["l"]) / 2
    for left in origins:
        if kind == "ntap1":
            place(kit_cell(kind, size), pya.DTrans.R0, ACTIV, left + TRACK_X["tap"], tie_y, "centre")
            via(VIA1, METAL1, METAL2, left + TRACK_X["tap"], tie_y, WIDE)
        else:
            place(kit_cell(kind, size), pya.DTrans.R0, ACTIV, left + TIE_X, tie_y, "centre")
    if kind == "ptap1":
        box(METAL1, origins[0] + WELL_LEFT, tie_y - 0.25, origins[-1] + PITCH, tie_y + 0.25)
        label(METAL1, "vss", origins[0] + WELL_LEFT + 0.5, tie_y)
    return tie_y


def draw_switches(origins, y):
    """Rows of switches and ties. Returns each column's stubs, drains and sources,
    the y of the vss lines, and the lowest y."""
    columns = [{"stubs": {}, "xp": [], "xn": [], "sources": []} for _ in origins]
    well, vss = [], []
    for kind, size, drain, drop, taps, stub_side in ROWS:
        if drop is None:
            tie_y = draw_ties(kind, size, origins, y)
            vss += [tie_y] * (kind == "ptap1")
            y = tie_y - microns(size["l"]) / 2 - TIE_GAP
            continue

        top_edge = y if stub_side == "below" else y - ROW_GAP
        for tap in taps:
            active, stub_y, drains = draw_device(kind, size, origins[tap], top_edge, drain, drop, stub_side)
            columns[tap]["stubs"][drop] = stub_y
            columns[tap][drain] += drains
            columns[tap]["sources"] += [active.top, active.bottom]
        y = active.bottom - (ROW_GAP if stub_side == "below" else 0)
        if kind == "pmos":
            well += [active.top + WELL_EDGE, active.bottom - WELL_EDGE]

    for left in origins:
        box(NWELL, left + WELL_LEFT, min(well), left + WELL_RIGHT, max(well))
    return columns, vss, y


# ------------------------------------------------------------------------------
# X lines and gate lines
# ------------------------------------------------------------------------------
def draw_lines(origins, columns, rails, lines, ends):
    """Drops from every column to the X lines and to the gate rails."""
    first, last = origins[0] + WELL_LEFT, origins[-1] + PITCH + WELL_LEFT

    # X lines, drawn alike
    for name, line_y in lines.items():
        box(METAL3, first, line_y - 0.5, last, line_y + 0.5)
        label(METAL3, name, first + 0.5, line_y)

    for tap, left in enumerate(origins):
        column = columns[tap]

        # tap track, across both X lines so that each sees it alike
        x = left + TRACK_X["tap"]
        box(METAL2, x - WIDE / 2, lines["xn"] - 1.0, x + WIDE / 2, 0.5)

        # drain tracks, one to each X line
        x = left + TRACK_X["drain"]
        for name, line_y in lines.items():
            reach = column[name] + [line_y]
            box(METAL2, x - WIDE / 2, min(reach) - PAD / 2, x + WIDE / 2, max(reach) + PAD / 2)
            via(VIA2, METAL2, METAL3, x, line_y, WIDE)

        # gate drops, to a rail or to a labelled end
        for drop, stub_y in column["stubs"].items():
            x, net = left + TRACK_X[drop], gate_net(drop, tap)
            end = rails.get(net, ends["up" if drop in UPWARD else "down"])
            box(METAL2, x - NARROW / 2, min(end, stub_y) - PAD / 2, x + NARROW / 2, max(end, stub_y) + PAD / 2)
            if net in rails:
                via(VIA2, METAL2, METAL3, x, end, NARROW)
            else:
                label(METAL2, net, x, end)

    # gate rails
    for net, rail_y in rails.items():
        xs = [left + TRACK_X[drop] for tap, left in enumerate(origins) for drop in columns[tap]["stubs"]
              if gate_net(drop, tap) == net]
        box(METAL3, min(xs) - PAD / 2, rail_y - RAIL / 2, max(xs) + PAD / 2, rail_y + RAIL / 2)
        label(METAL3, net, min(xs), rail_y)


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def build():
    joints = draw_ladder()
    for index, joint in enumerate(joints):
        name = {0: "vrefn", 16: "vrefp"}.get(index, f"t{index}")
        label(METAL2, name, joint.center().x, joint.center().y)
    origins = [joint.center().x - TRACK_X["tap"] for joint in joints[:16]]

    # NMOS gate rails and the xp line above the switches
    y, rails = -1.5, {}
    ends = {"up": y}
    for code in range(16):
        rails[f"g{code}"] = y - RAIL_PITCH * (code + 1)
    lines = {"xp": rails["g15"] - RAIL / 2 - LINE_GAP - 0.5}
    y = lines["xp"] - 0.5 - 2 * SPACE

    columns, vss, y = draw_switches(origins, y)

    # xn line and PMOS gate rails below
    lines["xn"] = y - 2 * SPACE - 0.5
    for code in range(16):
        rails[f"gb{code}"] = lines["xn"] - 0.5 - LINE_GAP - RAIL / 2 - RAIL_PITCH * code
    ends["down"] = rails["gb15"] - RAIL_PITCH
    draw_lines(origins, columns, rails, lines, ends)

    # join the two vss lines at the far end
    x = origins[-1] + PITCH - 0.5
    box(METAL2, x - 0.3, min(vss) - 0.25, x + 0.3, max(vss) + 0.25)
    for tie_y in vss:
        cuts(VIA1, pya.DBox(x - 0.3, tie_y - 0.25, x + 0.3, tie_y + 0.25), VIA, VIA_SPACE)

    # vdd reaches no device now, but stays a port of the cell
    x, y = origins[0] + WELL_LEFT, ends["down"] - 1.0
    box(METAL3, x, y - 0.25, x + 2.0, y + 0.25)
    label(METAL3, "vdd", x + 1.0, y)
    layout.write(OUTPUT)


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------
def draw_picture(path, width=900, height=760):
    """The whole cell in the kit's colours, for the documentation."""
    view = pya.LayoutView()
    view.load_layout(OUTPUT, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, width, height)


build()
if globals().get("picture"):
    draw_picture(picture)
