import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("gmzt_rail")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
VIA3 = layout.layer(49, 0)
METAL4 = layout.layer(50, 0)
METAL4_PIN = layout.layer(50, 2)
METAL5 = layout.layer(67, 0)
TOPMETAL1 = layout.layer(126, 0)
NWELL = layout.layer(31, 0)

# routing shapes by net, for the clash check at the end
routes = []


def rect(layer, x1, y1, x2, y2, net=None):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer).insert(box)
    if net is not None:
        routes.append((layer, net, box))


def place(name, params, x, y, rotate=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DCplxTrans(1, 90 if rotate else 0, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def boxes(device, layer):
    cell, trans = device
    found = {shape.dbbox().transformed(trans) for shape in cell.shapes(layer).each()}
    return sorted(found, key=lambda found_box: (found_box.left, found_box.bottom))


def cuts(layer, x1, y1, x2, y2, size=0.19, space=0.29):
    columns = max(1, int((x2 - x1 - size) // (size + space)) + 1)
    rows = max(1, int((y2 - y1 - size) // (size + space)) + 1)
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def stack(bottom, top_layer, x, y, columns=2, rows=2):
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows}
    if top_layer == "TopMetal1":
        params.update({"vt1_columns": 2, "vt1_rows": 2})
    place("via_stack", params, x, y)


def via1(x, y, net):
    rect(METAL1, x - 0.15, y - 0.25, x + 0.15, y + 0.25, net)
    rect(METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25, net)
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y, net):
    rect(METAL2, x - 0.2, y - 0.25, x + 0.2, y + 0.25, net)
    rect(METAL3, x - 0.2, y - 0.25, x + 0.2, y + 0.25, net)
    rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pin(layer, pin_layer, name, x1, y1, x2, y2):
    rect(layer, x1, y1, x2, y2, name)
    rect(pin_layer, x1, y1, x2, y2)
    top.shapes(pin_layer).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


# outline, rails and bands from the bottom: decoupling and divider, nmos rows, pmos rows
WIDTH = 50.4
VSS_RAIL = (0.0, 1.2)
DECAP_X = 0.6
FINGER = 17.95
DECAP_FINGERS = 10
DECAP_LOW = 1.8
DECAP_HIGH = DECAP_LOW + FINGER + 0.78
TIE_Y = DECAP_HIGH + FINGER + 0.6
VSS_STRIP = (TIE_Y - 0.18, TIE_Y + 1.02)
RES_X = 36.4
RES_PITCH = 1.6
RES_Y = 3.0
RES_LENGTH = 27.5
VST_COLUMN = (48.8, WIDTH)
PITCH = 0.8
CLEAR = 0.95


# devices and their terminals
# Each terminal leaves its device up or down on metal1 to a metal2 bus in the channel
# on that side, except the first nmos row's sources, which go down to the vss strip, and
# the pmos sources, which go up to the well tie row or the vddh rail. Gates of 0.5 um or
# more are contacted in their middle, shorter ones on a poly pad beside their bus.
class Device:
    def __init__(self, kind, w, l, x, row, nets, sides):
        self.kind, self.w, self.l, self.x, self.row = kind, w, l, x, row
        self.nets = dict(zip("sdg", nets))
        self.sides = dict(zip("sdg", sides))

    def terminal_x(self, terminal):
        return {"s": self.x + 0.15, "d": self.x + self.l + 0.53, "g": self.x + 0.34 + self.l / 2}[terminal]


devices = []


def add(kind, w, l, x, row, nets, sides):
    devices.append(Device(kind, w, l, x, row, nets, sides))


# nmos row 1, sources on the vss strip
add("nmos", 0.5, 0.13, 1.0, "n1", ("VSS", "enb", "EN"), ("down", "up", "up"))
add("nmos", 2, 0.13, 2.6, "n1", ("VSS", "VST", "enb"), ("down", "up", "up"))
add("nmos", 2, 2, 4.4, "n1", ("VSS", "biassw", "IBIAS"), ("down", "up", "up"))
add("nmos", 4, 2, 7.8, "n1", ("VSS", "ctailsw", "IBIAS"), ("down", "up", "up"))
add("nmos", 1, 8, 11.2, "n1", ("VSS", "ncas", "ncas"), ("down", "up", "up"))
add("nmos", 4, 4, 20.6, "n1", ("VSS", "copyc", "na"), ("down", "up", "up"))
add("nmos", 4, 4, 26.0, "n1", ("VSS", "na", "na"), ("down", "up", "up"))
add("nmos", 4, 4, 31.4, "n1", ("VSS", "nb", "nb"), ("down", "up", "up"))
add("nmos", 4, 4, 36.8, "n1", ("VSS", "downc", "nb"), ("down", "up", "up"))

# nmos row 2: enable switches, the ceiling's pair in common centroid, the cascodes
add("nmos", 1, 0.13, 4.0, "n2", ("biassw", "pbias", "EN"), ("down", "up", "up"))
add("nmos", 1, 0.13, 7.4, "n2", ("ctailsw", "ctail", "EN"), ("down", "up", "up"))
for index, role in enumerate("ABBA"):
    x = 9.7 + index * 3.4
    if role == "A":
        add("nmos", 4, 2, x, "n2", ("ctail", "cref", "VREF"), ("up", "up", "down"))
    else:
        add("nmos", 4, 2, x, "n2", ("ctail", "cw", "fbc"), ("up", "up", "down"))
add("nmos", 4, 1, 23.4, "n2", ("copyc", "up", "ncas"), ("down", "up", "down"))
add("nmos", 4, 1, 42.2, "n2", ("downc", "gate", "ncas"), ("down", "up", "down"))

# pmos row 1: the input pairs in common centroid with a dummy at each end, then the tails
# Every terminal but the sources of the tails and dummies leaves downwards, so the well
# tie row can run right above the row.
PAIR_X = 1.0
PAIR_PITCH = 3.2
pair_nets = {"SH": ("taila", "nb", "SENSEHI"), "TH": ("taila", "na", "TAPHI"),
             "SL": ("tailb", "na", "SENSELO"), "TL": ("tailb", "nb", "TAPLO")}
for index, role in enumerate(["D", "SH", "TH", "SL", "TL", "TL", "SL", "TH", "SH", "D"]):
    x = PAIR_X + index * PAIR_PITCH
    if role == "D":
        add("pmos", 8, 2, x, "p1", ("VDDH", "VDDH", "VDDH"), ("up", "up", "down"))
    else:
        source, drain, gate = pair_nets[role]
        add("pmos", 8, 2, x, "p1", (source, drain, gate), ("down", "down", "down"))
TAIL_X = 33.2
add("pmos", 4, 2, TAIL_X, "p1", ("VDDH", "pbias", "pbias"), ("up", "down", "down"))
add("pmos", 4, 2, TAIL_X + 3.2, "p1", ("VDDH", "taila", "pbias"), ("up", "down", "down"))
add("pmos", 4, 2, TAIL_X + 6.4, "p1", ("VDDH", "tailb", "pbias"), ("up", "down", "down"))
add("pmos", 2, 2, TAIL_X + 9.6, "p1", ("VDDH", "ncas", "pbias"), ("up", "down", "down"))

# pmos row 2, sources on the vddh rail
add("pmos", 4, 4, 4.0, "p2", ("VDDH", "up", "up"), ("up", "down", "down"))
add("pmos", 4, 4, 9.4, "p2", ("VDDH", "gate", "up"), ("up", "down", "down"))
add("pmos", 1, 0.13, 14.8, "p2", ("VDDH", "enb", "EN"), ("up", "down", "down"))
add("pmos", 1, 0.5, 16.2, "p2", ("VDDH", "gate", "EN"), ("up", "down", "down"))
add("pmos", 0.5, 0.5, 18.2, "p2", ("VDDH", "cw", "cw"), ("up", "down", "down"))
add("pmos", 4, 0.5, 20.2, "p2", ("VDDH", "na", "cw"), ("up", "down", "down"))
add("pmos", 4, 2, 22.4, "p2", ("VDDH", "cref", "cref"), ("up", "down", "down"))
add("pmos", 4, 2, 25.6, "p2", ("VDDH", "cw", "cref"), ("up", "down", "down"))
PASS_X = 30.0
PASS_GATE_X = PASS_X + 0.6
PASS_HEIGHT = 10.0

# metal3 columns joining a net's buses in several channels, and ports on the left edge
COLUMNS = {"EN": 0.8, "enb": 2.0, "up": 12.6, "cw": 19.6, "VDDH": 23.4, "cref": 28.8, "na": 29.6,
           "nb": 34.8, "fbc": 42.3, "ncas": 44.6, "gate": 47.0}
COLUMN_CHANNELS = {"EN": ("c1", "c2", "c3"), "enb": ("c1", "c3"), "up": ("c2", "c3"),
                   "cw": ("c2", "c3"), "VDDH": ("c2",), "cref": ("c2", "c3"), "na": ("c1", "c2", "c3"), "nb": ("c1", "c2"),
                   "fbc": ("c1",), "ncas": ("c1", "c2"), "gate": ("c2", "c3")}
PORTS = {"IBIAS": "c1", "VREF": "c1", "EN": "c1", "SENSEHI": "c2", "SENSELO": "c2",
         "TAPHI": "c2", "TAPLO": "c2"}
CHANNELS = {"c1": ("n1", "n2"), "c2": ("n2", "p1"), "c3": ("p1", "p2")}
ROW_ORDER = ["n1", "n2", "p1", "p2"]


def channel_of(device, side):
    # the top row's and the tails' sources go straight to the vddh rail and the tie row
    if side is None or (device.row == "p1" and side == "up"):
        return None
    for name, (lower, upper) in CHANNELS.items():
        if (device.row == lower and side == "up") or (device.row == upper and side == "down"):
            return name
    return None


def short(device):
    return device.l < 0.5


def bus_x(device, terminal):
    # a short gate's via sits on its pad left of the gate
    if terminal == "g" and short(device):
        return device.x + 0.34 - 0.28
    return device.terminal_x(terminal)


# bus requests: per channel and net, the x of each via and which rows reach it
requests = {name: {} for name in CHANNELS}
for device in devices:
    for terminal in ("s", "d", "g"):
        channel = channel_of(device, device.sides[terminal])
        if channel is None:
            continue
        entry = requests[channel].setdefault(device.nets[terminal], {"x": [], "rows": set()})
        entry["x"].append(bus_x(device, terminal))
        entry["rows"].add(device.row)
for net, channels in COLUMN_CHANNELS.items():
    for channel in channels:
        requests[channel].setdefault(net, {"x": [], "rows": set()})["x"].append(COLUMNS[net])
for net, channel in PORTS.items():
    requests[channel].setdefault(net, {"x": [], "rows": set()})["x"].append(0.0)
requests["c1"]["VST"]["x"].append(VST_COLUMN[1])
requests["c3"]["gate"]["x"].append(PASS_GATE_X)


# levels: nets of the lower row at the bottom, shared nets in the middle, nets of the
# upper row at the top, so no two metal1 drops meet; nets whose spans do not overlap
# share a level
def allocate(channel):
    lower, upper = CHANNELS[channel]
    groups = {0: [], 1: [], 2: []}
    for net, entry in requests[channel].items():
        rows_reached = entry["rows"]
        rank = 0 if rows_reached == {lower} else 2 if rows_reached == {upper} else 1
        groups[rank].append((min(entry["x"]) - 0.5, max(entry["x"]) + 0.5, net))
    levels = []
    assigned = {}
    for rank in (0, 1, 2):
        first = len(levels)
        for start, end, net in sorted(groups[rank]):
            for index in range(first, len(levels)):
                if all(end < other_start or start > other_end for other_start, other_end in levels[index]):
                    levels[index].append((start, end))
                    assigned[net] = index
                    break
            else:
                levels.append([(start, end)])
                assigned[net] = len(levels) - 1
    return assigned, len(levels)


levels = {}
counts = {}
for name in CHANNELS:
    levels[name], counts[name] = allocate(name)

# row heights and places from the vss strip up
HEIGHTS = {"n1": 4.0, "n2": 4.0, "p1": 8.0, "p2": PASS_HEIGHT}
TIE_GAP = 0.6
WELL_TIE = 1.0
row_y = {"n1": VSS_STRIP[1] + 0.9}
channel_y = {}
for index, row in enumerate(ROW_ORDER[1:]):
    below = ROW_ORDER[index]
    name = [channel for channel, rows_pair in CHANNELS.items() if rows_pair == (below, row)][0]
    start = row_y[below] + HEIGHTS[below]
    if name == "c3":
        start += TIE_GAP + WELL_TIE
    channel_y[name] = start + CLEAR
    height = 2 * CLEAR + (counts[name] - 1) * PITCH
    if name == "c3":
        height += 0.6
    row_y[row] = start + height
VDDH_RAIL = (row_y["p2"] + PASS_HEIGHT + 1.0, row_y["p2"] + PASS_HEIGHT + 2.4)
HEIGHT = VDDH_RAIL[1]


def level_y(channel, net):
    return channel_y[channel] + levels[channel][net] * PITCH


# devices, with each terminal taken to its bus, its rail or its tie row
def wire(x, y1, y2, net, width=0.16):
    rect(METAL1, x - width / 2, y1, x + width / 2, y2, net)


reach = {name: {} for name in CHANNELS}
pads = {}


def on_bus(channel, net, x, half=0.2):
    span = reach[channel].setdefault(net, [x - half, x + half])
    span[0], span[1] = min(span[0], x - half), max(span[1], x + half)


TIE_ROW = (row_y["p1"] + HEIGHTS["p1"] + TIE_GAP, row_y["p1"] + HEIGHTS["p1"] + TIE_GAP + WELL_TIE)
for device in devices:
    y = row_y[device.row]
    place(device.kind, {"model": f"sg13_lv_{device.kind}", "w": f"{device.w}u", "l": f"{device.l}u", "ng": "1"},
          device.x, y)
    edges = {"up": y + device.w, "down": y}
    for terminal in ("s", "d", "g"):
        net, side = device.nets[terminal], device.sides[terminal]
        channel = channel_of(device, side)
        edge = edges[side]
        sign = 1 if side == "up" else -1
        if channel is None:
            target = VSS_STRIP[1] - 0.2 if side == "down" else (
                TIE_ROW[0] + 0.2 if device.row == "p1" else VDDH_RAIL[0] + 0.2)
        else:
            target = level_y(channel, net)
        x = device.terminal_x(terminal)
        if terminal != "g":
            wire(x, edge, target, net)
        elif short(device):
            gate_x = device.x + 0.34
            rect(POLY, gate_x, edge, gate_x + 0.13, target + 0.15 * sign)
            rect(POLY, gate_x - 0.44, target - 0.15, gate_x + 0.13, target + 0.15)
            rect(CONT, gate_x - 0.36, target - 0.08, gate_x - 0.2, target + 0.08)
            rect(METAL1, gate_x - 0.48, target - 0.15, gate_x - 0.08, target + 0.15, net)
            x = gate_x - 0.28
        else:
            pad = edge + 0.38 * sign
            rect(POLY, device.x + 0.34, edge, device.x + 0.34 + device.l, edge + 0.62 * sign)
            rect(CONT, x - 0.08, pad - 0.08, x + 0.08, pad + 0.08)
            rect(METAL1, x - 0.15, pad - 0.13, x + 0.15, pad + 0.13, net)
            wire(x, pad, target, net)
        if channel is not None:
            via1(x, target, net)
            on_bus(channel, net, x, 0.15)
            pads.setdefault((channel, net), []).append(x)

# pads of one net closer than the metal1 spacing are joined
for (channel, net), xs in pads.items():
    xs.sort()
    for left, right in zip(xs, xs[1:]):
        if right - left < 0.5:
            y = level_y(channel, net)
            rect(METAL1, left, y - 0.25, right, y + 0.25, net)

# columns, with a via onto each bus they join
for net, x in COLUMNS.items():
    ys = [level_y(channel, net) for channel in COLUMN_CHANNELS[net]]
    for channel in COLUMN_CHANNELS[net]:
        via2(x, level_y(channel, net), net)
        on_bus(channel, net, x)
    if net == "VDDH":
        ys.append(TIE_ROW[0] + 0.5)
    rect(METAL3, x - 0.2, min(ys) - 0.25, x + 0.2, max(ys) + 0.25, net)

# one psd over each pmos row, so the gaps between devices hold no narrow notches
PSD = layout.layer(14, 0)
for row in ("p1", "p2"):
    members = [device for device in devices if device.row == row]
    tallest = max(device.w for device in members)
    rect(PSD, min(device.x for device in members) - 0.18, row_y[row] - 0.3,
         max(device.x + device.l + 0.68 for device in members) + 0.18, row_y[row] + tallest + 0.3)

# pass device, sources up to the vddh rail, drains onto a metal2 strap over the row
# that runs on to the vst column, gates joined by a poly strap below the row
pass_y = row_y["p2"]
pass_device = place("pmos", {"model": "sg13_lv_pmos", "w": "200u", "l": "0.3u", "ng": "20"}, PASS_X, pass_y)
stripes = boxes(pass_device, METAL1)
gates = [found for found in boxes(pass_device, POLY) if found.height() > 1.0]
strap = (pass_y + 1.0, pass_y + PASS_HEIGHT - 1.0)
rect(METAL2, stripes[0].left, strap[0], VST_COLUMN[1], strap[1], "VST")
for index, stripe in enumerate(stripes):
    centre = stripe.center().x
    if index % 2 == 0:
        wire(centre, pass_y + PASS_HEIGHT, VDDH_RAIL[0] + 0.2, "VDDH")
    else:
        cuts(VIA1, centre - 0.08, strap[0] + 0.1, centre + 0.08, strap[1] - 0.1, size=0.19, space=0.29)
        rect(METAL1, centre - 0.13, strap[0], centre + 0.13, strap[1], "VST")
gate_strap = (pass_y - 0.58, pass_y - 0.18)
rect(POLY, gates[0].left, gate_strap[0], gates[-1].right, gate_strap[1])
cuts(CONT, gates[0].left + 0.1, sum(gate_strap) / 2 - 0.08, gates[-1].right - 0.1, sum(gate_strap) / 2 + 0.08,
     size=0.16, space=0.2)
rect(METAL1, gates[0].left, sum(gate_strap) / 2 - 0.13, gates[-1].right, sum(gate_strap) / 2 + 0.13, "gate")
wire(PASS_GATE_X, sum(gate_strap) / 2, level_y("c3", "gate"), "gate")
via1(PASS_GATE_X, level_y("c3", "gate"), "gate")
on_bus("c3", "gate", PASS_GATE_X, 0.15)

# buses, the ports on the left edge, vst on to its column
for net, channel in PORTS.items():
    on_bus(channel, net, 0.0, 0.0)
on_bus("c1", "VST", VST_COLUMN[1], 0.0)
for channel in CHANNELS:
    for net, (start, end) in reach[channel].items():
        y = level_y(channel, net)
        rect(METAL2, start, y - 0.25, end, y + 0.25, net)
for net, channel in PORTS.items():
    y = level_y(channel, net)
    pin(METAL2, METAL2_PIN, net, 0.0, y - 0.25, 1.0, y + 0.25)

# vss strip over a substrate tie row between the decoupling and the nmos rows
place("ptap1", {"w": f"{WIDTH - 0.4:.2f}u", "l": "0.78u"}, 0.2, TIE_Y)
rect(METAL1, 0.0, VSS_STRIP[0], WIDTH, VSS_STRIP[1], "VSS")
rect(METAL2, 0.0, VSS_STRIP[0], WIDTH, VSS_STRIP[1], "VSS")
cuts(VIA1, 0.2, VSS_STRIP[0] + 0.2, WIDTH - 0.2, VSS_STRIP[1] - 0.2)

# well tie row above pmos row 1, which takes its sources, on to vddh through the column
place("ntap1", {"w": f"{WIDTH - 0.8:.2f}u", "l": "1u"}, 0.4, TIE_ROW[0])
rect(METAL1, 0.4, TIE_ROW[0], WIDTH - 0.4, TIE_ROW[1], "VDDH")
tie_x = COLUMNS["VDDH"]
via1(tie_x, TIE_ROW[0] + 0.5, "VDDH")
via2(tie_x, TIE_ROW[0] + 0.5, "VDDH")
rect(METAL3, tie_x - 0.2, TIE_ROW[0] + 0.25, tie_x + 0.2, VDDH_RAIL[1], "VDDH")
rect(VIA2, tie_x - 0.095, sum(VDDH_RAIL) / 2 - 0.095, tie_x + 0.095, sum(VDDH_RAIL) / 2 + 0.095)

# vddh rail over its well tie row, and the well
place("ntap1", {"w": f"{WIDTH - 0.8:.2f}u", "l": "1u"}, 0.4, VDDH_RAIL[0] + 0.2)
rect(METAL1, 0.0, VDDH_RAIL[0], WIDTH, VDDH_RAIL[1], "VDDH")
rect(METAL2, 0.0, VDDH_RAIL[0], WIDTH, VDDH_RAIL[1], "VDDH")
cuts(VIA1, 0.2, VDDH_RAIL[0] + 0.2, WIDTH - 0.2, VDDH_RAIL[1] - 0.2)
rect(NWELL, 0.2, row_y["p1"] - 0.6, WIDTH - 0.2, VDDH_RAIL[1])

# vss rail over a substrate tie row
place("ptap1", {"w": f"{WIDTH - 0.4:.2f}u", "l": "0.78u"}, 0.2, 0.21)
rect(METAL1, 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1], "VSS")
rect(METAL2, 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1], "VSS")
cuts(VIA1, 0.2, VSS_RAIL[0] + 0.2, WIDTH - 0.2, VSS_RAIL[1] - 0.2)
rect(METAL2, 0.0, VSS_RAIL[0], 0.4, VSS_STRIP[1], "VSS")

# decoupling, two mos rows facing one gate strap, their sources and drains on vss
rows_decap = [place("nmos", {"model": "sg13_lv_nmos", "w": f"{DECAP_FINGERS * FINGER:.2f}u", "l": "3u",
                             "ng": f"{DECAP_FINGERS}"}, DECAP_X, y) for y in (DECAP_LOW, DECAP_HIGH)]
for stripe in boxes(rows_decap[0], METAL1):
    wire(stripe.center().x, VSS_RAIL[1] - 0.2, stripe.bottom + 0.5, "VSS", 0.3)
for stripe in boxes(rows_decap[1], METAL1):
    wire(stripe.center().x, stripe.top - 0.5, VSS_STRIP[0] + 0.2, "VSS", 0.3)
decap_gates = boxes(rows_decap[0], POLY)
decap_strap = DECAP_HIGH - 0.39
rect(POLY, decap_gates[0].left, DECAP_HIGH - 0.65, decap_gates[-1].right, DECAP_HIGH - 0.13)
cuts(CONT, decap_gates[0].left + 0.1, decap_strap - 0.08, decap_gates[-1].right - 0.1, decap_strap + 0.08,
     size=0.16, space=0.2)
rect(METAL1, decap_gates[0].left, decap_strap - 0.13, decap_gates[-1].right, decap_strap + 0.13, "VST")
strap_end = decap_gates[-1].right - 0.3
via1(strap_end, decap_strap, "VST")
rect(METAL2, strap_end - 0.15, decap_strap - 0.2, VST_COLUMN[1], decap_strap + 0.2, "VST")
cuts(VIA2, VST_COLUMN[0] + 0.2, decap_strap - 0.1, VST_COLUMN[1] - 0.2, decap_strap + 0.1)

# divider, eight units in a serpentine from vss at the left to vst at the right, fbc
# taken from the middle link up to the ceiling's pair
segments = [RES_X + index * RES_PITCH for index in range(8)]
for x in segments:
    place("rhigh", {"w": "0.5u", "l": f"{RES_LENGTH}u", "b": "0"}, x, RES_Y)
heads = {"bottom": RES_Y - 0.41, "top": RES_Y + RES_LENGTH + 0.15}
for first, side in ((0, "top"), (1, "bottom"), (2, "top"), (3, "bottom"), (4, "top"), (5, "bottom"), (6, "top")):
    y = heads[side]
    net = "fbc" if first == 3 else None
    rect(METAL1, segments[first] + 0.02, y, segments[first + 1] + 0.48, y + 0.26, net)
head_y = heads["bottom"] + 0.13
wire(segments[0] + 0.25, VSS_RAIL[1] - 0.2, head_y, "VSS", 0.3)
via1(segments[-1] + 0.25, head_y, "VST")
rect(METAL2, segments[-1] + 0.1, head_y - 0.25, VST_COLUMN[1], head_y + 0.25, "VST")
cuts(VIA2, VST_COLUMN[0] + 0.2, head_y - 0.15, VST_COLUMN[1] - 0.2, head_y + 0.15)
fbc_x = COLUMNS["fbc"]
via1(fbc_x, head_y, "fbc")
via2(fbc_x, head_y, "fbc")
rect(METAL3, fbc_x - 0.2, head_y, fbc_x + 0.2, level_y("c1", "fbc"), "fbc")

# vst column on metal3 and metal4 at the right edge
vst_top = row_y["p2"] + PASS_HEIGHT - 1.0
for layer in (METAL3, METAL4):
    rect(layer, VST_COLUMN[0], head_y - 0.4, VST_COLUMN[1], vst_top, "VST")
# no via3 of its own where the topmetal1 stack lands on it
BRIDGE_Y = 15.5
cuts(VIA3, VST_COLUMN[0] + 0.2, head_y - 0.2, VST_COLUMN[1] - 0.2, BRIDGE_Y - 1.2)
cuts(VIA3, VST_COLUMN[0] + 0.2, BRIDGE_Y + 1.2, VST_COLUMN[1] - 0.2, vst_top - 0.2)
cuts(VIA2, VST_COLUMN[0] + 0.2, strap[0] + 0.2, VST_COLUMN[1] - 0.2, strap[1] - 0.2)
vst_bus = level_y("c1", "VST")
cuts(VIA2, VST_COLUMN[0] + 0.2, vst_bus - 0.1, VST_COLUMN[1] - 0.2, vst_bus + 0.1)

# mim capacitors: decoupling over the rows, the divider's feed-forward over the divider,
# both top plates on vst through one topmetal1 bridge; compensation over the amplifier
DECAP_MIM = (1.2, 2.4, 32.4, 35.4)
FEED_MIM = (37.2, 8.0, 10.2, 15.6)
COMP_MIM = (1.0, 46.0, 44.0, 44.0)
for x, y, w, l in (DECAP_MIM, FEED_MIM, COMP_MIM):
    place("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
bridge_y = BRIDGE_Y
rect(TOPMETAL1, DECAP_MIM[0] + DECAP_MIM[2] - 1.0, bridge_y - 1.05, VST_COLUMN[1] - 0.05, bridge_y + 1.05)
stack("Metal3", "TopMetal1", 49.3, bridge_y)
stack("Metal3", "Metal5", fbc_x, FEED_MIM[1] + 3.0)
stack("Metal2", "Metal5", 17.0, sum(VSS_STRIP) / 2)
rect(METAL5, 16.3, DECAP_MIM[1] + DECAP_MIM[3], 17.7, sum(VSS_STRIP) / 2)
gate_x = COLUMNS["gate"]
gate_y = level_y("c3", "gate")
stack("Metal3", "TopMetal1", gate_x, gate_y)
rect(TOPMETAL1, COMP_MIM[0] + COMP_MIM[2] - 1.0, gate_y - 1.05, gate_x + 1.05, gate_y + 1.05)
stack("Metal3", "Metal5", COLUMNS["VDDH"], COMP_MIM[1] + COMP_MIM[3] - 2.0)

# ports
pin(METAL2, METAL2_PIN, "VSS", 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
pin(METAL2, METAL2_PIN, "VDDH", 0.0, VDDH_RAIL[0], WIDTH, VDDH_RAIL[1])
pin(METAL4, METAL4_PIN, "VST", VST_COLUMN[0], head_y - 0.4, VST_COLUMN[1], vst_top)

# same-layer shapes of different nets closer than the layer's spacing
SPACING = {METAL1: 0.18, METAL2: 0.21, METAL3: 0.21, METAL4: 0.21}
clashes = 0
for index, (layer, net, box) in enumerate(routes):
    if layer not in SPACING:
        continue
    for other_layer, other_net, other in routes[index + 1:]:
        if other_layer == layer and other_net != net and box.enlarged(SPACING[layer] - 0.001).overlaps(other):
            print(f"clash {layer} {net} {box} {other_net} {other}")
            clashes += 1
if clashes:
    raise RuntimeError(f"{clashes} clashes")

layout.write(output)
