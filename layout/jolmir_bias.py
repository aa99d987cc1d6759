# Jolmir bias layout

from pcells import new_cell, strip, substrate_ring, write

# Core NMOS common centroid (um)
# Row B holds the upper row's order reversed, so every device is point-symmetric about the block's centre.
SLOT = 3.6
FINGER_W = 12.0
FINGER_L = 2.0
CORE_ORDER = "212P2B2212P22B221P22B2212P22B212P2"
TIE_SLOTS = (10, 19, 28)
SLOTS = len(CORE_ORDER) + 2 + len(TIE_SLOTS)
CORE_WIDTH = (SLOTS - 1) * SLOT + 2.68
CORE_NETS = {"1": ("VSS_A", "NB"), "2": ("NR", "N2"), "B": ("VSS_B", "NBD"), "P": ("VSS_A", "DP")}

ROW_B = 11.0
NB_STRAP = 24.6
NB_JOG_X = 148.3
NB_PIN_Y = 12.0
ROW_A = 26.2
LOWER_TRACKS = [("VSS_A", 2.5, 2.0), ("NR", 4.5, 1.5), ("VSS_B", 6.1, 1.0), ("N2", 7.2, 0.5), ("NBD", 8.2, 0.5),
                ("DP", 9.2, 0.5), ("NB", 10.2, 0.5)]
UPPER_TRACKS = [("NB", 39.0, 0.5), ("DP", 40.0, 0.5), ("NBD", 41.0, 0.5), ("N2", 42.0, 0.5), ("VSS_B", 43.1, 1.0),
                ("NR", 44.6, 1.5), ("VSS_A", 46.6, 2.0)]

# NMOS row of the cascodes, amplifiers, clamps, start-up and enable logic
NMOS_GATES = ["NG", "N2", "DP", "VC", "ENR", "NB", "ENB", "S", "SB", "SN", "EN"]
NMOS_GATE_Y = 48.5
NMOS_Y = 59.9
NMOS_DRAINS = ["N2", "PB", "NG", "NBD", "PC", "DP", "VC", "IPS", "IP", "NB", "VDD", "SB", "S", "ENB", "ENR"]
NMOS_DRAIN_Y = 70.7

# Start-up sink MNSK and the substrate strip under it
SINK_X = -0.5
SINK_TIE_Y = 87.7
SINK_Y = 89.5
SINK_GATE_X = 99.5

# PMOS row
PMOS_GATES = ["VDD", "PB", "PC", "ENR", "ENB", "EN", "SN"]
PMOS_GATE_Y = 91.7
PMOS_Y = 99.3
PMOS_DRAINS = ["IM", "O1", "P1", "PB", "NB", "PT", "PC", "NG", "VC", "SN", "S", "SB", "ENB", "ENR", "VDD"]
PMOS_DRAIN_Y = 110.1
PB_ORDER = "DO12ONO21OD"
PB_NETS = {"1": "P1", "2": "PB", "O": "O1", "D": "VDD"}

# R1 segments and MNSW beside the core
# Each segment adds two contact heads of about 35 Ohm, so the bodies are shortened until the two segments
# sum to the single 13.35 um device of the schematic, within 0.2 % from -40 to 105 C.
R1_SEGMENTS = 2
R1_BODY = 6.54
R1_X = 149.6
R1_Y = 17.6
R1_PITCH = 2.0
SWITCH_X = 142.8
SWITCH_Y = 7.0
NS_Y = 27.7
NS_W = 1.4
NS_RISE = 2.0
NR_Y = 25.9
NR_W = 1.4

# Common VSS point of MN1, MNP and MNSW on the VSS_A spine
# Every other NMOS returns on VSS_B, which meets VSS_A only there, because 0.1 mV between the sources of
# MNSW and MN1 moves every output by 0.2 to 0.35 %.
STAR_X = 141.0
STAR_Y = 29.2
SPINE_W = 2.0
STAR_XS = (STAR_X - 0.675, STAR_X - 0.225, STAR_X + 0.225, STAR_X + 0.675)
VSS_B_STRAP_W = 9.6

# Columns on Metal3 west of the core, and east of it
WEST_COLUMNS = {"NB": -3.0, "N2": -4.0, "DP": -5.0, "NBD": -6.0, "NG": -7.0, "VC": -8.0, "PC": -9.0, "SB": -10.0,
                "S": -11.0, "SN": -12.0, "PB": -13.0, "ENB": -14.0, "ENR": -15.0, "EN": -16.0, "VDD": -17.2,
                "VSS_B": -18.7}
