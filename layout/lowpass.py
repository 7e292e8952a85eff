import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lowpass")

METAL1 = layout.layer(8, 0)
METAL1_PIN = layout.layer(8, 2)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
METAL5 = layout.layer(67, 0)
METAL5_PIN = layout.layer(67, 2)
TOPMETAL1 = layout.layer(126, 0)


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DCplxTrans(1, rotation, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def boxes(device, layer):
    cell, trans = device
    found = {shape.dbbox().transformed(trans) for shape in cell.shapes(layer).each()}
    return sorted(found, key=lambda box: (box.left, box.bottom))


def stack(top_layer, x, y):
    place("via_stack", {"b_layer": "Metal1", "t_layer": top_layer,
                        "vn_columns": 2, "vn_rows": 2,
                        "vt1_columns": 2, "vt1_rows": 2}, x, y)


def pin(pin_layer, name, x1, y1, x2, y2):
    rect(pin_layer, x1, y1, x2, y2)
    top.shapes(pin_layer).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


WIDTH = 31.0
RAIL = 1.2
CAP = 24.0
CAP_LOW = 9.15
CAP_HIGH = 13.4
LOCAL_Y = (14.0, 17.0)
CAP_LEFT = WIDTH - 3.35 - CAP
CAP_BOTTOM = 1.8
# the PCell's Metal5 plate reaches 0.6 um past the MIM on every side, and rule M5.f
# wants 0.6 um beside a plate wider than 10 um, so the MIMs stand 1.8 um apart
PLATE = 0.6
PLATE_SPACE = 0.6
CAP_UPPER = CAP_BOTTOM + CAP_LOW + 2 * PLATE + PLATE_SPACE
RES_Y = CAP_BOTTOM + CAP + 2.8
FOLD = 1.5

# vss rail over a substrate tie row
place("ptap1", {"w": f"{WIDTH - 0.4:.2f}u", "l": "0.78u"}, 0.2, 0.21)
rect(METAL1, 0, 0, WIDTH, RAIL)

# resistor folded once over the capacitors, in at the upper left end
# LVS merges the two halves back into the schematic's one 54 um resistor.
upper = place("rhigh", {"w": "0.5u", "l": "27u", "b": "0"}, 1.9, RES_Y, rotation=270)
lower = place("rhigh", {"w": "0.5u", "l": "27u", "b": "0"}, 1.9, RES_Y - FOLD, rotation=270)
in_head, upper_end = boxes(upper, METAL1)[0], boxes(upper, METAL1)[-1]
out_head, lower_end = boxes(lower, METAL1)[0], boxes(lower, METAL1)[-1]
rect(METAL1, upper_end.left, lower_end.bottom, upper_end.right, upper_end.top)
wire_y = in_head.center().y
rect(METAL1, 0.15, wire_y - 0.15, in_head.right, wire_y + 0.15)
stack("Metal2", 0.5, wire_y)
rect(METAL2, 0, wire_y - 0.5, 1.0, wire_y + 0.5)

# capacitors under the resistor: the lower one's bottom plate to the rail, the upper
# one's out to both side edges for the local supply, top plates joined on the right
place("cmim", {"w": f"{CAP}u", "l": f"{CAP_LOW}u"}, CAP_LEFT, CAP_BOTTOM)
stack("Metal5", CAP_LEFT + 2.0, RAIL - 0.05)
place("cmim", {"w": f"{CAP}u", "l": f"{CAP_HIGH}u"}, CAP_LEFT, CAP_UPPER)
rect(METAL5, 0, LOCAL_Y[0], WIDTH, LOCAL_Y[1])
rect(TOPMETAL1, CAP_LEFT + CAP - 6.0, CAP_BOTTOM + CAP_LOW - 1.0, CAP_LEFT + CAP - 2.0, CAP_UPPER + 1.0)

# the lower half's far end reaches the top plate on the left, out leaves on the right
left_x = CAP_LEFT - 2.0
plate_y = RES_Y - FOLD - 5.0
rect(METAL1, out_head.left, plate_y, out_head.right, out_head.top)
rect(METAL1, left_x - 0.35, plate_y - 0.3, out_head.right, plate_y + 0.3)
stack("TopMetal1", left_x, plate_y)
rect(TOPMETAL1, left_x - 1.05, plate_y - 1.05, CAP_LEFT + 0.6, plate_y + 1.05)

plate_x = CAP_LEFT + CAP + 2.2
stack("TopMetal1", plate_x, plate_y)
rect(TOPMETAL1, CAP_LEFT + CAP - 0.6, plate_y - 1.05, plate_x + 1.05, plate_y + 1.05)
rect(METAL2, plate_x - 0.35, plate_y - 0.3, WIDTH, wire_y + 0.5)

# ports
pin(METAL2_PIN, "IN", 0, wire_y - 0.5, 1.0, wire_y + 0.5)
pin(METAL2_PIN, "OUT", WIDTH - 1.0, wire_y - 0.5, WIDTH, wire_y + 0.5)
pin(METAL1_PIN, "VSS", 0, 0, 2.0, RAIL)
pin(METAL5_PIN, "VLOCAL", 0, LOCAL_Y[0], 1.0, LOCAL_Y[1])
pin(METAL5_PIN, "VLOCAL", WIDTH - 1.0, LOCAL_Y[0], WIDTH, LOCAL_Y[1])

layout.write(output)
