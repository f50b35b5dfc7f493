# =============================================================================
# lazref_core.py      Lazref core layout, written with klayout.db
# =============================================================================

import os
import sys
from pathlib import Path

import klayout.db as db

# =============================================================================
# Device table
# =============================================================================
# Every count and size of the drawn core is set here. The schematic in
# spice/lazref_core.spice must agree, or LVS fails.

CORE_FINGERS      = {"m0": 75, "m1": 75, "m2": 75, "m3": 75, "m8": 71}
INJECTION_FINGERS = {"m4": 72, "m5": 72, "m6": 72}
M7_FINGERS        = 24
DUMMY_FINGERS     = 2          # at each end of every mirror row

FINGER_W,       FINGER_L       = 1.0, 8.0
SWITCH_W,       SWITCH_L       = 0.5, 1.0
DEGENERATION_W = 1.0
DEGENERATION_L = {"injection": 3.0, "m7": 5.0}
CASCODE_W = {"mc0": 10.0, "mc1": 10.0, "mc2": 10.0, "mc3": 10.0, "mc8": 10.0,
             "mc4": 4.0, "mc5": 4.0, "mc6": 4.0, "mc7": 4.0}
CASCODE_L = 1.0

RES_W           = 5.73         # kit width of res_xhigh_po_5p73
UNIT_LENGTH     = 159.0        # one bar, RU
DIVIDER_UNITS   = 8            # R1 and R2, in units of RU
DIVIDER_TAP     = 3            # units below the tap
DIVIDER_PARALLEL = 2           # segments in parallel in each unit
SEGMENT_BARS    = 2            # bars in series in each segment
NLC_BARS        = 2            # R3, R4, R5, bars in series
LOAD_BARS       = 4            # R_L, full bars
LOAD_SHORT      = 43.9         # R_L, shortened bar
R0_LENGTH       = 133.6        # R0, one shortened bar

# =============================================================================
# Process numbers (um)
# =============================================================================

NWELL, DIFF, TAP, NSDM, PSDM, NPC = (64, 20), (65, 20), (65, 44), (93, 44), (94, 20), (95, 20)
URPM, POLYRES, POLY, LICON = (79, 20), (66, 13), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
MET2_PIN, MET2_TEXT = (69, 16), (69, 5)

SHEET = {LI: 12.8, MET1: 0.125, MET2: 0.125}
CUT_OHM = {MCON: 9.3, VIA1: 4.5}

FINGER_PITCH   = 1.5
BAR_GAP        = 1.27
HEAD           = 2.16          # poly beyond poly.res at each end
TRACK_SPACE    = 0.5
STUB_SPACE     = 0.4
PNP_CELL       = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_SIZE       = 6.7
PNP_GAP        = 1.3

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# =============================================================================
# Drawing
# =============================================================================

