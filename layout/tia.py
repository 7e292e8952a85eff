import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("tia")

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
METAL1_PIN = layout.layer(8, 2)
PSD = layout.layer(14, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
NWELL = layout.layer(31, 0)


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def place(name, params, x, y, rotate=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DCplxTrans(1, 90 if rotate else 0, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def boxes(device, layer):
    cell, trans = device
    found = {shape.dbbox().transformed(trans) for shape in cell.shapes(layer).each()}
    return sorted(found, key=lambda box: (box.left, box.bottom))


def active(device):
    return max(boxes(device, ACTIV), key=lambda box: box.area())


def pin(pin_layer, name, x1, y1, x2, y2):
    rect(pin_layer, x1, y1, x2, y2)
    top.shapes(pin_layer).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


# rows from the bottom: vss rail, nmos, out bus, pmos, vdd rail
vss_top = 0.78
nmos_y = 1.58
bus = (4.80, 5.20)
pmos_y = 5.40
vdd_bottom = 10.20

# inverter in the finger units of the schematic
pmos = place("pmos", {"w": "80u", "l": "0.13u", "ng": "20"}, 0, pmos_y)
nmos = place("nmos", {"w": "30u", "l": "0.3u", "ng": "10"}, 0, nmos_y)
pmos_active = active(pmos)
nmos_active = active(nmos)

# sources to the rails, drains to the out bus
pmos_stripes = sorted({(box.left, box.right) for box in boxes(pmos, METAL1)})
nmos_stripes = sorted({(box.left, box.right) for box in boxes(nmos, METAL1)})
for index, (x1, x2) in enumerate(pmos_stripes):
    if index % 2 == 0:
        rect(METAL1, x1, pmos_active.top, x2, vdd_bottom + 0.3)
    else:
        rect(METAL1, x1, bus[1], x2, pmos_active.bottom)
for index, (x1, x2) in enumerate(nmos_stripes):
    if index % 2 == 0:
        rect(METAL1, x1, vss_top - 0.3, x2, nmos_active.bottom)
    else:
        rect(METAL1, x1, nmos_active.top, x2, bus[0])

# gate straps across the finger ends, contacted at the left end
pmos_strap = (pmos_active.top + 0.18, pmos_active.top + 0.58)
nmos_strap = (nmos_active.bottom - 0.58, nmos_active.bottom - 0.18)
rect(POLY, -0.62, pmos_strap[0], boxes(pmos, POLY)[-1].right, pmos_strap[1])
rect(POLY, -0.62, nmos_strap[0], boxes(nmos, POLY)[-1].right, nmos_strap[1])
gate_contacts = []
for bottom, top_edge in (pmos_strap, nmos_strap):
    x, y = -0.36, (bottom + top_edge) / 2
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(METAL1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    gate_contacts.append(y)

# feedback resistor level with the out bus, left of the well ties
rf = place("rppd", {"w": "1u", "l": "3.3u", "b": "0"}, -3.11, sum(bus) / 2 - 0.5, rotate=True)
rf_in, rf_out = boxes(rf, METAL1)[0], boxes(rf, METAL1)[-1]
rect(METAL1, rf_out.left, bus[0], pmos_active.right + 2.0, bus[1])

# in on metal2, kept clear of the out bus: gate straps and the far resistor end
left = rf_in.left - 0.56
right = pmos_active.right + 2.0
for y in gate_contacts:
    rect(METAL2, rf_in.left, y - 0.16, -0.20, y + 0.16)
rect(METAL2, rf_in.left, min(gate_contacts) - 0.16, rf_in.right, max(gate_contacts) + 0.16)
for y in (rf_in.center().y - 0.3, rf_in.center().y + 0.11):
    rect(VIA1, rf_in.left + 0.055, y, rf_in.right - 0.055, y + 0.19)

# ties: rows under the rails and a column on each side of each device
place("ptap1", {"w": "0.78u", "l": f"{right - left:.2f}u"}, right, 0, rotate=True)
place("ntap1", {"w": "1u", "l": f"{right - left:.2f}u"}, right, vdd_bottom, rotate=True)
for x in (-1.68, nmos_active.right + 0.5):
    place("ptap1", {"w": "0.78u", "l": "3.5u"}, x, 1.0)
    rect(METAL1, x + 0.14, vss_top - 0.3, x + 0.64, 1.5)
    # bridges the implant gap to the row, which is under the pSD spacing
    rect(PSD, x - 0.03, vss_top, x + 0.81, 1.0)
for x in (-1.9, pmos_active.right + 0.5):
    place("ntap1", {"w": "1u", "l": "4.5u"}, x, pmos_y)
    rect(METAL1, x + 0.08, 9.5, x + 0.92, vdd_bottom + 0.3)
rect(NWELL, -2.14, pmos_y - 0.31, pmos_active.right + 1.74, vdd_bottom + 1.24)

# rails
rect(METAL1, left, 0, right, vss_top)
rect(METAL1, left, vdd_bottom, right, vdd_bottom + 1.0)

# ports
pin(METAL1_PIN, "VSS", left, 0, left + 1.0, vss_top)
pin(METAL1_PIN, "VDD", left, vdd_bottom, left + 1.0, vdd_bottom + 1.0)
pin(METAL1_PIN, "OUT", right - 0.4, bus[0], right, bus[1])
pin(METAL2_PIN, "IN", rf_in.left, rf_in.bottom, rf_in.right, rf_in.top)

layout.write(output)
