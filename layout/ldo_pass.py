import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("ldo_pass")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
METAL3_PIN = layout.layer(30, 2)
VIA3 = layout.layer(49, 0)
METAL4 = layout.layer(50, 0)
METAL4_PIN = layout.layer(50, 2)
VIA4 = layout.layer(66, 0)
NWELL = layout.layer(31, 0)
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


def gate_pad(x, y):
    # poly pad left of a gate at x, contact and via1 stacked on it
    box(POLY, x - 0.44, y - 0.15, x + 0.13, y + 0.15)
    box(CONT, x - 0.36, y - 0.08, x - 0.20, y + 0.08)
    box(METAL1, x - 0.48, y - 0.15, x - 0.08, y + 0.15)
    box(VIA1, x - 0.375, y - 0.095, x - 0.185, y + 0.095)


def drain_via(x, y1, y2, to_metal3=True):
    # via1 (and via2) on a 0.16 um drain stripe, widened for the via
    box(METAL1, x - 0.13, y1 - 0.05, x + 0.13, y2 + 0.05)
    box(METAL2, x - 0.25, y1 - 0.1, x + 0.25, y2 + 0.1)
    cuts(VIA1, x - 0.13, y1, x + 0.13, y2)
    if to_metal3:
        cuts(VIA2, x - 0.13, y1, x + 0.13, y2)


def pin(pin_layer, name, x1, y1, x2, y2):
    box(pin_layer, x1, y1, x2, y2)
    top.shapes(pin_layer).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


# outline, supply strips and rows from the bottom
WIDTH = 37.2
HEIGHT = 39.4
STRIP = 10.0
RAIL = (0.0, 1.0)
NMOS_Y = 1.7
PMOS_TOP = 7.6
TAP_LOW = 8.4
ROW_LOW = 10.2
FINGER = 10.0
ROW_HIGH = ROW_LOW + FINGER + 1.5
TAP_HIGH = ROW_HIGH + FINGER + 0.8
STRAP = (ROW_LOW + FINGER + 0.18, ROW_HIGH - 0.18)
GATE_BUS = (sum(STRAP) / 2 - 0.25, sum(STRAP) / 2 + 0.25)
ENB_BUS = (4.0, 4.3)
EN_BUS = (4.85, 5.15)
GATE_X = WIDTH / 2
INVERTER_X = 21.0
PULLDOWN_X = 31.0
EN_X = 19.7
ENB_X = 23.0
RAIL_X = (11.0, 35.0)
CAP_X = 0.6
CAP_Y = 2.8

# pass device, two rows of 50 fingers with their gates facing
# The rows share one poly strap in the gap and one contact row on it.
ROW_LENGTH = 50 * 0.68 + 0.3
ROW_X = (WIDTH - ROW_LENGTH) / 2
rows = [place("pmos", {"w": "500u", "l": "0.3u", "ng": "50"}, ROW_X, y) for y in (ROW_LOW, ROW_HIGH)]
gates = boxes(rows[0], POLY)
stripes = boxes(rows[0], METAL1)
box(POLY, gates[0].left, STRAP[0], gates[-1].right, STRAP[1])
box(METAL1, gates[0].left, GATE_BUS[0], gates[-1].right, GATE_BUS[1])
cuts(CONT, gates[0].left + 0.1, sum(STRAP) / 2 - 0.08, gates[-1].right - 0.1, sum(STRAP) / 2 + 0.08,
     size=0.16, space=0.2)

# sources on even stripes and drains on odd ones, strapped on metal2
# Each row carries 4 mA and gets two 2.2 um straps for either terminal.
STRAP_OFFSETS = (0.15, 2.65, 5.15, 7.65)
for row_y, roles in ((ROW_LOW, "SDSD"), (ROW_HIGH, "DSDS")):
    for offset, role in zip(STRAP_OFFSETS, roles):
        y1, y2 = row_y + offset, row_y + offset + 2.2
        box(METAL2, 0, y1, WIDTH, y2)
        for index, stripe in enumerate(stripes):
            if (index % 2 == 0) == (role == "S"):
                x = stripe.center().x
                box(METAL1, x - 0.13, y1, x + 0.13, y2)
                cuts(VIA1, x - 0.13, y1 + 0.1, x + 0.13, y2 - 0.1)
        if role == "S":
            cuts(VIA2, 0.3, y1 + 0.05, STRIP - 0.3, y2 - 0.05)
        else:
            cuts(VIA2, WIDTH - STRIP + 0.3, y1 + 0.05, WIDTH - 0.3, y2 - 0.05)

# well ties above and below the rows, sources run into them
for y in (TAP_LOW, TAP_HIGH):
    place("ntap1", {"w": "1u", "l": f"{ROW_LENGTH:.2f}u"}, ROW_X + ROW_LENGTH, y, rotate=True)
    box(METAL1, ROW_X, y + 0.08, ROW_X + ROW_LENGTH, y + 0.92)
for stripe in stripes[::2]:
    box(METAL1, stripe.left, TAP_LOW + 0.6, stripe.right, ROW_LOW)
    box(METAL1, stripe.left, ROW_HIGH + FINGER, stripe.right, TAP_HIGH + 0.4)
box(NWELL, ROW_X - 0.45, 5.1, ROW_X + ROW_LENGTH + 0.45, TAP_HIGH + 1.24)