class Drawing:
    """Boxes by layer, with the net of every metal box for the short check."""

    def __init__(self):
        self.boxes = []
        self.labels = []

    def box(self, layer, x1, y1, x2, y2, net=None):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.boxes.append((layer, (x1, y1, x2, y2), net))

    def cuts(self, layer, x1, y1, x2, y2, size, space, net=None):
        """An array of square cuts centred in a box; returns the count."""
        columns = max(1, int((x2 - x1 - size) // (size + space)) + 1)
        rows = max(1, int((y2 - y1 - size) // (size + space)) + 1)
        left = (x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2
        bottom = (y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size, net)
        return columns * rows

    def moved(self, dx, dy):
        other = Drawing()
        for layer, (x1, y1, x2, y2), net in self.boxes:
            other.box(layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy, net)
        other.labels = [(layer, text, x + dx, y + dy) for layer, text, x, y in self.labels]
        return other

    def add(self, other):
        self.boxes += other.boxes
        self.labels += other.labels


class Pin:
    """A met1 stub end that the channel joins to its net's track."""

    def __init__(self, x, y, width, net, side):
        self.x, self.y, self.width, self.net, self.side = x, y, width, net, side
        self.mcons = 1


def contact_stack(drawing, x, y, net, to_met1=True):
    """licon, li, mcon and met1 pad centred at (x, y) on diffusion or poly."""
    drawing.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    drawing.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165, net)
    if to_met1:
        drawing.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085, net)
        drawing.box(MET1, x - 0.115, y - 0.145, x + 0.115, y + 0.145, net)


def poly_contact(drawing, x, y, net):
    drawing.box(POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    drawing.box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    contact_stack(drawing, x, y, net)


def well_tap(drawing, x1, y1, x2, y2):
    """n-well tap strip with its li, at vdd."""
    drawing.box(TAP, x1, y1, x2, y2)
    drawing.box(NSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    drawing.box(LI, x1, y1 + 0.05, x2, y2 - 0.05, "vdd")
    drawing.cuts(LICON, x1 + 0.1, y1 + 0.05, x2 - 0.1, y2 - 0.05, 0.17, 0.25)


# =============================================================================
# Mirror rows
# =============================================================================
# A finger is a vertical strip: an optional upper device (switch or
# degeneration) from the vdd rail, then the mirror finger from its source
# node w to its drain node s. Gates run as horizontal poly bars across the
# row. Both w and s leave the row downwards on met1 stubs, w offset to the
# right of the strip.

def interleave(counts):
    """Common-centroid order: one half, the odd fingers in the middle, the half mirrored."""
    half = {name: count // 2 for name, count in counts.items()}
    total = sum(half.values())
    order, placed = [], {name: 0 for name in counts}
    for step in range(total):
        name = max(half, key=lambda n: (half[n] * (step + 1) / total - placed[n], -list(half).index(n)))
        order.append(name)
        placed[name] += 1
    middle = [name for name, count in counts.items() if count % 2]
    return order + middle + order[::-1]


def mirror_row(devices, upper_w, upper_l, upper_indexes, gate_net, upper_gate_net,
               net_w, net_s):
    """Draw one finger row with its top at y = 0; returns drawing, pins, width."""
    drawing, pins = Drawing(), []
    order = ["dummy"] * DUMMY_FINGERS + devices + ["dummy"] * DUMMY_FINGERS
    uppers = {index + DUMMY_FINGERS for index in upper_indexes}

    upper_top = 0.0
    upper_gate = (upper_top - 0.36 - upper_l, upper_top - 0.36)
    upper_bottom = upper_gate[0] - 0.36
    main_top = upper_bottom - 0.3
    main_gate = (main_top - 0.36 - FINGER_L, main_top - 0.36)
    main_bottom = main_gate[0] - 0.36

    start = 2.6
    xs = [start + FINGER_PITCH * (index + 0.5) for index in range(len(order))]
    right = xs[-1] + FINGER_PITCH / 2 + 2.0
    bar_end = xs[-1] + FINGER_W / 2 + 0.13

    # gate bars, contacts at the left end; dummies share the main bar
    drawing.box(POLY, 0.3, upper_gate[0], bar_end, upper_gate[1])
    drawing.box(POLY, 1.4, main_gate[0], bar_end, main_gate[1])
    upper_contact = (0.5, (upper_gate[0] + upper_gate[1]) / 2)
    main_contact = (1.6, main_gate[1] - 0.3)
    poly_contact(drawing, *upper_contact, upper_gate_net)
    poly_contact(drawing, *main_contact, gate_net)
    pins.append(Pin(*upper_contact, 0.23, upper_gate_net, "above"))
    pins.append(Pin(*main_contact, 0.23, gate_net, "above"))

    for index, (x, name) in enumerate(zip(xs, order)):
        # a dummy has drain, gate and source on the gate net
        w_net = gate_net if name == "dummy" else net_w[name]
        s_net = gate_net if name == "dummy" else net_s[name]

        # mirror finger
        drawing.box(DIFF, x - FINGER_W / 2, main_bottom, x + FINGER_W / 2, main_top)
        top_y, bottom_y = main_top - 0.165, main_bottom + 0.165
        contact_stack(drawing, x, top_y, w_net, to_met1=False)
        contact_stack(drawing, x, bottom_y, s_net)
        pins.append(Pin(x, bottom_y, 0.23, s_net, "above"))

        # w node, li across to an mcon right of the strip
        has_upper = index in uppers
        w_x = x + 0.6
        w_y = (upper_bottom + main_top) / 2 if has_upper else top_y
        if has_upper:
            drawing.box(LI, x - 0.085, top_y - 0.165, x + 0.085, upper_bottom + 0.33, w_net)
        drawing.box(LI, x - 0.085, w_y - 0.135, w_x + 0.085, w_y + 0.135, w_net)
        drawing.box(MCON, w_x - 0.085, w_y - 0.085, w_x + 0.085, w_y + 0.085, w_net)
        drawing.box(MET1, w_x - 0.115, w_y - 0.145, w_x + 0.115, w_y + 0.145, w_net)
        pins.append(Pin(w_x, w_y, 0.23, w_net, "above"))

        # upper device from the vdd rail
        if has_upper:
            drawing.box(DIFF, x - upper_w / 2, upper_bottom, x + upper_w / 2, upper_top)
            contact_stack(drawing, x, upper_top - 0.165, "vdd")
            contact_stack(drawing, x, upper_bottom + 0.165, w_net, to_met1=False)

    # vdd rail over the n-well tap, which leaves on a wide stub at the right end
    drawing.cuts(MCON, start - 0.9, 0.75, right - 0.1, 1.1, 0.17, 0.25, "vdd")
    drawing.box(MET1, start - 1.0, -0.3, right, 1.6, "vdd")
    pins.append(Pin(right - 0.75, -0.3, 1.5, "vdd", "above"))

    # second n-well tap under the fingers, for the latch-up distance
    tap_top = main_bottom - 0.5
    well_tap(drawing, start - 1.0, tap_top - 0.4, right, tap_top)
    drawing.box(LI, right - 1.4, tap_top - 0.35, right - 0.1, 1.1, "vdd")

    drawing.box(PSDM, start - 0.2, main_bottom - 0.3, right, 0.4)
    return drawing, pins, right


def cascode_row(names, drains, sources):
    """Single cascode devices side by side, gate bar vcas, top at y = 0."""
    drawing, pins = Drawing(), []
    top = -2.0
    gate = (top - 0.5 - CASCODE_L, top - 0.5)
    bottom = gate[0] - 0.5
    x = 1.2
    for name in names:
        width = CASCODE_W[name]
        left = x
        drawing.box(DIFF, left, bottom, left + width, top)
        for y, net in ((top - 0.25, sources[name]), (bottom + 0.25, drains[name])):
            drawing.cuts(LICON, left + 0.1, y - 0.085, left + width - 0.1, y + 0.085, 0.17, 0.17)
        drawing.box(LI, left + 0.05, top - 0.415, left + width + 0.7, top - 0.085, sources[name])
        drawing.box(LI, left + 0.05, bottom + 0.085, left + width - 0.05, bottom + 0.415, drains[name])
        drawing.cuts(MCON, left + 0.1, bottom + 0.085, left + width - 0.1, bottom + 0.415, 0.17, 0.19, drains[name])
        drawing.box(MET1, left + 0.05, bottom + 0.025, left + width - 0.05, bottom + 0.475, drains[name])
        stub_x = left + width + 0.5
        drawing.box(MCON, stub_x - 0.085, top - 0.335, stub_x + 0.085, top - 0.165, sources[name])
        drawing.box(MET1, stub_x - 0.2, top - 0.395, stub_x + 0.2, top - 0.105, sources[name])
        pins.append(Pin(stub_x, top - 0.25, 0.4, sources[name], "above"))
        pins.append(Pin(left + width / 2, bottom + 0.25, min(width - 0.1, 3.0), drains[name], "above"))
        x = left + width + 1.6
    drawing.box(POLY, 0.3, gate[0], x - 1.6 + 0.13, gate[1])
    poly_contact(drawing, 0.5, (gate[0] + gate[1]) / 2, "vcas")
    pins.append(Pin(0.5, (gate[0] + gate[1]) / 2, 0.23, "vcas", "above"))
    drawing.box(PSDM, 0.9, bottom - 0.3, x - 1.2, top + 0.3)
    return drawing, pins, x - 1.0


# =============================================================================
# Resistor row
# =============================================================================
# Bars of res_xhigh_po run downwards from y = 0, heads at both ends. Every
# terminal that leaves the row does so at the top head; a bottom head is
# either jumped to its neighbour (a U of two bars) or, for a single bar,
# brought up on a met1 strip over the right half of its own body.

def bar(drawing, x, length, top_net, bottom_net):
    """One bar with left edge x; returns the y of its bottom head's centre."""
    body_bottom = -HEAD - length
    drawing.box(POLY, x, body_bottom - HEAD, x + RES_W, 0.0)
    drawing.box(POLYRES, x, body_bottom, x + RES_W, -HEAD)
    for centre in (-HEAD / 2 + 0.1, body_bottom - HEAD / 2 - 0.1):
        for left in (x + 0.69, x + 3.04):
            drawing.box(LICON, left, centre - 0.095, left + 2.0, centre + 0.095)
        net = top_net if centre > body_bottom else bottom_net
        drawing.box(LI, x + 0.61, centre - 0.2, x + RES_W - 0.61, centre + 0.2, net)
    return body_bottom - HEAD / 2 - 0.1


def head_plate(drawing, x, centre, net, left, right):
    """mcon row and met1 plate on a head's li; returns the mcon count."""
    drawing.box(MET1, x + left, centre - 0.3, x + right, centre + 0.3, net)
    return drawing.cuts(MCON, x + left + 0.1, centre - 0.2, x + right - 0.1, centre + 0.2, 0.17, 0.19, net)


class ResistorRow:
    def __init__(self):
        self.drawing = Drawing()
        self.pins = []
        self.x = 0.0
        self.segments = []

    def advance(self):
        left = self.x
        self.x += RES_W + BAR_GAP
        return left

    def top_pin(self, left, net):
        mcons = head_plate(self.drawing, left, -HEAD / 2 + 0.1, net, 0.61, RES_W - 0.61)
        pin = Pin(left + RES_W / 2, -HEAD / 2 + 0.1, 2.0, net, "below")
        pin.mcons = mcons
        self.pins.append(pin)
        return pin

    def u_shape(self, length, left_net, right_net, label):
        """Two bars in series, joined at the bottom; both ends at the top."""
        lefts = [self.advance(), self.advance()]
        counts = []
        for left, net in zip(lefts, (left_net, right_net)):
            centre = bar(self.drawing, left, length, net, label)
            counts.append(head_plate(self.drawing, left, centre, label, 0.61, RES_W - 0.61))
        self.drawing.box(MET1, lefts[0] + RES_W - 0.61, centre - 0.3, lefts[1] + 0.61, centre + 0.3, label)
        jumper = (SHEET[MET1] * (RES_W + BAR_GAP) / 0.6
                  + sum(CUT_OHM[MCON] / count for count in counts))
        pins = [self.top_pin(left, net) for left, net in zip(lefts, (left_net, right_net))]
        segment = {"pins": pins, "jumper": jumper}
        self.segments.append(segment)
        return segment

    def single(self, length, top_net, bottom_net):
        left = self.advance()
        centre = bar(self.drawing, left, length, top_net, bottom_net)
        head_plate(self.drawing, left, -HEAD / 2 + 0.1, top_net, 0.61, 2.7)
        head_plate(self.drawing, left, centre, bottom_net, 3.2, RES_W - 0.61)
        self.drawing.box(MET1, left + 3.2, centre - 0.3, left + RES_W - 0.61, -HEAD / 2 - 0.4, bottom_net)
        self.pins.append(Pin(left + 1.65, -HEAD / 2 + 0.1, 1.6, top_net, "below"))
        self.pins.append(Pin(left + 4.17, -HEAD / 2 - 0.4, 1.6, bottom_net, "below"))

    def chain(self, bars, length, first_net, last_net, label):
        """Bars in series from first_net to last_net, in U pairs."""
        pieces = bars // 2 + bars % 2
        nodes = [first_net] + [f"{label}_n{index}" for index in range(1, pieces)] + [last_net]
        for index in range(bars // 2):
            self.u_shape(length, nodes[index], nodes[index + 1], f"{label}_j{index}")
        if bars % 2:
            self.single(length, nodes[-2], nodes[-1])

    def finish(self):
        right = self.x - BAR_GAP
        bottom = min(y1 for layer, (x1, y1, x2, y2), net in self.drawing.boxes if layer == POLY)
        for layer, grow in ((URPM, 0.4), (NPC, 0.1), (PSDM, 0.15)):
            self.drawing.box(layer, -grow, bottom - grow, right + grow, grow)
        return right


def divider_slots(count):
    """Slots of R1 among count, with their mean at the centre and none on
    its own mirror image, which R2 takes."""
    if count % 8 == 0:
        return [8 * block + offset for block in range(count // 8) for offset in (0, 3, 5, 6)]
    pairs = count // 2
    target = count * (count - 1) / 4
    for choice in range(2 ** pairs):
        slots = [index if (choice >> index) & 1 == (index % 2) else count - 1 - index for index in range(pairs)]
        if sum(slots) == target:
            return sorted(slots)
    sys.exit(f"no common-centroid split of {count} divider slots")


# =============================================================================
# PNP array
# =============================================================================
# 5 x 5 kit cells: Q1 in the centre, the eight Q0 around it, Q2 and Q3 at
# the ends of the middle row, dummies in the ring. Q0 emitters are joined by
# a met1 ring; Q1, Q2, Q3 and the Q0 net leave upwards on met2 over the
# cells above them, then on met1 stubs.

PNP_PLAN = ["ddddd",
            "d000d",
            "20103",
            "d000d",
            "ddddd"]
PNP_NETS = {"0": "r0_bottom", "1": "a", "2": "c", "3": "d"}


def pnp_array(drawing, layout, top, pnp_index, x0, y_top):
    pitch = PNP_SIZE + PNP_GAP
    size = len(PNP_PLAN)
    pins = []
    centre = {}
    for row, line in enumerate(PNP_PLAN):
        for column, kind in enumerate(line):
            x = x0 + column * pitch
            y = y_top - (row + 1) * pitch + PNP_GAP
            top.insert(db.CellInstArray(pnp_index, db.Trans(db.Point(round(x * 1000), round(y * 1000)))))
            centre[row, column] = (x + PNP_SIZE / 2, y + PNP_SIZE / 2)
            if kind == "d":
                drawing.box(LI, x + 0.13, y + 0.13, x + PNP_SIZE - 0.13, y + PNP_SIZE - 0.13, "vss")
            else:
                for dx0, dx1 in ((0.13, 1.305), (PNP_SIZE - 1.305, PNP_SIZE - 0.13)):
                    drawing.box(LI, x + dx0, y + 3.2, x + dx1, y + 3.5, "vss")

    # collector rings joined across the gaps
    width = size * pitch - PNP_GAP
    for index in range(size - 1):
        gap = x0 + (index + 1) * pitch - PNP_GAP - 0.2
        drawing.box(LI, gap, y_top - width, gap + PNP_GAP + 0.4, y_top, "vss")
        gap_y = y_top - (index + 1) * pitch - 0.2
        drawing.box(LI, x0, gap_y, x0 + width, gap_y + PNP_GAP + 0.4, "vss")
    drawing.box(LI, x0, y_top - 0.4, x0 + width, y_top + 0.4, "vss")
    tie = x0 + 3 * pitch + 0.3
    for left, net in ((tie, "vss"), (tie + 3.2, "vss_star")):
        drawing.cuts(MCON, left + 0.1, y_top - 0.3, left + 2.8, y_top + 0.3, 0.17, 0.19, net)
        drawing.box(MET1, left, y_top - 0.36, left + 2.9, y_top + 0.36, net)
        pins.append(Pin(left + 1.45, y_top, 2.8, net, "below"))

    # Q0 ring on met1
    ring = [(1, 1), (1, 2), (1, 3), (2, 3), (3, 3), (3, 2), (3, 1), (2, 1)]
    for (r1, c1), (r2, c2) in zip(ring, ring[1:] + ring[:1]):
        (xa, ya), (xb, yb) = centre[r1, c1], centre[r2, c2]
        drawing.box(MET1, min(xa, xb) - 0.8, min(ya, yb) - 0.8, max(xa, xb) + 0.8, max(ya, yb) + 0.8, "r0_bottom")

    # escapes: via1 on the emitter, met2 up to the array top, via1 to a met1 stub
    for kind, net in PNP_NETS.items():
        row, column = next((row, line.index(kind)) for row, line in enumerate(PNP_PLAN) if kind in line)
        x, y = centre[row, column]
        drawing.cuts(VIA1, x - 0.8, y - 0.8, x + 0.8, y + 0.8, 0.15, 0.17, net)
        drawing.box(MET2, x - 0.9, y - 0.9, x + 0.9, y_top + 1.2, net)
        drawing.cuts(VIA1, x - 0.8, y_top + 0.45, x + 0.8, y_top + 1.1, 0.15, 0.17, net)
        drawing.box(MET1, x - 0.9, y_top + 0.45, x + 0.9, y_top + 1.2, net)
        pins.append(Pin(x, y_top + 0.8, 1.8, net, "below"))
    return pins, width


# =============================================================================
# Channel
# =============================================================================
# One met2 track per net between the blocks above and below, each pin a
# met1 stub straight to its track. A stub from above that shares x with a
# stub from below forces its net's track above the other one.

def route(drawing, pins, bottom_y, widths, default_width):
    nets = sorted({pin.net for pin in pins})
    span = {}
    for pin in pins:
        low, high = span.get(pin.net, (pin.x, pin.x))
        span[pin.net] = (min(low, pin.x - pin.width / 2), max(high, pin.x + pin.width / 2))
    for net, (low, high) in span.items():
        span[net] = (low - 0.3, max(high + 0.3, low + 3.0))

    above_of = {net: set() for net in nets}
    for upper in pins:
        if upper.side != "above":
            continue
        for lower in pins:
            if lower.side != "below" or lower.net == upper.net:
                continue
            if abs(upper.x - lower.x) < (upper.width + lower.width) / 2 + STUB_SPACE:
                above_of[lower.net].add(upper.net)

    rows, placed = [], set()
    while len(placed) < len(nets):
        ready = [net for net in nets if net not in placed and above_of[net] <= placed]
        if not ready:
            sys.exit("channel: stubs from above and below cross in a cycle: "
                     + " ".join(sorted(set(nets) - placed)))
        row = []
        for net in sorted(ready, key=lambda n: span[n][0]):
            if all(span[net][0] > span[other][1] + 2.0 or span[net][1] < span[other][0] - 2.0 for other in row):
                row.append(net)
        rows.append(row)
        placed |= set(row)

    track_y = {}
    y = bottom_y
    heights = [max(widths.get(net, default_width) for net in row) for row in rows]
    for row, height in zip(reversed(rows), reversed(heights)):
        y += TRACK_SPACE
        for net in row:
            track_y[net] = (y, y + widths.get(net, default_width))
        y += height
    top_y = y + TRACK_SPACE

    for net in nets:
        low, high = span[net]
        y1, y2 = track_y[net]
        drawing.box(MET2, low, y1, high, y2, net)
    return track_y, top_y


def draw_stubs(drawing, pins, track_y):
    vias = {}
    for pin in pins:
        y1, y2 = track_y[pin.net]
        half = pin.width / 2
        if pin.side == "above":
            drawing.box(MET1, pin.x - half, y1, pin.x + half, pin.y, pin.net)
        else:
            drawing.box(MET1, pin.x - half, pin.y, pin.x + half, y2, pin.net)
        if half < 0.16:
            drawing.box(MET1, pin.x - 0.16, y1, pin.x + 0.16, y2, pin.net)
            drawing.box(VIA1, pin.x - 0.075, (y1 + y2) / 2 - 0.075, pin.x + 0.075, (y1 + y2) / 2 + 0.075, pin.net)
            vias[id(pin)] = 1
        else:
            vias[id(pin)] = drawing.cuts(VIA1, pin.x - half + 0.085, y1 + 0.085, pin.x + half - 0.085,
                                         y2 - 0.085, 0.15, 0.17, pin.net)
    return vias


# =============================================================================
# Checks
# =============================================================================

ALIASES = {"vss_return": "vss", "vss_star": "vss"}


def check_shorts(drawing):
    """Metal boxes of different nets must keep their spacing."""
    space = {LI: 0.17, MET1: 0.14, MET2: 0.14}
    for layer, gap in space.items():
        regions = {}
        for box_layer, (x1, y1, x2, y2), net in drawing.boxes:
            net = ALIASES.get(net, net)
            if box_layer == layer and net is not None:
                regions.setdefault(net, db.Region()).insert(
                    db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
        names = sorted(regions)
        grown = {net: regions[net].sized(round(gap * 500)) for net in names}
        for index, net in enumerate(names):
            for other in names[index + 1:]:
                touch = grown[net] & grown[other]
                if not touch.is_empty():
                    box = touch.bbox()
                    sys.exit(f"short or spacing on {layer}: {net} and {other} near "
                             f"({box.left / 1000:.2f}, {box.bottom / 1000:.2f})")


# =============================================================================
# Core
# =============================================================================

PORTS = ["vdd", "vss", "vg", "vcas", "vn", "vf", "a", "r0_top", "r0_bottom", "c", "d",
         "e", "f", "a_tap", "b_tap", "vl"]
WIDE_NETS = {"vdd", "vss", "vss_star", "a", "r0_top", "r0_bottom", "c", "d", "e", "f", "vl"}


def divider_nets(prefix, top, tap, bottom, below=DIVIDER_TAP):
    """Node names from the top of a divider down to vss, the tap with
    below units under it."""
    nodes = [top]
    for index in range(1, DIVIDER_UNITS):
        nodes.append(tap if index == DIVIDER_UNITS - below else f"{prefix}_n{index}")
    return nodes + [bottom]


def middle_indexes(devices):
    """For each device, its finger nearest the middle of the row."""
    centre = (len(devices) - 1) / 2
    chosen = {}
    for index, name in enumerate(devices):
        if name not in chosen or abs(index - centre) < abs(chosen[name] - centre):
            chosen[name] = index
    return set(chosen.values())


def build(kit_gds):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(kit_gds)
    pnp = layout.cell(PNP_CELL)
    if pnp is None:
        sys.exit(f"{PNP_CELL} is not in {kit_gds}")
    top = layout.create_cell("lazref_core")
    drawing = Drawing()

    # ---- resistor row ------------------------------------------------------
    row = ResistorRow()
    row.single(UNIT_LENGTH, "vss", "vss")
    row.single(LOAD_SHORT, "vl", "rl_n0")
    row.chain(LOAD_BARS, UNIT_LENGTH, "rl_n0", "vss", "rl")

    # R3, R4 and R5 bar by bar, mirrored about their common centre
    ends = {"r3": ("c", "a"), "r4": ("d", "r0_top"), "r5": ("e", "f")}
    nodes = {name: [first] + [f"{name}_n{index}" for index in range(1, NLC_BARS)] + [last]
             for name, (first, last) in ends.items()}
    placed = {name: 0 for name in ends}
    for step in range(NLC_BARS):
        for name in (list(ends) if step % 2 == 0 else list(ends)[::-1]):
            index = placed[name]
            row.single(UNIT_LENGTH, nodes[name][index], nodes[name][index + 1])
            placed[name] += 1
    row.single(R0_LENGTH, "r0_top", "r0_bottom")

    # R1 runs from the right, R2 is its mirror image about the group's axis
    count = 2 * DIVIDER_UNITS * DIVIDER_PARALLEL
    if SEGMENT_BARS != 2:
        sys.exit("the divider segments are drawn as U pairs of bars")
    r1_slots = sorted(divider_slots(count), reverse=True)
    nets = {"R1": divider_nets("r1", "a", "a_tap", "vss_return"),
            "R2": divider_nets("r2", "r0_top", "b_tap", "vss_return")}
    group_left = row.x
    owner = {}
    for slot_r1, unit_parallel in zip(r1_slots, range(count // 2)):
        unit = unit_parallel // DIVIDER_PARALLEL
        owner[slot_r1] = ("R1", unit)
        owner[count - 1 - slot_r1] = ("R2", unit)
    divider = {"R1": [[] for _ in range(DIVIDER_UNITS)], "R2": [[] for _ in range(DIVIDER_UNITS)]}
    for slot in range(count):
        name, unit = owner[slot]
        upstream, downstream = nets[name][unit], nets[name][unit + 1]
        left_net, right_net = (downstream, upstream) if name == "R1" else (upstream, downstream)
        segment = row.u_shape(UNIT_LENGTH * SEGMENT_BARS / 2, left_net, right_net, f"{name.lower()}_j{slot}")
        segment["upstream"] = segment["pins"][1] if name == "R1" else segment["pins"][0]
        segment["downstream"] = segment["pins"][0] if name == "R1" else segment["pins"][1]
        divider[name][unit].append(segment)
    axis = (group_left + row.x - BAR_GAP) / 2

    # The divider returns meet on the axis and reach the PNP array's
    # collectors on a track of their own, so that the currents of R_L and the
    # PNPs on the vss track do not shift one divider's foot against the other.
    row.drawing.box(MET1, axis - 1.6, 0.3, axis + 1.6, 0.9, "vss_return")
    row.pins.append(Pin(axis - 1.2, 0.6, 0.8, "vss_return", "below"))
    row.pins.append(Pin(axis + 1.2, 0.6, 0.8, "vss_star", "below"))
    r0_pin = [pin for pin in row.pins if pin.net == "r0_top" and pin.width == 1.6][0]

    row.single(UNIT_LENGTH, "vss", "vss")
    resistor_right = row.finish()
    drawing.add(row.drawing)

    # ---- PNP array ---------------------------------------------------------
    pnp_pins, pnp_width = pnp_array(drawing, layout, top, pnp.cell_index(), resistor_right + 4.0, 0.0)
    q1_pin = [pin for pin in pnp_pins if pin.net == "a"][0]

    # ---- mirror rows -------------------------------------------------------
    mirror = Drawing()
    mirror_pins = []
    x = 0.0
    core = interleave(CORE_FINGERS)
    injection = interleave(INJECTION_FINGERS)
    m7 = ["m7"] * M7_FINGERS
    rows = [
        (core, SWITCH_W, SWITCH_L, set(range(len(core))), "vg"),
        (injection, DEGENERATION_W, DEGENERATION_L["injection"], middle_indexes(injection), "vn"),
        (m7, DEGENERATION_W, DEGENERATION_L["m7"], middle_indexes(m7), "vf"),
    ]
    for devices, upper_w, upper_l, uppers, gate in rows:
        names = set(devices)
        part, pins, width = mirror_row(devices, upper_w, upper_l, uppers, gate, "vss",
                                       {n: n + ("w" if n in CORE_FINGERS else "r") for n in names},
                                       {n: n + "s" for n in names})
        mirror.add(part.moved(x, 0.0))
        for pin in pins:
            pin.x += x
        mirror_pins += pins
        x += width + 1.0
    cascodes = ["mc0", "mc1", "mc2", "mc3", "mc8", "mc4", "mc5", "mc6", "mc7"]
    drains = {"mc0": "a", "mc1": "r0_top", "mc2": "c", "mc3": "d", "mc8": "vl",
              "mc4": "e", "mc5": "c", "mc6": "d", "mc7": "f"}
    part, pins, width = cascode_row(cascodes, drains, {name: "m" + name[2:] + "s" for name in cascodes})
    mirror.add(part.moved(x, 0.0))
    for pin in pins:
        pin.x += x
    mirror_pins += pins
    mirror_right = x + width
    well_tap(mirror, 1.6, 0.65, mirror_right, 1.2)

    # ---- channel -----------------------------------------------------------
    pins = row.pins + pnp_pins + mirror_pins
    widths = {net: 2.5 for net in {pin.net for pin in row.pins}}
    widths.update({net: 2.5 for net in WIDE_NETS})
    channel_bottom = 1.5
    track_y, channel_top = route(drawing, pins, channel_bottom, widths, 1.0)

    mirror_low = min(y1 for layer, (x1, y1, x2, y2), net in mirror.boxes)
    lift = channel_top + 1.0 - mirror_low
    drawing.add(mirror.moved(0.0, lift))
    for pin in mirror_pins:
        pin.y += lift
    vias = draw_stubs(drawing, pins, track_y)

    # n-well over every PMOS
    mirror_high = max(y2 for layer, (x1, y1, x2, y2), net in mirror.boxes if layer == TAP)
    drawing.box(NWELL, -0.5, channel_top + 1.0 - 0.6 + 0.0, mirror_right + 0.5, mirror_high + lift + 0.4)

    # ---- ports -------------------------------------------------------------
    for net in PORTS:
        if net not in track_y:
            sys.exit(f"port {net} has no track")
        y1, y2 = track_y[net]
        left = min(pin.x - pin.width / 2 for pin in pins if pin.net == net)
        drawing.box(MET2_PIN, left, y1, left + 1.0, y2)
        drawing.labels.append((MET2_TEXT, net, left + 0.5, (y1 + y2) / 2))

    check_shorts(drawing)

    for layer, (x1, y1, x2, y2), net in drawing.boxes:
        top.shapes(layout.layer(*layer)).insert(
            db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    for layer, text, x, y in drawing.labels:
        top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(db.Point(round(x * 1000), round(y * 1000)))))

    report = wiring(divider, nets, track_y, vias, axis, {"R1": q1_pin, "R2": r0_pin})
    return layout, top, report


# =============================================================================
# Divider wiring resistance
# =============================================================================
# Capacitance-only extraction leaves wire resistance out of every simulation,
# so the R1 and R2 paths are summed here from the drawn geometry: head mcon
# rows, met1 stubs, via1 arrays, U jumpers and the met2 runs between units.
# The poly contacts are part of the kit's resistor model and are left out.

def stub_ohm(pin, track_y, vias):
    y1, y2 = track_y[pin.net]
    length = abs((y1 if pin.side == "above" else y2) - pin.y)
    return (SHEET[MET1] * length / pin.width + CUT_OHM[VIA1] / vias[id(pin)]
            + CUT_OHM[MCON] / pin.mcons)


def track_ohm(net, from_x, to_x, track_y):
    y1, y2 = track_y[net]
    return SHEET[MET2] * abs(to_x - from_x) / (y2 - y1)


def centroid(pins):
    return sum(pin.x for pin in pins) / len(pins)


def wiring(divider, nets, track_y, vias, axis, feeds):
    sections = {}
    for name, units in divider.items():
        def unit_ohm(unit):
            paths = [segment["jumper"] + stub_ohm(segment["upstream"], track_y, vias)
                     + stub_ohm(segment["downstream"], track_y, vias) for segment in units[unit]]
            return 1.0 / sum(1.0 / path for path in paths)

        def node_ohm(index):
            above = [segment["downstream"] for segment in units[index - 1]]
            below = [segment["upstream"] for segment in units[index]]
            return track_ohm(nets[name][index], centroid(above), centroid(below), track_y)

        tap = [index for index, net in enumerate(nets[name]) if net.endswith("_tap")][0]
        first = [segment["upstream"] for segment in units[0]]
        last = [segment["downstream"] for segment in units[-1]]
        sections[name] = {
            "feed": track_ohm(nets[name][0], feeds[name].x, centroid(first), track_y),
            "upper": sum(unit_ohm(unit) for unit in range(tap))
            + sum(node_ohm(index) for index in range(1, tap)),
            "tap": node_ohm(tap),
            "lower": sum(unit_ohm(unit) for unit in range(tap, DIVIDER_UNITS))
            + sum(node_ohm(index) for index in range(tap + 1, DIVIDER_UNITS)),
            "return": track_ohm(nets[name][-1], centroid(last), axis, track_y),
        }
    lines = ["# lazref_core divider wiring resistance in Ohm, from the drawn geometry",
             f"# {'section':<8} {'R1':>10} {'R2':>10}"]
    for section in sections["R1"]:
        lines.append(f"{section:<10} {sections['R1'][section]:10.3f} {sections['R2'][section]:10.3f}")
    return "\n".join(lines) + "\n"


# =============================================================================
# Main
# =============================================================================

def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set")
    kit_gds = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "gds" / "sky130_fd_pr.gds"
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/lazref_core.gds")
    output.parent.mkdir(parents=True, exist_ok=True)

    layout, top, report = build(str(kit_gds))
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(output), options)
    output.with_suffix(".wiring.txt").write_text(report)
    box = top.dbbox()
    print(f"{output}: {box.width():.1f} x {box.height():.1f} um")
    print(report, end="")


if __name__ == "__main__":
    main()
