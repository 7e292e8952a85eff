import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("supply_filter")

GATPOLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
METAL1_PIN = layout.layer(8, 2)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
METAL3_PIN = layout.layer(30, 2)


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


# columns and rows
RAIL = (0.0, 1.0)
DEVICE_X = 14.0
DEVICE_Y = 1.6
FINGER = 18.0
STRAP = (DEVICE_Y + FINGER + 0.18, DEVICE_Y + FINGER + 0.60)
BUS = (STRAP[0] - 0.05, STRAP[0] + 1.6)
RES_X = 1.6
RES_Y = STRAP[1] - 2.23

# decoupling nmos, gate on the local supply, source, drain and bulk on vss
# Fingers of 18 um keep every part of the active within 20 um of the tie row below (LU.b).
mos = place("nmos", {"w": "720u", "l": "2u", "ng": "40"}, DEVICE_X, DEVICE_Y)
stripes = boxes(mos, METAL1)
gates = boxes(mos, GATPOLY)
right = stripes[-1].right + 1.4
for stripe in stripes:
    box(METAL1, stripe.left, RAIL[1] - 0.2, stripe.right, DEVICE_Y)

# gate strap across the finger ends, a contact above every finger
box(GATPOLY, gates[0].left, STRAP[0] - 0.05, gates[-1].right, STRAP[1])
for gate in gates:
    x = gate.center().x
    for offset in (-0.5, 0.0, 0.5):
        box(CONT, x + offset - 0.08, STRAP[0] + 0.13, x + offset + 0.08, STRAP[0] + 0.29)
    box(METAL1, x - 0.63, STRAP[0] + 0.08, x + 0.63, STRAP[0] + 0.34)
    cuts(VIA1, x - 0.63, STRAP[0] + 0.08, x + 0.63, STRAP[0] + 0.34)

# series resistor at the left end, its top head on the local supply bus
res = place("rppd", {"w": "10u", "l": "1.8u", "b": "0"}, RES_X, RES_Y)
supply_head, local_head = boxes(res, METAL1)[0], boxes(res, METAL1)[-1]
cuts(VIA1, local_head.left + 0.1, local_head.bottom, local_head.right - 0.1, local_head.top)

# local supply bus on metal2 and metal3
box(METAL2, RES_X, BUS[0], right, BUS[1])
box(METAL3, RES_X, BUS[0], right, BUS[1])
cuts(VIA2, RES_X + 0.2, BUS[0] + 0.2, right - 0.2, BUS[1] - 0.2)

# vdd pad under the resistor
VDD_PAD = (RES_Y - 6.0, supply_head.top)
box(METAL1, supply_head.left, VDD_PAD[0], supply_head.right, supply_head.top)
box(METAL2, supply_head.left, VDD_PAD[0], supply_head.right, VDD_PAD[1] - 0.8)
box(METAL3, supply_head.left, VDD_PAD[0], supply_head.right, VDD_PAD[1] - 0.8)
cuts(VIA1, supply_head.left + 0.2, VDD_PAD[0] + 0.2, supply_head.right - 0.2, VDD_PAD[1] - 1.0)
cuts(VIA2, supply_head.left + 0.2, VDD_PAD[0] + 0.2, supply_head.right - 0.2, VDD_PAD[1] - 1.0)

# ties: a row under the rail and a column at each end
place("ptap1", {"w": "0.78u", "l": f"{right:.2f}u"}, right, 0.11, rotate=True)
for x in (0.0, right - 0.78):
    place("ptap1", {"w": "0.78u", "l": f"{FINGER:.2f}u"}, x, DEVICE_Y)
    box(METAL1, x + 0.14, RAIL[0], x + 0.64, DEVICE_Y + FINGER)
box(METAL1, 0.0, RAIL[0], right, RAIL[1])

# ports
pin(METAL1_PIN, "VSS", 0.0, RAIL[0], 2.0, RAIL[1])
pin(METAL3_PIN, "VLOCAL", right - 2.0, BUS[0], right, BUS[1])
pin(METAL3_PIN, "VDD", supply_head.left, VDD_PAD[0], supply_head.right, VDD_PAD[0] + 1.0)

layout.write(output)
