import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("gmzt_gm")

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
METAL3_PIN = layout.layer(30, 2)
METAL5 = layout.layer(67, 0)
TOPMETAL1 = layout.layer(126, 0)
NWELL = layout.layer(31, 0)

WIDTH = 49.2
CENTER = WIDTH / 2


def rect(layer, x1, y1, x2, y2, mirror=False):
    if mirror:
        x1, x2 = WIDTH - x2, WIDTH - x1
    top.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def place(name, params, x, y, mirror=False, rotate=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    if mirror:
        trans = pya.DCplxTrans(1, 180, True, WIDTH - x, y)
    else:
        trans = pya.DCplxTrans(1, 90 if rotate else 0, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, x, y


def boxes(device, layer):
    cell, x, y = device
    found = {shape.dbbox().moved(x, y) for shape in cell.shapes(layer).each()}
    return sorted(found, key=lambda box: (box.left, box.bottom))


def active(device):
    return max(boxes(device, ACTIV), key=lambda box: box.area())


def via1(x, y, mirror=False):
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095, mirror)


def gate_contact(x, y, mirror=False):
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08, mirror)
    rect(METAL1, x - 0.16, y - 0.16, x + 0.16, y + 0.16, mirror)
    via1(x, y, mirror)


def stack(bottom, top_layer, x, y, mirror=False):
    place("via_stack", {"b_layer": bottom, "t_layer": top_layer,
                        "vn_columns": 2, "vn_rows": 2,
                        "vt1_columns": 2, "vt1_rows": 2}, WIDTH - x if mirror else x, y)


def pin(pin_layer, name, x1, y1, x2, y2):
    top.shapes(pin_layer).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(pin_layer).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


# rows from the bottom as in the tia: vss rail, nmos, out bus, pmos, vdd rail
VSS_TOP = 0.78
NMOS_Y = 1.58
BUS = (4.80, 5.20)
PMOS_Y = 5.40
VDD_BOTTOM = 10.20
NMOS_STRAP = (NMOS_Y - 0.58, NMOS_Y - 0.18)
PMOS_STRAP = (PMOS_Y + 4.18, PMOS_Y + 4.58)

INVERTER_X = 8.0
GATE_X = INVERTER_X - 0.36
OUT_X = 14.6
BIAS_LINE = (12.2, 12.6)
SEGMENTS = 12
SEGMENT = 46.0
SEGMENT_X = 1.9
SEGMENT_PITCH = 1.6
RES_Y = 13.2
CAP_X = 1.0
CAP_Y = 3.6
CAP_W = 22.6
CAP_L = 59.0
PLATE_Y = CAP_Y + CAP_L + 2.2
INPUT_TRACKS = {"INP": (2.0, 2.5), "INN": (3.0, 3.5)}
INPUT_X = 3.0


def strip(device, source_end, drain_end, mirror):
    # even stripes are sources, odd ones drains, as the pcell draws them
    stripes = sorted({(box.left, box.right) for box in boxes(device, METAL1)})
    area = active(device)
    for index, (x1, x2) in enumerate(stripes):
        end = source_end if index % 2 == 0 else drain_end
        rect(METAL1, x1, min(end, area.top), x2, max(end, area.bottom), mirror)
    return stripes


def inverter(x, pmos_params, nmos_params, mirror):
    pmos = place("pmos", pmos_params, x, PMOS_Y, mirror)
    nmos = place("nmos", nmos_params, x, NMOS_Y, mirror)
    pmos_stripes = strip(pmos, VDD_BOTTOM + 0.3, BUS[1], mirror)
    nmos_stripes = strip(nmos, VSS_TOP - 0.3, BUS[0], mirror)
    right = max(pmos_stripes[-1][1], nmos_stripes[-1][1])
    rect(METAL1, x, BUS[0], right, BUS[1], mirror)

    # gate straps across the finger ends, contacted at the outer end
    rect(POLY, x - 0.62, PMOS_STRAP[0], boxes(pmos, POLY)[-1].right, PMOS_STRAP[1], mirror)
    rect(POLY, x - 0.62, NMOS_STRAP[0], boxes(nmos, POLY)[-1].right, NMOS_STRAP[1], mirror)
    for strap in (PMOS_STRAP, NMOS_STRAP):
        gate_contact(x - 0.36, sum(strap) / 2, mirror)
    rect(METAL2, x - 0.52, NMOS_STRAP[0] + 0.04, x - 0.20, BIAS_LINE[1], mirror)
    return right


