import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("gmzt_loop")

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
METAL5 = layout.layer(67, 0)
TOPMETAL1 = layout.layer(126, 0)


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))


def mos(kind, w, l, x, y):
    place(kind, {"model": f"sg13_lv_{kind}", "w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)
    return x + 0.15, x + l + 0.53


def gate(x, l, edge, side):
    centre, y = x + 0.34 + l / 2, edge + 0.38 * side
    rect(POLY, x + 0.34, edge, x + 0.34 + l, edge + 0.62 * side)
    contact(centre, y)
    return centre, y


def contact(x, y):
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(METAL1, x - 0.15, y - 0.13, x + 0.15, y + 0.13)


def wire(x, y1, y2):
    rect(METAL1, x - 0.15, y1, x + 0.15, y2)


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


def drop(x, y, bus):
    wire(x, y, BUS[bus])
    via(x, BUS[bus])
    reach[bus] += [x - 0.15, x + 0.15]


def column(name, y1, y2):
    x = COLUMN[name]
    rect(METAL3, x - 0.2, y1, x + 0.2, y2)


def tap_column(name, bus):
    via2(COLUMN[name], BUS[bus])
    reach[bus] += [COLUMN[name] - 0.2, COLUMN[name] + 0.2]


def stack(bottom_layer, top_layer, x, y):
    place("via_stack", {"b_layer": bottom_layer, "t_layer": top_layer,
                        "vn_columns": 2, "vn_rows": 2,
                        "vt1_columns": 2, "vt1_rows": 2}, x, y)


def cuts(layer, x1, y1, x2, y2, size=0.19, space=0.29):
    columns = max(1, int((x2 - x1 - size) // (size + space)) + 1)
    rows = max(1, int((y2 - y1 - size) // (size + space)) + 1)
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(layer, x, y, x + size, y + size)


WIDTH = 45.0
HEIGHT = 90.0
VSS_RAIL = (0.0, 1.2)
VDD_RAIL = (88.6, 90.0)
UNIT_Y = 2.4
MIRROR_Y = (6.4, 8.8)
RES_X = 28.0
RES_Y = 11.2
RES_PITCH = 1.6
WELL_Y = 24.4
TAIL_Y = 26.0
STRAP_Y = 25.6
TAIL_X = [2.4 + index * 3.4 for index in range(6)] + [24.2, 27.6]
PAIR_X = [6.4, 12.0, 17.6, 24.0, 29.6, 35.2]
PAIR_Y = 48.6
INJECT_X = [7.0 + index * 1.9 for index in range(8)] + [24.6 + index * 1.9 for index in range(8)]
TIE_X = (0.3, 22.6, 43.3)
TIE_Y = (26.3, 86.5)
INJECT_Y = 62.0
BUS = {"pbias": 5.0, "vdd": 43.4, "injtail": 44.4, "otatail": 45.4, "avgn": 46.4, "avgp": 47.3,
       "diode": 58.4, "ctrl_ota": 59.3, "ctrl_inj": 60.2, "injtail_top": 66.0, "injp": 66.9, "injn": 67.8}
reach = {name: [] for name in BUS}

# vertical metal3 runs, the ports among them leave at the bottom edge
COLUMN = {"VDD": 0.5, "SENSEN": 1.25, "SENSEP": 2.0, "IBIAS": 19.3, "pbias": 21.0, "avgp": 21.8,
          "avgn": 23.2, "injtail": 38.2, "INJP": 40.0, "INJN": 40.9, "CTRL_INJ": 41.7,
          "diode": 42.53, "CTRL_OTA": 43.9}

# bias units from the front end's IBIAS diode, gates joined by one strap above
for index in range(4):
    x = 6.0 + index * 3.4
    source, drain = mos("nmos", 1, 2, x, UNIT_Y)
    wire(source, VSS_RAIL[1] - 0.2, UNIT_Y)
    drop(drain, UNIT_Y + 1.0, "pbias")
rect(POLY, 6.34, UNIT_Y + 1.18, 19.6, UNIT_Y + 1.62)
contact(COLUMN["IBIAS"], UNIT_Y + 1.4)
via(COLUMN["IBIAS"], UNIT_Y + 1.4, up=True)
column("IBIAS", 0, UNIT_Y + 1.65)
tap_column("pbias", "pbias")
column("pbias", BUS["pbias"] - 0.25, STRAP_Y + 0.25)

# mirror, two long devices stacked with their gates bridged between them
for y in MIRROR_Y:
    mos("nmos", 1, 40, 2.0, y)
rect(METAL1, 2.0, VSS_RAIL[1] - 0.2, 2.3, MIRROR_Y[1] + 1.0)
rect(POLY, 2.34, MIRROR_Y[0] + 1.18, 42.34, MIRROR_Y[1] - 0.18)
bridge_y = (MIRROR_Y[0] + 1.0 + MIRROR_Y[1]) / 2
contact(30.0, bridge_y)
rect(METAL1, 29.85, bridge_y - 0.15, 42.68, bridge_y + 0.15)
rect(METAL1, 42.38, MIRROR_Y[0], 42.68, bridge_y + 0.15)
via(COLUMN["diode"], MIRROR_Y[0] + 0.5, up=True)
column("diode", MIRROR_Y[0] + 0.25, BUS["diode"] + 0.25)
out_y = MIRROR_Y[1] + 0.5
via(COLUMN["diode"], out_y)
rect(METAL2, COLUMN["diode"] - 0.15, out_y - 0.25, COLUMN["CTRL_OTA"] + 0.2, out_y + 0.25)
via2(COLUMN["CTRL_OTA"], out_y)

# sense resistors, four 25 um segments each in a serpentine
segments = [RES_Y + index * RES_PITCH for index in range(8)]
for y in segments:
    place("rhigh", {"w": "0.5u", "l": "25u", "b": "0"}, RES_X, y, rotation=90)
left_x, right_x = RES_X - 25.28, RES_X + 0.28
for first in (0, 2, 4, 6):
    rect(METAL1, right_x - 0.15, segments[first], right_x + 0.15, segments[first + 1] + 0.5)
for first in (1, 5):
    rect(METAL1, left_x - 0.15, segments[first], left_x + 0.15, segments[first + 1] + 0.5)
for index, name in ((0, "SENSEP"), (4, "SENSEN")):
    y = segments[index] + 0.25
    rect(METAL1, COLUMN[name] - 0.15, y - 0.15, left_x + 0.15, y + 0.15)
    via(COLUMN[name], y, up=True)
    column(name, 0, y + 0.25)
for index, name in ((3, "avgp"), (7, "avgn")):
    y = segments[index] + 0.25
    via(left_x, y)
    rect(METAL2, left_x - 0.15, y - 0.2, COLUMN[name] + 0.2, y + 0.2)
    via2(COLUMN[name], y)

# pmos tails and the bias diode, gates joined by one strap below
rect(POLY, 2.74, STRAP_Y - 0.22, 42.34, STRAP_Y + 0.22)
for index in range(8):
    source, drain = mos("pmos", 16, 2, TAIL_X[index], TAIL_Y)
    drop(source, TAIL_Y + 16.0, "vdd")
    drop(drain, TAIL_Y + 16.0, "injtail")
for x in (31.1, 34.5):
    source, drain = mos("pmos", 4, 2, x, TAIL_Y)
    drop(source, TAIL_Y + 4.0, "vdd")
    wire(drain, STRAP_Y - 0.15, TAIL_Y)
    contact(drain, STRAP_Y)
source, drain = mos("pmos", 0.5, 4, 38.0, TAIL_Y)
drop(source, TAIL_Y + 0.5, "vdd")
drop(drain, TAIL_Y + 0.5, "otatail")
contact(COLUMN["pbias"], STRAP_Y)
via(COLUMN["pbias"], STRAP_Y, up=True)

# transconductor pair, common centroid with a dummy at each end
# Each half is two 8 um units of the schematic's w=16u ng=2 device; the right half is mirrored.
for index, role in enumerate("DABBAD"):
    x = PAIR_X[index]
    left, right = mos("pmos", 8, 4, x, PAIR_Y)
    gate_x, gate_y = gate(x, 4, PAIR_Y, -1)
    if role == "D":
        rect(METAL1, x + 0.07, PAIR_Y - 0.51, x + 4.61, PAIR_Y + 0.3)
        drop(left if index == 0 else right, PAIR_Y - 0.51, "vdd")
        continue
    source, drain = (left, right) if index < 3 else (right, left)
    drop(gate_x, gate_y, "avgn" if role == "A" else "avgp")
    drop(source, PAIR_Y, "otatail")
    drop(drain, PAIR_Y + 8.0, "diode" if role == "A" else "ctrl_ota")

# injection pair, interleaved; A steers into INJP from CTRL_INJ, B into INJN from the diode
for index, role in enumerate("ABBAABBAABBAABBA"):
    x = INJECT_X[index]
    source, drain = mos("pmos", 3, 0.5, x, INJECT_Y)
    gate_x, gate_y = gate(x, 0.5, INJECT_Y, -1)
    drop(gate_x, gate_y, "ctrl_inj" if role == "A" else "diode")
    drop(source, INJECT_Y + 3.0, "injtail_top")
    drop(drain, INJECT_Y + 3.0, "injp" if role == "A" else "injn")

# vertical runs to the buses
for name, bus in (("avgp", "avgp"), ("avgn", "avgn"), ("injtail", "injtail"), ("injtail", "injtail_top"),
                  ("INJP", "injp"), ("INJN", "injn"), ("CTRL_INJ", "ctrl_inj"), ("diode", "diode"),
                  ("CTRL_OTA", "ctrl_ota"), ("VDD", "vdd")):
    tap_column(name, bus)
column("VDD", 0, HEIGHT)
column("avgp", segments[3], 71.3)
column("avgn", segments[7], 79.3)
column("injtail", BUS["injtail"] - 0.25, BUS["injtail_top"] + 0.25)
column("INJP", 0, BUS["injp"] + 0.25)
column("INJN", 0, BUS["injn"] + 0.25)
column("CTRL_INJ", 0, BUS["ctrl_inj"] + 0.25)
column("CTRL_OTA", 0, BUS["ctrl_ota"] + 0.25)
for name, y in BUS.items():
    rect(METAL2, min(reach[name]), y - 0.2, max(reach[name]), y + 0.2)

# well and its ties under the vdd rail
rect(NWELL, 0, WELL_Y, WIDTH, HEIGHT)
place("ntap1", {"w": f"{WIDTH - 0.8:.2f}u", "l": "1u"}, 0.4, VDD_RAIL[0] + 0.1)
# three columns of ties through the pmos rows, the middle one in the gap of each common centroid
for x in TIE_X:
    place("ntap1", {"w": "1u", "l": f"{TIE_Y[1] - TIE_Y[0]:.2f}u"}, x, TIE_Y[0])
    rect(METAL1, x + 0.08, TIE_Y[0], x + 0.92, VDD_RAIL[0] + 0.2)

# substrate ties under the vss rail
place("ptap1", {"w": f"{WIDTH - 0.4:.2f}u", "l": "0.78u"}, 0.2, 0.21)

# rails on metal1 and metal2
for bottom, top_edge in (VSS_RAIL, VDD_RAIL):
    rect(METAL1, 0, bottom, WIDTH, top_edge)
    rect(METAL2, 0, bottom, WIDTH, top_edge)
    cuts(VIA1, 0.2, bottom + 0.2, WIDTH - 0.2, top_edge - 0.2)
via2(COLUMN["VDD"], VDD_RAIL[0] + 0.7)

# integrator and sense capacitors over the devices, bottom plates on vss
place("cmim", {"w": "40u", "l": "62u"}, 2.0, 2.5)
place("cmim", {"w": "18u", "l": "18u"}, 2.0, 66.0)
place("cmim", {"w": "18u", "l": "18u"}, 25.0, 66.0)
for x in (10.0, 30.0):
    stack("Metal2", "Metal5", x, 0.75)
    rect(METAL5, x - 0.73, 0.75, x + 0.73, 2.5)
rect(METAL5, 5.0, 64.5, 15.0, 66.0)
rect(METAL5, 30.0, 64.5, 38.0, 66.0)

# top plates to their metal3 runs beside the plates
stack("Metal3", "TopMetal1", COLUMN["CTRL_OTA"], 30.0)
rect(TOPMETAL1, 41.0, 28.95, COLUMN["CTRL_OTA"] + 1.05, 31.05)
stack("Metal3", "TopMetal1", COLUMN["avgp"], 71.0)
rect(TOPMETAL1, 19.0, 69.95, COLUMN["avgp"] + 1.05, 72.05)
stack("Metal3", "TopMetal1", COLUMN["avgn"], 79.0)
rect(TOPMETAL1, COLUMN["avgn"] - 1.05, 77.95, 26.0, 80.05)

# ports on the bottom edge
for name in ("VDD", "SENSEN", "SENSEP", "IBIAS", "INJP", "INJN", "CTRL_INJ", "CTRL_OTA"):
    x = COLUMN[name]
    rect(METAL3_PIN, x - 0.2, 0, x + 0.2, 1.0)
    top.shapes(METAL3_PIN).insert(pya.DText(name, x, 0.5))
rect(METAL2_PIN, 4.0, VSS_RAIL[0], 8.0, VSS_RAIL[1])
top.shapes(METAL2_PIN).insert(pya.DText("VSS", 6.0, 0.6))

layout.write(output)
