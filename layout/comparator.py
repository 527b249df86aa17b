# ============================================================================
# comparator.py               comparator and comparator_array layout
# ============================================================================
import argparse
from pathlib import Path

import gdstk

# ----------------------------------------------------------------------------
# Kit layers (layer, datatype)
# ----------------------------------------------------------------------------
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
METAL2  = (10, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
NWELL   = (31, 0)
PIN     = 2
TEXT    = 25

# ----------------------------------------------------------------------------
# Drawing rules in um, at or above the kit's minimum
# ----------------------------------------------------------------------------
GRID          = 0.005
CONTACT       = 0.16
CONTACT_SPACE = 0.18
CONTACT_ENC   = 0.07     # Activ and GatPoly around Cont
CONTACT_GATE  = 0.11     # Cont on Activ to GatPoly
END_CAP       = 0.18     # GatPoly beyond Activ
STRIP         = 0.26     # Metal1 over a contact column
STRIP_MIN     = 0.36     # its shortest, for M1.d
PAD           = 0.31     # Metal1 over the gate contact, area above M1.d
VIA           = 0.19
VIA_END       = 0.05     # metal beyond a via at a line end
WIRE          = 0.20     # Metal2 verticals
TRACK         = 0.24     # Metal3 tracks
PITCH         = 0.50     # Metal2 lanes and Metal3 tracks
STRAP_PITCH   = 1.20     # Metal3 input nets over the units, for less coupling between them
UNIT_PITCH    = 1.00     # Metal3 drain and tail tracks below the units, for less coupling
BAR           = 0.30     # GatPoly pad height over the gate contact
BAR_GAP       = 0.18     # Activ to GatPoly pad
DEVICE_GAP    = 1.00
TAP_WIDTH     = 0.36
PSD_ENC       = 0.30     # pSD around P+ Activ, and around PFET gates
NWELL_ENC     = 0.62
EDGE          = 0.40     # cell edge to the first Activ or lane
WELL_SPACE    = 1.80     # NWell to NWell on another net (NW.b1)
CENTRE_GAP    = 1.00     # with DEVICE_GAP either side, room for four lanes
CENTRE_PITCH  = 0.80     # lanes in that gap, apart for less coupling between them

# ----------------------------------------------------------------------------
# Devices outside the input units: name, type, drain, gate, source, w, l, ng
# ----------------------------------------------------------------------------
# Each row is drawn mirror-symmetric: the left half as listed, the centre
# devices, then the left half mirrored with every net swapped for its twin.
# ("TIE", type, net) is a tie inside the row and ("GAP", width) an empty space.
DEVICES = {
    "reset": {
        "left":   [("TIE",  "n", "DL"),
                   ("XPTL", "p", "TAIL", "CLK",  "DL",   1.0, 0.13, 1)],
        "centre": [("GAP",  WELL_SPACE + 2 * NWELL_ENC - 2 * DEVICE_GAP)],
        # DR above DL, the reverse of every other channel, which leaves DL
        # and DR within 0.05 fF of each other to VSS (0.07 fF apart otherwise)
        "below":  ["VSS", "TAIL", "VSS#0", "DR", "DL", "VSS#1"],
    },
    "clamp": {
        "left":   [("XKL1", "n", "TAIL", "DL",   "KA",  16.0, 0.13, 8),
                   ("XKR1", "n", "KA",   "DR",   "KB",  16.0, 0.13, 8)],
        "centre": [("XMT",  "n", "KB",   "CLK",  "VSS",  4.0, 0.13, 2)],
    },
    # The latch and its pMOS pair sit beside a centre gap that carries the
    # XL, XR, OUTP and OUTN lanes, so that the regenerating nodes and the
    # outputs stay local. The clock inverter and latch tail are drawn as two
    # halves at the row ends, which the schematic holds as one device each.
    "latch": {
        "left":   [("XNCK", "n", "CLKB", "CLK",  "VSS",  0.5, 0.13, 1),
                   ("XNDL", "n", "XL",   "DL",   "VSS", 12.0, 0.60, 4),
                   ("XNOP", "n", "OUTP", "XL",   "VSS",  2.0, 0.13, 1),
                   ("XNL",  "n", "XL",   "XR",   "VSS",  1.0, 0.30, 1)],
        "centre": [("GAP",  CENTRE_GAP)],
    },
    "pmos": {
        "left":   [("XPDL", "p", "DL",   "CLK",  "VDD",  3.0, 0.13, 1),
                   ("XPCK", "p", "CLKB", "CLK",  "VDD",  1.0, 0.13, 1),
                   ("XPT",  "p", "LT",   "CLKB", "VDD", 12.0, 0.13, 4),
                   ("XPOP", "p", "OUTP", "XL",   "VDD",  1.0, 0.13, 1),
                   ("XPL",  "p", "XL",   "XR",   "LT",   6.0, 0.40, 2)],
        "centre": [("GAP",  CENTRE_GAP)],
    },
}

# twins across the mirror line; KA and KC sit in the two halves of the clamp
TWINS = {"DL": "DR", "XL": "XR", "OUTP": "OUTN", "KA": "KC", "SP": "SN"}
LEFT = set(TWINS)
TWINS.update({right: left for left, right in TWINS.items()})
NAMES = {"XKL1": "XKR2", "XKR1": "XKL2", "XNOP": "XNON", "XNL": "XNR", "XNDL": "XNDR",
         "XPOP": "XPON", "XPDL": "XPDR", "XPL": "XPR", "XPTL": "XPTR",
         "XNCK": "XNCK", "XPCK": "XPCK", "XPT": "XPT"}

# lanes with an empty lane's space either side, for less coupling
WIDE_LANES = {"DL", "DR"}

# left nets whose lanes run in the centre gap, innermost first; their twins mirror them
CENTRE_LANES = ["OUTP", "XL"]

# rows whose wells are tied inside the row, one well to each half, instead of
# one VDD well across the cell
SPLIT_WELLS = {"reset"}


def twin(net):
    return TWINS.get(net, net)


def mirrored(item):
    if item[0] == "TIE":
        return ("TIE", item[1], twin(item[2]))
    name, kind, drain, gate, source, w, l, ng = item
    return (NAMES[name], kind, twin(drain), twin(gate), twin(source), w, l, ng, True)


# ----------------------------------------------------------------------------
# Input units: four rows of seven, top row first
# ----------------------------------------------------------------------------
# SL and SR are signal units on DL (gate SP) and DR (gate SN); Lk and Rk the
# reference units with gates GLk and GRk. Each unit's partner on the other
# side sits at its point reflection through the array centre, and each side's
# fourteen units have their centroid there, so a linear Vt gradient in x or y
# leaves the two sides equal whichever M reference pairs are programmed.
UNIT_ROWS = [
    "SL L7 SR L1 SR R2 SL",
    "R3 SR L4 SR R5 SR L6",
    "R6 SL L5 SL R4 SL L3",
    "SR L2 SL R1 SL R7 SR",
]
UNIT_W, UNIT_L = 1.0, 2.0

# Metal3 tracks above the units, bottom first; RP, RN and CM are drawn by the
# array and reached from each reference gate by one Via2
# (SP and SN each lie between a reference strap and CM, as RP and RN do)
GATE_TRACKS = ["VSS", "RN", "SP", "CM", "SN", "RP"]
STRAPS      = ["RP", "RN", "CM"]

# Strap widths in proportion to the gates that each net carries in the array
# (105 on SP and SN, 98 on CM, 56 on RP and RN), so that wire resistance times
# gates, and wire capacitance per gate, come out nearly alike on the five nets.
STRAP_WIDTH = {"SP": 0.46, "SN": 0.46, "CM": 0.42, "RP": 0.24, "RN": 0.24}
UNIT_TRACKS = [["DL", "TAIL", "DR", "VSS"], ["DR", "TAIL", "DL", "VSS"]]

# nets that cross the cell from edge to edge, for abutment in the array
SHARED = ["SP", "SN", "CLK", "VDD", "VSS"]

# The clock track crosses the cell in this row's channel alone, because every
# other full-width clock track added about 3 fF of CLKC load a cell.
CLOCK_ROW = "clamp"

PORTS = ["CLK", "SP", "SN"] + [f"GL{i}" for i in range(1, 8)] + [f"GR{i}" for i in range(1, 8)] \
    + ["OUTP", "OUTN", "VDD", "VSS"]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, name, x, y, width, height):
    box(cell, (layer[0], PIN), x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
class Pin:
    def __init__(self, net, x, y, up):
        self.net, self.x, self.y, self.up = net, x, y, up


def contact_column(cell, x, y0, height):
    count = max(1, int((height - 2 * CONTACT_ENC + CONTACT_SPACE) / (CONTACT + CONTACT_SPACE) + 1e-6))
    span = count * CONTACT + (count - 1) * CONTACT_SPACE
    bottom = y0 + (height - span) / 2
    for k in range(count):
        square(cell, CONT, x, bottom + CONTACT / 2 + k * (CONTACT + CONTACT_SPACE), CONTACT)
    low, high = bottom - VIA_END, bottom + span + VIA_END
    if high - low < STRIP_MIN:
        middle = y0 + height / 2
        low, high = middle - STRIP_MIN / 2, middle + STRIP_MIN / 2
    box(cell, METAL1, x - STRIP / 2, low, x + STRIP / 2, high)
    via_y = low + VIA_END + VIA / 2
    square(cell, VIA1, x, via_y, VIA)
    return via_y


def mos_width(l, ng):
    return 2 * (CONTACT_ENC + CONTACT / 2) + ng * (l + 2 * CONTACT_GATE + CONTACT)


def mos(cell, x0, y0, kind, drain, gate, source, w, l, ng, flip=False):
    """Fingers side by side on one Activ, gates joined by a pad above it."""
    finger = w / ng
    width = mos_width(l, ng)
    box(cell, ACTIV, x0, y0, x0 + width, y0 + finger)
    if kind == "p":
        box(cell, PSD, x0 - PSD_ENC, y0 - PSD_ENC, x0 + width + PSD_ENC, y0 + finger + PSD_ENC)

    pins = []
    pitch = l + 2 * CONTACT_GATE + CONTACT
    first = x0 + CONTACT_ENC + CONTACT / 2
    for column in range(ng + 1):
        x = first + column * pitch
        outer = column % 2 == 0 if not flip else (ng - column) % 2 == 0
        pins.append(Pin(source if outer else drain, x, contact_column(cell, x, y0, finger), False))

    # gate fingers and pad
    gates = [first + CONTACT / 2 + CONTACT_GATE + k * pitch for k in range(ng)]
    for left in gates:
        box(cell, GATPOLY, left, y0 - END_CAP, left + l, y0 + finger + BAR_GAP)
    middle = (gates[0] + gates[-1] + l) / 2
    pad_bottom = y0 + finger + BAR_GAP
    box(cell, GATPOLY, min(gates[0], middle - BAR / 2), pad_bottom,
        max(gates[-1] + l, middle + BAR / 2), pad_bottom + BAR)
    contact_y = pad_bottom + BAR / 2
    square(cell, CONT, middle, contact_y, CONTACT)
    square(cell, METAL1, middle, contact_y, PAD)
    square(cell, VIA1, middle, contact_y, VIA)
    pins.append(Pin(gate, middle, contact_y, True))
    return width, pins


def tap(cell, x0, y0, height, kind, net):
    """Substrate tie (ptap) or well tie (ntap)."""
    box(cell, ACTIV, x0, y0, x0 + TAP_WIDTH, y0 + height)
    if kind == "p":
        box(cell, PSD, x0 - 0.1, y0 - 0.1, x0 + TAP_WIDTH + 0.1, y0 + height + 0.1)
    x = x0 + TAP_WIDTH / 2
    return TAP_WIDTH, [Pin(net, x, contact_column(cell, x, y0, height), False)]


# ----------------------------------------------------------------------------
# Rows and their channels
# ----------------------------------------------------------------------------
class Row:
    """Devices in a line; drains and sources go down to one channel, gates up to another."""

    def __init__(self, name, kind, items, below=None, above=None, gate_reach=None):
        self.name, self.kind, self.items = name, kind, items
        self.below, self.above, self.gate_reach = below, above, gate_reach
        split = name in SPLIT_WELLS
        self.tie = ("TIE", "n", "VDD") if kind == "p" and not split else ("TIE", "p", "VSS")
        self.split = split

    def devices(self):
        return [item for item in self.items if item[0] not in ("TIE", "GAP")]


def unit_rows():
    rows = []
    for index, text in enumerate(UNIT_ROWS):
        items = [("DUMMY", "n", "VSS", "VSS", "VSS", UNIT_W, UNIT_L, 1)]
        for code in text.split():
            drain = "DL" if code[0] == "L" or code == "SL" else "DR"
            if code in ("SL", "SR"):
                gate = "SP" if code == "SL" else "SN"
            else:
                gate = ("GL" if code[0] == "L" else "GR") + code[1:]
            # the lower rows are the upper ones turned about the centre, so their units face the other way
            lower = index >= len(UNIT_ROWS) // 2
            items.append((code, "n", drain, gate, "TAIL", UNIT_W, UNIT_L, 1) + ((True,) if lower else ()))
        items.append(("DUMMY", "n", "VSS", "VSS", "VSS", UNIT_W, UNIT_L, 1))
        # and take DL and DR in the opposite order, to balance their neighbours
        tracks = UNIT_TRACKS[lower]
        rows.append(Row(f"units{index}", "n", items, below=tracks, above=GATE_TRACKS, gate_reach=GATE_TRACKS[-1]))
    return rows


def all_rows():
    rows = unit_rows()[::-1]
    for name, kind in (("reset", "p"), ("clamp", "n"), ("latch", "n"), ("pmos", "p")):
        left, centre = DEVICES[name]["left"], DEVICES[name]["centre"]
        rows.append(Row(name, kind, left + centre + [mirrored(item) for item in reversed(left)],
                        below=DEVICES[name].get("below")))
    return rows


def item_width(item):
    if item[0] == "TIE":
        return TAP_WIDTH
    if item[0] == "GAP":
        return item[1]
    return mos_width(item[6], item[7])


def place(row):
    """x of each device and tie in a row, ties at both ends."""
    items = [row.tie] + list(row.items) + [row.tie]
    x, placed = 0.0, []
    for item in items:
        placed.append((x, item))
        x += item_width(item) + DEVICE_GAP
    return placed, x - DEVICE_GAP


def channel_nets(row):
    below, above = set(), set()
    for item in row.items:
        if item[0] == "TIE":
            below.add(item[2])
        if item[0] in ("TIE", "GAP"):
            continue
        _, _, drain, gate, source = item[:5]
        below |= {drain, source}
        if not gate.startswith(("GL", "GR")):
            above.add(gate)
    below.add(row.tie[2])
    if row.below:
        below = set(row.below)
    if row.above:
        above = set(row.above) - set(STRAPS)
    return below, above


def order_tracks(nets, fixed):
    """Shared nets, single nets, then each pair of twins between two VSS shields."""
    if fixed:
        return list(fixed)
    shared = [net for net in SHARED if net in nets]
    singles = sorted(net for net in nets if net not in shared and net not in TWINS)
    order = shared + singles
    pairs = sorted(net for net in nets if net in TWINS and twin(net) in nets and net < twin(net))
    for k, net in enumerate(pairs):
        left, right = (net, twin(net)) if net in LEFT else (twin(net), net)
        order += [f"VSS#{k}", left, right]
    return order + ([f"VSS#{len(pairs)}"] if pairs else [])


def base(name):
    return name.split("#")[0]


class Comparator:
    def __init__(self):
        self.cell = gdstk.Cell("comparator")
        self.tracks = {}           # (row, side, net) -> y
        self.spans = {}            # (row, side, net) -> [x min, x max]
        self.reference_wires = {}  # gate port -> (x, row)
        self.strap_y = {}          # strap -> y of each unit row
        self.labels = {}
        self.pins = []
        self.build()

    def build(self):
        rows = all_rows()
        placements = [place(row) for row in rows]
        nets = {row.name: channel_nets(row) for row in rows}

        # Lanes at both sides: a left net and its twin at mirrored places, every
        # other net in both, so that the cell stays mirror-symmetric.
        counts = {}
        for below, above in nets.values():
            for net in list(below) + list(above):
                counts[net] = counts.get(net, 0) + 1
        centre = set(CENTRE_LANES) | {twin(net) for net in CENTRE_LANES}
        spine = sorted((net for net, count in counts.items() if count > 1 and net not in centre),
                       key=lambda n: (n not in SHARED, n))
        slots = []
        for net in spine:
            if net in TWINS and twin(net) in slots:
                continue
            slots.append(net)
        offsets, x = [], 0.0
        for net in slots:
            space = 2 * PITCH if net in WIDE_LANES else PITCH
            offsets.append(x + (space - PITCH) / 2)
            x += space
        spine_width = x
        rows_width = max(width for _, width in placements)
        self.width = snap(2 * (EDGE + spine_width + 0.6) + rows_width)
        self.lanes = {}
        for k, net in enumerate(slots):
            left = snap(EDGE + WIRE / 2 + offsets[k])
            right = snap(self.width - left)
            if net in TWINS:
                # each left net keeps to the left edge, beside its own devices
                near = net if net in LEFT else twin(net)
                self.lanes[near], self.lanes[twin(near)] = [left], [right]
            else:
                self.lanes[net] = [left, right]
        for k, net in enumerate(CENTRE_LANES):
            left = snap(self.width / 2 - CENTRE_PITCH / 2 - k * CENTRE_PITCH)
            self.lanes[net], self.lanes[twin(net)] = [left], [snap(self.width - left)]

        # rows bottom to top, each between its two channels
        y = EDGE + 0.3
        for row, (placed, width) in zip(rows, placements):
            below = order_tracks(nets[row.name][0], row.below)
            above = order_tracks(nets[row.name][1], row.above)
            low_pitch = UNIT_PITCH if row.above == GATE_TRACKS else PITCH
            for k, net in enumerate(reversed(below)):
                self.tracks[(row.name, "below", net)] = snap(y + k * low_pitch)
            y = snap(y + (len(below) - 1) * low_pitch + PITCH + 0.35)
            top = self.draw_row(row, placed, snap((self.width - width) / 2), y)
            y = snap(top + 0.55)
            pitch = STRAP_PITCH if row.above == GATE_TRACKS else PITCH
            for k, net in enumerate(above):
                self.tracks[(row.name, "above", net)] = snap(y + k * pitch)
            y = snap(y + (len(above) - 1) * pitch + (pitch if pitch == STRAP_PITCH else PITCH + 0.1))
        self.height = snap(y + EDGE)
        self.draw_wiring()

    def draw_row(self, row, placed, x_row, base):
        top = base + 1.0
        for x, item in placed:
            if item[0] == "GAP":
                continue
            if item[0] == "TIE":
                _, pins = tap(self.cell, x_row + x, base, 1.0, item[1], item[2])
            else:
                _, kind, drain, gate, source, w, l, ng = item[:8]
                flip = len(item) > 8
                _, pins = mos(self.cell, x_row + x, base, kind, drain, gate, source, w, l, ng, flip)
                top = max(top, base + w / ng + BAR_GAP + BAR)
            self.pins += [(row, pin) for pin in pins]
        if row.kind == "p":
            finger = max(item[5] / item[7] for item in row.devices())
            low, high = base - NWELL_ENC, base + finger + NWELL_ENC
            if not row.split:
                box(self.cell, NWELL, 0, low, self.width, high)
                return top

            # one well on each side of the gap, from the first or last tie
            inner = placed[1:-1]
            gap = next(k for k, (_, item) in enumerate(inner) if item[0] == "GAP")
            left_end = inner[gap - 1][0] + item_width(inner[gap - 1][1])
            right_start = inner[gap + 1][0]
            last = inner[-1][0] + item_width(inner[-1][1])
            box(self.cell, NWELL, x_row + inner[0][0] - NWELL_ENC, low, x_row + left_end + NWELL_ENC, high)
            box(self.cell, NWELL, x_row + right_start - NWELL_ENC, low, x_row + last + NWELL_ENC, high)
        return top

    def draw_wiring(self):
        end = VIA / 2 + VIA_END

        # pin verticals
        for row, pin in self.pins:
            side = "above" if pin.up else "below"
            if pin.net.startswith(("GL", "GR")):
                reach = self.tracks[(row.name, "above", row.gate_reach)]
                box(self.cell, METAL2, pin.x - WIRE / 2, pin.y - end, pin.x + WIRE / 2, reach + end)
                self.reference_wires[pin.net] = (pin.x, row.name)
                continue
            track = self.tracks[(row.name, side, pin.net)]
            if pin.up:
                # every unit gate crosses all input nets, so each carries the same wire
                reach = track
                if row.gate_reach and pin.net != "VSS":
                    reach = max(self.tracks[(row.name, "above", net)] for net in GATE_TRACKS)
                box(self.cell, METAL2, pin.x - WIRE / 2, pin.y - end, pin.x + WIRE / 2, reach + end)
            else:
                box(self.cell, METAL2, pin.x - WIRE / 2, track - end, pin.x + WIRE / 2, pin.y + end)
            square(self.cell, VIA2, pin.x, track, VIA)
            span = self.spans.setdefault((row.name, side, pin.net), [pin.x, pin.x])
            span[0], span[1] = min(span[0], pin.x), max(span[1], pin.x)

        # tracks and lanes
        reach = {}
        for (name, side, track), y in self.tracks.items():
            net = base(track)
            if net in STRAPS:
                self.strap_y.setdefault(net, []).append(y)
                continue
            xs = list(self.spans.get((name, side, net), [])) + self.lanes.get(net, [])
            for x in self.lanes.get(net, []):
                square(self.cell, VIA2, x, y, VIA)
                ys = reach.setdefault(x, [net, y, y])
                ys[1], ys[2] = min(ys[1], y), max(ys[2], y)
            half = (STRAP_WIDTH[net] if name.startswith("units") and side == "above" and net in STRAP_WIDTH
                    else TRACK) / 2
            if net in SHARED and not self.local_clock(name, side, net):
                box(self.cell, METAL3, 0, y - half, self.width, y + half)
                self.labels.setdefault(net, (1.0, y))
            elif net in SHARED:
                # one piece from each edge lane to the pins of that half
                pins = [pin.x for row, pin in self.pins if row.name == name and pin.net == net]
                for lane in self.lanes[net]:
                    near = [x for x in pins if (x < self.width / 2) == (lane < self.width / 2)] + [lane]
                    box(self.cell, METAL3, min(near) - end, y - TRACK / 2, max(near) + end, y + TRACK / 2)
            else:
                box(self.cell, METAL3, min(xs) - end, y - TRACK / 2, max(max(xs) + end, min(xs) - end + 0.7),
                    y + TRACK / 2)
                self.labels.setdefault(net, (max(self.spans.get((name, side, net), xs)), y))
        for x, (net, low, high) in reach.items():
            box(self.cell, METAL2, x - WIRE / 2, low - end, x + WIRE / 2, high + end)

    def local_clock(self, name, side, net):
        """CLK crosses the cell in the clamp row's channel only, and reaches the other rows from both edges."""
        return net == "CLK" and name != CLOCK_ROW

    # ------------------------------------------------------------------------
    def port_labels(self, cell, names, dx=0.0):
        for port in PORTS:
            name = names.get(port, port)
            if port.startswith(("GL", "GR")):
                x, row = self.reference_wires[port]
                y = self.tracks[(row, "above", "SP")] - PITCH / 2
                label(cell, METAL2, name, dx + x, y, WIRE, WIRE)
            else:
                x, y = self.labels[port]
                label(cell, METAL3, name, dx + x, y, TRACK, TRACK)


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
def programming(k):
    """Gate net of each reference unit of cell k: M of them on RP or RN, the rest on CM."""
    m, sign = abs(k - 8), k - 8
    left = "RP" if sign < 0 else "RN"
    right = "RN" if sign < 0 else "RP"
    nets = {}
    for i in range(1, 8):
        nets[f"GL{i}"] = left if i <= m else "CM"
        nets[f"GR{i}"] = right if i <= m else "CM"
    return nets


def program_cell(comparator, k):
    cell = gdstk.Cell(f"comparator_program_{k:02d}")
    for port, net in programming(k).items():
        x, row = comparator.reference_wires[port]
        square(cell, VIA2, x, comparator.tracks[(row, "above", net)], VIA)
    return cell


def array(comparator, cells=15):
    top = gdstk.Cell("comparator_array")
    width = comparator.width
    left = EDGE + len(STRAPS) * PITCH + 0.4
    programs = []
    for k in range(1, cells + 1):
        origin = (left + (k - 1) * width, 0)
        top.add(gdstk.Reference(comparator.cell, origin))
        program = program_cell(comparator, k)
        programs.append(program)
        top.add(gdstk.Reference(program, origin))
    right = left + cells * width

    # straps and their spine at the left end
    for s, net in enumerate(STRAPS):
        x = EDGE + WIRE / 2 + s * PITCH
        ys = comparator.strap_y[net]
        for y in ys:
            half = STRAP_WIDTH[net] / 2
            box(top, METAL3, x - VIA / 2 - VIA_END, y - half, right, y + half)
            square(top, VIA2, x, y, VIA)
        box(top, METAL2, x - WIRE / 2, min(ys) - VIA / 2 - VIA_END, x + WIRE / 2, max(ys) + VIA / 2 + VIA_END)
        label(top, METAL3, net, x, min(ys), TRACK, TRACK)

    # shared nets run on through the left margin
    for (name, side, track), y in comparator.tracks.items():
        if base(track) in SHARED and not comparator.local_clock(name, side, base(track)):
            half = (STRAP_WIDTH.get(base(track), TRACK) if name.startswith("units") and side == "above" else TRACK) / 2
            box(top, METAL3, 0, y - half, left, y + half)
    # the VDD well runs on through the margin, the reset wells stay inside the cell
    nwell = [p for p in comparator.cell.polygons if (p.layer, p.datatype) == NWELL]
    for polygon in nwell:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x0 <= 0:
            box(top, NWELL, 0, y0, left, y1)

    # ports
    for net in ("SP", "SN", "VDD", "VSS"):
        x, y = comparator.labels[net]
        label(top, METAL3, net, left + x, y, TRACK, TRACK)
    x, y = comparator.labels["CLK"]
    label(top, METAL3, "CLKC", left + x, y, TRACK, TRACK)
    for k in range(1, cells + 1):
        for port, name in (("OUTP", f"T{k}P"), ("OUTN", f"T{k}N")):
            x, y = comparator.labels[port]
            label(top, METAL3, name, left + (k - 1) * width + x, y, TRACK, TRACK)
    return top, programs


# ----------------------------------------------------------------------------
# Common-centroid check
# ----------------------------------------------------------------------------
def centroid_residuals():
    """Left minus right of x and y sums, equal-gm and reference-swing terms, for M = 0..7."""
    rows = [text.split() for text in UNIT_ROWS]
    place = {}
    left, right = [0.0, 0.0], [0.0, 0.0]
    for r, codes in enumerate(rows):
        for c, code in enumerate(codes):
            x, y = c - (len(codes) - 1) / 2, (len(rows) - 1) / 2 - r
            place.setdefault(code, []).append((x, y))
            side = left if code.startswith(("SL", "L")) else right
            side[0] += x
            side[1] += y
    residuals = []
    for m in range(8):
        swing = [0.0, 0.0]
        for i in range(1, m + 1):
            for axis in range(2):
                swing[axis] += place[f"L{i}"][0][axis] + place[f"R{i}"][0][axis]
        residuals.append((left[0] - right[0], left[1] - right[1], swing[0], swing[1]))
    return residuals


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    for residual in centroid_residuals():
        if any(abs(value) > 1e-9 for value in residual):
            raise SystemExit(f"unit placement is not common-centroid: {residual}")

    comparator = Comparator()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(comparator.cell)
    comparator.port_labels(comparator.cell, {})
    library.write_gds(out / "comparator.gds")

    top, programs = array(comparator)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, comparator.cell, *programs)
    library.write_gds(out / "comparator_array.gds")
    print(f"comparator {comparator.width:.2f} x {comparator.height:.2f} um, "
          f"array {top.bounding_box()[1][0]:.2f} x {comparator.height:.2f} um")


if __name__ == "__main__":
    main()
