import os

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("frontend")

METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
METAL3 = layout.layer(30, 0)
METAL3_PIN = layout.layer(30, 2)
METAL4 = layout.layer(50, 0)
METAL5 = layout.layer(67, 0)
VIA1 = layout.layer(19, 0)
VIA2 = layout.layer(29, 0)
VIA3 = layout.layer(49, 0)
VIA4 = layout.layer(66, 0)
TOPMETAL1 = layout.layer(126, 0)
LAYERS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5}
CUTS = {("Metal1", "Metal2"): VIA1, ("Metal2", "Metal3"): VIA2, ("Metal3", "Metal4"): VIA3,
        ("Metal4", "Metal5"): VIA4}
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def leaf(name, x, y, mirror=False):
    """The drawn cell from its own GDS, placed with its port labels removed so that only the top names nets.

    A mirrored cell is flipped about its bottom edge, so its top lies at y.
    """
    cell = layout.cell(name)
    if cell is None:
        source = pya.Layout()
        source.read(os.path.join(os.path.dirname(output), f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        for index in layout.layer_indexes():
            for child in [cell.cell_index()] + list(cell.called_cells()):
                shapes = layout.cell(child).shapes(index)
                for text in [shape for shape in shapes.each() if shape.is_text()]:
                    shapes.erase(text)
    flip = pya.DTrans.M0 if mirror else pya.DTrans.R0
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(flip, pya.DVector(x, y))))


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYERS.get(layer, layer)).insert(pya.DBox(x1, y1, x2, y2))