WIDE_COLUMNS = {"VDD": 1.0, "VSS_B": 1.0}
ENR_EAST_X = SWITCH_X + 2.2
NR_EAST_X = 158.0
NR_COLUMN_W = 2.0
NR_X_WEST = 149.2

# NR straps on Metal3 and Metal4 over both NR tracks of the core
NR_STRAP_W = 3.0
NR_STRAP_M3_END = 139.3

# Ring and cell edges
RING_LEFT = -20.6
RING_RIGHT = 164.6
RING_W = 1.0

# VDD straps over the PMOS drain channel
VDD_STRAP_RISE = 1.5

# PB decoupling MIMs over the PMOS row, and the PB pad west of them
DECAP_X = 3.0
DECAP_PITCH = 48.0
DECAP_SIDE = 45.0
DECAP_UNITS = 3
PB_PAD_X = -2.2
PB_PAD_H = 6.0

# MIM on NG
CAP_X = 8.0
CAP_Y = 18.0
CAP_SIDE = 12.0
NG_CAP_Y = 23.0


class Channel:
    # Horizontal Metal2 tracks, one per net, drawn from their leftmost to their rightmost use
    def __init__(self, canvas, tracks):
        self.canvas = canvas
        self.tracks = {net: (y, width) for net, y, width in tracks}
        self.spans = {}

    def y(self, net):
        return self.tracks[net][0]

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def land(self, net, x, y_from):
        # Run a Metal1 stub from y_from to the track and drop a via on it
        y = self.y(net)
        self.canvas.vline("Metal1", x, min(y, y_from), max(y, y_from), 0.16)
        self.canvas.via(x, y, "Metal1", "Metal2", pad=0.4)
        self.reach(net, x)

    def draw(self):
        for net, (low, high) in self.spans.items():
            y, width = self.tracks[net]
            self.canvas.hline("Metal2", low - 0.25, high + 0.25, y, width)


class Columns:
    # Vertical Metal3 lines, one per net, joined to the tracks that they cross
    def __init__(self, canvas, places):
        self.canvas = canvas
        self.places = places
        self.spans = {}

    def tap(self, net, channel):
        x = self.places[net]
        y = channel.y(net)
        self.canvas.via(x, y, "Metal2", "Metal3")
        channel.reach(net, x)
        self.stretch(net, y)

    def stretch(self, net, y):
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def draw(self):
        for net, (low, high) in self.spans.items():
            width = WIDE_COLUMNS.get(net, 0.5)
            self.canvas.vline("Metal3", self.places[net], low - 0.25, high + 0.25, width)


def via_array(canvas, layer, xs, ys, size=0.19):
    # Cut a grid of vias, whose metals are drawn apart
    for x in xs:
        for y in ys:
            canvas.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_grid(canvas, layer, x1, x2, y1, y2, pitch=0.48, size=0.19):
    # Fill a rectangle with cuts at a pitch that meets the array spacing
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    via_array(canvas, layer, [x0 + k * pitch for k in range(columns)], [y0 + k * pitch for k in range(rows)], size)


