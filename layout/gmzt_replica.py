import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("gmzt_replica")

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


def rect(layer, x1, y1, x2, y2, flip=False):
    if flip:
        y1, y2 = AXIS - y1, AXIS - y2
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, params, x, y, flip=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    if flip:
        trans = pya.DCplxTrans(1, 0, True, x, AXIS - y)
    else:
        trans = pya.DCplxTrans(1, 0, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def mos(kind, w, l, x, y, flip=False):
    place(kind, {"model": f"sg13_lv_{kind}", "w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y, flip)
    return x + 0.15, x + l + 0.53


def contact(x, y, flip=False):
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08, flip)
    rect(METAL1, x - 0.16, y - 0.16, x + 0.16, y + 0.16, flip)


def wire(x, y1, y2, flip=False):
    rect(METAL1, x - 0.08, y1, x + 0.08, y2, flip)


def via(x, y, up=False):
    rect(METAL1, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    rect(METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if up:
        via2(x, y)


def via1(x, y, flip=False):
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095, flip)


def via2(x, y, flip=False):
    rect(METAL2, x - 0.2, y - 0.25, x + 0.2, y + 0.25, flip)
    rect(METAL3, x - 0.2, y - 0.25, x + 0.2, y + 0.25, flip)
    rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095, flip)


def riser(x, y1, y2):
    rect(METAL2, x - 0.15, y1, x + 0.15, y2)


def track(y, x1, x2):
    rect(METAL3, x1 - 0.2, y - 0.2, x2 + 0.2, y + 0.2)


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


WIDTH = 60.6

# inverter rows from the bottom as in the stage: vss rail, nmos, drain bus, pmos, vst rail,
# and the upper row the lower one mirrored about the middle of the shared vst rail
VSS_RAIL = (0.0, 0.78)
NMOS_Y = 1.58
BUS = (4.80, 5.20)
PMOS_Y = 5.40
VST_RAIL = (10.20, 11.20)
AXIS = VST_RAIL[0] + VST_RAIL[1]
NMOS_STRAP = (NMOS_Y - 0.58, NMOS_Y - 0.18)
PMOS_STRAP = (PMOS_Y + 4.18, PMOS_Y + 4.58)
COLUMN_X = [1.2 + index * 1.8 for index in range(10)]
WELL_RIGHT = 18.8

# metal3 tracks across the lower row and the feedback resistors, mirrored across the upper row
TRACK = {"gmhi": 2.0, "gmlo": 2.8, "OUTHI": 3.6, "OUTLO": 4.4, "pbias": 5.4, "INLO": 8.0, "INHI": 8.8}

# metal2 lanes right of the rows: the upper vss rail down to the lower one, and each
# inverter net from the lower row's track up to the upper row's
VSS_TIE = (19.0, 19.5)
JUMPER_X = {"INHI": 20.0, "INLO": 20.7, "OUTHI": 21.4, "OUTLO": 22.1, "gmhi": 22.8, "gmlo": 23.5}

# risers to the injection rows, each ending at its own bus so that none crosses another
RISER_X = {"pbias": 24.2, "gmlo": 24.9, "gmhi": 25.6}

# feedback resistors, two units a replica in a common centroid
RF_WIDTH = 2.0
RF_X = [26.2 + index * 3.0 for index in range(4)]
RF_Y = 1.8
RF_BOTTOM = RF_Y - 0.28
RF_TOP = RF_Y + 5.28

# two injection rows on vdd with their drain buses between them
INJECT_X = [27.0 + index * 3.4 for index in range(9)]
INJECT_Y = (10.2, 18.0)
INJECT_BUS = {"gmhi": 15.4, "gmlo": 16.1, "pbias": 16.8}
INJECT_STRAP = ((INJECT_Y[0] + 4.18, INJECT_Y[0] + 4.62), (INJECT_Y[1] - 0.62, INJECT_Y[1] - 0.18))
VDD_RAIL = ((INJECT_Y[0] - 1.8, INJECT_Y[0] - 0.8), (INJECT_Y[1] + 4.8, INJECT_Y[1] + 5.8))
VDD_TIE = (INJECT_X[-1] + 3.0, INJECT_X[-1] + 3.6)

# bias units from the front end's IBIAS diode
UNIT_X = [46.0 + index * 3.4 for index in range(4)]
UNIT_Y = 1.58
UNIT_STRAP = (UNIT_Y + 1.18, UNIT_Y + 1.62)


def column(x, role, flip):
    pmos_source, pmos_drain = mos("pmos", 4, 0.13, x, PMOS_Y, flip)
    nmos_source, nmos_drain = mos("nmos", 3, 0.3, x, NMOS_Y, flip)
    rect(POLY, x - 0.62, PMOS_STRAP[0], x + 0.47, PMOS_STRAP[1], flip)
    rect(POLY, x - 0.62, NMOS_STRAP[0], x + 0.64, NMOS_STRAP[1], flip)
    wire(pmos_source, PMOS_Y, VST_RAIL[0] + 0.3, flip)
    wire(nmos_source, NMOS_Y, VSS_RAIL[1] - 0.3, flip)
    gate_x = x - 0.36
    for strap in (PMOS_STRAP, NMOS_STRAP):
        contact(gate_x, sum(strap) / 2, flip)
    if role is None:
        wire(pmos_drain, PMOS_Y, VST_RAIL[0] + 0.3, flip)
        wire(nmos_drain, NMOS_Y, VSS_RAIL[1] - 0.3, flip)
        rect(METAL1, gate_x - 0.16, PMOS_STRAP[0], gate_x + 0.16, VST_RAIL[0] + 0.3, flip)
        rect(METAL1, gate_x - 0.16, VSS_RAIL[1] - 0.3, gate_x + 0.16, NMOS_STRAP[1], flip)
        return

    # gate line between the straps on metal2, drain from the bus down to its track
    gate, drain = role
    for strap in (PMOS_STRAP, NMOS_STRAP):
        via1(gate_x, sum(strap) / 2, flip)
    rect(METAL2, gate_x - 0.16, NMOS_STRAP[0] + 0.04, gate_x + 0.16, PMOS_STRAP[1] - 0.04, flip)
    via2(gate_x, TRACK[gate], flip)
    wire(pmos_drain, BUS[0], PMOS_Y, flip)
    wire(nmos_drain, NMOS_Y + 3.0, BUS[1], flip)
    rect(METAL1, pmos_drain - 0.08, BUS[0], nmos_drain + 0.08, BUS[1], flip)
    drain_x = x + 0.75
    via1(drain_x, sum(BUS) / 2, flip)
    rect(METAL2, drain_x - 0.15, TRACK[drain] - 0.25, drain_x + 0.15, sum(BUS) / 2 + 0.15, flip)
    via2(drain_x, TRACK[drain], flip)


# gm and zt inverters, a finger a column in two rows, a dummy at each end; every device
# has two fingers a row on either side of the row's middle, and the high and low
# replicas swap places from one row to the other
ROLES = {"gm_hi": ("INHI", "gmhi"), "gm_lo": ("INLO", "gmlo"),
         "zt_hi": ("gmhi", "OUTHI"), "zt_lo": ("gmlo", "OUTLO")}
ORDER = ([None, "gm_hi", "gm_lo", "zt_hi", "zt_lo", "zt_lo", "zt_hi", "gm_lo", "gm_hi", None],
         [None, "gm_lo", "gm_hi", "zt_lo", "zt_hi", "zt_hi", "zt_lo", "gm_hi", "gm_lo", None])
reach = ({name: [] for name in TRACK}, {name: [] for name in JUMPER_X})
for flip in (False, True):
    for x, name in zip(COLUMN_X, ORDER[flip]):
        column(x, ROLES.get(name), flip)
        if name is not None:
            gate, drain = ROLES[name]
            reach[flip][gate].append(x - 0.36)
            reach[flip][drain].append(x + 0.75)

# jumpers between the rows' tracks
for name, x in JUMPER_X.items():
    riser(x, TRACK[name] - 0.25, AXIS - TRACK[name] + 0.25)
    via2(x, TRACK[name])
    via2(x, TRACK[name], flip=True)
    for row in reach:
        row[name].append(x)

# feedback resistors: high replica in units 0 and 3, low replica in 1 and 2
for x in RF_X:
    place("rppd", {"w": f"{RF_WIDTH}u", "l": "5u", "b": "0"}, x, RF_Y)

for index in (0, 3):
    x = RF_X[index] + RF_WIDTH / 2
    via1(x, RF_TOP)
rect(METAL2, RF_X[0] + RF_WIDTH / 2 - 0.2, RF_TOP - 0.15, RF_X[3] + RF_WIDTH / 2 + 0.2, RF_TOP + 0.15)
rect(METAL1, RF_X[1] + 0.02, RF_TOP - 0.15, RF_X[2] + RF_WIDTH - 0.02, RF_TOP + 0.15)
for index, name in ((0, "gmhi"), (1, "gmlo"), (2, "OUTLO"), (3, "OUTHI")):
    x = RF_X[index] + RF_WIDTH / 2
    via1(x, RF_BOTTOM)
    riser(x, RF_BOTTOM - 0.15, TRACK[name])
    via2(x, TRACK[name])
    reach[0][name].append(x)

# bias units, gates on one strap with IBIAS at its right end, drains on the pbias track
for x in UNIT_X:
    source, drain = mos("nmos", 1, 2, x, UNIT_Y)
    wire(source, VSS_RAIL[1] - 0.3, UNIT_Y)
    wire(drain, UNIT_Y + 1.0, TRACK["pbias"])
    via(drain, TRACK["pbias"], up=True)
    reach[0]["pbias"].append(drain)
ibias_x = UNIT_X[-1] + 3.2
rect(POLY, UNIT_X[0] + 0.34, UNIT_STRAP[0], ibias_x + 0.25, UNIT_STRAP[1])
contact(ibias_x, sum(UNIT_STRAP) / 2)
via1(ibias_x, sum(UNIT_STRAP) / 2)
rect(METAL2, ibias_x - 0.16, sum(UNIT_STRAP) / 2 - 0.2, WIDTH, sum(UNIT_STRAP) / 2 + 0.2)
pin(METAL2_PIN, "IBIAS", WIDTH - 1.0, sum(UNIT_STRAP) / 2 - 0.2, WIDTH, sum(UNIT_STRAP) / 2 + 0.2)

# risers from the tracks to the injection buses
for name, x in RISER_X.items():
    riser(x, TRACK[name] - 0.25, INJECT_BUS[name] + 0.25)
    via2(x, TRACK[name])
    reach[0][name].append(x)

# metal3 tracks, the lower row's ports leaving at the left edge
for name in ("INHI", "INLO", "OUTHI", "OUTLO"):
    reach[0][name].append(0.2)
for flip, row in enumerate(reach):
    for name, xs in row.items():
        y = AXIS - TRACK[name] if flip else TRACK[name]
        track(y, min(xs), max(xs))
for name in ("INHI", "INLO", "OUTHI", "OUTLO"):
    y = TRACK[name]
    pin(METAL3_PIN, name, 0, y - 0.2, 1.0, y + 0.2)

# injection rows on vdd, both A B B A D B A A B with the pbias diode in the middle;
# A feeds the high replica's zt input, B the low one's, and all gates of a row sit on
# one strap next to the buses
bus_reach = {name: [x] for name, x in RISER_X.items()}
for y, strap in zip(INJECT_Y, INJECT_STRAP):
    rect(POLY, INJECT_X[0] - 0.7, strap[0], INJECT_X[-1] + 2.34, strap[1])
    for x, role in zip(INJECT_X, "ABBADBAAB"):
        source, drain = mos("pmos", 4, 2, x, y)
        bus = {"D": "pbias", "A": "gmhi", "B": "gmlo"}[role]
        if y < INJECT_BUS[bus]:
            wire(source, VDD_RAIL[0][1] - 0.3, y)
            wire(drain, y + 4.0, INJECT_BUS[bus])
        else:
            wire(source, y + 4.0, VDD_RAIL[1][0] + 0.3)
            wire(drain, INJECT_BUS[bus], y)
        via(drain, INJECT_BUS[bus])
        bus_reach[bus].append(drain)

# the diode's gate: both straps contacted at their left ends and joined to the pbias bus
diode_gate = INJECT_X[0] - 0.35
for strap in INJECT_STRAP:
    contact(diode_gate, sum(strap) / 2)
rect(METAL1, diode_gate - 0.16, sum(INJECT_STRAP[0]) / 2, diode_gate + 0.16, sum(INJECT_STRAP[1]) / 2)
via(diode_gate, INJECT_BUS["pbias"])
bus_reach["pbias"].append(diode_gate)
for name, xs in bus_reach.items():
    y = INJECT_BUS[name]
    rect(METAL2, min(xs) - 0.15, y - 0.2, max(xs) + 0.15, y + 0.2)

# wells, ties and rails
rect(NWELL, 0.2, PMOS_Y - 0.31, WELL_RIGHT, AXIS - PMOS_Y + 0.31)
place("ntap1", {"w": f"{WELL_RIGHT - 0.6:.2f}u", "l": "1u"}, 0.4, VST_RAIL[0])
place("ptap1", {"w": f"{WIDTH - 0.4:.2f}u", "l": "0.78u"}, 0.2, 0)
place("ptap1", {"w": f"{VSS_TIE[1] - 0.4:.2f}u", "l": "0.78u"}, 0.2, AXIS - VSS_RAIL[1])
rect(METAL1, 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
rect(METAL1, 0, VST_RAIL[0], WELL_RIGHT, VST_RAIL[1])
rect(METAL1, 0, AXIS - VSS_RAIL[1], VSS_TIE[1], AXIS - VSS_RAIL[0])
rect(METAL2, VSS_TIE[0], VSS_RAIL[0], VSS_TIE[1], AXIS - VSS_RAIL[0])
for bottom, top_edge in (VSS_RAIL, (AXIS - VSS_RAIL[1], AXIS - VSS_RAIL[0])):
    cuts(VIA1, VSS_TIE[0] + 0.05, bottom + 0.1, VSS_TIE[1] - 0.05, top_edge - 0.1)

rect(NWELL, INJECT_X[0] - 0.8, VDD_RAIL[0][0] - 0.24, INJECT_X[-1] + 3.2, VDD_RAIL[1][1] + 0.24)
for bottom, top_edge in VDD_RAIL:
    place("ntap1", {"w": f"{INJECT_X[-1] + 2.6 - INJECT_X[0]:.2f}u", "l": "1u"}, INJECT_X[0] - 0.2, bottom)
    rect(METAL1, INJECT_X[0] - 0.4, bottom, VDD_TIE[1], top_edge)
    cuts(VIA1, VDD_TIE[0] + 0.05, bottom + 0.2, VDD_TIE[1] - 0.05, top_edge - 0.2)
rect(METAL2, VDD_TIE[0], VDD_RAIL[0][0], VDD_TIE[1], VDD_RAIL[1][1])

# port pads on the rails' left ends
for (bottom, top_edge), x in ((VSS_RAIL, 0), (VST_RAIL, 0), (VDD_RAIL[0], INJECT_X[0] - 0.4)):
    rect(METAL2, x, bottom, x + 2.0, top_edge)
    cuts(VIA1, x + 0.2, bottom + 0.2, x + 1.8, top_edge - 0.2)
pin(METAL2_PIN, "VSS", 0, VSS_RAIL[0], 2.0, VSS_RAIL[1])
pin(METAL2_PIN, "VST", 0, VST_RAIL[0], 2.0, VST_RAIL[1])
pin(METAL2_PIN, "VDD", INJECT_X[0] - 0.4, VDD_RAIL[0][0], INJECT_X[0] + 1.6, VDD_RAIL[0][1])

layout.write(output)
