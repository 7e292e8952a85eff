import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("ldo_amp")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
NWELL = layout.layer(31, 0)


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 0, False, x, y)))


def pin(name, x1, y1, x2, y2):
    rect(METAL2, x1, y1, x2, y2)
    rect(METAL2_PIN, x1, y1, x2, y2)
    top.shapes(METAL2_PIN).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


def cuts(layer, x1, y1, x2, y2, size=0.19, space=0.29):
    columns = max(1, int((x2 - x1 - size) // (size + space)) + 1)
    rows = max(1, int((y2 - y1 - size) // (size + space)) + 1)
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def mos(kind, w, l, x, y, fingers=1):
    place(kind, {"model": f"sg13_lv_{kind}", "w": f"{w}u", "l": f"{l}u", "ng": f"{fingers}"}, x, y)
    return x + 0.15, x + l + 0.53


def gate(x, l, edge, side):
    centre, y = x + 0.34 + l / 2, edge + 0.38 * side
    rect(POLY, x + 0.34, edge, x + 0.34 + l, edge + 0.62 * side)
    rect(CONT, centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
    rect(METAL1, centre - 0.15, y - 0.13, centre + 0.15, y + 0.13)
    return centre, y


def wire(x, y1, y2):
    rect(METAL1, x - 0.15, y1, x + 0.15, y2)


def via(x, y):
    rect(METAL1, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    rect(METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def drop(x, y, bus):
    wire(x, y, BUS[bus])
    via(x, BUS[bus])
    reach[bus] += [x - 0.15, x + 0.15]


# rows from the bottom
WIDTH = 26.0
VSS_RAIL = (0.0, 1.2)
VDDH_RAIL = (22.4, 23.8)
HEIGHT = VDDH_RAIL[1]
X0 = 2.2
PITCH = 3.8
ROW_END = X0 + 5 * PITCH + 2.68
TAIL_X = X0 + 0.6
TAIL_Y = 2.0
SWITCH_X = TAIL_X + 19.84
SWITCH_Y = 2.6
PAIR_Y = 8.6
MIRROR_Y = 19.6
BUS = {"tailsw": 4.4, "tail": 5.4, "fb": 6.4, "vreff": 7.4, "out": 17.4, "mirin": 18.4}
reach = {name: [] for name in BUS}
PATTERN = "DABBAD"

# tail, eight 1 um fingers under one poly strap contacted at the left end
place("nmos", {"model": "sg13_lv_nmos", "w": "8u", "l": "2u", "ng": "8"}, TAIL_X, TAIL_Y)
strap = (TAIL_Y + 1.18, TAIL_Y + 1.62)
rect(POLY, TAIL_X - 0.45, strap[0], TAIL_X + 19.0, strap[1])
ibias_x, ibias_y = TAIL_X - 0.3, sum(strap) / 2
rect(CONT, ibias_x - 0.08, ibias_y - 0.08, ibias_x + 0.08, ibias_y + 0.08)
via(ibias_x, ibias_y)
rect(METAL2, 0, ibias_y - 0.2, ibias_x + 0.15, ibias_y + 0.2)
for index in range(9):
    x = TAIL_X + 0.15 + 2.38 * index
    if index % 2:
        drop(x, TAIL_Y + 1.0, "tailsw")
    else:
        wire(x, VSS_RAIL[1] - 0.2, TAIL_Y)

# enable switch beside the tail, gate contacted below
switch_source, switch_drain = mos("nmos", 2, 0.13, SWITCH_X, SWITCH_Y)
en_x, en_y = SWITCH_X + 0.405, SWITCH_Y - 0.62
rect(POLY, SWITCH_X + 0.34, en_y, SWITCH_X + 0.47, SWITCH_Y)
rect(POLY, en_x - 0.15, en_y - 0.15, en_x + 0.15, en_y + 0.15)
rect(CONT, en_x - 0.08, en_y - 0.08, en_x + 0.08, en_y + 0.08)
via(en_x, en_y)
rect(METAL2, en_x - 0.15, en_y - 0.2, WIDTH, en_y + 0.2)
via(switch_source, BUS["tailsw"])
reach["tailsw"] += [switch_source - 0.15, switch_source + 0.15]
drop(switch_drain, SWITCH_Y + 2.0, "tail")

# input pair, common centroid with a dummy at each end
# Each half is drawn as two 8 um units, which LVS merges back into the
# schematic's w=16u ng=2 device. The right half is wired mirrored.
for index, role in enumerate(PATTERN):
    x = X0 + index * PITCH
    left, right = mos("nmos", 8, 2, x, PAIR_Y)
    gate_x, gate_y = gate(x, 2, PAIR_Y, -1)
    if role == "D":
        left_edge, right_edge = (X0 - 1.26, x + 2.61) if index == 0 else (x + 0.07, ROW_END + 1.26)
        rect(METAL1, left_edge, PAIR_Y - 0.51, right_edge, PAIR_Y + 0.3)
        continue
    source, drain = (left, right) if index < 3 else (right, left)
    drop(gate_x, gate_y, "vreff" if role == "A" else "fb")
    drop(source, PAIR_Y, "tail")
    drop(drain, PAIR_Y + 8.0, "out" if role == "A" else "mirin")

# substrate ties beside the pair, which also hold its dummies
for x in (X0 - 1.4, ROW_END + 0.62):
    place("ptap1", {"w": "0.78u", "l": "8u"}, x, PAIR_Y)
    rect(METAL1, x + 0.14, VSS_RAIL[1] - 0.2, x + 0.64, PAIR_Y + 7.83)

# mirror, common centroid like the pair, gates joined by one strap below
# Each side is two 2 um units of the schematic's w=4u device.
rect(POLY, X0 + PITCH + 0.34, MIRROR_Y - 0.62, X0 + 4 * PITCH + 2.34, MIRROR_Y - 0.18)
for index, role in enumerate(PATTERN):
    x = X0 + index * PITCH
    left, right = mos("pmos", 2, 2, x, MIRROR_Y)
    if role == "D":
        gate(x, 2, MIRROR_Y + 2.0, 1)
        rect(METAL1, x + 0.07, MIRROR_Y + 1.7, x + 2.61, VDDH_RAIL[0] + 0.2)
        continue
    drain, source = (left, right) if index < 3 else (right, left)
    drop(drain, MIRROR_Y, "mirin" if role == "A" else "out")
    wire(source, MIRROR_Y + 2.0, VDDH_RAIL[0] + 0.2)
gate_x, gate_y = gate(X0 + 2 * PITCH, 2, MIRROR_Y, -1)
drop(gate_x, gate_y, "mirin")

# well ties under the vddh rail
place("ntap1", {"w": f"{WIDTH - 0.8:.2f}u", "l": "1u"}, 0.4, VDDH_RAIL[0] + 0.1)
rect(NWELL, 0.16, MIRROR_Y - 0.31, WIDTH - 0.16, HEIGHT)

# substrate ties under the vss rail
place("ptap1", {"w": f"{WIDTH - 0.4:.2f}u", "l": "0.78u"}, 0.2, 0.21)

# buses, with vreff and ibias out at the left edge, fb, en and out at the right
reach["vreff"].append(0)
reach["fb"].append(WIDTH)
reach["out"].append(WIDTH)
for name, y in BUS.items():
    rect(METAL2, min(reach[name]), y - 0.2, max(reach[name]), y + 0.2)

# rails on metal1 and metal2
for bottom, top_edge in (VSS_RAIL, VDDH_RAIL):
    rect(METAL1, 0, bottom, WIDTH, top_edge)
    rect(METAL2, 0, bottom, WIDTH, top_edge)
    cuts(VIA1, 0.2, bottom + 0.2, WIDTH - 0.2, top_edge - 0.2)

# ports
pin("VSS", 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
pin("VDDH", 0, VDDH_RAIL[0], WIDTH, VDDH_RAIL[1])
pin("IBIAS", 0, ibias_y - 0.5, 1.0, ibias_y + 0.5)
pin("VREFF", 0, BUS["vreff"] - 0.5, 1.0, BUS["vreff"] + 0.5)
pin("EN", WIDTH - 1.0, en_y - 0.5, WIDTH, en_y + 0.5)
pin("FB", WIDTH - 1.0, BUS["fb"] - 0.5, WIDTH, BUS["fb"] + 0.5)
pin("OUT", WIDTH - 1.0, BUS["out"] - 0.5, WIDTH, BUS["out"] + 0.5)

layout.write(output)
