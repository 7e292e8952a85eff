import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("ldo_divider")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
METAL5 = layout.layer(67, 0)
TOPMETAL1 = layout.layer(126, 0)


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


def wire(x, y1, y2):
    rect(METAL1, x - 0.15, y1, x + 0.15, y2)


def via(x, y):
    rect(METAL1, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    rect(METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stub(x, head, track):
    wire(x, head, track)
    via(x, track)


# rows and columns
VSS_RAIL = (0.0, 1.2)
RES_X = 1.6
RES_Y = 3.8
RES_PITCH = 2.0
TRACKS = {"bottom": (RES_Y - 1.0, RES_Y - 1.8), "top": (RES_Y + 11.2, RES_Y + 12.0)}
HEADS = {"bottom": RES_Y - 0.43, "top": RES_Y + 10.43}
VDD_BUS = RES_Y + 12.8
CAP = 52.0
CAP_X = 1.0
CAP_Y = 18.0
STACK_X = 55.2
FILTER_X = 57.2
FILTER_Y = 7.0
FILTER_PITCH = 1.6
SWITCH_X = 58.4
SWITCH_Y = 2.0
WIDTH = 67.0
VREFF_BUS = SWITCH_Y + 0.5
ENB_BUS = SWITCH_Y + 1.9
VREF_BUS = SWITCH_Y + 3.3

# divider, twelve bottom and eleven top units interleaved, a dummy at each end
# The top units sit at the odd places, the bottom units at the even ones, so both
# strings share one centre. Each string runs as a serpentine on its own pair of
# metal2 tracks, the top string on the inner ones.
units = ["D"] + ["B" if place_index % 2 == 0 else "T" for place_index in range(23)] + ["D"]
centres = []
for index, role in enumerate(units):
    x = RES_X + index * RES_PITCH
    place("rppd", {"w": "1u", "l": "10u", "b": "0"}, x, RES_Y)
    centres.append(x + 0.5)
    if role == "D":
        rect(METAL1, x + 0.02, VSS_RAIL[1] - 0.2, x + 0.98, HEADS["top"])


def link(first, second, side, inner):
    track = TRACKS[side][0 if inner else 1]
    for index in (first, second):
        stub(centres[index + 1], HEADS[side] + (0.3 if side == "bottom" else -0.3), track)
    rect(METAL2, centres[first + 1] - 0.15, track - 0.2, centres[second + 1] + 0.15, track + 0.2)


for step in range(10):
    link(2 * step + 1, 2 * step + 3, "top" if step % 2 == 0 else "bottom", True)
for step in range(11):
    link(2 * step, 2 * step + 2, "top" if step % 2 == 0 else "bottom", False)

# fb joins the two strings at the left end, vdd and vss leave at the right end
link(0, 1, "bottom", True)
rect(METAL2, 0, TRACKS["bottom"][0] - 0.2, centres[1], TRACKS["bottom"][0] + 0.2)
stub(centres[22], HEADS["top"] - 0.3, VDD_BUS)
rect(METAL2, 0, VDD_BUS - 0.2, centres[22] + 0.15, VDD_BUS + 0.2)
wire(centres[23], VSS_RAIL[1] - 0.2, HEADS["bottom"] + 0.3)

# reference filter, six segments in a serpentine, vref in at the right end
segments = [FILTER_X + index * FILTER_PITCH for index in range(6)]
for x in segments:
    place("rhigh", {"w": "0.5u", "l": "32u", "b": "0"}, x, FILTER_Y)
for index in range(5):
    y = FILTER_Y + 32.15 if index % 2 == 0 else FILTER_Y - 0.41
    rect(METAL1, segments[index] + 0.02, y, segments[index + 1] + 0.48, y + 0.26)
stub(segments[-1] + 0.25, FILTER_Y - 0.15, VREF_BUS)
rect(METAL2, segments[-1] + 0.1, VREF_BUS - 0.2, WIDTH, VREF_BUS + 0.2)
stub(segments[0] + 0.25, FILTER_Y - 0.15, VREFF_BUS)

# discharge switch, drain straight up to the vreff bus, gate contacted above
place("nmos", {"model": "sg13_lv_nmos", "w": "1u", "l": "0.13u", "ng": "1"}, SWITCH_X, SWITCH_Y)
wire(SWITCH_X + 0.15, VSS_RAIL[1] - 0.2, SWITCH_Y)
via(SWITCH_X + 0.66, VREFF_BUS)
enb_x = SWITCH_X + 0.405
rect(POLY, SWITCH_X + 0.34, SWITCH_Y + 1.0, SWITCH_X + 0.47, ENB_BUS)
rect(POLY, enb_x - 0.15, ENB_BUS - 0.15, enb_x + 0.15, ENB_BUS + 0.15)
rect(CONT, enb_x - 0.08, ENB_BUS - 0.08, enb_x + 0.08, ENB_BUS + 0.08)
via(enb_x, ENB_BUS)
rect(METAL2, enb_x - 0.15, ENB_BUS - 0.2, WIDTH, ENB_BUS + 0.2)

# filter capacitor, bottom plate down to the rail beside the divider
place("cmim", {"w": f"{CAP}u", "l": f"{CAP}u"}, CAP_X, CAP_Y)
place("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5",
                    "vn_columns": 6, "vn_rows": 2}, 52.5, 0.6)
rect(METAL5, 51.4, 0.29, 53.6, CAP_Y - 0.3)

# vreff up beside the capacitor to its top plate
rect(METAL2, STACK_X - 0.2, VREFF_BUS - 0.2, WIDTH, VREFF_BUS + 0.2)
rect(METAL2, STACK_X - 0.2, VREFF_BUS - 0.2, STACK_X + 0.2, CAP_Y + 2.0)
place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                    "vt1_columns": 2, "vt1_rows": 2}, STACK_X, CAP_Y + 2.0)
rect(TOPMETAL1, CAP_X + CAP - 1.0, CAP_Y + 0.95, STACK_X + 1.05, CAP_Y + 3.05)

# vss rail over a substrate tie row
place("ptap1", {"w": f"{WIDTH - 0.4:.2f}u", "l": "0.78u"}, 0.2, 0.21)
rect(METAL1, 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
rect(METAL2, 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
cuts(VIA1, 0.2, VSS_RAIL[0] + 0.2, WIDTH - 0.2, VSS_RAIL[1] - 0.2)

# ports
pin("VSS", 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
pin("VDD", 0, VDD_BUS - 0.5, 1.0, VDD_BUS + 0.5)
pin("FB", 0, TRACKS["bottom"][0] - 0.5, 1.0, TRACKS["bottom"][0] + 0.5)
pin("VREFF", WIDTH - 1.0, VREFF_BUS - 0.5, WIDTH, VREFF_BUS + 0.5)
pin("ENB", WIDTH - 1.0, ENB_BUS - 0.5, WIDTH, ENB_BUS + 0.5)
pin("VREF", WIDTH - 1.0, VREF_BUS - 0.5, WIDTH, VREF_BUS + 0.5)

layout.write(output)
