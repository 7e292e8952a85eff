import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("dcoc_ota")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
METAL1_PIN = layout.layer(8, 2)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
NWELL = layout.layer(31, 0)
METAL5 = layout.layer(67, 0)
TOPMETAL1 = layout.layer(126, 0)


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, params, x, y, rotate=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DCplxTrans(1, 90 if rotate else 0, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def pin(layer, name, x1, y1, x2, y2):
    rect(layer, x1, y1, x2, y2)
    top.shapes(layer).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


def mos(kind, w, l, x, y):
    place(kind, {"model": f"sg13_lv_{kind}", "w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)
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
HEIGHT = 75.0
VSS_RAIL = (0.0, 1.2)
VDD_RAIL = (73.6, HEIGHT)
X0 = 7.0
MIRROR_Y = 2.4
CASCODE_Y = 11.8
INPUT_Y = 50.1
TAIL_Y = 64.4
BUS = {"mirgate": 9.8, "mirsource": 10.8,
       "casgate": 45.9, "avg": 46.9, "ref": 47.9, "out": 48.9,
       "tail": 63.1, "pgate": TAIL_Y - 0.40}
reach = {name: [] for name in BUS}

# input pair, common centroid with a dummy at each end
# Each half is two instances of the schematic's 12 um finger. Their two
# mismatch draws average to that of one 24 um device, so the offset statistics
# hold. The right half is wired mirrored.
PATTERN = "DABBAD"
INPUT_PITCH = 4.4
for index, role in enumerate(PATTERN):
    x = X0 + index * INPUT_PITCH
    left, right = mos("pmos", 12, 3, x, INPUT_Y)
    if role == "D":
        gate(x, 3, INPUT_Y + 12, 1)
        rect(METAL1, x + 0.07, INPUT_Y + 11.7, x + 3.61, VDD_RAIL[0])
        continue
    source, drain = (left, right) if index < 3 else (right, left)
    gate_x, gate_y = gate(x, 3, INPUT_Y, -1)
    drop(gate_x, gate_y, "avg" if role == "A" else "ref")
    drop(drain, INPUT_Y, "out" if role == "A" else "casgate")
    drop(source, INPUT_Y + 12, "tail")

# tail mirror, gates joined by one poly strap below the pair
TAIL_PITCH = 3.4
diode_x = X0 + (5 * INPUT_PITCH + 3.68 - TAIL_PITCH - 2.68) / 2
tail_x = diode_x + TAIL_PITCH
diode_source, diode_drain = mos("pmos", 8, 2, diode_x, TAIL_Y)
tail_source, tail_drain = mos("pmos", 8, 2, tail_x, TAIL_Y)
rect(POLY, diode_x + 0.34, TAIL_Y - 0.62, tail_x + 2.34, TAIL_Y - 0.18)
contact_x, contact_y = diode_x + 1.34, BUS["pgate"]
rect(CONT, contact_x - 0.08, contact_y - 0.08, contact_x + 0.08, contact_y + 0.08)
rect(METAL1, contact_x - 0.15, contact_y - 0.13, diode_drain + 0.15, contact_y + 0.13)
wire(diode_drain, contact_y - 0.13, TAIL_Y)
via(contact_x + 0.56, contact_y)
reach["pgate"].append(contact_x + 0.71)
drop(tail_drain, TAIL_Y, "tail")
for x in (diode_source, tail_source):
    wire(x, TAIL_Y + 8, VDD_RAIL[0])

# well ties: a row under the vdd rail and a column at each end of the pair
row_left, row_right = X0 - 1.6, X0 + 5 * INPUT_PITCH + 5.28
place("ntap1", {"w": "1u", "l": f"{row_right - row_left:.2f}u"}, row_right, VDD_RAIL[0] + 0.1, rotate=True)
for x in (row_left, row_right - 1.0):
    place("ntap1", {"w": "1u", "l": "12u"}, x, INPUT_Y)
    rect(METAL1, x + 0.08, INPUT_Y + 11.7, x + 0.92, VDD_RAIL[0])
rect(NWELL, row_left - 0.24, INPUT_Y - 0.8, row_right + 0.24, VDD_RAIL[0] + 1.34)

# cascode pair and its self-bias resistor
cascode_ref_x = X0 + 6.8
cascode_out_x = cascode_ref_x + 5.4
ref_source, ref_drain = mos("nmos", 16, 4, cascode_ref_x, CASCODE_Y)
out_source, out_drain = mos("nmos", 16, 4, cascode_out_x, CASCODE_Y)
for x in (cascode_ref_x, cascode_out_x):
    gate_x, gate_y = gate(x, 4, CASCODE_Y + 16, 1)
    drop(gate_x, gate_y, "casgate")
drop(out_drain, CASCODE_Y + 16, "out")
drop(ref_drain, CASCODE_Y, "mirgate")
drop(ref_source, CASCODE_Y, "mirsource")

resistor_x = X0 + 4.6
place("rhigh", {"w": "0.5u", "l": "20u", "b": "0"}, resistor_x, BUS["mirgate"] + 0.28)
via(resistor_x + 0.25, BUS["mirgate"])
reach["mirgate"].append(resistor_x + 0.1)
drop(resistor_x + 0.25, BUS["mirgate"] + 20.43, "casgate")

place("ptap1", {"w": "1u", "l": "16u"}, cascode_out_x + 5.28, CASCODE_Y)

# mirror pair, output drain straight under the cascode source
mirror_out_x = out_source - 12.53
mirror_ref_x = mirror_out_x + 13.4
for x, drain in ((mirror_out_x, None), (mirror_ref_x, "mirsource")):
    source, drain_x = mos("nmos", 6, 12, x, MIRROR_Y)
    wire(source, VSS_RAIL[1] - 0.2, MIRROR_Y)
    gate_x, gate_y = gate(x, 12, MIRROR_Y + 6, 1)
    drop(gate_x, gate_y, "mirgate")
    if drain:
        drop(drain_x, MIRROR_Y + 6, drain)
    else:
        wire(drain_x, MIRROR_Y + 6, CASCODE_Y)

# tail reference with nbias from the left edge
reference_x = 1.2
reference_source, reference_drain = mos("nmos", 1, 2, reference_x, MIRROR_Y)
wire(reference_source, VSS_RAIL[1] - 0.2, MIRROR_Y)
gate_x, gate_y = gate(reference_x, 2, MIRROR_Y + 1, 1)
NBIAS = (4.2, 5.2)
wire(gate_x, gate_y - 0.13, sum(NBIAS) / 2)
via(gate_x, sum(NBIAS) / 2)
rect(METAL2, 0, NBIAS[0], gate_x + 0.15, NBIAS[1])
drop(reference_drain, MIRROR_Y, "pgate")

# substrate ties under the vss rail
place("ptap1", {"w": "1u", "l": f"{row_right - 0.3:.2f}u"}, row_right, VSS_RAIL[0] + 0.1, rotate=True)

# buses, with avg, ref and out turned down to the bottom edge
PORTS = {"avg": 35.0, "ref": 36.6, "out": 38.2}
STACK_X = 41.0
ISOLATION_Y = 2.0
for name, x in PORTS.items():
    reach[name].append(x + 1.0)
    if name == "out":
        rect(METAL2, x, 0, x + 1.0, BUS[name] + 0.2)
        continue

    # input isolation resistor in the drop from the port to its bus
    place("rhigh", {"w": "0.5u", "l": "6u", "b": "0"}, x + 0.25, ISOLATION_Y)
    for head in (ISOLATION_Y - 0.28, ISOLATION_Y + 6.28):
        rect(VIA1, x + 0.405, head - 0.095, x + 0.595, head + 0.095)
    rect(METAL2, x, 0, x + 1.0, ISOLATION_Y - 0.08)
    rect(METAL2, x, ISOLATION_Y + 6.08, x + 1.0, BUS[name] + 0.2)
reach["out"].append(STACK_X + 0.35)
for name, y in BUS.items():
    rect(METAL2, min(reach[name]), y - 0.2, max(reach[name]), y + 0.2)

# integrator, two capacitors side by side
CAP_X = (43.6, 116.3)
CAP_Y = 3.0
WIDTH = CAP_X[1] + 70.9
for x in CAP_X:
    place("cmim", {"w": "70u", "l": "70u"}, x, CAP_Y)

    # bottom plates down to the vss rail
    for offset in (10.0, 35.0, 60.0):
        place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                            "vn_columns": 4, "vn_rows": 2}, x + offset, 0.6)
        rect(METAL5, x + offset - 0.76, 0.29, x + offset + 0.76, CAP_Y - 0.3)

# top plates to out and across the gap
place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                    "vt1_columns": 2, "vt1_rows": 2}, STACK_X, BUS["out"])
rect(TOPMETAL1, STACK_X - 1.05, BUS["out"] - 1.05, CAP_X[0] + 1.0, BUS["out"] + 1.05)
rect(TOPMETAL1, CAP_X[0] + 68.0, 36.0, CAP_X[1] + 2.0, 40.0)

# rails
rect(METAL1, 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
rect(METAL1, 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])

# ports
pin(METAL1_PIN, "VDD", 0, VDD_RAIL[0], 2.0, VDD_RAIL[1])
pin(METAL1_PIN, "VSS", 0, VSS_RAIL[0], 2.0, VSS_RAIL[1])
pin(METAL2_PIN, "NBIAS", 0, NBIAS[0], 1.0, NBIAS[1])
for name, x in PORTS.items():
    pin(METAL2_PIN, name.upper(), x, 0, x + 1.0, 1.0)

layout.write(output)
