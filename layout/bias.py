import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("bias")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
METAL1_PIN = layout.layer(8, 2)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
NWELL = layout.layer(31, 0)
TOPMETAL1 = layout.layer(126, 0)


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DCplxTrans(1, 0, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def boxes(device, layer):
    cell, trans = device
    found = {shape.dbbox().transformed(trans) for shape in cell.shapes(layer).each()}
    return sorted(found, key=lambda box: (box.left, box.bottom))


def strips(device):
    return sorted({(box.left, box.right) for box in boxes(device, METAL1)})


def via(x, y):
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL1, x - 0.11, y - 0.145, x + 0.11, y + 0.145)


def stack(top_layer, x, y):
    place("via_stack", {"b_layer": "Metal1", "t_layer": top_layer,
                        "vn_columns": 2, "vn_rows": 2,
                        "vt1_columns": 2, "vt1_rows": 2}, x, y)


def pin(pin_layer, name, x1, y1, x2, y2):
    rect(pin_layer, x1, y1, x2, y2)
    top.shapes(pin_layer).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


WIDTH = 53.6
HEIGHT = 45.6
RAIL = 1.2
ROW_X = 3.0
DIODE_Y = 2.3
MIRROR_Y = 4.26
STRAP = (3.48, 4.08)
IBIAS_BAR = (3.6, 3.96)
PDIODE_BAR = (5.6, 5.96)
CAP = 36.0
CAP_BOTTOM = HEIGHT - RAIL - 0.7 - CAP
PBIAS_X = 38.8
PMOS_X = 43.0
PMOS_Y = HEIGHT - RAIL - 0.7 - 10.0

# rails, substrate ties under vss and well ties under vdd
place("ptap1", {"w": f"{WIDTH - 0.4:.2f}u", "l": "0.78u"}, 0.2, 0.21)
rect(METAL1, 0, 0, WIDTH, RAIL)
rect(METAL1, 0, HEIGHT - RAIL, WIDTH, HEIGHT)
place("ntap1", {"w": "2.68u", "l": "1u"}, PMOS_X, HEIGHT - RAIL + 0.1)

# diode below, mirror above, in line and sharing one gate strap
diode = place("nmos", {"model": "sg13_lv_nmos", "w": "20u", "l": "2u", "ng": "20"}, ROW_X, DIODE_Y)
mirror = place("nmos", {"model": "sg13_lv_nmos", "w": "20u", "l": "2u", "ng": "20"}, ROW_X, MIRROR_Y)
gates = boxes(diode, POLY)
rect(POLY, gates[0].left, STRAP[0], gates[-1].right, STRAP[1])
rect(METAL1, 0.15, IBIAS_BAR[0], WIDTH - 1.2, IBIAS_BAR[1])
for gate in gates:
    x = gate.center().x
    rect(CONT, x - 0.08, sum(STRAP) / 2 - 0.08, x + 0.08, sum(STRAP) / 2 + 0.08)

# diode drains up into the gate bar, mirror drains up to the pdiode bar,
# every source down to the rail, the mirror's through metal2 to the diode's
diode_strips = strips(diode)
for index, (x1, x2) in enumerate(diode_strips):
    center = (x1 + x2) / 2
    if index % 2:
        rect(METAL1, x1, DIODE_Y + 1.0, x2, IBIAS_BAR[0])
        rect(METAL1, x1, MIRROR_Y + 1.0, x2, PDIODE_BAR[0])
    else:
        rect(METAL1, x1, RAIL - 0.1, x2, DIODE_Y)
        via(center, DIODE_Y + 0.5)
        via(center, MIRROR_Y + 0.5)
        rect(METAL2, center - 0.11, DIODE_Y + 0.355, center + 0.11, MIRROR_Y + 0.645)
rect(METAL1, diode_strips[1][0], PDIODE_BAR[0], diode_strips[-2][1], PDIODE_BAR[1])

# decoupling capacitor on the left, bottom plate up to vdd
place("cmim", {"w": f"{CAP}u", "l": f"{CAP}u"}, 0.6, CAP_BOTTOM)
stack("Metal5", 0.6 + CAP / 2, HEIGHT - RAIL + 0.15)

# pmos diode under the vdd rail, gate contacted below and tied to its drain
pmos = place("pmos", {"model": "sg13_lv_pmos", "w": "10u", "l": "2u", "ng": "1"}, PMOS_X, PMOS_Y)
drain, source = strips(pmos)
rect(METAL1, source[0], PMOS_Y + 10.0, source[1], HEIGHT - RAIL + 0.1)
rect(NWELL, PMOS_X - 0.31, PMOS_Y - 0.31, PMOS_X + 2.99, HEIGHT)
gate = boxes(pmos, POLY)[0]
rect(POLY, gate.left, PMOS_Y - 0.62, gate.right, gate.bottom)
contact_x = gate.center().x
rect(CONT, contact_x - 0.08, PMOS_Y - 0.48, contact_x + 0.08, PMOS_Y - 0.32)
rect(METAL1, drain[0], PMOS_Y - 0.56, contact_x + 0.16, PMOS_Y - 0.24)
rect(METAL1, drain[0], PDIODE_BAR[0], drain[0] + 0.3, PMOS_Y)

# pbias filter resistor beside the capacitor, pdiode end at the top
pfilter = place("rhigh", {"w": "0.5u", "l": "37u", "b": "0"}, PBIAS_X + 1.7, PDIODE_BAR[1] + 0.64)
low_head, high_head = boxes(pfilter, METAL1)[0], boxes(pfilter, METAL1)[-1]
rect(METAL1, high_head.left, high_head.bottom, drain[1], high_head.top)
rect(METAL1, drain[0], PMOS_Y + 10.0, drain[1], high_head.top)

# pbias to the capacitor's top plate and down to the bottom edge
# It crosses the rows on metal2 between two source drops, over one finger of each device alike.
via(low_head.center().x, low_head.center().y)
rect(METAL2, PBIAS_X - 0.25, low_head.bottom - 0.02, low_head.right, low_head.top + 0.02)
plate_y = CAP_BOTTOM + 2.0
stack("TopMetal1", PBIAS_X, plate_y)
rect(TOPMETAL1, 0.6 + CAP - 0.6, plate_y - 1.05, PBIAS_X + 1.05, plate_y + 1.05)
rect(METAL2, PBIAS_X - 0.25, 0, PBIAS_X + 0.25, plate_y)

# nbias resistor at the end of the gate bar
nbias = place("rhigh", {"w": "0.5u", "l": "5u", "b": "0"}, WIDTH - 1.9, sum(IBIAS_BAR) / 2 + 0.28)
nbias_head = boxes(nbias, METAL1)[-1]
rect(METAL1, nbias_head.left, nbias_head.bottom, WIDTH - 0.15, nbias_head.top)
stack("Metal2", WIDTH - 0.5, nbias_head.center().y)

# ports
stack("Metal2", 0.5, sum(IBIAS_BAR) / 2)
for name, x, y in (("IBIAS", 0.5, sum(IBIAS_BAR) / 2),
                   ("NBIAS", WIDTH - 0.5, nbias_head.center().y),
                   ("PBIAS", PBIAS_X, 0.5)):
    rect(METAL2, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    pin(METAL2_PIN, name, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
pin(METAL1_PIN, "VDD", 0, HEIGHT - RAIL, 2.0, HEIGHT)
pin(METAL1_PIN, "VSS", 0, 0, 2.0, RAIL)

layout.write(output)