def mos(canvas, kind, w, l, fingers, x, y):
    # Place one MOS PCell and return where its strips and gates are
    canvas.device(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": fingers}, x, y)
    if w / fingers < 0.3:
        return {"strips": [x + 0.15, x + l + 0.59], "gates": [(x + 0.37, x + 0.37 + l)],
                "top": y + 0.28, "bottom": y + 0.02, "width": l + 0.74}
    pitch = l + 0.38
    return {"strips": [x + strip(l, k) for k in range(fingers + 1)],
            "gates": [(x + 0.34 + k * pitch, x + 0.34 + k * pitch + l) for k in range(fingers)],
            "top": y + w / fingers, "bottom": y, "width": fingers * pitch + 0.3}


def gate_bar(canvas, gates, y_edge, y_bar):
    # Extend the gates to a contacted poly bar and return the bar's centre
    for left, right in gates:
        canvas.box("GatPoly", left, y_edge, right, y_bar)
    x1 = gates[0][0]
    x2 = gates[-1][1]
    if x2 - x1 < 0.36:
        middle = (x1 + x2) / 2
        x1, x2 = middle - 0.18, middle + 0.18
    canvas.poly_contacts(x1, x2, y_bar)
    return (x1 + x2) / 2


def place_row(canvas, entries, x, y, gates, drains, gap=1.0):
    # Place a row of devices left to right, gates down to one channel, sources and drains up to the other
    jumpers = {}
    spots = {}
    for entry in entries:
        name, kind = entry[0], entry[1]
        if kind in ("ptap1", "ntap1"):
            height = entry[2]
            canvas.device(kind, {"w": "1u", "l": f"{height:g}u"}, x, y)
            drains.land(entry[3], x + 0.5, y + height - 0.3)
            x += 1.0 + gap
            continue
        w, l, fingers, gate, even, odd = entry[2:8]
        device = mos(canvas, kind, w, l, fingers, x, y)
        spots[name] = device
        middle = gate_bar(canvas, device["gates"], device["bottom"] + 0.1, y - 0.6)
        gates.land(gate, middle, y - 0.6)
        for k, cx in enumerate(device["strips"]):
            net = even if k % 2 == 0 else odd
            if net in drains.tracks:
                drains.land(net, cx, device["top"] - 0.2)
            else:
                jumpers.setdefault(net, []).append((cx, device["top"]))
        x += device["width"] + gap

    # Join the strips of a local node just above the devices
    for points in jumpers.values():
        y_jumper = max(top for _, top in points) + 0.6
        for cx, top in points:
            canvas.vline("Metal1", cx, top - 0.2, y_jumper + 0.15, 0.16)
        canvas.hline("Metal1", points[0][0] - 0.08, points[-1][0] + 0.08, y_jumper, 0.3)
    return spots, x


def draw_core(canvas, lower, upper):
    # Slots of one row, left to right, with dummies at the ends and substrate ties between
    order = list(CORE_ORDER)
    for slot in TIE_SLOTS:
        order.insert(slot - 1, "T")
    order = ["D"] + order + ["D"]
    assert len(order) == SLOTS

    for row, y, slots in (("A", ROW_A, order), ("B", ROW_B, order[::-1])):
        outer = upper if row == "A" else lower
        edge = y + FINGER_W if row == "A" else y
        for column, name in enumerate(slots):
            x = column * SLOT
            if name == "T":
                canvas.device("ptap1", {"w": "1u", "l": f"{FINGER_W:g}u"}, x + 0.84, y)
                outer.land("VSS_B", x + 1.34, edge + (-0.5 if row == "A" else 0.5))
                continue
            canvas.device("nmos", {"w": f"{FINGER_W:g}u", "l": f"{FINGER_L:g}u", "ng": 1}, x, y)

            # Contact the gate towards the NB strap between the rows
            inner = y if row == "A" else y + FINGER_W
            side = -1 if row == "A" else 1
            y_contact = inner + side * 0.38
            canvas.box("GatPoly", x + 0.34, inner, x + 2.34, y_contact - side * 0.225)
            canvas.poly_contacts(x + 0.34, x + 2.34, y_contact, inset=0.2)
            source, drain = ("VSS_B", "VSS_B") if name == "D" else CORE_NETS[name]
            outer.land(source, x + 0.15, edge)
            if source == "NR":
                # Give the MN2 sources a wider stub and three vias, as their sum sits in series with R1
                track = outer.y("NR")
                canvas.vline("Metal1", x + 0.15, min(track, edge), max(track, edge), 0.3)
                canvas.vline("Metal1", x + 0.15, track - 0.6, track + 0.6, 0.4)
                via_array(canvas, "Via1", (x + 0.15,), (track - 0.41, track + 0.41))
            if name == "D":
                continue
            outer.land(drain, x + 2.53, edge)
            canvas.vline("Metal1", x + 1.34, ROW_B + FINGER_W + 0.18, ROW_A - 0.18, 1.68)
            if row == "A":
                for dx in (-0.4, 0.4):
                    canvas.box("Via1", x + 1.34 + dx - 0.095, NB_STRAP - 0.095, x + 1.34 + dx + 0.095,
                               NB_STRAP + 0.095)

    # Short gate, source and drain of each dummy between the rows
    for column in (0, SLOTS - 1):
        x = column * SLOT
        canvas.box("Metal1", x + 0.07, ROW_B + FINGER_W, x + 2.61, ROW_A)

    canvas.hline("Metal2", WEST_COLUMNS["NB"] - 0.25, NB_JOG_X + 0.25, NB_STRAP, 0.6)

    # Drop NB below R1 on its way east, which leaves Metal2 over the R1 heads to NR and NS
    canvas.via(NB_JOG_X, NB_STRAP, "Metal2", "Metal3")
    canvas.vline("Metal3", NB_JOG_X, NB_PIN_Y - 0.25, NB_STRAP + 0.25, 0.5)
    canvas.via(NB_JOG_X, NB_PIN_Y, "Metal2", "Metal3")
    canvas.hline("Metal2", NB_JOG_X - 0.25, RING_RIGHT, NB_PIN_Y, 0.6)

    # Substrate ties at both ends of the core, down to the ring
    for x in (-1.8, CORE_WIDTH + 0.5):
        canvas.device("ptap1", {"w": "1u", "l": f"{ROW_A + FINGER_W - 1.3:g}u"}, x, 1.3)
        canvas.box("Metal1", x + 0.08, 0.5, x + 0.92, 1.5)
        canvas.box("pSD", x - 0.03, 0.5, x + 1.03, 1.5)


def draw_switch(canvas, lower, upper):
    # MNSW, gate ENR below, sources up to the VSS_A bar and drains up to NS
    device = mos(canvas, "nmos", 160.0, 0.13, 8, SWITCH_X, SWITCH_Y)
    y_bar = SWITCH_Y - 0.6
    for left, right in device["gates"]:
        canvas.box("GatPoly", left, SWITCH_Y - 0.1, right, y_bar)
    canvas.poly_contacts(device["gates"][0][0], device["gates"][-1][1], y_bar)
    canvas.via(ENR_EAST_X, y_bar, "Metal1", "Metal3")
    star_low, star_high = STAR_Y - 0.5, STAR_Y + 1.8
    ns_low, ns_high = NS_Y - NS_W / 2, NS_Y + NS_W / 2
    plate_low = NR_Y - NR_W / 2
    for k, cx in enumerate(device["strips"]):
        if k % 2 == 0:
            canvas.box("Metal1", cx - 0.15, device["top"] - 0.2, cx + 0.15, star_high)
            via_grid(canvas, "Via1", cx - 0.15, cx + 0.15, star_low, star_high)
        else:
            canvas.box("Metal1", cx - 0.15, plate_low, cx + 0.15, ns_high)
            via_grid(canvas, "Via1", cx - 0.15, cx + 0.15, plate_low, ns_high)
    canvas.box("Metal2", STAR_X - 1.0, star_low, device["strips"][-1] + 0.3, star_high)

    # Widen the star on Metal3 over the source bar, short of the ENR column
    canvas.box("Metal3", STAR_X, star_low, ENR_EAST_X - 0.6, star_high)
    via_grid(canvas, "Via2", STAR_X - 1.0, ENR_EAST_X - 0.6, star_low, star_high)

    # NS plate over the drains, down to the NB strap
    canvas.box("Metal2", device["strips"][0] - 0.3, plate_low, NB_JOG_X + 0.3, ns_high)

    # R1 segments in series between two dummies
    tops = []
    for index in range(R1_SEGMENTS + 2):
        x = R1_X + index * R1_PITCH
        canvas.device("rppd", {"w": "1u", "l": f"{R1_BODY:g}u", "b": 0}, x, R1_Y)
        tops.append(x + 0.5)
        if index in (0, R1_SEGMENTS + 1):
            # Tie both ends of a dummy to the ring
            outer = x - 0.6 if index == 0 else x + 1.6
            for y in (R1_Y - 0.28, R1_Y + R1_BODY + 0.28):
                canvas.hline("Metal1", min(outer, x + 0.5), max(outer, x + 0.5), y, 0.3)
            canvas.vline("Metal1", outer, 0.5, R1_Y + R1_BODY + 0.43, 0.3)

    # Join the segments alternately at the bottom and the top, across the full head width
    for index in range(1, R1_SEGMENTS):
        if index % 2 == 1:
            canvas.box("Metal1", tops[index] - 0.48, R1_Y - 1.0, tops[index + 1] + 0.48, R1_Y - 0.13)
        else:
            canvas.box("Metal1", tops[index] - 0.48, R1_Y + R1_BODY + 0.13, tops[index + 1] + 0.48,
                       R1_Y + R1_BODY + 1.0)

    # Take NR and NS off the free ends through wide Metal1 and full via grids
    first, last = tops[1], tops[R1_SEGMENTS]
    head = R1_Y + R1_BODY + 0.13
    nr_low, nr_high = NR_Y - NR_W / 2, NR_Y + NR_W / 2
    canvas.box("Metal1", first - 0.9, head, first + 0.8, nr_high)
    via_grid(canvas, "Via1", first - 0.9, first + 0.8, head, nr_high)
    canvas.box("Metal2", NR_X_WEST, head, first + 0.8, nr_high)
    via_grid(canvas, "Via2", NR_X_WEST, first + 0.8, head, nr_high)
    ns_top = ns_high + NS_RISE
    canvas.box("Metal1", last - 0.8, head, last + 0.9, ns_top)
    via_grid(canvas, "Via1", last - 0.8, last + 0.9, head, ns_top)
    canvas.box("Metal2", last - 0.8, head, last + 0.9, ns_top)
    canvas.box("Metal2", device["strips"][-1] + 0.6, ns_low, last + 0.9, ns_top)

    # NR from both core channels to the first segment
    for channel in (lower, upper):
        y = channel.y("NR")
        channel.reach("NR", NR_EAST_X + NR_COLUMN_W / 2 - 0.25)
        via_grid(canvas, "Via2", NR_X_WEST + 0.2, NR_EAST_X + NR_COLUMN_W / 2, y - 0.75, y + 0.75)
        via_grid(canvas, "Via3", NR_X_WEST + 0.2, NR_EAST_X + NR_COLUMN_W / 2, y - 0.75, y + 0.75)
    canvas.box("Metal3", NR_X_WEST, lower.y("NR") - 0.75, NR_EAST_X + NR_COLUMN_W / 2, upper.y("NR") + 0.75)


def draw_nr_straps(canvas, lower, upper):
    # Metal3 and Metal4 straps over the NR tracks, tied down between the slots
    # The Metal3 strap stops short of the VSS_A spine, which the Metal4 strap crosses.
    for channel in (lower, upper):
        y = channel.y("NR")
        channel.reach("NR", 0.3)
        canvas.hline("Metal3", -0.5, NR_STRAP_M3_END, y, NR_STRAP_W)
        canvas.hline("Metal4", -0.5, NR_EAST_X + NR_COLUMN_W / 2, y, NR_STRAP_W)
        for column in range(SLOTS):
            x = column * SLOT
            via_grid(canvas, "Via2", x + 0.6, x + 1.6, y - 0.75, y + 0.75)
            if x + 3.0 < NR_STRAP_M3_END - 0.2:
                via_grid(canvas, "Via3", x + 2.0, x + 3.0, y - 0.75, y + 0.75)


def draw_star(canvas, lower, upper):
    # VSS_A spine from both core channels through the common point
    for channel in (lower, upper):
        y = channel.y("VSS_A")
        channel.reach("VSS_A", STAR_X + 0.75)
        via_array(canvas, "Via2", STAR_XS, (y - 0.45, y, y + 0.45))
    canvas.vline("Metal3", STAR_X, lower.y("VSS_A") - 1.0, upper.y("VSS_A") + 1.0, SPINE_W)
    via_array(canvas, "Via3", STAR_XS, (STAR_Y - 0.25, STAR_Y + 0.2, STAR_Y + 0.65))

    # VSS_B strap on Metal4 from its column to the common point, and the VSS pin beyond it at the east edge
    canvas.hline("Metal4", WEST_COLUMNS["VSS_B"] - 0.5, RING_RIGHT, STAR_Y, VSS_B_STRAP_W)
    column = WEST_COLUMNS["VSS_B"]
    via_grid(canvas, "Via3", column - 0.4, column + 0.4, STAR_Y - VSS_B_STRAP_W / 2, STAR_Y + VSS_B_STRAP_W / 2)
    canvas.label("Metal4", "VSS", RING_RIGHT - 0.3, STAR_Y)


def draw_ring(canvas, bottom, top):
    # Substrate ring
    substrate_ring(canvas, RING_LEFT, RING_RIGHT, bottom, top, RING_W)

    # Tie the ring to the VSS_B column
    canvas.via(WEST_COLUMNS["VSS_B"], bottom + 0.5, "Metal1", "Metal3")


def main():
    layout, top, canvas = new_cell("jolmir_bias")

    lower = Channel(canvas, LOWER_TRACKS)
    upper = Channel(canvas, UPPER_TRACKS)
    nmos_gates = Channel(canvas, [(net, NMOS_GATE_Y + k * 1.0, 0.5) for k, net in enumerate(NMOS_GATES)])
    nmos_drains = Channel(canvas, [(net, NMOS_DRAIN_Y + k * 1.0, 0.5) for k, net in enumerate(NMOS_DRAINS)]
                          + [("SN", NMOS_DRAIN_Y + len(NMOS_DRAINS) * 1.0, 0.5),
                             ("VSS_B", NMOS_DRAIN_Y + len(NMOS_DRAINS) * 1.0 + 1.2, 1.0)])
    pmos_gates = Channel(canvas, [("VDD", PMOS_GATE_Y, 1.0)]
                         + [(net, PMOS_GATE_Y + 0.2 + k * 1.0, 0.5) for k, net in enumerate(PMOS_GATES) if k > 0])
    pmos_drains = Channel(canvas, [(net, PMOS_DRAIN_Y + k * 1.0, 0.5) for k, net in enumerate(PMOS_DRAINS[:-1])]
                          + [("VDD", PMOS_DRAIN_Y + len(PMOS_DRAINS) * 1.0, 1.5)])
    columns = Columns(canvas, WEST_COLUMNS)

    draw_core(canvas, lower, upper)
    draw_switch(canvas, lower, upper)
    draw_nr_straps(canvas, lower, upper)
    draw_star(canvas, lower, upper)

    # NMOS row, core side first
    nmos = [
        ("T1", "ptap1", 4.0, "VSS_B"),
        ("MNC2", "nmos", 20.0, 1.0, 2, "NG", "N2", "PB"),
        ("MNA", "nmos", 8.0, 2.0, 8, "N2", "VSS_B", "NG"),
        ("MNBC", "nmos", 3.0, 2.0, 1, "NG", "NBD", "PC"),
        ("MNCG", "nmos", 0.5, 0.5, 1, "ENB", "VSS_B", "NG"),
        ("MNCL", "nmos", 0.5, 0.5, 1, "ENB", "VSS_B", "NB"),
        ("T2", "ptap1", 4.0, "VSS_B"),
        ("MNAP", "nmos", 6.0, 2.0, 1, "DP", "VSS_B", "VC"),
        ("MNPC", "nmos", 20.0, 1.0, 2, "VC", "IPS", "DP"),
        ("MNPS", "nmos", 2.0, 0.13, 1, "ENR", "IPS", "IP"),
        ("T3", "ptap1", 4.0, "VSS_B"),
        ("MNS", "nmos", 15.0, 2.0, 1, "NB", "VSS_B", "SB"),
        ("MND", "nmos", 0.5, 0.5, 1, "ENB", "VSS_B", "SB"),
        ("MNI1", "nmos", 0.5, 1.0, 1, "S", "VSS_B", "PB"),
        ("MNI3", "nmos", 0.5, 1.0, 1, "SB", "VSS_B", "PB"),
        ("MNI2", "nmos", 0.5, 1.0, 1, "S", "NB", "VDD"),
        ("MNI4", "nmos", 0.5, 1.0, 1, "SB", "NB", "VDD"),
        ("T4", "ptap1", 4.0, "VSS_B"),
        ("MNN1", "nmos", 0.5, 0.13, 1, "SN", "VSS_B", "S"),
        ("MNN2", "nmos", 0.5, 0.13, 1, "ENB", "VSS_B", "S"),
        ("MNE2", "nmos", 0.15, 0.13, 1, "EN", "VSS_B", "ENS"),
        ("MNE1", "nmos", 0.15, 0.13, 1, "EN", "ENS", "ENB"),
        ("MNR", "nmos", 0.5, 0.13, 1, "ENB", "VSS_B", "ENR"),
        ("T5", "ptap1", 4.0, "VSS_B"),
    ]
    place_row(canvas, nmos, 1.0, NMOS_Y, nmos_gates, nmos_drains)

    # MNSK with its substrate strip, both ends down to the NMOS drain channel
    sink = mos(canvas, "nmos", 0.15, 120.0, 1, SINK_X, SINK_Y)
    canvas.device("ptap1", {"w": "119u", "l": "1u"}, SINK_X + 1.0, SINK_TIE_Y)
    nmos_drains.land("VSS_B", SINK_X + 80.0, SINK_TIE_Y + 0.5)
    nmos_drains.land("SN", sink["strips"][0], sink["top"] - 0.1)
    nmos_drains.land("VSS_B", sink["strips"][1], sink["top"] - 0.1)
    canvas.box("GatPoly", SINK_GATE_X - 0.3, SINK_Y + 0.3, SINK_GATE_X + 0.3, SINK_Y + 1.2)
    canvas.poly_contacts(SINK_GATE_X - 0.3, SINK_GATE_X + 0.3, SINK_Y + 1.0)
    pmos_gates.land("VDD", SINK_GATE_X, SINK_Y + 1.0)

    # PMOS row: the PB units with dummies, then the cascodes and the rest
    pmos = [("TAP1", "ntap1", 4.0, "VDD")]
    for index, name in enumerate(PB_ORDER):
        if name == "N":
            pmos.append((f"TAP{index}", "ntap1", 4.0, "VDD"))
            continue
        gate = "VDD" if name == "D" else "PB"
        pmos.append((f"PB{index}", "pmos", 10.0, 2.0, 1, gate, "VDD", PB_NETS[name]))
    pmos += [
        ("MPC1", "pmos", 20.0, 0.5, 2, "PC", "P1", "NB"),
        ("MPB", "pmos", 20.0, 0.5, 2, "PC", "PT", "PC"),
        ("MPCO", "pmos", 40.0, 0.5, 4, "PC", "O1", "IM"),
        ("MPT", "pmos", 3.0, 2.0, 1, "PC", "VDD", "PT"),
        ("TAP2", "ntap1", 4.0, "VDD"),
        ("MPA", "pmos", 8.0, 2.0, 8, "PB", "VDD", "NG"),
        ("MPAP", "pmos", 1.0, 2.0, 1, "PB", "VDD", "VC"),
        ("MPSN", "pmos", 10.0, 2.0, 1, "PB", "VDD", "SN"),
        ("MPCL", "pmos", 1.0, 0.5, 1, "ENR", "VDD", "PB"),
        ("TAP3", "ntap1", 4.0, "VDD"),
        ("MPE", "pmos", 0.15, 1.0, 1, "EN", "VDD", "ENB"),
        ("MPR", "pmos", 1.0, 0.13, 1, "ENB", "VDD", "ENR"),
        ("MPN1", "pmos", 0.5, 0.13, 1, "ENB", "VDD", "SX"),
        ("MPN2", "pmos", 0.5, 0.13, 1, "SN", "SX", "S"),
        ("MPS", "pmos", 0.15, 60.0, 1, "ENB", "VDD", "SB"),
        ("TAP4", "ntap1", 4.0, "VDD"),
    ]
    spots, pmos_end = place_row(canvas, pmos, 1.0, PMOS_Y, pmos_gates, pmos_drains, gap=0.92)

    # N-well tie along MPS, between its two ends
    start = spots["MPS"]["strips"][0] + 0.85
    length = spots["MPS"]["strips"][1] - 0.85 - start
    canvas.device("ntap1", {"w": f"{length:.2f}u", "l": "1u"}, start, PMOS_Y + 1.6)
    pmos_drains.land("VDD", start + length / 2, PMOS_Y + 2.1)
    canvas.box("NWell", 0.0, PMOS_Y - 0.5, pmos_end, PMOS_Y + 10.5)

    # Strap the VDD track on Metal3 and Metal4 from the west edge over the whole PMOS row
    # The PB units mirror through their sources, so the VDD gradient along them must stay in the microvolts.
    vdd_y = pmos_drains.y("VDD")
    pmos_drains.reach("VDD", RING_LEFT + 0.25)
    vdd_end = pmos_drains.spans["VDD"][1]
    low, high = vdd_y - 0.75, vdd_y + VDD_STRAP_RISE
    for layer in ("Metal3", "Metal4"):
        canvas.box(layer, RING_LEFT + 0.3, low, vdd_end + 0.25, high)
    for y in (vdd_y - 0.5, vdd_y + 0.5):
        x = RING_LEFT + 0.6
        while x < vdd_end:
            via_array(canvas, "Via2", (x,), (y,))
            via_array(canvas, "Via3", (x,), (y,))
            x += 0.48

    # Hang the PB MIMs from the VDD strap, bottom plates down to it through Via4
    decap_y = high - 0.6 - DECAP_SIDE
    middle = decap_y + DECAP_SIDE / 2
    for index in range(DECAP_UNITS):
        x = DECAP_X + index * DECAP_PITCH
        canvas.device("cmim", {"w": f"{DECAP_SIDE:g}u", "l": f"{DECAP_SIDE:g}u"}, x, decap_y)
        via_grid(canvas, "Via4", x, x + DECAP_SIDE, low, high)
        if index < DECAP_UNITS - 1:
            canvas.box("TopMetal1", x + DECAP_SIDE - 1.0, middle - 2.0, x + DECAP_PITCH + 1.0, middle + 2.0)
            canvas.box("Metal5", x + DECAP_SIDE, middle - 10.5, x + DECAP_PITCH, middle - 6.5)

    # Lift PB from its drain track to a Metal5 pad and over to the first top plate
    pb_y = pmos_drains.y("PB")
    pad_x1, pad_x2 = PB_PAD_X, DECAP_X - 1.2
    pad_y1, pad_y2 = pb_y - PB_PAD_H / 2, pb_y + PB_PAD_H / 2
    pmos_drains.reach("PB", pad_x2 - 0.25)
    via_grid(canvas, "Via2", pad_x1, pad_x2, pb_y - 0.25, pb_y + 0.25)
    for layer in ("Metal3", "Metal4"):
        canvas.box(layer, pad_x1, pb_y - 1.0, pad_x2, pb_y + 1.0)
    via_grid(canvas, "Via3", pad_x1, pad_x2, pb_y - 1.0, pb_y + 1.0)
    via_grid(canvas, "Via4", pad_x1, pad_x2, pb_y - 1.0, pb_y + 1.0)
    canvas.box("Metal5", pad_x1, pad_y1, pad_x2, pad_y2)
    via_grid(canvas, "TopVia1", pad_x1 + 0.1, pad_x2 - 0.1, pad_y1 + 0.1, pad_y2 - 0.1, pitch=0.84, size=0.42)
    canvas.box("TopMetal1", pad_x1 - 0.32, pad_y1 - 0.32, DECAP_X + 1.0, pad_y2 + 0.32)

    # MIM on NG, bottom plate on the VSS_B strap
    canvas.device("cmim", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"}, CAP_X, CAP_Y)
    for dx in (2.0, 6.0, 10.0):
        canvas.via(CAP_X + dx, STAR_Y, "Metal4", "Metal5")
    canvas.box("TopMetal1", CAP_X - 5.0, NG_CAP_Y - 0.9, CAP_X + 1.0, NG_CAP_Y + 0.9)
    canvas.top_via(CAP_X - 4.5, NG_CAP_Y)
    canvas.via(CAP_X - 4.5, NG_CAP_Y, "Metal4", "Metal5")
    canvas.hline("Metal4", WEST_COLUMNS["NG"] - 0.25, CAP_X - 4.5, NG_CAP_Y, 0.5)
    canvas.via(WEST_COLUMNS["NG"], NG_CAP_Y, "Metal3", "Metal4")
    columns.stretch("NG", NG_CAP_Y)

    # Columns through every channel that a net uses
    for channel in (lower, upper, nmos_gates, nmos_drains, pmos_gates, pmos_drains):
        for net in list(channel.spans):
            if net in WEST_COLUMNS:
                columns.tap(net, channel)
    canvas.via(WEST_COLUMNS["NB"], NB_STRAP, "Metal2", "Metal3")
    columns.stretch("NB", NB_STRAP)
    columns.stretch("VSS_B", 0.5)
    columns.stretch("VSS_B", STAR_Y)

    # ENR down the east side to the MNSW gate
    enr_y = nmos_drains.y("ENR")
    nmos_drains.reach("ENR", ENR_EAST_X)
    canvas.via(ENR_EAST_X, enr_y, "Metal2", "Metal3")
    canvas.vline("Metal3", ENR_EAST_X, SWITCH_Y - 0.85, enr_y + 0.25, 0.5)

    # Pins at the west edge
    for net, channel in (("PB", pmos_drains), ("IM", pmos_drains), ("VDD", pmos_drains), ("ENB", nmos_drains),
                         ("EN", nmos_gates)):
        channel.reach(net, RING_LEFT + 0.25)
        canvas.label("Metal2", net, RING_LEFT + 0.3, channel.y(net))

    # Pins at the east edge
    for net, channel in (("IP", nmos_drains), ("ENR", nmos_drains)):
        channel.reach(net, RING_RIGHT - 0.25)
        canvas.label("Metal2", net, RING_RIGHT - 0.3, channel.y(net))
    canvas.label("Metal2", "NB", RING_RIGHT - 0.3, NB_PIN_Y)

    # Draw the tracks and columns at their final lengths, then the ring
    for channel in (lower, upper, nmos_gates, nmos_drains, pmos_gates, pmos_drains):
        channel.draw()
    columns.draw()
    draw_ring(canvas, 0.0, pmos_drains.y("VDD") + 2.0)
    write(layout, top, "jolmir_bias")


if __name__ == "__main__":
    main()
