import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("s2d")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
METAL4 = layout.layer(50, 0)
METAL5 = layout.layer(67, 0)
TOPMETAL1 = layout.layer(126, 0)


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def vias(layer, x1, y1, x2, y2, size=0.19, space=0.3):
    columns = max(1, int((x2 - x1 - size) // (size + space)) + 1)
    rows = max(1, int((y2 - y1 - size) // (size + space)) + 1)
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            box(layer, x, y, x + size, y + size)


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def stack(bottom, top_layer, x, y, columns=2, rows=2):
    place("via_stack", {"b_layer": bottom, "t_layer": top_layer,
                        "vn_columns": columns, "vn_rows": rows,
                        "vt1_columns": 2, "vt1_rows": 2}, x, y)


def pin(name, x1, y1, x2, y2):
    box(METAL2_PIN, x1, y1, x2, y2)
    top.shapes(METAL2_PIN).insert(pya.DText(name, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


# rows and rails
LEFT, RIGHT = -2.5, 32.3
PITCH = 2.2
FINGER = 5.5
ROW_END = 13 * PITCH + 1.66
CENTER = ROW_END / 2
TAPS = (-1.8, ROW_END + 0.8)
SRCP = (0.8, 1.6)
SRCN = (3.0, 3.8)
OUTP = (6.0, 6.7)
OUTN = (8.7, 9.4)
SIG = (-1.2, -0.8)
REF = (-3.4, -3.0)
LOAD_Y = 10.15
VDD_RAIL = (18.9, 19.9)
TAIL_Y = -7.0
VSS_RAIL = (-8.4, -7.2)
DEGEN_Y = -11.6
DEGEN_STACK_Y = -13.2
CAP_TOP = -15.0
CAP_SIDE = 26.0
CAP_DROP = -3.0

# input pair, common centroid with a dummy at each end
PATTERN = "DABABABBABABAD"
for index, role in enumerate(PATTERN):
    x = index * PITCH
    place("nmos", {"w": "11u", "l": "0.3u", "ng": 2}, x, 0)

    # gate strap and contact
    box(POLY, x + 0.34, -0.62, x + 1.32, -0.18)
    box(CONT, x + 0.75, -0.48, x + 0.91, -0.32)
    box(METAL1, x + 0.70, -0.53, x + 0.96, -0.27)

    # dummy gate, source and drain go to the nearest tie
    if role == "D":
        span = (TAPS[0], 1.62) if index == 0 else (x + 0.04, TAPS[1] + 1.0)
        box(METAL1, span[0], FINGER, span[1], FINGER + 0.35)
        box(METAL1, span[0], -0.53, span[1], -0.27)
        continue

    gate, source, drain = (SIG, SRCP, OUTP) if role == "A" else (REF, SRCN, OUTN)
    box(METAL1, x + 0.70, gate[0], x + 0.96, -0.27)
    box(METAL1, x + 0.63, gate[0], x + 1.03, gate[1])
    vias(VIA1, x + 0.63, gate[0] + 0.05, x + 1.03, gate[1] - 0.05)
    for strip in (0.15, 1.51):
        box(METAL1, x + strip - 0.11, source[0], x + strip + 0.11, source[1])
        vias(VIA1, x + strip - 0.11, source[0] + 0.05, x + strip + 0.11, source[1] - 0.05)
    box(METAL1, x + 0.72, FINGER - 0.3, x + 0.94, drain[1])
    vias(VIA1, x + 0.72, drain[0] + 0.05, x + 0.94, drain[1] - 0.05)

# substrate ties at both ends of the pair, down to the vss rail
for x in TAPS:
    place("ptap1", {"w": "1u", "l": "5.5u"}, x, 0)
    box(METAL1, x, VSS_RAIL[0], x + 1.0, FINGER + 0.35)

# pair buses
first_a = PATTERN.index("A") * PITCH
box(METAL2, -0.1, SRCP[0], ROW_END + 0.1, SRCP[1])
box(METAL2, -0.1, SRCN[0], ROW_END + 0.1, SRCN[1])
box(METAL2, first_a, OUTP[0], RIGHT, OUTP[1])
box(METAL2, first_a, OUTN[0], RIGHT, OUTN[1])
box(METAL2, LEFT, SIG[0], PATTERN.rindex("A") * PITCH + 1.03, SIG[1])
box(METAL2, LEFT, REF[0], PATTERN.rindex("B") * PITCH + 1.03, REF[1])

# loads, split and interleaved
for offset, bus in ((-6.6, OUTP), (-2.2, OUTN), (2.2, OUTN), (6.6, OUTP)):
    x = CENTER + offset
    place("rppd", {"w": "3u", "l": "8.6u", "b": 0}, x - 1.5, LOAD_Y)
    box(METAL1, x - 0.35, bus[0], x + 0.35, LOAD_Y - 0.13)
    vias(VIA1, x - 0.35, bus[0] + 0.05, x + 0.35, bus[1] - 0.05)

box(METAL1, LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
box(METAL2, LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
vias(VIA1, LEFT + 0.2, VDD_RAIL[0] + 0.1, RIGHT - 0.2, VDD_RAIL[1] - 0.1)

# tails, split and interleaved
# the source drops run on metal4 to keep their crossings with the gate buses small
for offset, source in ((-9.0, SRCP), (-3.0, SRCN), (3.0, SRCN), (9.0, SRCP)):
    x = CENTER + offset
    place("rppd", {"w": "5u", "l": "2.2u", "b": 0}, x - 2.5, TAIL_Y)
    stack("Metal1", "Metal4", x, TAIL_Y + 2.48, columns=3, rows=1)
    stack("Metal2", "Metal4", x, sum(source) / 2, columns=2, rows=2)
    bottom = DEGEN_STACK_Y - 0.35 if offset == CAP_DROP else TAIL_Y + 2.3
    box(METAL4, x - 0.3, bottom, x + 0.3, source[1])

box(METAL1, LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
box(METAL2, LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
vias(VIA1, LEFT + 0.2, VSS_RAIL[0] + 0.1, RIGHT - 0.2, VSS_RAIL[1] - 0.1)

# r-c degeneration between the sources
place("rppd", {"w": "10u", "l": "2.2u", "b": 0}, CENTER - 5.0, DEGEN_Y)
stack("Metal1", "Metal4", CENTER, DEGEN_Y + 2.48, columns=3, rows=1)
stack("Metal2", "Metal4", CENTER, sum(SRCP) / 2, columns=2, rows=2)
box(METAL4, CENTER - 0.3, DEGEN_Y + 2.3, CENTER + 0.3, SRCP[1])

box(METAL1, CENTER - 0.35, DEGEN_STACK_Y, CENTER + 0.35, DEGEN_Y - 0.13)
stack("Metal1", "TopMetal1", CENTER, DEGEN_STACK_Y)
place("cmim", {"w": "26u", "l": "26u"}, CENTER - CAP_SIDE / 2, CAP_TOP - CAP_SIDE)
box(TOPMETAL1, CENTER - 1.05, CAP_TOP - 0.6, CENTER + 1.05, DEGEN_STACK_Y)

# the bottom plate takes srcn from the drop of the left inner tail
stack("Metal4", "Metal5", CENTER + CAP_DROP, DEGEN_STACK_Y)
box(METAL5, CENTER + CAP_DROP - 0.35, CAP_TOP - 0.3, CENTER + CAP_DROP + 0.35, DEGEN_STACK_Y + 0.3)

# ports
pin("VDD", LEFT, VDD_RAIL[0], LEFT + 2.0, VDD_RAIL[1])
pin("VSS", LEFT, VSS_RAIL[0], LEFT + 2.0, VSS_RAIL[1])
pin("SIG", LEFT, SIG[0], LEFT + 1.0, SIG[1])
pin("REF", LEFT, REF[0], LEFT + 1.0, REF[1])
pin("OUTP", RIGHT - 1.0, OUTP[0], RIGHT, OUTP[1])
pin("OUTN", RIGHT - 1.0, OUTN[0], RIGHT, OUTN[1])

layout.write(output)
