import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("ldo_decap")

GATPOLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
VIA3 = layout.layer(49, 0)
METAL4 = layout.layer(50, 0)
METAL4_PIN = layout.layer(50, 2)
VIA4 = layout.layer(66, 0)
METAL5 = layout.layer(67, 0)
TOPVIA1 = layout.layer(125, 0)
TOPMETAL1 = layout.layer(126, 0)


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def place(name, params, x, y, rotate=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DCplxTrans(1, 90 if rotate else 0, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def boxes(device, layer):
    cell, trans = device
    found = {shape.dbbox().transformed(trans) for shape in cell.shapes(layer).each()}
    return sorted(found, key=lambda found_box: (found_box.left, found_box.bottom))


def cuts(layer, x1, y1, x2, y2, size=0.19, space=0.29):
    columns = max(1, int((x2 - x1 - size) // (size + space)) + 1)
    rows = max(1, int((y2 - y1 - size) // (size + space)) + 1)
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            box(layer, x, y, x + size, y + size)


def pin(pin_layer, name, x1, y1, x2, y2):
    box(pin_layer, x1, y1, x2, y2)
    top.shapes(pin_layer).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


# outline
WIDTH = 89.4
FINGER = 17.95
TIE = 0.78
GAP = 0.6
STRAP_GAP = 0.78
PAIR = TIE + 2 * GAP + 2 * FINGER + STRAP_GAP
PAIRS = 3
MARGIN = 0.3
HEIGHT = 2 * MARGIN + PAIRS * PAIR + TIE
DEVICE_X = 0.6
COLUMN = 3.0
VSS_VIA_END = WIDTH - COLUMN - 0.7
MIM_EDGE = 0.6
MIM_SPACE = 1.0
ties = [MARGIN + index * PAIR for index in range(PAIRS + 1)]

# mos capacitor rows, two per pair facing a shared gate strap
# A tie row lies below and above every pair, so no active is more than 18.55 um from a tie (LU.b).
for tie in ties[:-1]:
    lower = place("nmos", {"w": f"{26 * FINGER:.2f}u", "l": "3u", "ng": "26"}, DEVICE_X, tie + TIE + GAP)
    upper_y = tie + TIE + GAP + FINGER + STRAP_GAP
    upper = place("nmos", {"w": f"{26 * FINGER:.2f}u", "l": "3u", "ng": "26"}, DEVICE_X, upper_y)

    # source and drain stripes widened and run out to the tie rows
    # Their vias stop short of the vdd column, whose metal2 passes over the stripe ends.
    for stripe in boxes(lower, METAL1):
        center = stripe.center().x
        box(METAL1, center - 0.25, stripe.bottom - 0.3, center + 0.25, stripe.top)
        if center + 0.25 < VSS_VIA_END:
            cuts(VIA1, center - 0.25, stripe.bottom, center + 0.25, stripe.bottom + 0.9)
    for stripe in boxes(upper, METAL1):
        center = stripe.center().x
        box(METAL1, center - 0.25, stripe.bottom, center + 0.25, stripe.top + 0.3)
        if center + 0.25 < VSS_VIA_END:
            cuts(VIA1, center - 0.25, stripe.top - 0.9, center + 0.25, stripe.top)

    # gate strap between the rows, on metal2 out to the vdd column
    gates = boxes(lower, GATPOLY)
    strap = upper_y - STRAP_GAP / 2
    box(GATPOLY, gates[0].left, upper_y - STRAP_GAP + 0.13, gates[-1].right, upper_y - 0.13)
    cuts(CONT, gates[0].left + 0.1, strap - 0.08, gates[-1].right - 0.1, strap + 0.08, size=0.16, space=0.2)
    box(METAL1, gates[0].left, strap - 0.13, gates[-1].right, strap + 0.13)
    # no vias under the vss column at the left end
    cuts(VIA1, COLUMN + 0.7, strap - 0.095, gates[-1].right - 0.1, strap + 0.095)
    box(METAL2, COLUMN + 0.5, strap - 2.0, WIDTH, strap + 2.0)

# substrate tie rows, on metal2 out to the vss column
for tie in ties:
    place("ptap1", {"w": f"{TIE}u", "l": f"{WIDTH - 2 * MARGIN:.2f}u"}, WIDTH - MARGIN, tie, rotate=True)
    bottom = max(MARGIN, tie - GAP)
    top_edge = min(HEIGHT - MARGIN, tie + TIE + GAP)
    box(METAL1, MARGIN, bottom, WIDTH - MARGIN, top_edge)
    cuts(VIA1, MARGIN + 0.15, bottom + 0.05, VSS_VIA_END, top_edge - 0.05)
    box(METAL2, 0.0, max(0.0, bottom - 1.0), WIDTH - COLUMN - 0.5, min(HEIGHT, top_edge + 1.0))

# edge columns, vss on the left and vdd on the right
for left in (0.0, WIDTH - COLUMN):
    for layer in (METAL2, METAL3, METAL4):
        box(layer, left, 0.0, left + COLUMN, HEIGHT)
    for layer in (VIA2, VIA3, VIA4):
        cuts(layer, left + 0.2, 0.2, left + COLUMN - 0.2, HEIGHT - 0.2)

# mim capacitors over the rows, bottom plates on vss
# Two halves, because one mim may cover at most 5,625 um2 (MIM.g).
PLATE_END = WIDTH - COLUMN - 1.0
MIM_WIDTH = (PLATE_END - 2 * MIM_EDGE - MIM_SPACE) / 2
MIM_LENGTH = HEIGHT - 2 * MIM_EDGE
box(METAL5, 0.0, 0.0, PLATE_END, HEIGHT)
mims = [place("cmim", {"w": f"{MIM_WIDTH:.2f}u", "l": f"{MIM_LENGTH:.2f}u"},
              MIM_EDGE + index * (MIM_WIDTH + MIM_SPACE), MIM_EDGE) for index in range(2)]

# top plates joined on topmetal1 and taken down to the vdd column
plate = boxes(mims[-1], TOPMETAL1)[0]
box(TOPMETAL1, boxes(mims[0], TOPMETAL1)[0].left, plate.bottom, WIDTH, plate.top)
box(METAL5, WIDTH - COLUMN, 0.0, WIDTH, HEIGHT)
cuts(TOPVIA1, WIDTH - COLUMN + 0.1, plate.bottom + 0.42, WIDTH - 0.42, plate.top - 0.42, size=0.42, space=0.42)

# ports
pin(METAL4_PIN, "VSS", 0.0, 0.0, COLUMN, HEIGHT)
pin(METAL4_PIN, "VDD", WIDTH - COLUMN, 0.0, WIDTH, HEIGHT)

layout.write(output)
