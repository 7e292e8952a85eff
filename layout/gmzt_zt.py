import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("gmzt_zt")

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
NWELL = layout.layer(31, 0)

WIDTH = 49.2


def rect(layer, x1, y1, x2, y2, mirror=False):
    if mirror:
        x1, x2 = WIDTH - x2, WIDTH - x1
    top.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def place(name, params, x, y, mirror=False, rotate=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    if mirror:
        trans = pya.DCplxTrans(1, 180 - (90 if rotate else 0), True, WIDTH - x, y)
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


def pin(name, x1, y1, x2, y2):
    top.shapes(METAL2_PIN).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(METAL2_PIN).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


# rows from the bottom as in the tia: vss rail, nmos, out bus, pmos, vdd rail
VSS_TOP = 0.78
NMOS_Y = 1.58
BUS = (4.80, 5.20)
PMOS_Y = 5.40
VDD_BOTTOM = 10.20
NMOS_STRAP = (NMOS_Y - 0.58, NMOS_Y - 0.18)
PMOS_STRAP = (PMOS_Y + 4.18, PMOS_Y + 4.58)
HEIGHT = 15.0

# the input lines up with the transconductor's output above
INPUT_X = 14.6
INVERTER_X = INPUT_X + 0.36
OUT_X = 22.6
RF_Y = 12.2
RF_LINK = (13.0, 13.4)
RF_LENGTH = 5.0
RF_HEADS = RF_LENGTH + 0.56


def strip(device, source_end, drain_end, mirror):
    # even stripes are sources, odd ones drains, as the pcell draws them
    stripes = sorted({(box.left, box.right) for box in boxes(device, METAL1)})
    area = active(device)
    for index, (x1, x2) in enumerate(stripes):
        end = source_end if index % 2 == 0 else drain_end
        rect(METAL1, x1, min(end, area.top), x2, max(end, area.bottom), mirror)
    return stripes


def half(mirror):
    x = INVERTER_X
    pmos = place("pmos", {"w": "32u", "l": "0.13u", "ng": "8"}, x, PMOS_Y, mirror)
    nmos = place("nmos", {"w": "24u", "l": "0.3u", "ng": "8"}, x, NMOS_Y, mirror)
    strip(pmos, VDD_BOTTOM + 0.3, BUS[1], mirror)
    strip(nmos, VSS_TOP - 0.3, BUS[0], mirror)
    rect(METAL1, x, BUS[0], OUT_X + 0.25, BUS[1], mirror)

    # gate straps across the finger ends, contacted at the outer end
    rect(POLY, x - 0.62, PMOS_STRAP[0], boxes(pmos, POLY)[-1].right, PMOS_STRAP[1], mirror)
    rect(POLY, x - 0.62, NMOS_STRAP[0], boxes(nmos, POLY)[-1].right, NMOS_STRAP[1], mirror)
    for strap in (PMOS_STRAP, NMOS_STRAP):
        gate_contact(INPUT_X, sum(strap) / 2, mirror)
    rect(METAL2, INPUT_X - 0.16, NMOS_STRAP[0] + 0.04, INPUT_X + 0.16, HEIGHT, mirror)
    rect(METAL2, INPUT_X - 0.25, HEIGHT - 1.0, INPUT_X + 0.25, HEIGHT, mirror)

    # output from the bottom edge up to the feedback resistor
    via1(OUT_X, sum(BUS) / 2, mirror)
    rect(METAL2, OUT_X - 0.25, 0, OUT_X + 0.25, RF_LINK[1], mirror)

    # feedback resistor above the vdd rail, from the output to the input
    place("rppd", {"w": "2u", "l": f"{RF_LENGTH}u", "b": "0"}, OUT_X - 0.28, RF_Y, mirror, rotate=True)
    for head_x in (OUT_X, OUT_X - RF_HEADS):
        via1(head_x, sum(RF_LINK) / 2, mirror)
    rect(METAL2, INPUT_X - 0.16, RF_LINK[0], OUT_X - RF_HEADS + 0.2, RF_LINK[1], mirror)


half(False)
half(True)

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
pin("VSS", 0, 0, 2.0, VSS_TOP)
pin("VDD", 0, VDD_BOTTOM, 2.0, VDD_BOTTOM + 1.0)
pin("INP", INPUT_X - 0.25, HEIGHT - 1.0, INPUT_X + 0.25, HEIGHT)
pin("INN", WIDTH - INPUT_X - 0.25, HEIGHT - 1.0, WIDTH - INPUT_X + 0.25, HEIGHT)
pin("OUTP", OUT_X - 0.25, 0, OUT_X + 0.25, 1.0)
pin("OUTN", WIDTH - OUT_X - 0.25, 0, WIDTH - OUT_X + 0.25, 1.0)

layout.write(output)
