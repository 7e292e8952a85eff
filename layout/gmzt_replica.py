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


def riser(x, y1, y2):
    rect(METAL2, x - 0.15, y1, x + 0.15, y2)


def track(name, x1, x2):
    y = TRACK[name]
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
HEIGHT = 20.2

# inverter rows from the bottom as in the stage: vss rail, nmos, drain bus, pmos, vst rail
VSS_RAIL = (0.0, 0.78)
NMOS_Y = 1.58
BUS = (4.80, 5.20)
PMOS_Y = 5.40
VST_RAIL = (10.20, 11.20)
NMOS_STRAP = (NMOS_Y - 0.58, NMOS_Y - 0.18)
PMOS_STRAP = (PMOS_Y + 4.18, PMOS_Y + 4.58)
COLUMN_X = [1.2 + index * 1.8 for index in range(10)]
WELL_RIGHT = 18.8

# metal3 tracks across the inverter rows and the feedback resistors
TRACK = {"gmhi": 2.0, "gmlo": 2.8, "OUTHI": 3.6, "OUTLO": 4.4, "pbias": 5.4, "INLO": 8.0, "INHI": 8.8}

# feedback resistors, four units a replica in a common centroid
RF_WIDTH = 2.0
RF_X = [21.0 + index * 3.0 for index in range(8)]
RF_Y = 1.8
RF_BOTTOM = RF_Y - 0.28
RF_TOP = RF_Y + 5.28

# risers to the injection row, each ending at its own bus so that none crosses another
RISER_X = {"pbias": 19.0, "gmlo": 19.7, "gmhi": 20.4}
INJECT_BUS = {"gmhi": 11.8, "gmlo": 12.5, "pbias": 13.2}
INJECT_Y = 14.4
INJECT_X = [21.0 + index * 3.4 for index in range(10)]
VDD_RAIL = (19.2, 20.2)
VDD_WELL = (13.4, 20.44)

# bias units from the front end's IBIAS diode
UNIT_X = [46.0 + index * 3.4 for index in range(4)]
UNIT_Y = 1.58
UNIT_STRAP = (UNIT_Y + 1.18, UNIT_Y + 1.62)


def column(x, role):
    pmos_source, pmos_drain = mos("pmos", 4, 0.13, x, PMOS_Y)
    nmos_source, nmos_drain = mos("nmos", 3, 0.3, x, NMOS_Y)
    rect(POLY, x - 0.62, PMOS_STRAP[0], x + 0.47, PMOS_STRAP[1])
    rect(POLY, x - 0.62, NMOS_STRAP[0], x + 0.64, NMOS_STRAP[1])
    wire(pmos_source, PMOS_Y, VST_RAIL[0] + 0.3)
    wire(nmos_source, NMOS_Y, VSS_RAIL[1] - 0.3)
    gate_x = x - 0.36
    for strap in (PMOS_STRAP, NMOS_STRAP):
        contact(gate_x, sum(strap) / 2)
    if role is None:
        wire(pmos_drain, PMOS_Y, VST_RAIL[0] + 0.3)
        wire(nmos_drain, NMOS_Y, VSS_RAIL[1] - 0.3)
        rect(METAL1, gate_x - 0.16, PMOS_STRAP[0], gate_x + 0.16, VST_RAIL[0] + 0.3)
        rect(METAL1, gate_x - 0.16, VSS_RAIL[1] - 0.3, gate_x + 0.16, NMOS_STRAP[1])
        return

    # gate line between the straps on metal2, drain from the bus down to its track
    gate, drain = role
    for strap in (PMOS_STRAP, NMOS_STRAP):
        rect(VIA1, gate_x - 0.095, sum(strap) / 2 - 0.095, gate_x + 0.095, sum(strap) / 2 + 0.095)
    rect(METAL2, gate_x - 0.16, NMOS_STRAP[0] + 0.04, gate_x + 0.16, PMOS_STRAP[1] - 0.04)
    via2(gate_x, TRACK[gate])
    wire(pmos_drain, BUS[0], PMOS_Y)
    wire(nmos_drain, NMOS_Y + 3.0, BUS[1])
    rect(METAL1, pmos_drain - 0.08, BUS[0], nmos_drain + 0.08, BUS[1])
    drain_x = x + 0.75
    rect(VIA1, drain_x - 0.095, sum(BUS) / 2 - 0.095, drain_x + 0.095, sum(BUS) / 2 + 0.095)
    rect(METAL2, drain_x - 0.15, TRACK[drain] - 0.25, drain_x + 0.15, sum(BUS) / 2 + 0.15)
    via2(drain_x, TRACK[drain])


