import os

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("channel")

METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
METAL3 = layout.layer(30, 0)
METAL3_PIN = layout.layer(30, 2)
METAL4 = layout.layer(50, 0)
METAL4_PIN = layout.layer(50, 2)
METAL5 = layout.layer(67, 0)
VIA1 = layout.layer(19, 0)
VIA2 = layout.layer(29, 0)
VIA3 = layout.layer(49, 0)
VIA4 = layout.layer(66, 0)
TOPMETAL1 = layout.layer(126, 0)
TOPMETAL2 = layout.layer(134, 0)
LAYERS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5,
          "TopMetal1": TOPMETAL1, "TopMetal2": TOPMETAL2}
CUTS = {("Metal1", "Metal2"): VIA1, ("Metal2", "Metal3"): VIA2, ("Metal3", "Metal4"): VIA3,
        ("Metal4", "Metal5"): VIA4}
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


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
    """The kit's via stack centred on x, y, for the thick top metals."""
    cell = layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top_layer,
                                                         "vn_columns": columns, "vn_rows": rows,
                                                         "vt1_columns": 2, "vt1_rows": 2,
                                                         "vt2_columns": 2, "vt2_rows": 2})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def pin(layer, pin_layer, name, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    box(pin_layer, x1, y1, x2, y2)
    top.shapes(pin_layer).insert(pya.DText(name, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def label(layer, name, x, y):
    top.shapes(LAYERS[layer]).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


def track(y, x1, x2):
    box("Metal2", x1 - 0.2, y - 0.2, x2 + 0.2, y + 0.2)


def run(y, x1, x2):
    box("Metal3", min(x1, x2) - 0.2, y - 0.2, max(x1, x2) + 0.2, y + 0.2)


def lane(x, y1, y2):
    """A metal4 line from y1 to y2 with a via onto metal3 at each end."""
    box("Metal4", x - 0.2, min(y1, y2) - 0.2, x + 0.2, max(y1, y2) + 0.2)
    for y in (y1, y2):
        via("Metal3", "Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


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
DIVIDER_RIGHT = DIVIDER_X + DIVIDER[0]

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
box("Metal2", track_start, VSS_BUS[0], DIVIDER_RIGHT, VSS_BUS[1])
box("Metal2", track_start, VSS_BUS[0], decap_vdd[0] - 0.9, ROW + 0.5)
box("Metal2", pass_vss[0], VSS_BUS[0], pass_vss[1], ROW + 0.5)
box("Metal2", AMP_X, VSS_BUS[0], amp_right, ROW + 0.6)
box("Metal2", DIVIDER_X, VSS_BUS[0], DIVIDER_RIGHT, ROW + 0.6)

# vddh: pass strip over to the amplifier's rail, and up to the top edge as the port
vddh_rail = (ROW + AMP[1] - 1.4, ROW + AMP[1])
box("Metal3", pass_vddh[1] - 1.0, vddh_rail[0] + 0.1, AMP_X + 6.0, vddh_rail[1] - 0.1)
via("Metal2", "Metal3", AMP_X + 0.2, vddh_rail[0] + 0.1, AMP_X + 6.0, vddh_rail[1] - 0.1)
top_edge = ROW + DECAP[1]
vddh_port = (pass_vddh[0] - 6.0, pass_vddh[1] - 0.6)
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

# en: along the channel to the pass device and the amplifier
en_y = ROW + 1.98
track(en_y, amp_right - 0.5, EN_X)
drop(EN_X, en_y, EN_Y)
drop(pass_en, ROW + 0.3, EN_Y, width=0.5)
track(EN_Y, pass_en, DIVIDER_RIGHT)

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

# ports on the front end's own pins
pin("Metal2", METAL2_PIN, "IN", -9.0, 4.9, -8.4, 5.3)
pin("Metal2", METAL2_PIN, "IBIAS", *IBIAS_PIN)
pin("Metal3", METAL3_PIN, "VSS", -8.6, -2.7, -7.6, -1.5)

# gain stage
# The transimpedance cell sits at the bottom right with its outputs on the bottom edge,
# the transconductor above it, and the offset loop above the ldo's amplifier, mirrored
# so that its sense and vdd pins face the bus that runs down to the stage. The stage's
# own rail, its replicas and their bias cell stand in a column right of the stage.
STAGE_X = 184.52
ZT_Y = -35.0
GM_Y = ZT_Y + 17.0
STAGE = (49.28, 65.88)
LOOP_X = 121.4
LOOP_Y = 172.5

leaf("gmzt_zt", STAGE_X, ZT_Y)
leaf("gmzt_gm", STAGE_X, GM_Y)
leaf("gmzt_loop", LOOP_X, LOOP_Y, flip=True)


def at_stage(x):
    return STAGE_X + x


def at_loop(x):
    """The loop is mirrored, so the right edge of a pin at x from its own left edge lies at 45 - x."""
    return LOOP_X + 45.0 - x


# zt inputs: gm outputs straight down across the gap between the cells
for x in (14.35, 34.35):
    box("Metal2", at_stage(x), ZT_Y + 14.0, at_stage(x + 0.5), GM_Y + 1.0)

# front end outputs east between the supply filter units, then down the gap left of the
# stage to the couplers' input lines
box("Metal2", 71.54, 12.0, 183.5, 12.7)
box("Metal2", 71.54, 14.7, 184.3, 15.4)
via("Metal2", "Metal4", 183.1, 12.0, 183.5, 12.7)
box("Metal4", 183.1, GM_Y + 2.0, 183.5, 12.7)
via("Metal3", "Metal4", 183.1, GM_Y + 2.0, 183.5, GM_Y + 2.5)
box("Metal3", 183.1, GM_Y + 2.0, at_stage(1.0), GM_Y + 2.5)
via("Metal2", "Metal3", 183.9, 14.7, 184.3, 15.4)
box("Metal3", 183.9, GM_Y + 3.0, 184.3, 15.4)
box("Metal3", 183.9, GM_Y + 3.0, at_stage(1.0), GM_Y + 3.5)
label("Metal2", "fe_outp", 150.0, 12.35)
label("Metal2", "fe_outn", 150.0, 15.05)

# vdd: thick top metal from the channel's strip east above the stage
VDD_BAR = (49.6, 58.6)
box("TopMetal1", STRIP[1] - 0.5, VDD_BAR[0], 230.5, VDD_BAR[1])

# vss: from the ota's rail above down the stage's right edge
STAGE_VSS = (at_stage(47.9), at_stage(48.6))
box("Metal4", STAGE_VSS[0], ZT_Y, STAGE_VSS[1], 61.7)
via("Metal1", "Metal4", STAGE_VSS[0], 60.7, STAGE_VSS[1], 61.7)
for y in (ZT_Y, GM_Y):
    via("Metal1", "Metal4", STAGE_VSS[0], y + 0.05, STAGE_VSS[1], y + 0.73)

# loop bus: metal4 lines from the loop down over the ldo row and the ota to metal3 lines
# above the stage, which turn down over the transconductor
BUS = {"injp": 161.3, "injn": 162.2, "sensep": at_loop(2.2), "sensen": at_loop(1.45), "vdd": at_loop(0.7)}
TURN = {"injp": 53.4, "sensep": 54.6, "sensen": 55.8, "injn": 57.0}
DROP = {"injp": at_stage(16.0), "sensep": at_stage(22.35), "sensen": at_stage(26.35), "injn": at_stage(33.0)}
for name in ("sensep", "sensen", "vdd"):
    x = BUS[name]
    via("Metal3", "Metal4", x, LOOP_Y, x + 0.4, LOOP_Y + 0.4)

# inj pins west of the bus, on two metal3 lines under the loop's bottom edge
for name, pin_x, y in (("injn", at_loop(41.1), 170.2), ("injp", at_loop(40.2), 170.9)):
    box("Metal3", pin_x, y, pin_x + 0.4, LOOP_Y + 0.4)
    box("Metal3", pin_x, y, BUS[name] + 0.4, y + 0.4)
    via("Metal3", "Metal4", BUS[name], y, BUS[name] + 0.4, y + 0.4)
bus_top = {"injp": 171.3, "injn": 170.6, "sensep": LOOP_Y + 0.4, "sensen": LOOP_Y + 0.4}

for name, y in TURN.items():
    x = BUS[name]
    box("Metal4", x, y, x + 0.4, bus_top[name])
    via("Metal3", "Metal4", x, y, x + 0.4, y + 0.4)
    box("Metal3", x, y, DROP[name] + 0.5 if name.startswith("sense") else DROP[name] + 0.4, y + 0.4)

# sense: down to the transimpedance outputs, which are the channel's outputs
for name in ("sensep", "sensen"):
    x = DROP[name]
    via("Metal3", "Metal4", x, TURN[name], x + 0.5, TURN[name] + 0.4)
    box("Metal4", x, ZT_Y, x + 0.5, TURN[name] + 0.4)
    via("Metal2", "Metal4", x, ZT_Y, x + 0.5, ZT_Y + 1.0)

# inj: down into the gap between the cells and across to the zt inputs
for name, strip in (("injp", 14.35), ("injn", 34.35)):
    x = DROP[name]
    via("Metal3", "Metal4", x, TURN[name], x + 0.4, TURN[name] + 0.4)
    box("Metal4", x, GM_Y - 1.6, x + 0.4, TURN[name] + 0.4)
    via("Metal2", "Metal4", x, GM_Y - 1.6, x + 0.4, GM_Y - 1.2)
    box("Metal2", min(x, at_stage(strip)), GM_Y - 1.6, max(x + 0.4, at_stage(strip + 0.5)), GM_Y - 1.2)

# loop vdd: the bus line steps east off the other lines onto the thick vdd bar
LOOP_VDD_X = 170.1
box("Metal4", BUS["vdd"], 59.0, BUS["vdd"] + 0.4, LOOP_Y + 0.4)
box("Metal4", BUS["vdd"], 59.0, LOOP_VDD_X + 0.4, 59.4)
box("Metal4", LOOP_VDD_X, VDD_BAR[0] + 3.0, LOOP_VDD_X + 0.4, 59.4)
stack("Metal4", "TopMetal1", LOOP_VDD_X + 0.2, VDD_BAR[0] + 3.0)

# loop vss: up over the amplifier from the bus under the ldo row
LOOP_VSS_X = 148.0
box("Metal4", LOOP_VSS_X, VSS_BUS[0], LOOP_VSS_X + 0.8, LOOP_Y + 1.0)
via("Metal2", "Metal4", LOOP_VSS_X, VSS_BUS[0], LOOP_VSS_X + 0.8, VSS_BUS[1])
via("Metal2", "Metal4", LOOP_VSS_X, LOOP_Y + 0.1, LOOP_VSS_X + 0.8, LOOP_Y + 1.1)

# ibias: the amplifier's drop continues up on metal4 past the vddh link, then east under the loop
box("Metal4", IBIAS_X - 0.2, ibias_y - 0.2, IBIAS_X + 0.2, 172.0)
via("Metal3", "Metal4", IBIAS_X - 0.2, ibias_y - 0.2, IBIAS_X + 0.2, ibias_y + 0.2)
via("Metal2", "Metal4", IBIAS_X - 0.2, 171.6, IBIAS_X + 0.2, 172.0)
ibias_pin = at_loop(19.5)
box("Metal2", IBIAS_X - 0.2, 171.6, ibias_pin + 0.4, 172.0)
via("Metal2", "Metal3", ibias_pin, 171.6, ibias_pin + 0.4, 172.0)
box("Metal3", ibias_pin, 171.6, ibias_pin + 0.4, LOOP_Y + 0.4)

# ctrl: the integrator joined to the injection pair's gate
ctrl_ota, ctrl_inj = at_loop(44.1), at_loop(41.9)
for x in (ctrl_ota, ctrl_inj):
    box("Metal3", x, 170.8, x + 0.4, LOOP_Y + 0.4)
    via("Metal2", "Metal3", x, 170.8, x + 0.4, 171.2)
box("Metal2", ctrl_ota, 170.8, ctrl_inj + 0.4, 171.2)
label("Metal2", "ctrl", ctrl_ota + 0.2, 171.0)

# rail column
# The replicas sit beside the transimpedance cell on its rows, so that their vss and vst
# rails continue the stage's, with the rail above them and the bias cell on top. The
# rail is mirrored to bring its vst column to the gap beside the stage and its other
# ports to the column's right side. Lines from the bias cell to the transconductor and
# the replicas run down the gap on metal4, and the rail's lines, vss, ibias, en and vref
# down the right side.
COLUMN_X = 240.0
REPLICA_Y = ZT_Y
RAIL_Y = REPLICA_Y + 25.3
RAIL = (50.4, 94.94)
BIAS_Y = RAIL_Y + RAIL[1] + 1.2
BIAS_TOP = BIAS_Y + 23.0
REPLICA_WIDTH = 60.6
BIAS_WIDTH = 57.6
RIGHT_EDGE = COLUMN_X + 67.5

leaf("gmzt_replica", COLUMN_X, REPLICA_Y)
leaf("gmzt_rail", COLUMN_X, RAIL_Y, flip=True)
leaf("gmzt_bias", COLUMN_X, BIAS_Y)


def at_column(x):
    return COLUMN_X + x


def at_rail(y):
    return RAIL_Y + y


# the rail's ports on its mirrored edge, from its own bottom
RAIL_PORTS = {"en": 45.95, "ibias": 46.75, "vref": 49.95, "taplo": 60.65, "senselo": 61.45, "taphi": 62.25,
              "sensehi": 63.05}
RAIL_VST = 2.32
RAIL_VDDH = 94.2
GAP = {"vm": 234.6, "inhi": 235.3, "inlo": 236.0}
SIDE = {"sensehi": at_column(61.4), "senselo": at_column(62.1), "taphi": at_column(62.8), "taplo": at_column(63.5),
        "ibias": at_column(64.2), "vss": at_column(65.2), "en": at_column(66.2), "vref": at_column(66.9)}

# vst: the stage's and the replicas' rails straight out to a strap on the rail's column
# Each stage rail is joined right of the transconductor's gate lines, so that the stage's
# current leaves on three layers over nearly 7 um of rail.
VST_STRAP = (236.8, COLUMN_X)
STAGE_VST = at_stage(42.3)
for y, end in ((ZT_Y, at_column(2.0)), (GM_Y, VST_STRAP[1])):
    via("Metal1", "Metal3", STAGE_VST, y + 10.2, VST_STRAP[0] - 0.3, y + 11.2)
    for layer in ("Metal1", "Metal2", "Metal3"):
        box(layer, STAGE_VST, y + 10.2, end, y + 11.2)
vst_top = GM_Y + 13.0
box("Metal2", VST_STRAP[0], ZT_Y + 10.2, VST_STRAP[1] - 0.3, vst_top)
box("Metal3", VST_STRAP[0], ZT_Y + 10.2, VST_STRAP[1] - 0.3, vst_top)
box("Metal3", VST_STRAP[0], at_rail(RAIL_VST), at_column(1.6), vst_top)
label("Metal3", "vst", sum(VST_STRAP) / 2, ZT_Y + 12.0)

# vss: the transimpedance cell's rail along the bottom edge into the replicas'
via("Metal1", "Metal3", STAGE_VST, ZT_Y - 0.6, STAGE_VSS[0] - 0.3, ZT_Y + 0.73)
for layer in ("Metal1", "Metal2", "Metal3"):
    box(layer, STAGE_VST, ZT_Y - 0.6, at_column(2.0), ZT_Y + 0.73)

# vss: the rail cell's own rail west to the stage's vss line, for the decoupling's return
y = at_rail(0.6)
box("Metal1", STAGE_VSS[0], y - 0.4, at_column(2.0), y + 0.4)
via("Metal1", "Metal4", STAGE_VSS[0], y - 0.4, STAGE_VSS[1], y + 0.4)

# vdd: the bar on to a top metal strip in the gap, across the replicas to their pin on metal5
# and up over the bias cell's rail
VDD_STRIP = (234.6, 236.6)
box("TopMetal1", 230.0, VDD_BAR[0], VDD_STRIP[1], VDD_BAR[1])
box("TopMetal1", VDD_STRIP[0], REPLICA_Y + 7.8, VDD_STRIP[1], BIAS_Y + 17.95)
stack("Metal5", "TopMetal1", sum(VDD_STRIP) / 2, REPLICA_Y + 8.9)
box("Metal5", VDD_STRIP[0], REPLICA_Y + 8.4, at_column(28.6), REPLICA_Y + 9.4)
stack("Metal2", "Metal5", at_column(27.6), REPLICA_Y + 8.9)
box("TopMetal1", VDD_STRIP[0], BIAS_Y + 15.85, at_column(3.65), BIAS_Y + 17.95)
stack("Metal2", "TopMetal1", at_column(2.6), BIAS_Y + 16.9)

# replicas' inputs and vm: from the string's taps up over the bias cell's top edge, west to
# the gap and down
TOP = {"inhi": (27.5, BIAS_TOP + 0.8), "vm": (31.5, BIAS_TOP + 1.6), "inlo": (35.5, BIAS_TOP + 2.4)}
for name, (x, y) in TOP.items():
    box("Metal2", at_column(x) - 0.2, BIAS_TOP - 0.6, at_column(x) + 0.2, y + 0.2)
    via("Metal2", "Metal3", at_column(x) - 0.2, y - 0.2, at_column(x) + 0.2, y + 0.2)
    run(y, at_column(x), GAP[name])
for name, y in (("inhi", REPLICA_Y + 8.8), ("inlo", REPLICA_Y + 8.0)):
    lane(GAP[name], TOP[name][1], y)
    run(y, GAP[name], at_column(0.5))

# vm: the transconductor's bias node up over its top edge and east to the gap
VM_Y = 48.6
vm_x = at_stage(24.6)
box("Metal3", vm_x - 0.2, GM_Y + 65.4, vm_x + 0.2, VM_Y + 0.2)
run(VM_Y, vm_x, GAP["vm"])
lane(GAP["vm"], VM_Y, TOP["vm"][1])

# replicas' outputs and the taps east over their cells to the right side, and on to the rail
for name, x, y in (("sensehi", 35.8, REPLICA_Y + 3.6), ("senselo", 32.8, REPLICA_Y + 4.4),
                   ("taplo", 40.5, BIAS_Y + 5.0)):
    via("Metal3", "Metal4", at_column(x) - 0.2, y - 0.2, at_column(x) + 0.2, y + 0.2)
    box("Metal4", at_column(x) - 0.2, y - 0.2, SIDE[name] + 0.2, y + 0.2)
via("Metal2", "Metal4", at_column(18.3), BIAS_Y + 6.2, at_column(18.7), BIAS_Y + 6.6)
box("Metal4", at_column(18.3), BIAS_Y + 6.2, SIDE["taphi"] + 0.2, BIAS_Y + 6.6)
for name, start in (("sensehi", REPLICA_Y + 3.6), ("senselo", REPLICA_Y + 4.4), ("taphi", BIAS_Y + 6.4),
                    ("taplo", BIAS_Y + 5.0)):
    x, y = SIDE[name], at_rail(RAIL_PORTS[name])
    via("Metal3", "Metal4", x - 0.2, start - 0.2, x + 0.2, start + 0.2)
    box("Metal3", x - 0.2, min(start, y) - 0.2, x + 0.2, max(start, y) + 0.2)
    via("Metal2", "Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    track(y, at_column(RAIL[0] - 0.5), x)

# ibias: the channel's track on east to the right side and down to the three cells
track(IBIAS_Y, IBIAS_X, SIDE["ibias"])
drop(SIDE["ibias"], IBIAS_Y, REPLICA_Y + 2.98)
track(REPLICA_Y + 2.98, at_column(REPLICA_WIDTH - 0.5), SIDE["ibias"])
y = at_rail(RAIL_PORTS["ibias"])
via("Metal2", "Metal3", SIDE["ibias"] - 0.2, y - 0.2, SIDE["ibias"] + 0.2, y + 0.2)
track(y, at_column(RAIL[0] - 0.5), SIDE["ibias"])
y = BIAS_Y + 2.98
box("Metal4", at_column(0.2), y - 0.2, SIDE["ibias"] + 0.2, y + 0.2)
via("Metal3", "Metal4", SIDE["ibias"] - 0.2, y - 0.2, SIDE["ibias"] + 0.2, y + 0.2)
via("Metal2", "Metal4", at_column(0.2), y - 0.2, at_column(0.8), y + 0.2)

# vss: the bus under the ldo row on east and down the right side to each cell's rail
vss = (SIDE["vss"] - 0.5, SIDE["vss"] + 0.5)
box("Metal2", DIVIDER_RIGHT, VSS_BUS[0], vss[1], VSS_BUS[1])
via("Metal2", "Metal4", vss[0], VSS_BUS[0], vss[1], VSS_BUS[1])
box("Metal4", vss[0], REPLICA_Y, vss[1], VSS_BUS[1])
for y, width in ((REPLICA_Y, REPLICA_WIDTH), (BIAS_Y, BIAS_WIDTH)):
    box("Metal1", at_column(width - 0.5), y, vss[1], y + 0.78)
    via("Metal1", "Metal4", vss[0], y + 0.05, vss[1], y + 0.73)
box("Metal2", at_column(RAIL[0] - 0.5), at_rail(0.2), vss[1], at_rail(1.0))
via("Metal2", "Metal4", vss[0], at_rail(0.2), vss[1], at_rail(1.0))

# en and vref: on to the new right edge, and down the right side to the rail
track(EN_Y, DIVIDER_RIGHT, RIGHT_EDGE - 0.2)
pin("Metal2", METAL2_PIN, "EN", RIGHT_EDGE - 1.0, EN_Y - 0.2, RIGHT_EDGE, EN_Y + 0.2)
y = at_rail(RAIL_PORTS["en"])
drop(SIDE["en"], EN_Y, y)
track(y, at_column(RAIL[0] - 0.5), SIDE["en"])
VREF_PIN = (ROW + 4.8, ROW + 5.8)
box("Metal2", DIVIDER_RIGHT - 1.0, VREF_PIN[0], RIGHT_EDGE, VREF_PIN[1])
pin("Metal2", METAL2_PIN, "VREF", RIGHT_EDGE - 1.0, VREF_PIN[0], RIGHT_EDGE, VREF_PIN[1])
y = at_rail(RAIL_PORTS["vref"])
x = SIDE["vref"]
via("Metal2", "Metal4", x - 0.2, VREF_PIN[0], x + 0.2, VREF_PIN[1])
box("Metal4", x - 0.2, y - 0.2, x + 0.2, VREF_PIN[1])
via("Metal2", "Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
track(y, at_column(RAIL[0] - 0.5), x)

# vddh: top metal 2 from the port's strip over the ldo row and the loop, down onto the
# rail cell's vddh rail
# Nothing else in the channel is drawn on top metal 2, so the strap crosses the caps'
# plates freely and needs no room of its own. The stack is centred 1 um off the rail
# cell's own via2 on that rail, which its cuts would otherwise overlap.
VDDH_STRAP = (250.0, 256.0)
VDDH_COLUMN = (at_column(23.0), at_column(29.0))
stack("Metal4", "TopMetal2", sum(vddh_port) / 2, sum(VDDH_STRAP) / 2)
box("TopMetal2", vddh_port[0] + 2.0, VDDH_STRAP[0], VDDH_COLUMN[1], VDDH_STRAP[1])
box("TopMetal2", VDDH_COLUMN[0], at_rail(RAIL_VDDH - 2.0), VDDH_COLUMN[1], VDDH_STRAP[1])
stack("Metal2", "TopMetal2", sum(VDDH_COLUMN) / 2, at_rail(RAIL_VDDH))

# channel outputs on the transimpedance cell's own pins
pin("Metal2", METAL2_PIN, "OUTP", at_stage(22.35), ZT_Y, at_stage(22.85), ZT_Y + 1.0)
pin("Metal2", METAL2_PIN, "OUTN", at_stage(26.35), ZT_Y, at_stage(26.85), ZT_Y + 1.0)

layout.write(output)
