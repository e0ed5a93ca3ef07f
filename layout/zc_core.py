"""Zero comparator matched core (zc_core), drawn common-centroid from IHP SG13G2 PCells."""

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("zc_core")

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
PSD = layout.layer(14, 0)
NWELL = layout.layer(31, 0)
THICK_OXIDE = layout.layer(44, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
METAL3_PIN = layout.layer(30, 2)
METAL3_TEXT = layout.layer(30, 25)

TRACK = 0.6       # M2 track pitch, 0.3 um wide
RISER = 0.7       # M3 riser pitch, 0.3 um wide
STUB = 0.21       # M1 stub width, just over a via


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


# Devices

class Device:
    """One PCell, placed with its active area's centre at x and its bottom at y."""

    def __init__(self, kind, w, l, ng):
        self.cell = layout.create_cell(kind, "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6, "ng": ng})
        self.finger = w / ng
        self.width = max(s.dbox.width() for s in self.cell.each_shape(ACTIV) if s.is_box())

    def place(self, x, y):
        left = x - self.width / 2
        move = db.DTrans(db.DVector(left, y))
        top.insert(db.DCellInstArray(self.cell.cell_index(), move))
        self.stripes = sorted((move * s.dbox for s in self.cell.each_shape(METAL1)
                               if s.is_box() and s.dbox.height() >= self.finger - 1e-6),
                              key=lambda b: b.left)
        self.gates = sorted((move * s.dbox for s in self.cell.each_shape(POLY) if s.is_box()),
                            key=lambda b: b.left)
        self.bottom = y
        self.top = y + self.finger
        self.left = left
        self.right = left + self.width
        return self

    def stripe_x(self, index):
        return self.stripes[index].center().x


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL1, x - STUB / 2, y - 0.155, x + STUB / 2, y + 0.155)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def gate_below(device, to_y):
    """Poly strap under the fingers, contacts, and an M1 stub down to to_y."""
    first, last = device.gates[0], device.gates[-1]
    box(POLY, first.left, device.bottom - 0.54, last.right, device.bottom - 0.18)
    for gate in device.gates:
        cx = gate.center().x
        box(CONT, cx - 0.08, device.bottom - 0.44, cx + 0.08, device.bottom - 0.28)
    box(METAL1, first.center().x - STUB / 2, device.bottom - 0.49,
        last.center().x + STUB / 2, device.bottom - 0.23)
    stub_x = device.gates[len(device.gates) // 2].center().x
    box(METAL1, stub_x - STUB / 2, device.bottom - 0.49, stub_x + STUB / 2, to_y)
    via1(stub_x, to_y)


def gate_above(device, to_y):
    """Poly strap over the fingers, one contact on the first, and an M1 stub up to to_y."""
    first, last = device.gates[0], device.gates[-1]
    box(POLY, first.left, device.top + 0.18, last.right, device.top + 0.40)
    cx = first.center().x
    box(CONT, cx - 0.08, device.top + 0.16, cx + 0.08, device.top + 0.32)
    box(METAL1, cx - STUB / 2, device.top + 0.11, cx + STUB / 2, to_y)
    via1(cx, to_y)


def stripe_up(device, index, to_y):
    x = device.stripe_x(index)
    box(METAL1, x - STUB / 2, device.top - 0.3, x + STUB / 2, to_y)
    via1(x, to_y)


# Channels of horizontal M2 tracks, one net each

tracks = {}   # net -> list of track y


def channel(nets, y_first, step):
    ys = {}
    for k, net in enumerate(nets):
        y = y_first + step * k
        ys[net] = y
        tracks.setdefault(net, []).append(y)
    return ys


# Pair row, centre
# Two input-side units (a) between three ground-side units (b) share the
# centre unit's centroid. Dummies at the ends have every terminal on tail.
PAIR_ROW = [
    ("dummy", "tail", "tail"),
    ("xmib1", "vss", "fb"),
    ("xmia1", "inp", "fa"),
    ("xmib2", "vss", "fb"),
    ("xmia2", "inp", "fa"),
    ("xmib3", "vss", "fb"),
    ("dummy", "tail", "tail"),
]

# Trim rows, above and below the pair row
# Each finger's units pair off through the array's centre: the unit k places
# left of centre in the upper row sits k places right of centre in the lower
# one. Finger 0 and the half finger are single units, so they take the two
# centre slots, one over the other.
TRIM_RIGHT = ["f1", "f3", "f4", "f2", "f4", "f3", "f4", "f4"]
TRIM_LEFT = ["f4", "f3", "f4", "f2", "f4", "f3", "f4", "dummy"]
UPPER_TRIM = ["dummy"] + TRIM_LEFT[::-1] + ["f0"] + TRIM_RIGHT + ["dummy"]
LOWER_TRIM = ["dummy"] + TRIM_RIGHT[::-1] + ["fh"] + TRIM_LEFT + ["dummy"]
TRIM_NETS = {
    "f4": ("g4", "d4"), "f3": ("g3", "d3"), "f2": ("g2", "d2"), "f1": ("g1", "d1"),
    "f0": ("g0", "d0"), "fh": ("gh", "dh"), "dummy": ("tail", "tail"),
}

# Switch row, below the PMOS array in the substrate
# (name, w, ng, drain, gate, source)
SWITCHES = [
    ("xmssw", 20, 2, "sw", "selb", "inp"),
    ("xmscal", 20, 2, "vcal", "sela", "inp"),
]
for finger, drain_width in [("4", 8), ("3", 4), ("2", 2), ("1", 2), ("0", 2), ("h", 1)]:
    high, low = ("hb", "selx") if finger == "h" else ("t%sb" % finger, "t" + finger)
    SWITCHES += [
        ("xmg%sa" % finger, 1, 1, "g" + finger, high, "inp"),
        ("xmg%sb" % finger, 1, 1, "g" + finger, low, "vss"),
        ("xmd%sa" % finger, drain_width, 1, "d" + finger, high, "fa"),
        ("xmd%sb" % finger, drain_width, 1, "d" + finger, low, "fb"),
    ]

PAIR_PITCH = 7.4
TRIM_PITCH = 2.3
SWITCH_GAP = 1.2

# Vertical plan, bottom up
PTAP_Y = -3.0
SWITCH_Y = 0.0
SWITCH_NETS = ["vss", "inp", "fa", "fb", "sw", "vcal", "sela", "selb", "selx", "hb",
               "t4", "t4b", "t3", "t3b", "t2", "t2b", "t1", "t1b", "t0", "t0b",
               "g4", "g3", "g2", "g1", "g0", "gh", "d4", "d3", "d2", "d1", "d0", "dh"]
SWITCH_CHANNEL_Y = 11.2
NWELL_Y = SWITCH_CHANNEL_Y + TRACK * len(SWITCH_NETS) + 2.5
LOWER_NTAP_Y = NWELL_Y + 1.0
LOWER_TRIM_Y = LOWER_NTAP_Y + 6.0
# Equal gaps over and under the pair row keep the trim rows point-symmetric
# about its centre.
ROW_GAP = 5.0
PAIR_Y = LOWER_TRIM_Y + 8.0 + ROW_GAP
UPPER_TRIM_Y = PAIR_Y + 7.5 + ROW_GAP
UPPER_NTAP_Y = UPPER_TRIM_Y + 8.0 + 1.0
NWELL_TOP = UPPER_NTAP_Y + 2.0

# Gate channels sit under each PMOS row, source and drain tracks over it.
GATE_TRACK_FIRST = -1.0
ROW_TRACK_FIRST = 0.5


# Pair row

pair_nets = ["tail", "fa", "fb"]
pair_tracks = channel(pair_nets, PAIR_Y + ROW_TRACK_FIRST, TRACK)
pair_gates = channel(["tail", "inp", "vss"], PAIR_Y + GATE_TRACK_FIRST, -TRACK)
pair_devices = []
for slot, (name, gate, drain) in enumerate(PAIR_ROW):
    x = PAIR_PITCH * (slot - (len(PAIR_ROW) - 1) / 2)
    device = Device("pmosHV", 60, 0.4, 8).place(x, PAIR_Y)
    pair_devices.append(device)
    for index in range(len(device.stripes)):
        net = "tail" if index % 2 == 0 else drain
        via1(device.stripe_x(index), pair_tracks[net])
    gate_below(device, pair_gates[gate])


# Trim rows

def trim_row(order, y, single):
    row_tracks = channel(["tail", single, "d1", "d2", "d3", "d4"], y + ROW_TRACK_FIRST, TRACK)
    gate_tracks = channel(["tail", "g" + single[1:], "g1", "g2", "g3", "g4"],
                          y + GATE_TRACK_FIRST, -TRACK)
    devices = []
    for slot, unit in enumerate(order):
        width = 4 if unit == "fh" else 8
        x = TRIM_PITCH * (slot - (len(order) - 1) / 2)
        device = Device("pmosHV", width, 0.8, 1).place(x, y)
        devices.append(device)
        gate, drain = TRIM_NETS[unit]
        via1(device.stripe_x(0), row_tracks["tail"])
        via1(device.stripe_x(1), row_tracks[drain])
        gate_below(device, gate_tracks[gate])
    return devices


upper_trim = trim_row(UPPER_TRIM, UPPER_TRIM_Y, "d0")
lower_trim = trim_row(LOWER_TRIM, LOWER_TRIM_Y, "dh")


# Switch row

switch_tracks = channel(SWITCH_NETS, SWITCH_CHANNEL_Y, TRACK)
x = pair_devices[0].left
switch_devices = []
for name, width, fingers, drain, gate, source in SWITCHES:
    device = Device("nmosHV", width, 0.45, fingers)
    device.place(x + device.width / 2, SWITCH_Y)
    switch_devices.append(device)
    for index in range(len(device.stripes)):
        net = source if index % 2 == 0 else drain
        stripe_up(device, index, switch_tracks[net])
    gate_above(device, switch_tracks[gate])
    x = device.right + SWITCH_GAP


# Wells, implants and oxide

pmos_rows = pair_devices + upper_trim + lower_trim
array_left = min(d.left for d in pmos_rows + switch_devices)
array_right = max(d.right for d in pmos_rows + switch_devices)
box(NWELL, array_left - 1.5, NWELL_Y, array_right + 1.5, NWELL_TOP)
for row in (pair_devices, upper_trim, lower_trim):
    box(PSD, row[0].left - 0.4, row[0].bottom - 0.4,
        row[-1].right + 0.4, max(d.top for d in row) + 0.4)
box(THICK_OXIDE, array_left - 2.5, PTAP_Y - 1.0, array_right + 2.5, NWELL_TOP + 1.0)


# Well and substrate ties
# One long tap in each strip. The well taps carry tail, the substrate tap vss.

tap_length = array_right - array_left
for tap_y in (LOWER_NTAP_Y, UPPER_NTAP_Y):
    cell = layout.create_cell("ntap1", "SG13_dev", {"w": tap_length * 1e-6, "l": 1e-6})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(array_left, tap_y))))
    channel(["tail"], tap_y + 0.5, 0)
    for k in range(int(tap_length // 4)):
        via1(array_left + 1.0 + 4 * k, tap_y + 0.5)

cell = layout.create_cell("ptap1", "SG13_dev", {"w": tap_length * 1e-6, "l": 1e-6})
top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(array_left, PTAP_Y))))
channel(["vss"], PTAP_Y + 0.5, 0)
for k in range(int(tap_length // 4)):
    via1(array_left + 1.0 + 4 * k, PTAP_Y + 0.5)


# Risers and tracks
# Every net has one M3 riser left of the array, and each of its M2 tracks runs
# from that riser across the whole array.

PORTS = ["sw", "vcal", "sela", "selb", "inp", "tail", "fa", "fb", "t4", "t4b", "t3", "t3b",
         "t2", "t2b", "t1", "t1b", "t0", "t0b", "selx", "hb", "vss"]
INNER = ["g4", "g3", "g2", "g1", "g0", "gh", "d4", "d3", "d2", "d1", "d0", "dh"]
riser_x = {net: array_left - 3.0 - RISER * k for k, net in enumerate(PORTS + INNER)}
for net, ys in tracks.items():
    x = riser_x[net]
    for y in ys:
        box(METAL2, x - 0.3, y - 0.15, array_right + 0.5, y + 0.15)
        via2(x, y)
    box(METAL3, x - 0.15, min(ys) - 0.3, x + 0.15, max(ys) + 0.3)


# Port labels on the risers

for net in PORTS:
    x = riser_x[net]
    y = max(tracks[net]) + 0.15
    box(METAL3_PIN, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    top.shapes(METAL3_TEXT).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/zc_core.gds"
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
