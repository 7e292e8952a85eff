import os

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("channel")

METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
METAL3 = layout.layer(30, 0)
METAL3_PIN = layout.layer(30, 2)
METAL4 = layout.layer(50, 0)
METAL4_PIN = layout.layer(50, 2)
METAL5 = layout.layer(67, 0)
VIA2 = layout.layer(29, 0)
VIA3 = layout.layer(49, 0)
VIA4 = layout.layer(66, 0)
TOPMETAL1 = layout.layer(126, 0)
LAYERS = {"Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5, "TopMetal1": TOPMETAL1}
CUTS = {("Metal2", "Metal3"): VIA2, ("Metal3", "Metal4"): VIA3, ("Metal4", "Metal5"): VIA4}
ORDER = ["Metal2", "Metal3", "Metal4", "Metal5"]


def leaf(name, x, y, flip=False):
    """The drawn cell from its own GDS, placed with its port labels removed so that only the top names nets.

    A flipped cell is mirrored left to right and still spans x to x plus its width.
    """
    cell = layout.cell(name)
    if cell is None:
        source = pya.Layout()
        source.read(os.path.join(os.path.dirname(output), f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        for index in layout.layer_indexes():
            for child in [cell.cell_index()] + list(cell.called_cells()):
                shapes = layout.cell(child).shapes(index)
                for text in [shape for shape in shapes.each() if shape.is_text()]:
                    shapes.erase(text)
    if flip:
        trans = pya.DTrans(pya.DTrans.M90, pya.DVector(x + cell.dbbox().right, y))
    else:
        trans = pya.DTrans(pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYERS.get(layer, layer)).insert(pya.DBox(x1, y1, x2, y2))


def via(bottom, top_layer, x1, y1, x2, y2):
    """Cuts on a 0.48 um pitch filling the box, with every metal between drawn over it."""
    layers = ORDER[ORDER.index(bottom):ORDER.index(top_layer) + 1]
    for layer in layers:
        box(layer, x1, y1, x2, y2)
    columns = max(1, int((x2 - x1 - 0.29) // 0.48) + 1)
    rows = max(1, int((y2 - y1 - 0.29) // 0.48) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * 0.24
    y0 = (y1 + y2) / 2 - (rows - 1) * 0.24
    for lower, upper in zip(layers, layers[1:]):
        for i in range(columns):
            for j in range(rows):
                cx, cy = x0 + i * 0.48, y0 + j * 0.48
                box(CUTS[(lower, upper)], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def stack(bottom, top_layer, x, y, columns=2, rows=2):
    """The kit's via stack centred on x, y, for the thick top metal."""
    cell = layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top_layer,
                                                         "vn_columns": columns, "vn_rows": rows,
                                                         "vt1_columns": 2, "vt1_rows": 2})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def pin(layer, pin_layer, name, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    box(pin_layer, x1, y1, x2, y2)
    top.shapes(pin_layer).insert(pya.DText(name, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def label(layer, name, x, y):
    top.shapes(LAYERS[layer]).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


def track(y, x1, x2):
    box("Metal2", x1 - 0.2, y - 0.2, x2 + 0.2, y + 0.2)


def drop(x, y1, y2, width=0.4, upper=True):
    """A metal3 line from y1 down to y2 with a via onto metal2 at its lower end, and at its upper one unless told."""
    box("Metal3", x - width / 2, y2 - 0.2, x + width / 2, y1 + 0.2)
    for y in (y1, y2) if upper else (y2,):
        via("Metal2", "Metal3", x - width / 2, y - 0.2, x + width / 2, y + 0.2)


# front end below, the ldo in a row above it with a routing channel between
# The decoupling's vdd column faces the pass device's vdd strip, which is flipped
# to bring it to the left, so the two join across the gap on metal3 and metal4.
ROW = 146.0
DECAP_X = -9.0
DECAP = (89.4, 117.36)
PASS_X = 83.4
PASS = (37.2, 39.4)
AMP_X = 127.0
AMP = (26.0, 23.8)
DIVIDER_X = 166.8
DIVIDER = (67.0, 70.6)
HOLD_X = PASS_X
HOLD_Y = ROW + PASS[1] + 0.6
RIGHT_EDGE = DIVIDER_X + DIVIDER[0]

leaf("frontend", 0.0, 0.0)
leaf("ldo_decap", DECAP_X, ROW)
leaf("ldo_pass", PASS_X, ROW, flip=True)
leaf("ldo_amp", AMP_X, ROW)
leaf("ldo_divider", DIVIDER_X, ROW)
leaf("ldo_hold", HOLD_X, HOLD_Y)

decap_vdd = (DECAP_X + DECAP[0] - 3.0, DECAP_X + DECAP[0])
pass_vdd = (PASS_X, PASS_X + 10.0)
pass_vddh = (PASS_X + PASS[0] - 10.0, PASS_X + PASS[0])
pass_gate = PASS_X + PASS[0] - 18.6
pass_en = PASS_X + PASS[0] - 19.95
pass_enb = PASS_X + PASS[0] - 23.25
pass_vss = (PASS_X + PASS[0] - 13.0, PASS_X + PASS[0] - 11.0)
amp_right = AMP_X + AMP[0]

# channel tracks on metal2, vss on top
VSS_BUS = (144.8, 145.7)
GATE_Y = 143.9
EN_Y = 143.0
ENB_Y = 142.1
SENSE_Y = 141.2
VREFF_Y = 140.3
IBIAS_Y = 139.4

# vertical lines on metal3 between the amplifier and the divider, and left of the amplifier
OUT_X = amp_right + 1.0
EN_X = amp_right + 2.0
FB_X = amp_right + 3.0
SENSE_X = amp_right + 4.2
VREFF_X = AMP_X - 4.8
IBIAS_X = AMP_X - 3.6

# vdd: pass device into the decoupling's column across the gap
box("Metal3", decap_vdd[1] - 0.4, ROW, pass_vdd[0] + 0.6, ROW + PASS[1])
box("Metal4", decap_vdd[1] - 0.4, ROW, pass_vdd[0] + 0.6, ROW + PASS[1])
label("Metal4", "vdd", (decap_vdd[1] + pass_vdd[0]) / 2, ROW + PASS[1] / 2)

# vdd to the front end: thick top metal from the decoupling's top plate straight down
# The strip lands on the front end's own strap at y 14 to 18. The front end's left edge is not
# used because the bias capacitor's top plate covers it from y 68 to 104. The strip keeps
# 1.86 um from the pass device's top plate, which is the gate.
STRIP = (77.5, 82.5)
box("TopMetal1", STRIP[0], 14.0, STRIP[1], ROW + 4.0)

# vdd at the top of the front end: its metal3 strap run east to the strip
box("Metal3", 48.0, 134.3, STRIP[1] - 1.9, 135.5)
stack("Metal3", "TopMetal1", STRIP[1] - 2.5, 134.9)

# vss: the front end's lane up past its vdd lane into the decoupling's column
box("Metal4", -9.0, 61.0, -7.6, ROW + 0.5)

# vss: the bus under the row, joined to each cell's rail
track_start = 60.0
box("Metal2", track_start, VSS_BUS[0], RIGHT_EDGE, VSS_BUS[1])
box("Metal2", track_start, VSS_BUS[0], decap_vdd[0] - 0.9, ROW + 0.5)
box("Metal2", pass_vss[0], VSS_BUS[0], pass_vss[1], ROW + 0.5)
box("Metal2", AMP_X, VSS_BUS[0], amp_right, ROW + 0.6)
box("Metal2", DIVIDER_X, VSS_BUS[0], RIGHT_EDGE, ROW + 0.6)

# vddh: pass strip over to the amplifier's rail, and up to the top edge as the port
vddh_rail = (ROW + AMP[1] - 1.4, ROW + AMP[1])
box("Metal3", pass_vddh[1] - 1.0, vddh_rail[0] + 0.1, AMP_X + 6.0, vddh_rail[1] - 0.1)
via("Metal2", "Metal3", AMP_X + 0.2, vddh_rail[0] + 0.1, AMP_X + 6.0, vddh_rail[1] - 0.1)
top_edge = ROW + DECAP[1]
vddh_port = (pass_vddh[0] - 6.0, pass_vddh[1] + 3.0)
box("Metal3", pass_vddh[0], ROW + PASS[1] - 1.0, pass_vddh[1], ROW + PASS[1] + 1.0)
box("Metal4", pass_vddh[0], ROW + PASS[1] - 1.0, pass_vddh[1], ROW + PASS[1] + 1.0)
box("Metal3", vddh_port[0], ROW + PASS[1] + 1.0, vddh_port[1], top_edge)
box("Metal4", vddh_port[0], ROW + PASS[1] + 1.0, vddh_port[1], top_edge)
via("Metal3", "Metal4", vddh_port[0] + 0.3, top_edge - 6.0, vddh_port[1] - 0.3, top_edge - 0.3)
pin("Metal4", METAL4_PIN, "VDDH", vddh_port[0], top_edge - 1.0, vddh_port[1], top_edge)

# gate: amplifier out down the right gap, west to the pass device's gate line
out_y = ROW + 17.4
track(out_y, amp_right - 0.5, OUT_X)
drop(OUT_X, out_y, GATE_Y)
track(GATE_Y, pass_gate, OUT_X)
box("Metal3", pass_gate - 0.5, GATE_Y - 0.2, pass_gate + 0.5, ROW + 0.5)
via("Metal2", "Metal3", pass_gate - 0.5, GATE_Y - 0.2, pass_gate + 0.5, GATE_Y + 0.2)

# en: right edge to the pass device and the amplifier
en_y = ROW + 1.98
track(en_y, amp_right - 0.5, EN_X)
drop(EN_X, en_y, EN_Y)
drop(pass_en, ROW + 0.3, EN_Y, width=0.5)
track(EN_Y, pass_en, RIGHT_EDGE - 0.2)
pin("Metal2", METAL2_PIN, "EN", RIGHT_EDGE - 1.0, EN_Y - 0.2, RIGHT_EDGE, EN_Y + 0.2)

# fb: amplifier to the divider across the right gap
fb_amp_y = ROW + 6.4
fb_divider_y = ROW + 2.8
track(fb_amp_y, amp_right - 0.5, FB_X)
drop(FB_X, fb_amp_y, fb_divider_y)
track(fb_divider_y, FB_X, DIVIDER_X + 0.5)

# divider's vdd sense from the bottom of the pass device's vdd strip
sense_y = ROW + 16.6
drop(pass_vdd[1] - 0.7, ROW + 0.3, SENSE_Y, upper=False)
track(SENSE_Y, pass_vdd[1] - 0.7, SENSE_X)
drop(SENSE_X, sense_y, SENSE_Y)
track(sense_y, SENSE_X, DIVIDER_X + 0.5)

# enb and vreff: down through the divider's free metal3 at its right end
divider_vreff_x = DIVIDER_X + 62.0
hold_vreff = HOLD_X + 12.5
divider_enb_x = DIVIDER_X + 63.4
drop(divider_enb_x, ROW + 3.9, ENB_Y)
track(ENB_Y, pass_enb, divider_enb_x)
drop(pass_enb, ROW + 0.3, ENB_Y, width=0.5)
drop(divider_vreff_x, ROW + 2.5, VREFF_Y)
track(VREFF_Y, hold_vreff, divider_vreff_x)
vreff_y = ROW + 7.4
drop(VREFF_X, vreff_y, VREFF_Y)
track(vreff_y, VREFF_X, AMP_X + 0.5)

# power-on hold above the pass device
# Its vreff and vss come up on metal4 between the pass device's supply strips, and its
# gate line continues the pass device's own on metal3.
hold_gate = HOLD_X + 18.6
box("Metal3", hold_gate - 0.5, ROW + 20.7, hold_gate + 0.5, HOLD_Y + 1.0)
box("Metal4", hold_vreff - 0.3, VREFF_Y - 0.2, hold_vreff + 0.3, HOLD_Y + 1.0)
via("Metal2", "Metal4", hold_vreff - 0.3, VREFF_Y - 0.2, hold_vreff + 0.3, VREFF_Y + 0.2)
via("Metal3", "Metal4", hold_vreff - 0.2, HOLD_Y + 0.1, hold_vreff + 0.2, HOLD_Y + 0.9)
hold_vss = HOLD_X + 16.05
box("Metal4", hold_vss - 0.3, VSS_BUS[0], hold_vss + 0.3, HOLD_Y + 2.5)
via("Metal2", "Metal4", hold_vss - 0.3, VSS_BUS[0], hold_vss + 0.3, VSS_BUS[1])
via("Metal3", "Metal4", hold_vss - 0.2, HOLD_Y + 1.5, hold_vss + 0.2, HOLD_Y + 2.5)
hold_vddh = (HOLD_Y + 10.2, HOLD_Y + 11.4)
box("Metal2", HOLD_X + 19.0, hold_vddh[0], vddh_port[0] + 1.2, hold_vddh[1])
via("Metal2", "Metal4", vddh_port[0] + 0.2, hold_vddh[0], vddh_port[0] + 1.2, hold_vddh[1])

# ibias: up the front end's left edge from its pin, along the channel to the amplifier
IBIAS_PIN = (-9.0, 63.88, -8.0, 64.88)
box("Metal3", -9.0, IBIAS_PIN[1], -8.5, IBIAS_Y + 0.2)
via("Metal2", "Metal3", -9.0, IBIAS_PIN[1], -8.5, IBIAS_PIN[3])
via("Metal2", "Metal3", -9.0, IBIAS_Y - 0.2, -8.5, IBIAS_Y + 0.2)
track(IBIAS_Y, -8.8, IBIAS_X)
ibias_y = ROW + 3.4
drop(IBIAS_X, ibias_y, IBIAS_Y)
track(ibias_y, IBIAS_X, AMP_X + 0.5)

# ports on the front end's own pins, vref on the divider's
pin("Metal2", METAL2_PIN, "IN", -9.0, 4.9, -8.4, 5.3)
pin("Metal2", METAL2_PIN, "IBIAS", *IBIAS_PIN)
pin("Metal3", METAL3_PIN, "VSS", -8.6, -2.7, -7.6, -1.5)
pin("Metal2", METAL2_PIN, "OUTP", 70.94, 12.0, 71.54, 12.7)
pin("Metal2", METAL2_PIN, "OUTN", 70.94, 14.7, 71.54, 15.4)
pin("Metal2", METAL2_PIN, "VREF", RIGHT_EDGE - 1.0, ROW + 4.8, RIGHT_EDGE, ROW + 5.8)

layout.write(output)