def via(bottom, top_layer, x1, y1, x2, y2):
    """Cuts on a 0.48 um pitch filling the box, with every metal between drawn over it."""
    layers = ORDER[ORDER.index(bottom):ORDER.index(top_layer) + 1]
    for layer in layers:
        box(layer, x1, y1, x2, y2)
    columns = max(1, int((x2 - x1 - 0.29) // 0.48) + 1)
    rows = max(1, int((y2 - y1 - 0.29) // 0.48) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * 0.24
    y0 = (y1 + y2) / 2 - (rows - 1) * 0.24
    for lower, upper in zip(layers, layers[1:]):
        for i in range(columns):
            for j in range(rows):
                cx, cy = x0 + i * 0.48, y0 + j * 0.48
                box(CUTS[(lower, upper)], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def stack(bottom, top_layer, x, y, columns=2, rows=2):
    """The kit's via stack centred on x, y, for the thick top metal."""
    cell = layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top_layer,
                                                         "vn_columns": columns, "vn_rows": rows,
                                                         "vt1_columns": 2, "vt1_rows": 2})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def pin(layer, pin_layer, name, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    box(pin_layer, x1, y1, x2, y2)
    top.shapes(pin_layer).insert(pya.DText(name, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def label(layer, name, x, y):
    top.shapes(LAYERS[layer]).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


# rows: signal path at the bottom, low-pass pair in the middle, bias and ota on top
TOP_ROW = 60.6
MIDDLE_ROW = 27.5
LOWPASS_HEIGHT = 28.85
MIDDLE_TOP = MIDDLE_ROW + LOWPASS_HEIGHT

leaf("dcoc_sink", 1.55, 0.0)
leaf("tia", 20.0, 0.0)
leaf("s2d", 37.24, 6.0)
leaf("tia_replica", 20.0, 13.5)
leaf("lowpass", -1.0, MIDDLE_TOP, mirror=True)
leaf("lowpass", 32.0, MIDDLE_TOP, mirror=True)
leaf("bias", -9.0, TOP_ROW)
leaf("dcoc_ota", 46.6, TOP_ROW)

# local supply filters right of the s2d: two units for the tia, one for the replica
UNIT_X = 72.0
UNIT_Y = {"tia_low": -33.0, "tia_high": -10.5, "replica": 17.5}
UNIT_BUS = (19.73, 21.38)
UNIT_PAD = (11.97, 17.04)
for y in UNIT_Y.values():
    leaf("supply_filter", UNIT_X, y)

# lanes down the left edge on metal4
VSS_LANE = (-8.6, -7.6)
VDD_LANE = (-7.0, -6.0)
CTRL_LANE = (-5.4, -5.0)
PBIAS_LANE = (-4.4, -4.0)

# in: left edge, sink and source drains, tia gate
box("Metal2", -9.0, 4.9, 13.86, 5.3)
pin("Metal2", METAL2_PIN, "IN", -9.0, 4.9, -8.4, 5.3)

# tia_out: out bus to the s2d input, and up between the replica and the s2d to the averaging low-pass
box("Metal2", 32.1, 4.8, 35.74, 5.2)
via("Metal1", "Metal2", 32.1, 4.8, 32.5, 5.2)
via("Metal2", "Metal4", 33.3, 4.8, 33.7, 5.2)
box("Metal4", 33.3, 4.8, 33.7, 27.3)
via("Metal3", "Metal4", 33.3, 26.9, 33.7, 27.3)
box("Metal3", 32.3, 26.9, 33.7, 27.3)
box("Metal3", 32.3, 26.9, 32.7, 28.2)
via("Metal2", "Metal3", 32.3, 27.8, 32.7, 28.2)
label("Metal2", "tia_out", 34.0, 5.0)

# replica_out: replica out bus to the reference low-pass
via("Metal1", "Metal4", 27.0, 18.3, 27.4, 18.7)
box("Metal4", 27.0, 18.3, 27.4, 26.6)
via("Metal3", "Metal4", 27.0, 26.2, 27.4, 26.6)
box("Metal3", -0.7, 26.2, 27.4, 26.6)
box("Metal3", -0.7, 26.2, -0.3, 28.2)
via("Metal2", "Metal3", -0.7, 27.8, -0.3, 28.2)

# ref: reference low-pass to the s2d and to the ota, in the gap between the two low-pass cells
via("Metal2", "Metal3", 29.3, 27.8, 29.7, 28.2)
box("Metal3", 29.3, 27.8, 31.2, 28.2)
box("Metal4", 30.8, 2.6, 31.2, 57.3)
via("Metal3", "Metal4", 30.8, 27.8, 31.2, 28.2)
via("Metal3", "Metal4", 30.8, 2.6, 31.2, 3.0)
box("Metal3", 30.8, 2.6, 35.74, 3.0)
via("Metal2", "Metal3", 35.1, 2.6, 35.5, 3.0)
via("Metal3", "Metal4", 30.8, 56.9, 31.2, 57.3)
box("Metal3", 30.8, 56.9, 83.9, 57.3)
box("Metal4", 83.5, 56.9, 83.9, TOP_ROW + 0.7)
via("Metal3", "Metal4", 83.5, 56.9, 83.9, 57.3)
via("Metal2", "Metal4", 83.5, TOP_ROW + 0.3, 83.9, TOP_ROW + 0.7)

# avg: averaging low-pass to the ota, up its right side
via("Metal2", "Metal3", 62.3, 27.8, 62.7, 28.2)
box("Metal3", 62.3, 27.8, 64.7, 28.2)
box("Metal4", 64.3, 27.8, 64.7, 59.7)
via("Metal3", "Metal4", 64.3, 27.8, 64.7, 28.2)
via("Metal3", "Metal4", 64.3, 59.3, 64.7, 59.7)
box("Metal3", 64.3, 59.3, 82.3, 59.7)
box("Metal4", 81.9, 59.3, 82.3, TOP_ROW + 0.7)
via("Metal3", "Metal4", 81.9, 59.3, 82.3, 59.7)
via("Metal2", "Metal4", 81.9, TOP_ROW + 0.3, 82.3, TOP_ROW + 0.7)

# ctrl: ota output down the left edge to the sink gate
via("Metal2", "Metal4", 85.1, TOP_ROW + 0.3, 85.5, TOP_ROW + 0.7)
box("Metal4", 85.1, 57.7, 85.5, TOP_ROW + 0.7)
via("Metal3", "Metal4", 85.1, 57.7, 85.5, 58.1)
box("Metal3", CTRL_LANE[0], 57.7, 85.5, 58.1)
box("Metal4", CTRL_LANE[0], -0.6, CTRL_LANE[1], 58.1)
via("Metal3", "Metal4", CTRL_LANE[0], 57.7, CTRL_LANE[1], 58.1)
via("Metal3", "Metal4", CTRL_LANE[0], -0.6, CTRL_LANE[1], -0.2)
box("Metal3", CTRL_LANE[0], -0.6, 0.65, -0.2)
box("Metal2", 0.17, -0.6, 0.65, -0.2)
via("Metal2", "Metal3", 0.21, -0.6, 0.61, -0.2)
label("Metal3", "ctrl", -2.0, -0.4)

# pbias: bias output down the left edge to the 20 uA source gate
via("Metal2", "Metal4", 29.6, TOP_ROW + 0.3, 30.0, TOP_ROW + 0.7)
box("Metal4", 29.6, 58.5, 30.0, TOP_ROW + 0.7)
via("Metal3", "Metal4", 29.6, 58.5, 30.0, 58.9)
box("Metal3", PBIAS_LANE[0], 58.5, 30.0, 58.9)
box("Metal4", PBIAS_LANE[0], 8.0, PBIAS_LANE[1], 58.9)
via("Metal3", "Metal4", PBIAS_LANE[0], 58.5, PBIAS_LANE[1], 58.9)
via("Metal3", "Metal4", PBIAS_LANE[0], 8.0, PBIAS_LANE[1], 8.4)
box("Metal3", PBIAS_LANE[0], 8.0, 0.01, 8.4)
via("Metal1", "Metal3", -0.45, 8.0, 0.01, 8.4)

# nbias: bias to the ota tail, across the gap between them
via("Metal2", "Metal3", 43.9, TOP_ROW + 9.14, 44.3, TOP_ROW + 9.54)
box("Metal3", 43.9, TOP_ROW + 4.5, 44.3, TOP_ROW + 9.54)
box("Metal3", 43.9, TOP_ROW + 4.5, 47.3, TOP_ROW + 4.9)
via("Metal2", "Metal3", 46.9, TOP_ROW + 4.5, 47.3, TOP_ROW + 4.9)

# vlocal: tia rail up to metal5, east over the s2d to both tia filter units and up to
# the averaging low-pass
for x in (14.0, 18.0, 22.0, 26.0):
    via("Metal1", "Metal5", x, 10.3, x + 1.0, 11.1)
box("Metal5", 13.5, 9.6, 76.0, 11.7)
via("Metal3", "Metal5", 73.8, 9.4, 75.8, 10.7)
box("Metal4", 73.8, UNIT_Y["tia_low"] + UNIT_BUS[0] + 0.15, 75.8, 10.7)
via("Metal3", "Metal4", 73.8, UNIT_Y["tia_low"] + UNIT_BUS[0] + 0.15, 75.8, UNIT_Y["tia_low"] + UNIT_BUS[1] - 0.15)
box("Metal4", 70.0, 9.6, 71.0, MIDDLE_TOP - 14.0)
via("Metal4", "Metal5", 70.0, 9.6, 71.0, 11.7)
via("Metal4", "Metal5", 70.0, MIDDLE_TOP - 17.0, 71.0, MIDDLE_TOP - 14.0)
box("Metal5", 60.25, MIDDLE_TOP - 17.0, 71.0, MIDDLE_TOP - 14.0)
label("Metal5", "vlocal", 40.0, 10.6)

# vlocal_rep: replica rail up to metal5, west to the reference low-pass and east to its filter unit
for x in (13.5, 17.5, 21.5, 25.0):
    via("Metal1", "Metal5", x, 23.8, x + 1.0, 24.6)
box("Metal5", -3.5, 23.3, 76.0, 24.7)
box("Metal5", -3.5, 23.3, -2.0, MIDDLE_TOP - 14.0)
box("Metal5", -3.5, MIDDLE_TOP - 17.0, 0.0, MIDDLE_TOP - 14.0)
replica_bus = (UNIT_Y["replica"] + UNIT_BUS[0], UNIT_Y["replica"] + UNIT_BUS[1])
box("Metal5", 74.0, 23.3, 76.0, replica_bus[1])
via("Metal3", "Metal5", 74.0, replica_bus[0] + 0.15, 76.0, replica_bus[1] - 0.15)
label("Metal5", "vlocal_rep", 40.0, 24.0)

# vdd to the filter units: thick top metal from the left lane, down to a metal4 spine
stack("Metal4", "TopMetal1", -6.5, 16.0)
box(TOPMETAL1, -7.55, 14.0, 79.05, 18.0)
stack("Metal4", "TopMetal1", 78.0, 16.0)
box("Metal4", 77.0, UNIT_Y["tia_low"] + UNIT_PAD[0], 79.0, UNIT_Y["replica"] + UNIT_PAD[1])
for y in UNIT_Y.values():
    via("Metal3", "Metal4", 77.0, y + UNIT_PAD[0] + 0.1, 79.0, y + UNIT_PAD[1] - 0.1)

# vss to the filter units from the right end of the s2d rail
box("Metal2", 69.0, -2.4, 73.2, -1.2)
via("Metal2", "Metal4", 72.2, -2.4, 73.2, -1.2)
box("Metal4", 72.2, UNIT_Y["tia_low"], 73.2, UNIT_Y["replica"] + 1.0)
for y in UNIT_Y.values():
    via("Metal1", "Metal4", 72.2, y + 0.1, 73.2, y + 0.9)

# vss: left lane, straps on metal3 over each row's rail
box("Metal4", VSS_LANE[0], -2.7, VSS_LANE[1], TOP_ROW + 1.0)
box("Metal3", VSS_LANE[0], -2.7, 36.74, -1.5)
via("Metal3", "Metal4", VSS_LANE[0], -2.7, VSS_LANE[1], -1.5)
for x in (2.0, 8.0):
    via("Metal1", "Metal3", x, -2.7, x + 0.7, -2.05)
for x in (14.0, 29.0):
    box("Metal3", x, -2.7, x + 1.0, 0.73)
    via("Metal1", "Metal3", x, 0.05, x + 1.0, 0.73)
via("Metal2", "Metal3", 34.84, -2.4, 36.64, -1.5)
box("Metal3", VSS_LANE[0], 13.55, 27.4, 14.25)
via("Metal3", "Metal4", VSS_LANE[0], 13.55, VSS_LANE[1], 14.25)
for x in (14.0, 25.0):
    via("Metal1", "Metal3", x, 13.55, x + 1.0, 14.25)
box("Metal3", VSS_LANE[0], MIDDLE_TOP - 1.1, 63.0, MIDDLE_TOP - 0.1)
via("Metal3", "Metal4", VSS_LANE[0], MIDDLE_TOP - 1.1, VSS_LANE[1], MIDDLE_TOP - 0.1)
for x in (1.0, 15.0, 27.0, 34.0, 48.0, 60.0):
    via("Metal1", "Metal3", x, MIDDLE_TOP - 1.1, x + 1.0, MIDDLE_TOP - 0.1)
via("Metal1", "Metal4", VSS_LANE[0], TOP_ROW + 0.1, VSS_LANE[1], TOP_ROW + 1.1)
box("Metal4", 47.6, MIDDLE_TOP - 1.1, 48.4, TOP_ROW + 1.1)
via("Metal3", "Metal4", 47.6, MIDDLE_TOP - 1.1, 48.4, MIDDLE_TOP - 0.1)
via("Metal1", "Metal4", 47.6, TOP_ROW + 0.1, 48.4, TOP_ROW + 1.1)
pin("Metal3", METAL3_PIN, "VSS", VSS_LANE[0], -2.7, VSS_LANE[1], -1.5)

# vdd: left lane, straps on metal3 over each rail
box("Metal4", VDD_LANE[0], 10.25, VDD_LANE[1], TOP_ROW + 74.9)
box("Metal3", VDD_LANE[0], 10.25, 11.5, 11.15)
via("Metal3", "Metal4", VDD_LANE[0], 10.25, VDD_LANE[1], 11.15)
for x in (3.0, 8.0):
    via("Metal1", "Metal3", x, 10.35, x + 1.0, 11.05)
box("Metal3", VDD_LANE[0], 24.95, 36.74, 25.85)
via("Metal3", "Metal4", VDD_LANE[0], 24.95, VDD_LANE[1], 25.85)
via("Metal2", "Metal3", 34.84, 24.95, 36.64, 25.8)
via("Metal1", "Metal4", VDD_LANE[0], TOP_ROW + 44.5, VDD_LANE[1], TOP_ROW + 45.5)
box("Metal3", VDD_LANE[0], TOP_ROW + 73.7, 48.6, TOP_ROW + 74.9)
via("Metal3", "Metal4", VDD_LANE[0], TOP_ROW + 73.7, VDD_LANE[1], TOP_ROW + 74.9)
via("Metal1", "Metal3", 46.7, TOP_ROW + 73.7, 48.5, TOP_ROW + 74.9)
pin("Metal3", METAL3_PIN, "VDD", VDD_LANE[0], TOP_ROW + 73.7, VDD_LANE[1], TOP_ROW + 74.9)

# ibias at the left edge, outputs as an equal pair at the right end of the signal row
pin("Metal2", METAL2_PIN, "IBIAS", -9.0, TOP_ROW + 3.28, -8.0, TOP_ROW + 4.28)
box("Metal2", 68.54, 12.0, 71.54, 12.7)
box("Metal2", 68.54, 14.7, 71.54, 15.4)
pin("Metal2", METAL2_PIN, "OUTP", 70.94, 12.0, 71.54, 12.7)
pin("Metal2", METAL2_PIN, "OUTN", 70.94, 14.7, 71.54, 15.4)

layout.write(output)
