import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("dcoc_sink")

ACTIV = layout.layer(1, 0)
GATPOLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
METAL1_PIN = layout.layer(8, 2)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
NWELL = layout.layer(31, 0)


def device(name, params, x=0.0, y=0.0, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


def box(layer, left, bottom, right, top_edge):
    top.shapes(layer).insert(pya.DBox(left, bottom, right, top_edge))


def via(x, y, columns=1):
    device("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2",
                         "vn_columns": columns, "vn_rows": 1}, x, y)


def pin(layer, name, left, bottom, right, top_edge):
    box(layer, left, bottom, right, top_edge)
    top.shapes(layer).insert(pya.DText(name, (left + right) / 2, (bottom + top_edge) / 2))


# sink, four 4 um fingers, active at the origin
# The two inner strips are the drain, so IN sees two strips and the source three.
device("nmos", {"model": "sg13_lv_nmos", "w": "16u", "l": "0.5u", "ng": "4"})
FINGER_PITCH = 0.88
strips = [0.07 + FINGER_PITCH * k for k in range(5)]
drains = strips[1::2]
sources = strips[0::2]

# drain bar on top of the sink
for x in drains:
    box(METAL1, x, 4.0, x + 0.16, 4.52)
box(METAL1, drains[0], 4.22, drains[-1] + 0.16, 4.52)
via(1.91, 4.37, columns=2)

# gate bar below the sink, out to CTRL on metal2
box(GATPOLY, 0.34, -0.57, 3.48, -0.18)
for x in drains:
    box(CONT, x, -0.48, x + 0.16, -0.32)
    box(METAL1, x - 0.07, -0.555, x + 0.23, -0.245)
    via(x + 0.08, -0.40)
box(METAL2, -1.38, -0.50, drains[-1] + 0.23, -0.30)
pin(METAL2_PIN, "CTRL", -1.38, -0.50, -0.9, -0.30)

# source strips down to the degeneration
for x in sources:
    box(METAL1, x, -1.0, x + 0.16, 0.0)
box(METAL1, sources[0], -1.30, 6.58, -1.00)

# degeneration beside the sink, its bottom head on the source bar
device("rppd", {"w": "2u", "l": "3u", "b": "0"}, 4.6, -0.87)
box(METAL1, 6.40, 2.26, 7.44, 2.56)

# substrate ring around sink and degeneration
RING = 0.78
ring_left, ring_right = -0.60 - RING, 7.30 + RING
ring_bottom, ring_top = -1.98 - RING, 5.00 + RING
device("ptap1", {"w": f"{RING}u", "l": f"{ring_top - ring_bottom:.2f}u"}, ring_left, ring_bottom)
device("ptap1", {"w": f"{RING}u", "l": f"{ring_top - ring_bottom:.2f}u"}, ring_right - RING, ring_bottom)
device("ptap1", {"w": f"{ring_right - ring_left - 2 * RING:.2f}u", "l": f"{RING}u"}, ring_left + RING, ring_bottom)
device("ptap1", {"w": f"{ring_right - ring_left - 2 * RING:.2f}u", "l": f"{RING}u"}, ring_left + RING, ring_top - RING)
box(METAL1, ring_left, ring_bottom, ring_left + RING, ring_top)
box(METAL1, ring_right - RING, ring_bottom, ring_right, ring_top)
box(METAL1, ring_left, ring_bottom, ring_right, ring_bottom + RING)
box(METAL1, ring_left, ring_top - RING, ring_right, ring_top)
pin(METAL1_PIN, "VSS", 2.0, ring_bottom + 0.1, 3.0, ring_bottom + RING - 0.1)

# 20 uA source above IN, turned so that its drain strip faces the sink
SOURCE_X, SOURCE_Y = 9.0, 6.9
device("pmos", {"model": "sg13_lv_pmos", "w": "10u", "l": "2u", "ng": "1"}, SOURCE_X, SOURCE_Y, rotation=1)
left = SOURCE_X - 10.0

# source gate contacts at its left end
box(GATPOLY, left - 0.90, SOURCE_Y + 0.34, left - 0.10, SOURCE_Y + 2.34)
for k in range(5):
    y = SOURCE_Y + 0.52 + 0.36 * k
    box(CONT, left - 0.75, y, left - 0.59, y + 0.16)
box(METAL1, left - 0.80, SOURCE_Y + 0.47, left - 0.54, SOURCE_Y + 2.17)
pin(METAL1_PIN, "PBIAS", left - 0.80, SOURCE_Y + 0.47, left - 0.54, SOURCE_Y + 2.17)

# well ties and VDD
device("ntap1", {"w": "10u", "l": "1u"}, left, SOURCE_Y + 3.4)
box(NWELL, left - 0.31, SOURCE_Y - 0.31, SOURCE_X + 0.31, SOURCE_Y + 4.64)
box(METAL1, left, SOURCE_Y + 2.45, SOURCE_X, SOURCE_Y + 4.4)
pin(METAL1_PIN, "VDD", 3.5, SOURCE_Y + 3.5, 4.5, SOURCE_Y + 4.3)

# IN, from the sink drain bar to the source drain strip
via(1.91, SOURCE_Y + 0.15, columns=2)
box(METAL2, 1.81, 4.27, 2.01, SOURCE_Y + 0.25)
pin(METAL2_PIN, "IN", 1.81, 5.2, 2.01, 5.6)

layout.write(output)
