import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("gmzt_bias")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
METAL3_PIN = layout.layer(30, 2)
NWELL = layout.layer(31, 0)


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 0, False, x, y)))


def mos(kind, w, l, x, y):
    place(kind, {"model": f"sg13_lv_{kind}", "w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)
    return x + 0.15, x + l + 0.53


def contact(x, y):
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(METAL1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def wire(x, y1, y2):
    rect(METAL1, x - 0.08, y1, x + 0.08, y2)


def via(x, y, up=False):
    rect(METAL1, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    rect(METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if up:
        via2(x, y)


def via2(x, y):
    rect(METAL2, x - 0.2, y - 0.25, x + 0.2, y + 0.25)
    rect(METAL3, x - 0.2, y - 0.25, x + 0.2, y + 0.25)
    rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def cuts(layer, x1, y1, x2, y2, size=0.19, space=0.29):
    columns = max(1, int((x2 - x1 - size) // (size + space)) + 1)
    rows = max(1, int((y2 - y1 - size) // (size + space)) + 1)
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def pin(layer, name, x1, y1, x2, y2):
    rect(layer, x1, y1, x2, y2)
    top.shapes(layer).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


WIDTH = 57.6
HEIGHT = 23.0
VSS_RAIL = (0.0, 0.78)
VDD_RAIL = (16.4, 17.4)
WELL = (1.6, 6.8, 16.2, VDD_RAIL[1] + 0.24)

# mirrors from the front end's IBIAS diode
UNIT_X = [3.0 + index * 3.4 for index in range(16)]
UNIT_Y = 1.58
UNIT_STRAP = (UNIT_Y + 1.18, UNIT_Y + 1.62)
SOURCE_Y = 7.6
SOURCE_STRAP = (SOURCE_Y - 0.62, SOURCE_Y - 0.18)
GATE_X = 2.4
BUS = {"TAPLO": 5.0, "pbias": 5.7, "TAPHI": 6.4}

# string of ten units with a dummy at each end
STRING_X = [20.0 + index * 2.0 for index in range(12)]
STRING_Y = 7.8
STRING_BOTTOM = STRING_Y - 0.28
STRING_TOP = STRING_Y + 14.28

reach = {name: [] for name in BUS}


def drop(x, y, bus):
    wire(x, y, BUS[bus])
    via(x, BUS[bus])
    reach[bus].append(x)


# nmos units, A to the pmos diode and B the string's sink, 1 um fingers as the diode's
for x, role in zip(UNIT_X, "ABBA" * 4):
    source, drain = mos("nmos", 1, 2, x, UNIT_Y)
    wire(source, VSS_RAIL[1] - 0.3, UNIT_Y)
    drop(drain, UNIT_Y + 1.0, "pbias" if role == "A" else "TAPLO")
rect(POLY, GATE_X - 0.3, UNIT_STRAP[0], UNIT_X[-1] + 2.34, UNIT_STRAP[1])
contact(GATE_X, sum(UNIT_STRAP) / 2)
rect(VIA1, GATE_X - 0.095, sum(UNIT_STRAP) / 2 - 0.095, GATE_X + 0.095, sum(UNIT_STRAP) / 2 + 0.095)
rect(METAL2, 0, sum(UNIT_STRAP) / 2 - 0.2, GATE_X + 0.16, sum(UNIT_STRAP) / 2 + 0.2)
pin(METAL2_PIN, "IBIAS", 0, sum(UNIT_STRAP) / 2 - 0.2, 1.0, sum(UNIT_STRAP) / 2 + 0.2)

# pmos diode and source on vdd, A the diode and B the string's source: A B B A
for x, role in zip(UNIT_X[:4], "ABBA"):
    source, drain = mos("pmos", 8, 2, x, SOURCE_Y)
    wire(source, SOURCE_Y + 8.0, VDD_RAIL[0] + 0.3)
    drop(drain, SOURCE_Y, "pbias" if role == "A" else "TAPHI")
rect(POLY, GATE_X - 0.3, SOURCE_STRAP[0], UNIT_X[3] + 2.34, SOURCE_STRAP[1])
contact(GATE_X, sum(SOURCE_STRAP) / 2)
rect(METAL1, GATE_X - 0.16, BUS["pbias"], GATE_X + 0.16, sum(SOURCE_STRAP) / 2)
via(GATE_X, BUS["pbias"])
reach["pbias"].append(GATE_X)

# string: bottom heads joined 2-3, 4-5, 6-7, 8-9 and top heads 1-2, 3-4, 5-6, 7-8, 9-10
for x in STRING_X:
    place("rppd", {"w": "1u", "l": "14u", "b": "0"}, x, STRING_Y)


def join(first, y):
    rect(METAL1, STRING_X[first] + 0.02, y - 0.15, STRING_X[first + 1] + 0.98, y + 0.15)


for first in (2, 4, 6, 8):
    join(first, STRING_BOTTOM)
for first in (1, 3, 5, 7, 9):
    join(first, STRING_TOP)

# taps to the top edge
for first, name in ((3, "INHI"), (5, "VM"), (7, "INLO")):
    x = STRING_X[first] + 1.5
    rect(VIA1, x - 0.095, STRING_TOP - 0.095, x + 0.095, STRING_TOP + 0.095)
    rect(METAL2, x - 0.2, STRING_TOP - 0.15, x + 0.2, HEIGHT)
    pin(METAL2_PIN, name, x - 0.2, HEIGHT - 0.6, x + 0.2, HEIGHT)

# dummies, both heads on the string's end beside them
for index, side, end in ((0, -1, 1), (11, 1, 10)):
    x = STRING_X[index] + 0.5 + side * 1.0
    rect(METAL1, x - 0.15, STRING_BOTTOM - 0.15, x + 0.15, STRING_TOP + 0.15)
    rect(METAL1, x, STRING_TOP - 0.15, STRING_X[index] + 0.5, STRING_TOP + 0.15)
    rect(METAL1, x, STRING_BOTTOM - 0.15, STRING_X[end] + 0.5, STRING_BOTTOM + 0.15)

# source into the top of the string on metal2, sink out of the bottom on metal3
x = STRING_X[1] + 0.5
rect(VIA1, x - 0.095, STRING_BOTTOM - 0.095, x + 0.095, STRING_BOTTOM + 0.095)
rect(METAL2, x - 0.15, BUS["TAPHI"] - 0.2, x + 0.15, STRING_BOTTOM + 0.15)
reach["TAPHI"].append(x)
x = STRING_X[10] + 0.5
rect(VIA1, x - 0.095, STRING_BOTTOM - 0.095, x + 0.095, STRING_BOTTOM + 0.095)
via2(x, STRING_BOTTOM)
rect(METAL3, x - 0.2, BUS["TAPLO"], x + 0.2, STRING_BOTTOM)
via2(x, BUS["TAPLO"])
reach["TAPLO"].append(x)
pin(METAL3_PIN, "TAPLO", x - 0.2, BUS["TAPLO"] + 0.3, x + 0.2, BUS["TAPLO"] + 0.9)
for name, xs in reach.items():
    y = BUS[name]
    rect(METAL2, min(xs) - 0.15, y - 0.2, max(xs) + 0.15, y + 0.2)
pin(METAL2_PIN, "TAPHI", STRING_X[0] - 2.0, BUS["TAPHI"] - 0.2, STRING_X[0] - 1.0, BUS["TAPHI"] + 0.2)

# well, ties and rails
rect(NWELL, *WELL)
place("ntap1", {"w": f"{WELL[2] - WELL[0] - 0.4:.2f}u", "l": "1u"}, WELL[0] + 0.2, VDD_RAIL[0])
place("ptap1", {"w": f"{WIDTH - 0.4:.2f}u", "l": "0.78u"}, 0.2, 0)
for (bottom, top_edge), x1, x2 in ((VSS_RAIL, 0, WIDTH), (VDD_RAIL, WELL[0], WELL[2])):
    rect(METAL1, x1, bottom, x2, top_edge)
    rect(METAL2, x1, bottom, x1 + 2.0, top_edge)
    cuts(VIA1, x1 + 0.2, bottom + 0.2, x1 + 1.8, top_edge - 0.2)

# ports
pin(METAL2_PIN, "VSS", 0, VSS_RAIL[0], 2.0, VSS_RAIL[1])
pin(METAL2_PIN, "VDD", WELL[0], VDD_RAIL[0], WELL[0] + 2.0, VDD_RAIL[1])

layout.write(output)
