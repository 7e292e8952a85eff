import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("ldo_hold")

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


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 0, False, x, y)))


def mos(kind, w, l, x, y):
    place(kind, {"model": f"sg13_lv_{kind}", "w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)
    return x + 0.15, x + l + 0.53


def cuts(layer, x1, y1, x2, y2, size=0.19, space=0.29):
    columns = max(1, int((x2 - x1 - size) // (size + space)) + 1)
    rows = max(1, int((y2 - y1 - size) // (size + space)) + 1)
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            box(layer, x, y, x + size, y + size)


def wire(x, y1, y2):
    box(METAL1, x - 0.08, y1, x + 0.08, y2)


def via(x, y, to_metal3=False):
    box(METAL1, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    box(METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if to_metal3:
        box(METAL3, x - 0.2, y - 0.25, x + 0.2, y + 0.25)
        box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def gate_pad(x, y):
    # poly pad left of a 0.13 um gate at x, contact and via1 stacked on it
    box(POLY, x - 0.44, y - 0.15, x + 0.13, y + 0.15)
    box(CONT, x - 0.36, y - 0.08, x - 0.20, y + 0.08)
    box(METAL1, x - 0.48, y - 0.15, x - 0.08, y + 0.15)
    box(VIA1, x - 0.375, y - 0.095, x - 0.185, y + 0.095)


def wide_gate(x, l, edge, y):
    # a gate of 1 um or more runs on to the bus, contacted in its middle
    centre = x + 0.34 + l / 2
    box(POLY, x + 0.34, edge, x + 0.34 + l, y - 0.2)
    box(CONT, centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
    via(centre, y)
    return centre


def drain_via(x, y1, y2):
    box(METAL1, x - 0.13, y1 - 0.05, x + 0.13, y2 + 0.05)
    box(METAL2, x - 0.25, y1 - 0.1, x + 0.25, y2 + 0.1)
    cuts(VIA1, x - 0.13, y1, x + 0.13, y2)
    cuts(VIA2, x - 0.13, y1, x + 0.13, y2)


def pin(layer, pin_layer, name, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    box(pin_layer, x1, y1, x2, y2)
    top.shapes(pin_layer).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


# rows from the bottom, the resistor string above the vddh rail
WIDTH = 20.0
VSS_RAIL = (0.0, 1.0)
NMOS_Y = 1.6
PMOS_Y = 7.6
VDDH_RAIL = (10.2, 11.4)
BUS = {"tap": 4.3, "hold": 5.1, "holdb": 5.9, "top": 6.7}
reach = {name: [] for name in BUS}
RES_X = 1.4
RES_Y = 13.2
RES_PITCH = 1.6
RES_LENGTH = 60.0
TAP_X = 0.5
RAIL_START = 2.2
SENSE_X = 2.0
KICK_X = 4.0
INVERTER_X = 10.0
DISCHARGE_X = 11.84
DIODE_X = 2.0
LOAD_X = 6.2
PULLUP_X = 17.94


def drop(x, y, bus):
    wire(x, y, BUS[bus])
    via(x, BUS[bus])
    reach[bus] += [x - 0.15, x + 0.15]


# detector, nmos side
source, drain = mos("nmos", 1, 0.13, SENSE_X, NMOS_Y)
wire(source, VSS_RAIL[1] - 0.2, NMOS_Y)
drop(drain, NMOS_Y + 1.0, "hold")
box(POLY, SENSE_X + 0.34, NMOS_Y + 1.0, SENSE_X + 0.47, BUS["tap"] + 0.15)
gate_pad(SENSE_X + 0.34, BUS["tap"])
reach["tap"].append(SENSE_X + 0.26)

# kick capacitor, gate straight up to the vddh rail between the pmos devices
left, right = mos("nmos", 2, 2, KICK_X, NMOS_Y)
drop(left, NMOS_Y + 2.0, "hold")
drop(right, NMOS_Y + 2.0, "hold")
kick_gate = KICK_X + 1.34
box(POLY, KICK_X + 0.34, NMOS_Y + 2.0, KICK_X + 2.34, NMOS_Y + 2.62)
box(CONT, kick_gate - 0.08, NMOS_Y + 2.3, kick_gate + 0.08, NMOS_Y + 2.46)
box(METAL1, kick_gate - 0.15, NMOS_Y + 2.25, kick_gate + 0.15, VDDH_RAIL[0] + 0.2)

# detector, pmos side
source, drain = mos("pmos", 1, 1, DIODE_X, PMOS_Y)
wire(source, PMOS_Y + 1.0, VDDH_RAIL[0] + 0.2)
drop(drain, PMOS_Y, "top")
reach["top"] += [wide_gate(DIODE_X, 1, PMOS_Y - 0.18, BUS["top"])]
source, drain = mos("pmos", 0.5, 2, LOAD_X, PMOS_Y)
wire(source, PMOS_Y + 0.5, VDDH_RAIL[0] + 0.2)
drop(drain, PMOS_Y, "hold")
reach["top"] += [wide_gate(LOAD_X, 2, PMOS_Y - 0.18, BUS["top"]) + 0.15]

# inverter, gates joined by one poly line
source, drain = mos("nmos", 0.5, 0.13, INVERTER_X, NMOS_Y)
wire(source, VSS_RAIL[1] - 0.2, NMOS_Y)
source, drain = mos("pmos", 1, 0.13, INVERTER_X, PMOS_Y)
wire(source, PMOS_Y + 1.0, VDDH_RAIL[0] + 0.2)
wire(drain, NMOS_Y + 0.5, PMOS_Y)
via(drain, BUS["holdb"])
reach["holdb"] += [drain - 0.15]
box(POLY, INVERTER_X + 0.34, NMOS_Y + 0.5, INVERTER_X + 0.47, PMOS_Y)
gate_pad(INVERTER_X + 0.34, BUS["hold"])

# reference filter discharge, drain down to the vreff port on metal3
source, drain = mos("nmos", 1, 0.13, DISCHARGE_X, NMOS_Y)
wire(source, VSS_RAIL[1] - 0.2, NMOS_Y)
drain_via(drain, NMOS_Y + 0.3, NMOS_Y + 0.7)
vreff = (drain - 0.25, drain + 0.25)
box(METAL3, vreff[0], 0, vreff[1], NMOS_Y + 0.8)
box(POLY, DISCHARGE_X + 0.34, NMOS_Y + 1.0, DISCHARGE_X + 0.47, BUS["hold"] + 0.15)
gate_pad(DISCHARGE_X + 0.34, BUS["hold"])
reach["hold"].append(DISCHARGE_X + 0.26)

# pass gate pull-up, drain down to the gate port on metal3
source, drain = mos("pmos", 2, 0.13, PULLUP_X, PMOS_Y)
wire(source, PMOS_Y + 2.0, VDDH_RAIL[0] + 0.2)
drain_via(drain, PMOS_Y + 0.3, PMOS_Y + 1.7)
gate = (drain - 0.5, drain + 0.5)
box(METAL3, gate[0], 0, gate[1], PMOS_Y + 1.8)
box(POLY, PULLUP_X + 0.34, BUS["holdb"] - 0.15, PULLUP_X + 0.47, PMOS_Y)
gate_pad(PULLUP_X + 0.34, BUS["holdb"])
reach["holdb"].append(PULLUP_X + 0.26)

# resistor string, ten segments in a serpentine from top at the left to vss at the right
# The tap between the third and fourth segments lands at the far end, so it comes back
# down the left edge on metal3.
segments = [RES_X + index * RES_PITCH for index in range(10)]
for x in segments:
    place("rhigh", {"w": "0.5u", "l": f"{RES_LENGTH:.0f}u", "b": "0"}, x, RES_Y)
heads = {"bottom": RES_Y - 0.41, "top": RES_Y + RES_LENGTH + 0.15}
for index in range(9):
    y = heads["top"] if index % 2 == 0 else heads["bottom"]
    box(METAL1, segments[index] + 0.02, y, segments[index + 1] + 0.48, y + 0.26)

tap_y = heads["top"] + 0.13
via(segments[2] + 0.25, tap_y)
box(METAL2, TAP_X - 0.2, tap_y - 0.2, segments[2] + 0.4, tap_y + 0.2)
via(TAP_X, tap_y, to_metal3=True)
box(METAL3, TAP_X - 0.2, BUS["tap"] - 0.25, TAP_X + 0.2, tap_y + 0.25)
via(TAP_X, BUS["tap"], to_metal3=True)
reach["tap"].append(TAP_X - 0.15)

string_top = segments[0] + 0.25
head_y = heads["bottom"] + 0.13
via(string_top, head_y)
box(METAL2, string_top - 0.2, BUS["top"] - 0.2, string_top + 0.2, head_y)
reach["top"].append(string_top - 0.2)

string_vss = segments[-1] + 0.25
via(string_vss, head_y, to_metal3=True)
box(METAL3, string_vss - 0.2, VSS_RAIL[0] + 0.2, string_vss + 0.2, head_y)
box(VIA2, string_vss - 0.095, 0.405, string_vss + 0.095, 0.595)

# buses
for name, y in BUS.items():
    box(METAL2, min(reach[name]), y - 0.2, max(reach[name]), y + 0.2)

# substrate and well ties under the rails
place("ptap1", {"w": f"{WIDTH - 0.4:.2f}u", "l": "0.78u"}, 0.2, 0.11)
place("ntap1", {"w": f"{WIDTH - RAIL_START - 0.6:.2f}u", "l": "1u"}, RAIL_START, VDDH_RAIL[0] + 0.1)
box(NWELL, RAIL_START - 0.6, PMOS_Y - 0.4, WIDTH - 0.3, VDDH_RAIL[1] + 0.14)

# rails, vddh on metal2 right of the string's top node only
box(METAL1, 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
box(METAL2, 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
cuts(VIA1, 0.2, VSS_RAIL[0] + 0.2, WIDTH - 0.2, VSS_RAIL[1] - 0.2)
box(METAL1, 0, VDDH_RAIL[0], WIDTH, VDDH_RAIL[1])
box(METAL2, RAIL_START, VDDH_RAIL[0], WIDTH, VDDH_RAIL[1])
cuts(VIA1, RAIL_START + 0.2, VDDH_RAIL[0] + 0.2, WIDTH - 0.2, VDDH_RAIL[1] - 0.2)

# ports
pin(METAL2, METAL2_PIN, "VSS", 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
pin(METAL2, METAL2_PIN, "VDDH", RAIL_START, VDDH_RAIL[0], WIDTH, VDDH_RAIL[1])
pin(METAL3, METAL3_PIN, "GATE", gate[0], 0, gate[1], 1.0)
pin(METAL3, METAL3_PIN, "VREFF", vreff[0], 0, vreff[1], 1.0)

layout.write(output)