# gm and zt inverters, half a device a column in a common centroid, a dummy at each end
ROLES = {"gm_hi": ("INHI", "gmhi"), "gm_lo": ("INLO", "gmlo"),
         "zt_hi": ("gmhi", "OUTHI"), "zt_lo": ("gmlo", "OUTLO")}
ORDER = [None, "gm_hi", "gm_lo", "zt_hi", "zt_lo", "zt_lo", "zt_hi", "gm_lo", "gm_hi", None]
reach = {name: [] for name in TRACK}
for x, name in zip(COLUMN_X, ORDER):
    column(x, ROLES.get(name))
    if name is not None:
        gate, drain = ROLES[name]
        reach[gate].append(x - 0.36)
        reach[drain].append(x + 0.75)

# feedback resistors: high replica in units 0, 3, 4, 7 and low replica in 1, 2, 5, 6
for x in RF_X:
    place("rppd", {"w": f"{RF_WIDTH}u", "l": "5u", "b": "0"}, x, RF_Y)


def join_metal1(first, second, y):
    rect(METAL1, RF_X[first] + 0.02, y - 0.15, RF_X[second] + RF_WIDTH - 0.02, y + 0.15)


def join_metal2(first, second, y):
    for index in (first, second):
        x = RF_X[index] + RF_WIDTH / 2
        rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL2, RF_X[first] + RF_WIDTH / 2 - 0.2, y - 0.15, RF_X[second] + RF_WIDTH / 2 + 0.2, y + 0.15)


join_metal2(0, 3, RF_TOP)
join_metal1(3, 4, RF_BOTTOM)
join_metal2(4, 7, RF_TOP)
join_metal1(1, 2, RF_TOP)
join_metal2(2, 5, RF_BOTTOM)
join_metal1(5, 6, RF_TOP)
for index, name in ((0, "gmhi"), (1, "gmlo"), (6, "OUTLO"), (7, "OUTHI")):
    x = RF_X[index] + RF_WIDTH / 2
    rect(VIA1, x - 0.095, RF_BOTTOM - 0.095, x + 0.095, RF_BOTTOM + 0.095)
    riser(x, RF_BOTTOM - 0.15, TRACK[name])
    via2(x, TRACK[name])
    reach[name].append(x)

# bias units, gates on one strap with IBIAS at its right end, drains on the pbias track
for x in UNIT_X:
    source, drain = mos("nmos", 1, 2, x, UNIT_Y)
    wire(source, VSS_RAIL[1] - 0.3, UNIT_Y)
    wire(drain, UNIT_Y + 1.0, TRACK["pbias"])
    via(drain, TRACK["pbias"], up=True)
    reach["pbias"].append(drain)
ibias_x = UNIT_X[-1] + 3.2
rect(POLY, UNIT_X[0] + 0.34, UNIT_STRAP[0], ibias_x + 0.25, UNIT_STRAP[1])
contact(ibias_x, sum(UNIT_STRAP) / 2)
rect(VIA1, ibias_x - 0.095, sum(UNIT_STRAP) / 2 - 0.095, ibias_x + 0.095, sum(UNIT_STRAP) / 2 + 0.095)
rect(METAL2, ibias_x - 0.16, sum(UNIT_STRAP) / 2 - 0.2, WIDTH, sum(UNIT_STRAP) / 2 + 0.2)
pin(METAL2_PIN, "IBIAS", WIDTH - 1.0, sum(UNIT_STRAP) / 2 - 0.2, WIDTH, sum(UNIT_STRAP) / 2 + 0.2)