# gate to metal3, then down the middle of the cell
box(METAL2, GATE_X - 1.0, GATE_BUS[0], GATE_X + 1.0, GATE_BUS[1])
cuts(VIA1, GATE_X - 1.0, GATE_BUS[0], GATE_X + 1.0, GATE_BUS[1])
cuts(VIA2, GATE_X - 1.0, GATE_BUS[0], GATE_X + 1.0, GATE_BUS[1])
box(METAL3, GATE_X - 1.0, GATE_BUS[0], GATE_X + 1.0, GATE_BUS[1])
box(METAL3, GATE_X - 0.5, 0, GATE_X + 0.5, GATE_BUS[1])

# pull-up with its drain under the gate line
pullup_x = GATE_X - 0.66
place("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}, pullup_x, PMOS_TOP - 2.0)
box(METAL1, pullup_x + 0.07, PMOS_TOP, pullup_x + 0.23, TAP_LOW + 0.2)
drain_via(GATE_X, PMOS_TOP - 1.6, PMOS_TOP - 0.4)
box(POLY, pullup_x + 0.34, EN_BUS[0], pullup_x + 0.47, PMOS_TOP - 2.0)
gate_pad(pullup_x + 0.34, sum(EN_BUS) / 2)

# enable inverter, gates joined by one poly line
place("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, INVERTER_X, NMOS_Y)
place("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}, INVERTER_X, PMOS_TOP - 1.0)
box(POLY, INVERTER_X + 0.34, NMOS_Y + 0.4, INVERTER_X + 0.47, PMOS_TOP - 0.9)
gate_pad(INVERTER_X + 0.34, sum(EN_BUS) / 2)
box(METAL1, INVERTER_X + 0.07, RAIL[1] - 0.2, INVERTER_X + 0.23, NMOS_Y)
box(METAL1, INVERTER_X + 0.07, PMOS_TOP, INVERTER_X + 0.23, TAP_LOW + 0.2)
box(METAL1, INVERTER_X + 0.58, NMOS_Y + 0.2, INVERTER_X + 0.74, PMOS_TOP - 0.2)
drain_via(INVERTER_X + 0.66, ENB_BUS[0], ENB_BUS[1], to_metal3=False)

# pull-down at the right, drain up into the vdd strip
place("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}, PULLDOWN_X, NMOS_Y)
box(METAL1, PULLDOWN_X + 0.07, RAIL[1] - 0.2, PULLDOWN_X + 0.23, NMOS_Y)
drain_via(PULLDOWN_X + 0.66, NMOS_Y + 0.3, NMOS_Y + 1.7)
box(POLY, PULLDOWN_X + 0.34, NMOS_Y + 2.0, PULLDOWN_X + 0.47, ENB_BUS[1])
gate_pad(PULLDOWN_X + 0.34, sum(ENB_BUS) / 2)

# enable buses
box(METAL2, pullup_x - 0.2, EN_BUS[0], INVERTER_X + 0.3, EN_BUS[1])
box(METAL2, INVERTER_X + 0.41, ENB_BUS[0], PULLDOWN_X + 0.3, ENB_BUS[1])
box(METAL2, EN_X, 0, EN_X + 0.5, EN_BUS[1])
box(METAL2, ENB_X, 0, ENB_X + 0.5, ENB_BUS[1])

# substrate ties under the vss rail
place("ptap1", {"w": "0.78u", "l": f"{RAIL_X[1] - RAIL_X[0]:.2f}u"}, RAIL_X[1], RAIL[0] + 0.11, rotate=True)
box(METAL1, RAIL_X[0], RAIL[0], RAIL_X[1], RAIL[1])
box(METAL2, RAIL_X[0], RAIL[0], RAIL_X[0] + 2.0, RAIL[1])
cuts(VIA1, RAIL_X[0] + 0.1, RAIL[0] + 0.1, RAIL_X[0] + 1.9, RAIL[1] - 0.1)

# compensation capacitor over the rows, bottom plate on vddh
# The gate's via stack sits below the bottom plate because its metal5 pad must stay clear of the plate.
place("cmim", {"w": "36u", "l": "36u"}, CAP_X, CAP_Y)
place("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                    "vt1_columns": 2, "vt1_rows": 2}, GATE_X, 1.1)
box(TOPMETAL1, GATE_X - 1.05, 0.05, GATE_X + 1.05, CAP_Y + 1.5)
cuts(VIA4, 0.3, CAP_Y - 0.3, STRIP - 0.3, HEIGHT - 0.3)

# supply strips on metal3 and metal4
for x1, x2 in ((0, STRIP), (WIDTH - STRIP, WIDTH)):
    box(METAL3, x1, 0, x2, HEIGHT)
    box(METAL4, x1, 0, x2, HEIGHT)
    cuts(VIA3, x1 + 0.3, 0.3, x2 - 0.3, HEIGHT - 0.3)

# ports
pin(METAL4_PIN, "VDDH", 0, 0, STRIP, HEIGHT)
pin(METAL4_PIN, "VDD", WIDTH - STRIP, 0, WIDTH, HEIGHT)
pin(METAL2_PIN, "VSS", RAIL_X[0], RAIL[0], RAIL_X[0] + 2.0, RAIL[1])
pin(METAL3_PIN, "GATE", GATE_X - 0.5, 0, GATE_X + 0.5, 1.0)
pin(METAL2_PIN, "EN", EN_X, 0, EN_X + 0.5, 1.0)
pin(METAL2_PIN, "ENB", ENB_X, 0, ENB_X + 0.5, 1.0)

layout.write(output)