def half(mirror):
    name = "INN" if mirror else "INP"
    right = inverter(INVERTER_X, {"w": "32u", "l": "0.13u", "ng": "8"},
                     {"w": "24u", "l": "0.3u", "ng": "8"}, mirror)

    # output down to the bottom edge on metal2
    rect(METAL1, right, BUS[0], OUT_X + 0.25, BUS[1], mirror)
    via1(OUT_X, sum(BUS) / 2, mirror)
    rect(METAL2, OUT_X - 0.25, 0, OUT_X + 0.25, BUS[1], mirror)

    # bias resistor in a serpentine, the gate at the outer end and vm at the inner one
    xs = [SEGMENT_X + index * SEGMENT_PITCH for index in range(SEGMENTS)]
    for x in xs:
        place("rhigh", {"w": "0.5u", "l": f"{SEGMENT}u", "b": "0"}, x, RES_Y, mirror)
    for index in range(SEGMENTS - 1):
        y = RES_Y + SEGMENT + 0.15 if index % 2 == 0 else RES_Y - 0.41
        rect(METAL1, xs[index] + 0.02, y, xs[index + 1] + 0.48, y + 0.26, mirror)
    for x, end in ((xs[0], GATE_X + 0.16), (xs[-1], CENTER)):
        rect(METAL1, x + 0.02, BIAS_LINE[0], x + 0.48, RES_Y - 0.15, mirror)
        via1(x + 0.25, sum(BIAS_LINE) / 2, mirror)
        rect(METAL2, x + 0.02, BIAS_LINE[0], end, BIAS_LINE[1], mirror)

    # gate up to the coupler's top plate, whose stack must sit off the bottom plate
    rect(VIA2, GATE_X - 0.095, sum(BIAS_LINE) / 2 - 0.095, GATE_X + 0.095, sum(BIAS_LINE) / 2 + 0.095, mirror)
    rect(METAL3, GATE_X - 0.2, BIAS_LINE[0], GATE_X + 0.2, PLATE_Y + 0.3, mirror)
    stack("Metal3", "TopMetal1", GATE_X, PLATE_Y, mirror)
    rect(TOPMETAL1, GATE_X - 1.05, CAP_Y + CAP_L - 1.5, GATE_X + 1.05, PLATE_Y + 1.05, mirror)
    place("cmim", {"w": f"{CAP_W}u", "l": f"{CAP_L}u"}, CAP_X, CAP_Y, mirror)

    # input across the cell on metal3, down to the bottom plate
    # Both tracks run the full width, so each input crosses the same wiring.
    track = INPUT_TRACKS[name]
    y = sum(track) / 2
    rect(METAL3, 0, track[0], WIDTH, track[1])
    stack("Metal3", "Metal5", INPUT_X, y, mirror)
    rect(METAL5, INPUT_X - 0.4, y - 0.4, INPUT_X + 0.4, CAP_Y, mirror)
    pin(METAL3_PIN, name, 0, track[0], 1.0, track[1])


half(False)
half(True)

# bias inverter on the axis, drain to gate
bias_x = CENTER - 0.49
inverter(bias_x, {"w": "4u", "l": "0.13u", "ng": "1"}, {"w": "3u", "l": "0.3u", "ng": "1"}, False)
rect(METAL1, bias_x - 0.52, BUS[0], bias_x + 0.2, BUS[1])
via1(bias_x - 0.36, sum(BUS) / 2)

# vm up the axis between the couplers to the top edge
rect(VIA2, CENTER - 0.095, sum(BIAS_LINE) / 2 - 0.095, CENTER + 0.095, sum(BIAS_LINE) / 2 + 0.095)
rect(METAL3, CENTER - 0.2, BIAS_LINE[0], CENTER + 0.2, PLATE_Y + 1.05)

# ties and rails
place("ptap1", {"w": "0.78u", "l": f"{WIDTH - 0.4:.2f}u"}, WIDTH - 0.2, 0, rotate=True)
place("ntap1", {"w": "1u", "l": f"{WIDTH - 0.4:.2f}u"}, WIDTH - 0.2, VDD_BOTTOM, rotate=True)
rect(NWELL, 0.2, PMOS_Y - 0.31, WIDTH - 0.2, VDD_BOTTOM + 1.24)
rect(METAL1, 0, 0, WIDTH, VSS_TOP)
rect(METAL1, 0, VDD_BOTTOM, WIDTH, VDD_BOTTOM + 1.0)
for y1, y2 in ((0, VSS_TOP), (VDD_BOTTOM, VDD_BOTTOM + 1.0)):
    rect(METAL2, 0, y1, 2.0, y2)
    for x in (0.4, 1.0, 1.6):
        via1(x, (y1 + y2) / 2)

# ports
pin(METAL2_PIN, "VSS", 0, 0, 2.0, VSS_TOP)
pin(METAL2_PIN, "VDD", 0, VDD_BOTTOM, 2.0, VDD_BOTTOM + 1.0)
pin(METAL2_PIN, "OUTP", OUT_X - 0.25, 0, OUT_X + 0.25, 1.0)
pin(METAL2_PIN, "OUTN", WIDTH - OUT_X - 0.25, 0, WIDTH - OUT_X + 0.25, 1.0)
pin(METAL3_PIN, "VM", CENTER - 0.2, PLATE_Y, CENTER + 0.2, PLATE_Y + 1.05)

layout.write(output)