# risers from the tracks to the injection row's buses
for name, x in RISER_X.items():
    riser(x, TRACK[name] - 0.25, INJECT_BUS[name] + 0.25)
    via2(x, TRACK[name])
    reach[name].append(x)

# metal3 tracks, the ports leaving at the left edge
for name in ("INHI", "INLO", "OUTHI", "OUTLO"):
    reach[name].append(0.2)
for name, xs in reach.items():
    track(name, min(xs), max(xs))
for name in ("INHI", "INLO", "OUTHI", "OUTLO"):
    y = TRACK[name]
    pin(METAL3_PIN, name, 0, y - 0.2, 1.0, y + 0.2)

# injection row on vdd, the pbias diode at each end: D A B B A A B B A D
# A feeds the high replica's zt input, B the low one's; all gates on one strap below.
bus_reach = {name: [x] for name, x in RISER_X.items()}
strap = (INJECT_Y - 0.62, INJECT_Y - 0.18)
rect(POLY, INJECT_X[0] - 0.7, strap[0], INJECT_X[-1] + 2.34, strap[1])
for x, role in zip(INJECT_X, "DABBAABBAD"):
    source, drain = mos("pmos", 4, 2, x, INJECT_Y)
    wire(source, INJECT_Y + 4.0, VDD_RAIL[0] + 0.3)
    bus = {"D": "pbias", "A": "gmhi", "B": "gmlo"}[role]
    wire(drain, INJECT_BUS[bus], INJECT_Y)
    via(drain, INJECT_BUS[bus])
    bus_reach[bus].append(drain)
diode_gate = INJECT_X[0] - 0.35
contact(diode_gate, sum(strap) / 2)
rect(METAL1, diode_gate - 0.16, INJECT_BUS["pbias"], diode_gate + 0.16, sum(strap) / 2)
via(diode_gate, INJECT_BUS["pbias"])
bus_reach["pbias"].append(diode_gate)
for name, xs in bus_reach.items():
    y = INJECT_BUS[name]
    rect(METAL2, min(xs) - 0.15, y - 0.2, max(xs) + 0.15, y + 0.2)

# wells, ties and rails
rect(NWELL, 0.2, PMOS_Y - 0.31, WELL_RIGHT, VST_RAIL[1] + 0.24)
place("ntap1", {"w": f"{WELL_RIGHT - 0.6:.2f}u", "l": "1u"}, 0.4, VST_RAIL[0])
rect(NWELL, INJECT_X[0] - 0.8, VDD_WELL[0], INJECT_X[-1] + 3.2, VDD_WELL[1])
place("ntap1", {"w": f"{INJECT_X[-1] + 2.6 - INJECT_X[0]:.2f}u", "l": "1u"}, INJECT_X[0] - 0.2, VDD_RAIL[0])
place("ptap1", {"w": f"{WIDTH - 0.4:.2f}u", "l": "0.78u"}, 0.2, 0)
for (bottom, top_edge), x1, x2 in ((VSS_RAIL, 0, WIDTH), (VST_RAIL, 0, WELL_RIGHT),
                                   (VDD_RAIL, INJECT_X[0] - 0.4, INJECT_X[-1] + 3.0)):
    rect(METAL1, x1, bottom, x2, top_edge)
    rect(METAL2, x1, bottom, x1 + 2.0, top_edge)
    cuts(VIA1, x1 + 0.2, bottom + 0.2, x1 + 1.8, top_edge - 0.2)

# ports
pin(METAL2_PIN, "VSS", 0, VSS_RAIL[0], 2.0, VSS_RAIL[1])
pin(METAL2_PIN, "VST", 0, VST_RAIL[0], 2.0, VST_RAIL[1])
pin(METAL2_PIN, "VDD", INJECT_X[0] - 0.4, VDD_RAIL[0], INJECT_X[0] + 1.6, VDD_RAIL[1])

layout.write(output)
