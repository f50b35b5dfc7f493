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
CORE_ROWS         = 2
INJECTION_FINGERS = {"m4": 72, "m5": 72, "m6": 72}
M7_FINGERS        = 24
DUMMY_FINGERS     = 2          # at each end of every mirror row

FINGER_W,       FINGER_L       = 1.0, 20.0
FINGER_SERIES   = 2            # core finger devices in series
INJECTION_W,    INJECTION_L    = 1.0, 8.0
SWITCH_W,       SWITCH_L       = 0.5, 1.0
DEGENERATION_W = 1.0
DEGENERATION_L = {"injection": 3.0, "m7": 5.0}
CASCODE_W = {"mc0": 10.0, "mc1": 10.0, "mc2": 10.0, "mc3": 10.0, "mc8": 10.0,
             "mc4": 4.0, "mc5": 4.0, "mc6": 4.0, "mc7": 4.0}
CASCODE_L = 1.0

RES_W            = 5.73        # kit width of res_xhigh_po_5p73
UNIT_LENGTH      = 159.0       # one bar, RU
SECTION_LENGTH   = 238.5       # one bar of an R1 or R2 section, 1.5 RU
DIVIDER_SECTIONS = 16          # R1 and R2, each section RU / 2
DIVIDER_TAP      = 7           # sections below the tap
SECTION_BARS     = 3           # bars in parallel in each section
NLC_BARS         = 2           # R3, R4, R5, bars in series
NLC_LENGTH       = 262.35      # one bar of R3, R4 or R5, 1.65 RU
LOAD_BARS        = 5           # R_L, equal bars in series
LOAD_LENGTH      = 133.2       # one bar of R_L, 4.19 RU / 5
R0_LENGTH        = 126.55      # R0, one shortened bar

# =============================================================================
# Process numbers (um)
# =============================================================================

NWELL, DIFF, TAP, NSDM, PSDM, NPC = (64, 20), (65, 20), (65, 44), (93, 44), (94, 20), (95, 20)
URPM, POLYRES, POLY, LICON = (79, 20), (66, 13), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3 = (69, 44), (70, 20)
MET2_PIN, MET2_TEXT = (69, 16), (69, 5)

SHEET = {LI: 12.8, MET1: 0.125, MET2: 0.125, MET3: 0.047}
CUT_OHM = {MCON: 9.3, VIA1: 4.5, VIA2: 3.4}

CORE_PITCH      = 1.7
INJECTION_PITCH = 1.5
STUB_OFFSET     = 0.6          # w and mid stubs beside a finger's own
BAR_GAP         = 0.48
HEAD            = 2.16         # poly beyond poly.res at each end
TRACK_SPACE     = 0.3
STUB_SPACE      = 0.4
LINK_PITCH      = 1.0
BLOCK_GAP       = 0.6
PNP_CELL        = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_SIZE        = 6.7
PNP_GAP         = 1.3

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
        self.instances = []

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
        other.instances = [(x + dx, y + dy) for x, y in self.instances]
        return other

    def flipped(self):
        """Mirror image about y = 0."""
        if self.instances:
            sys.exit("a drawing with kit cells is never flipped")
        other = Drawing()
        for layer, (x1, y1, x2, y2), net in self.boxes:
            other.box(layer, x1, -y2, x2, -y1, net)
        other.labels = [(layer, text, x, -y) for layer, text, x, y in self.labels]
        return other

    def add(self, other):
        self.boxes += other.boxes
        self.labels += other.labels
        self.instances += other.instances

    def bounds(self):
        boxes = [box for layer, box, net in self.boxes]
        boxes += [(x, y, x + PNP_SIZE, y + PNP_SIZE) for x, y in self.instances]
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))


class Pin:
    """A met1 stub end that the channel joins to its net's track."""

    def __init__(self, x, y, width, net, side):
        self.x, self.y, self.width, self.net, self.side = x, y, width, net, side
        self.mcons = 1


class Block:
    """A drawing and the pins that leave it for a channel."""

    def __init__(self, drawing, pins):
        self.drawing, self.pins = drawing, pins

    def move(self, dx, dy):
        self.drawing = self.drawing.moved(dx, dy)
        for pin in self.pins:
            pin.x += dx
            pin.y += dy
        return self

    def flip(self):
        self.drawing = self.drawing.flipped()
        for pin in self.pins:
            pin.y = -pin.y
            pin.side = "above" if pin.side == "below" else "below"
        return self

    def bounds(self):
        return self.drawing.bounds()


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

def spread(counts):
    """The names in counts, each as often as its count, evenly spread."""
    total = sum(counts.values())
    order, placed = [], {name: 0 for name in counts}
    for step in range(total):
        name = max(counts, key=lambda n: (counts[n] * (step + 1) / total - placed[n], -list(counts).index(n)))
        order.append(name)
        placed[name] += 1
    return order


def interleave(counts):
    """Common-centroid order: one half, the odd fingers in the middle, the half mirrored."""
    order = spread({name: count // 2 for name, count in counts.items()})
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
    main_gate = (main_top - 0.36 - INJECTION_L, main_top - 0.36)
    main_bottom = main_gate[0] - 0.36

    start = 2.6
    xs = [start + INJECTION_PITCH * (index + 0.5) for index in range(len(order))]
    right = xs[-1] + INJECTION_PITCH / 2 + 2.0
    bar_end = xs[-1] + INJECTION_W / 2 + 0.13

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
        drawing.box(DIFF, x - INJECTION_W / 2, main_bottom, x + INJECTION_W / 2, main_top)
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
    well_tap(drawing, start - 1.0, 0.65, right, 1.2)
    drawing.cuts(MCON, start - 0.9, 0.75, right - 0.1, 1.1, 0.17, 0.25, "vdd")
    drawing.box(MET1, start - 1.0, -0.3, right, 1.6, "vdd")
    pins.append(Pin(right - 0.75, -0.3, 1.5, "vdd", "above"))

    # second n-well tap under the fingers, for the latch-up distance
    tap_top = main_bottom - 0.5
    well_tap(drawing, start - 1.0, tap_top - 0.4, right, tap_top)
    drawing.box(LI, right - 1.4, tap_top - 0.35, right - 0.1, 1.1, "vdd")

    drawing.box(PSDM, start - 0.2, main_bottom - 0.3, right, 0.4)
    return drawing, pins, right


# The core finger is a switch from the vdd rail, then FINGER_SERIES devices
# in series. An n-well tap strip runs across the row between the series
# devices, because a strip of two L 20 gates leaves p-diffusion more than
# 15 um from the rail's tap (LU.3). The two halves of a finger meet on the
# mid stub, so the strap across the tap is met1 and the tap's li is whole.

def core_row(devices, net_w, net_mid, net_s, gate_net="vg", switch_gate_net="vss"):
    """Draw one core finger row with its top at y = 0; returns drawing, pins, width."""
    if FINGER_SERIES not in (1, 2):
        sys.exit("the core row draws one or two finger devices in series")
    drawing, pins = Drawing(), []
    order = ["dummy"] * DUMMY_FINGERS + devices + ["dummy"] * DUMMY_FINGERS

    switch_gate = (-0.36 - SWITCH_L, -0.36)
    switch_bottom = switch_gate[0] - 0.36
    parts = []
    top = switch_bottom - 0.3
    for index in range(FINGER_SERIES):
        gate = (top - 0.36 - FINGER_L, top - 0.36)
        bottom = gate[0] - 0.36
        parts.append((top, gate, bottom))
        top = bottom - 1.4
    taps = [(part[2] - 0.9, part[2] - 0.5) for part in parts]

    start = 3.2
    xs = [start + CORE_PITCH * (index + 0.5) for index in range(len(order))]
    right = xs[-1] + CORE_PITCH / 2 + 2.0
    bar_end = xs[-1] + FINGER_W / 2 + 0.13

    # gate bars; the series gates are joined at the left end, and dummies
    # share the bars
    drawing.box(POLY, 0.3, switch_gate[0], bar_end, switch_gate[1])
    for top, gate, bottom in parts:
        drawing.box(POLY, 1.4, gate[0], bar_end, gate[1])
    drawing.box(POLY, 1.4, parts[-1][1][0], 1.8, parts[0][1][1])
    switch_contact = (0.5, (switch_gate[0] + switch_gate[1]) / 2)
    gate_contact = (1.6, parts[0][1][1] - 0.3)
    poly_contact(drawing, *switch_contact, switch_gate_net)
    poly_contact(drawing, *gate_contact, gate_net)
    pins.append(Pin(*switch_contact, 0.23, switch_gate_net, "above"))
    pins.append(Pin(*gate_contact, 0.23, gate_net, "above"))

    for x, name in zip(xs, order):
        # a dummy has every node on the gate net and no switch
        dummy = name == "dummy"
        w_net = gate_net if dummy else net_w[name]
        mid_net = gate_net if dummy else net_mid[name]
        s_net = gate_net if dummy else net_s[name]

        for index, (top, gate, bottom) in enumerate(parts):
            drawing.box(DIFF, x - FINGER_W / 2, bottom, x + FINGER_W / 2, top)
            top_net = w_net if index == 0 else mid_net
            bottom_net = s_net if index == len(parts) - 1 else mid_net
            contact_stack(drawing, x, top - 0.165, top_net, to_met1=False)
            contact_stack(drawing, x, bottom + 0.165, bottom_net, to_met1=index == len(parts) - 1)
        bottom_y = parts[-1][2] + 0.165
        pins.append(Pin(x, bottom_y, 0.23, s_net, "above"))

        # mid node, li to an mcon left of the strip on both halves
        if len(parts) == 2:
            mid_x = x - STUB_OFFSET
            for y in (parts[0][2] + 0.165, parts[1][0] - 0.165):
                drawing.box(LI, mid_x - 0.085, y - 0.135, x + 0.085, y + 0.135, mid_net)
                drawing.box(MCON, mid_x - 0.085, y - 0.085, mid_x + 0.085, y + 0.085, mid_net)
                drawing.box(MET1, mid_x - 0.115, y - 0.145, mid_x + 0.115, y + 0.145, mid_net)
            pins.append(Pin(mid_x, parts[0][2] + 0.165, 0.23, mid_net, "above"))

        # w node, li across to an mcon right of the strip
        first_top = parts[0][0] - 0.165
        w_x = x + STUB_OFFSET
        w_y = first_top if dummy else (switch_bottom + parts[0][0]) / 2
        if not dummy:
            drawing.box(LI, x - 0.085, first_top - 0.165, x + 0.085, switch_bottom + 0.33, w_net)
        drawing.box(LI, x - 0.085, w_y - 0.135, w_x + 0.085, w_y + 0.135, w_net)
        drawing.box(MCON, w_x - 0.085, w_y - 0.085, w_x + 0.085, w_y + 0.085, w_net)
        drawing.box(MET1, w_x - 0.115, w_y - 0.145, w_x + 0.115, w_y + 0.145, w_net)
        pins.append(Pin(w_x, w_y, 0.23, w_net, "above"))

        # source switch from the vdd rail
        if not dummy:
            drawing.box(DIFF, x - SWITCH_W / 2, switch_bottom, x + SWITCH_W / 2, 0.0)
            contact_stack(drawing, x, -0.165, "vdd")
            contact_stack(drawing, x, switch_bottom + 0.165, w_net, to_met1=False)

    # vdd rail over the n-well tap, which leaves on a wide stub at the right end
    well_tap(drawing, start - 1.0, 0.65, right, 1.2)
    drawing.cuts(MCON, start - 0.9, 0.75, right - 0.1, 1.1, 0.17, 0.25, "vdd")
    drawing.box(MET1, start - 1.0, -0.3, right, 1.6, "vdd")
    pins.append(Pin(right - 0.75, -0.3, 1.5, "vdd", "above"))

    # n-well taps between the series devices and under the row, joined to
    # the rail's tap by li at the right end
    for tap_bottom, tap_top in taps:
        well_tap(drawing, start - 1.0, tap_bottom, right, tap_top)
    drawing.box(LI, right - 1.4, taps[-1][0] + 0.05, right - 0.1, 1.1, "vdd")

    # p implant over each diffusion part, clear of the taps' n implant
    drawing.box(PSDM, start - 0.2, parts[0][2] - 0.2, right, 0.4)
    for (top, gate, bottom) in parts[1:]:
        drawing.box(PSDM, start - 0.2, bottom - 0.2, right, top + 0.2)
    return drawing, pins, right


def core_orders(counts):
    """Finger order of the two core rows: M0 and M1 alternate in the middle
    of each half row, the other devices spread outside them, every device
    mirrored about the array's axis. Each device has one finger more in the
    upper row than the lower, or the other way round, and the odd fingers
    sit in the middle of the upper row against dummies in the lower."""
    if CORE_ROWS != 2:
        sys.exit("the core array is drawn in two rows")
    inner = ["m0", "m1"]
    upper, lower = {}, {}
    names = inner + [name for name in counts if name not in inner]
    balance = 0
    for name in names:
        pairs = counts[name] // 2
        more, less = (pairs + 1) // 2, pairs // 2
        upper[name], lower[name] = (more, less) if name in inner or balance <= 0 else (less, more)
        balance += upper[name] - lower[name]

    def half(share):
        outer = spread({name: share[name] for name in share if name not in inner})
        centre = []
        for step in range(max(share[name] for name in inner)):
            centre += [name for name in inner if share[name] > step]
        return outer + centre

    odd = [name for name, count in counts.items() if count % 2]
    preferred = ["m2", "m0", "m8", "m1", "m3"]
    middle = [name for name in preferred if name in odd] + [name for name in odd if name not in preferred]
    upper_half, lower_half = half(upper), half(lower)
    padding = len(upper_half) - len(lower_half)
    if padding < 0:
        sys.exit("the upper core row must hold the odd fingers")
    upper_row = upper_half + middle + upper_half[::-1]
    lower_row = ["dummy"] * padding + lower_half + ["dummy"] * len(middle) + lower_half[::-1] + ["dummy"] * padding
    return upper_row, lower_row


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
# terminal leaves the row at the top head; a bottom head is brought up on a
# met1 strip over the right half of its own body, or the left half where the
# bar is drawn mirrored. Two rows face one channel, so each row takes its
# stubs at its own offsets inside the bar, and no stub of one row meets a
# stub of the other.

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
    def __init__(self, stubs):
        self.drawing = Drawing()
        self.pins = []
        self.x = 0.0
        self.stubs = stubs

    def advance(self):
        left = self.x
        self.x += RES_W + BAR_GAP
        return left

    def single(self, length, top_net, bottom_net, mirrored=False):
        """One bar; returns its segment with the top and bottom pins."""
        left = self.advance()

        def across(low, high):
            return (RES_W - high, RES_W - low) if mirrored else (low, high)

        centre = bar(self.drawing, left, length, top_net, bottom_net)
        top_mcons = head_plate(self.drawing, left, -HEAD / 2 + 0.1, top_net, *across(0.61, 2.7))
        bottom_mcons = head_plate(self.drawing, left, centre, bottom_net, *across(3.2, RES_W - 0.61))
        strip = across(3.2, RES_W - 0.61)
        strip_top = -HEAD / 2 - 0.4
        self.drawing.box(MET1, left + strip[0], centre - 0.3, left + strip[1], strip_top, bottom_net)
        top_x, bottom_x = (RES_W - offset if mirrored else offset for offset in self.stubs)
        top = Pin(left + top_x, -HEAD / 2 + 0.1, 0.6, top_net, "below")
        top.mcons = top_mcons
        bottom = Pin(left + bottom_x, strip_top, 0.6, bottom_net, "below")
        self.pins += [top, bottom]
        jumper = (SHEET[MET1] * (strip_top - centre) / (strip[1] - strip[0])
                  + CUT_OHM[MCON] / bottom_mcons)
        return {"upstream": top, "downstream": bottom, "jumper": jumper}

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
# Kit cells in a ring of dummies: 32 Q0 around 4 Q1 at the centre, and 4 Q2
# and 4 Q3 about the same centroid, Q3 the mirror image of Q2. Each emitter
# net has a met2 lane through the emitter pads of every cell row that holds
# it, with via1 on its own pads only; the lanes meet on met1 risers left of
# the array, which leave downwards as stubs.

PNP_PLAN = ["dddddddddddddddddddddddd",
            "d0000000022113300000000d",
            "d0000000033112200000000d",
            "dddddddddddddddddddddddd"]
PNP_NETS = {"0": "r0_bottom", "1": "a", "2": "c", "3": "d"}
PNP_LANES = {"r0_bottom": -1.05, "a": -0.35, "c": 0.35, "d": 1.05}


def pnp_array():
    """Array with its lower left cell at the origin."""
    drawing, x0, y0 = Drawing(), 0.0, 0.0
    pitch = PNP_SIZE + PNP_GAP
    rows, columns = len(PNP_PLAN), len(PNP_PLAN[0])
    width, height = columns * pitch - PNP_GAP, rows * pitch - PNP_GAP
    pins = []
    centre = {}
    for row, line in enumerate(PNP_PLAN):
        for column, kind in enumerate(line):
            x = x0 + column * pitch
            y = y0 + (rows - 1 - row) * pitch
            drawing.instances.append((x, y))
            centre[row, column] = (x + PNP_SIZE / 2, y + PNP_SIZE / 2)
            if kind == "d":
                drawing.box(LI, x + 0.13, y + 0.13, x + PNP_SIZE - 0.13, y + PNP_SIZE - 0.13, "vss")
            else:
                for dx0, dx1 in ((0.13, 1.305), (PNP_SIZE - 1.305, PNP_SIZE - 0.13)):
                    drawing.box(LI, x + dx0, y + 3.2, x + dx1, y + 3.5, "vss")

    # collector rings joined across the gaps, and a strip along the bottom
    for index in range(columns - 1):
        gap = x0 + (index + 1) * pitch - PNP_GAP - 0.2
        drawing.box(LI, gap, y0, gap + PNP_GAP + 0.4, y0 + height, "vss")
    for index in range(rows - 1):
        gap = y0 + (index + 1) * pitch - PNP_GAP - 0.2
        drawing.box(LI, x0, gap, x0 + width, gap + PNP_GAP + 0.4, "vss")
    drawing.box(LI, x0, y0 - 0.4, x0 + width, y0 + 0.4, "vss")
    tie = x0 + width / 2 - 3.1
    for left, net in ((tie, "vss"), (tie + 3.2, "vss_star")):
        drawing.cuts(MCON, left + 0.1, y0 - 0.3, left + 2.8, y0 + 0.3, 0.17, 0.19, net)
        drawing.box(MET1, left, y0 - 0.36, left + 2.9, y0 + 0.36, net)
        pins.append(Pin(left + 1.45, y0, 2.8, net, "above"))

    # emitter lanes and risers
    risers = {net: x0 - 1.2 - index * 1.2 for index, net in enumerate(PNP_LANES)}
    for row, line in enumerate(PNP_PLAN):
        cy = centre[row, 0][1]
        for kind, net in PNP_NETS.items():
            if kind not in line:
                continue
            lane = cy + PNP_LANES[net]
            drawing.box(MET2, risers[net] - 0.3, lane - 0.25, x0 + width, lane + 0.25, net)
            drawing.cuts(VIA1, risers[net] - 0.2, lane - 0.1, risers[net] + 0.2, lane + 0.1, 0.15, 0.17, net)
            for column, cell in enumerate(line):
                if cell == kind:
                    cx = centre[row, column][0]
                    drawing.cuts(VIA1, cx - 1.3, lane - 0.1, cx + 1.3, lane + 0.1, 0.15, 0.17, net)
    for net, x in risers.items():
        high = max(centre[row, 0][1] + PNP_LANES[net] for row, line in enumerate(PNP_PLAN)
                   if any(kind in line for kind, name in PNP_NETS.items() if name == net))
        drawing.box(MET1, x - 0.3, y0 - 1.0, x + 0.3, high + 0.3, net)
        pins.append(Pin(x, y0 - 1.0, 0.6, net, "above"))
    return Block(drawing, pins)


# =============================================================================
# Channel
# =============================================================================
# One met2 track per net between the blocks above and below, each pin a
# met1 stub straight to its track. A stub from above that shares x with a
# stub from below forces its net's track above the other one. A net that
# has tracks in more than one channel is joined on a met3 link, a vertical
# line at its own x with a via2 on each of its tracks.

class ChannelCycle(Exception):
    pass


def route(drawing, pins, bottom_y, widths, default_width, reach=None, extra=()):
    nets = sorted({pin.net for pin in pins} | set(extra))
    span = {net: (reach[net][0], reach[net][0]) for net in extra}
    for pin in pins:
        low, high = span.get(pin.net, (pin.x, pin.x))
        span[pin.net] = (min(low, pin.x - pin.width / 2), max(high, pin.x + pin.width / 2))
    for net, places in (reach or {}).items():
        for x in places:
            if net in span:
                span[net] = (min(span[net][0], x - 0.5), max(span[net][1], x + 0.5))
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
            raise ChannelCycle("channel: stubs from above and below cross in a cycle: "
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


def drop_crowded_cuts(drawing, layer, space):
    """Where stubs of one net meet on a track their via arrays can overlap;
    a cut closer than space to one kept before it is dropped."""
    kept, buckets = [], {}
    for entry in drawing.boxes:
        box_layer, (x1, y1, x2, y2), net = entry
        if box_layer != layer:
            kept.append(entry)
            continue
        key = (int(x1 // 2), int(y1 // 2))
        near = [other for dx in (-1, 0, 1) for dy in (-1, 0, 1)
                for other in buckets.get((key[0] + dx, key[1] + dy), [])]
        if any(x1 < ox2 + space and ox1 < x2 + space and y1 < oy2 + space and oy1 < y2 + space
               for ox1, oy1, ox2, oy2 in near):
            continue
        buckets.setdefault(key, []).append((x1, y1, x2, y2))
        kept.append(entry)
    drawing.boxes = kept


def draw_links(drawing, channels, link_x):
    """A met3 line for each net at link_x[net] through all of its tracks."""
    for net, x in link_x.items():
        tracks = [track_y[net] for track_y in channels if net in track_y]
        if len(tracks) < 2:
            continue
        for y1, y2 in tracks:
            middle = (y1 + y2) / 2
            drawing.box(VIA2, x - 0.1, middle - 0.1, x + 0.1, middle + 0.1, net)
        low = min((y1 + y2) / 2 for y1, y2 in tracks)
        high = max((y1 + y2) / 2 for y1, y2 in tracks)
        drawing.box(MET3, x - 0.2, low - 0.2, x + 0.2, high + 0.2, net)


# =============================================================================
# Checks
# =============================================================================

ALIASES = {"vss_return": "vss", "vss_star": "vss"}


def check_shorts(drawing):
    """Metal boxes of different nets must keep their spacing."""
    space = {LI: 0.17, MET1: 0.14, MET2: 0.14, MET3: 0.3}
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
# Floorplan, from the bottom: resistor row A, its channel, resistor row B
# drawn upside down onto the same channel, then the two core mirror rows,
# each over a channel of its own, then the injection row upside down and the
# top row (PNP array, M7 and the cascodes) on one channel between them. The
# two core rows form one array with M0 and M1 at its centre.

PORTS = ["vdd", "vss", "vg", "vcas", "vn", "vf", "a", "r0_top", "r0_bottom", "c", "d",
         "e", "f", "a_tap", "b_tap", "vl"]
WIDE_NETS = {"vdd", "vss", "vss_star", "vss_return", "a", "r0_top", "r0_bottom", "c", "d",
             "e", "f", "vl"}
CORE_NODES = {"a", "r0_top", "r0_bottom"}
ROW_STUBS = {"A": (1.05, 3.65), "B": (2.2, 4.7)}


def divider_nets(prefix, top, tap, bottom, below=DIVIDER_TAP):
    """Node names from the top of a divider down to vss, the tap with
    below sections under it."""
    nodes = [top]
    for index in range(1, DIVIDER_SECTIONS):
        nodes.append(tap if index == DIVIDER_SECTIONS - below else f"{prefix}_n{index}")
    return nodes + [bottom]


def middle_indexes(devices):
    """For each device, its finger nearest the middle of the row."""
    centre = (len(devices) - 1) / 2
    chosen = {}
    for index, name in enumerate(devices):
        if name not in chosen or abs(index - centre) < abs(chosen[name] - centre):
            chosen[name] = index
    return set(chosen.values())


def divider_plan(slots):
    """R1's (row, slot, section) for every bar. Bars of R1 take the given
    slots in both rows. Positions pair up from the outside in, one in each
    row, and a pair goes to the part above the tap or the part below it,
    so both parts share one centroid in x and in y."""
    positions = sorted(((slot, row) for slot in slots for row in "AB"))
    upper_bars = (DIVIDER_SECTIONS - DIVIDER_TAP) * SECTION_BARS
    lower_bars = DIVIDER_TAP * SECTION_BARS
    pairs = len(positions) // 2
    if upper_bars + lower_bars != len(positions):
        sys.exit("the divider bars do not fill their slots")
    # with an odd count in each part, the innermost pair is split between them
    upper, lower = [], []
    odd = upper_bars % 2
    outer = pairs - odd
    for index in range(outer):
        pair = [positions[index], positions[-1 - index]]
        if round((index + 1) * (upper_bars // 2) / outer) > round(index * (upper_bars // 2) / outer):
            upper += pair
        else:
            lower += pair
    if odd:
        upper.append(positions[pairs - 1])
        lower.append(positions[pairs])
    if len(upper) != upper_bars or len(lower) != lower_bars:
        sys.exit("no common-centroid split of the divider bars")

    # sections run right to left above the tap and left to right below it,
    # so the tap node stays short
    plan = []
    for order, part, first in ((True, upper, 0), (False, lower, DIVIDER_SECTIONS - DIVIDER_TAP)):
        for index, (slot, row) in enumerate(sorted(part, reverse=order)):
            plan.append((row, slot, first + index // SECTION_BARS))
    return plan


def resistor_rows():
    """Rows A and B with R1 and R2; returns the blocks, the divider
    segments by section, their nets, the axis and R0's top pin."""
    rows = {name: ResistorRow(ROW_STUBS[name]) for name in "AB"}
    row_a, row_b = rows["A"], rows["B"]

    # R_L and R0 in row A, R3 to R5 bar by bar in row B, each after a dummy
    row_a.single(SECTION_LENGTH, "vss", "vss")
    for index in range(LOAD_BARS):
        row_a.single(LOAD_LENGTH, "vl" if index == 0 else f"rl_n{index}",
                     "vss" if index == LOAD_BARS - 1 else f"rl_n{index + 1}")
    r0 = row_a.single(R0_LENGTH, "r0_top", "r0_bottom")

    row_b.single(SECTION_LENGTH, "vss", "vss")
    ends = {"r3": ("c", "a"), "r4": ("d", "r0_top"), "r5": ("e", "f")}
    nodes = {name: [first] + [f"{name}_n{index}" for index in range(1, NLC_BARS)] + [last]
             for name, (first, last) in ends.items()}
    placed = {name: 0 for name in ends}
    for step in range(NLC_BARS):
        for name in (list(ends) if step % 2 == 0 else list(ends)[::-1]):
            index = placed[name]
            row_b.single(NLC_LENGTH, nodes[name][index], nodes[name][index + 1])
            placed[name] += 1
    if row_a.x != row_b.x:
        sys.exit("rows A and B must start their divider group at one x")

    # R1 and R2, R2 the mirror image of R1 about the group's axis
    count = DIVIDER_SECTIONS * SECTION_BARS
    slots = divider_slots(count)
    nets = {"R1": divider_nets("r1", "a", "a_tap", "vss_return"),
            "R2": divider_nets("r2", "r0_top", "b_tap", "vss_return")}
    owner = {}
    for row, slot, section in divider_plan(slots):
        owner[row, slot] = ("R1", section)
        owner[row, count - 1 - slot] = ("R2", section)
    divider = {"R1": [[] for _ in range(DIVIDER_SECTIONS)], "R2": [[] for _ in range(DIVIDER_SECTIONS)]}
    group_left = row_a.x
    for row_name, row in rows.items():
        for slot in range(count):
            name, section = owner[row_name, slot]
            segment = row.single(SECTION_LENGTH, nets[name][section], nets[name][section + 1],
                                 mirrored=name == "R2")
            divider[name][section].append(segment)
    axis = (group_left + row_a.x - BAR_GAP) / 2

    for row in rows.values():
        row.single(SECTION_LENGTH, "vss", "vss")
        row.finish()
    blocks = {name: Block(row.drawing, row.pins) for name, row in rows.items()}
    return blocks, divider, nets, axis, r0["upstream"]


def mirror_blocks():
    """Core rows, injection row and top row, each with its top at y = 0."""
    upper_order, lower_order = core_orders(CORE_FINGERS)
    core = []
    for order in (lower_order, upper_order):
        names = set(order) - {"dummy"}
        drawing, pins, width = core_row(order, {n: n + "w" for n in names}, {n: n + "m" for n in names},
                                        {n: n + "s" for n in names})
        core.append(Block(drawing, pins))

    injection = interleave(INJECTION_FINGERS)
    drawing, pins, width = mirror_row(injection, DEGENERATION_W, DEGENERATION_L["injection"],
                                      middle_indexes(injection), "vn", "vss",
                                      {n: n + "r" for n in INJECTION_FINGERS},
                                      {n: n + "s" for n in INJECTION_FINGERS})
    injection_block = Block(drawing, pins)

    # top row: M7 and the cascodes share one n-well and its tap
    m7 = ["m7"] * M7_FINGERS
    drawing, pins, width = mirror_row(m7, DEGENERATION_W, DEGENERATION_L["m7"], middle_indexes(m7),
                                      "vf", "vss", {"m7": "m7r"}, {"m7": "m7s"})
    top_row = Block(drawing, pins)
    cascodes = ["mc0", "mc1", "mc2", "mc3", "mc8", "mc4", "mc5", "mc6", "mc7"]
    drains = {"mc0": "a", "mc1": "r0_top", "mc2": "c", "mc3": "d", "mc8": "vl",
              "mc4": "e", "mc5": "c", "mc6": "d", "mc7": "f"}
    part, pins, cascode_width = cascode_row(cascodes, drains, {name: "m" + name[2:] + "s" for name in cascodes})
    top_row.drawing.add(part.moved(width + 1.0, 0.0))
    for pin in pins:
        pin.x += width + 1.0
    top_row.pins += pins
    well_tap(top_row.drawing, width, 0.65, width + 1.0 + cascode_width, 1.2)
    return core, injection_block, top_row


def nwell_over(drawing, block, margin=0.6):
    boxes = [box for layer, box, net in block.drawing.boxes if layer in (DIFF, TAP)]
    drawing.box(NWELL, min(box[0] for box in boxes) - margin, min(box[1] for box in boxes) - margin,
                max(box[2] for box in boxes) + margin, max(box[3] for box in boxes) + margin)


def build(kit_gds):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(kit_gds)
    pnp = layout.cell(PNP_CELL)
    if pnp is None:
        sys.exit(f"{PNP_CELL} is not in {kit_gds}")
    top = layout.create_cell("lazref_core")
    drawing = Drawing()

    resistors, divider, divider_net, axis, r0_pin = resistor_rows()
    core, injection, top_row = mirror_blocks()
    pnp_block = pnp_array()

    # the blocks above a channel sit over it with their pins facing down
    resistors["B"].flip()
    row_a = resistors["A"]
    width = max(row_a.bounds()[2], resistors["B"].bounds()[2])

    # Every net that has tracks in more than one channel gets a met3 link.
    # R1's feed from Q1 comes in on the mirror image of R0's top pin, so
    # both feeds run the same length of track.
    link_x = {"a": 2 * axis - r0_pin.x}
    shared = ["vss", "vss_star", "vdd", "r0_top", "r0_bottom", "c", "d", "e", "f", "vl",
              "vg", "m0s", "m1s", "m2s", "m3s", "m8s"] + [name + suffix for name in CORE_FINGERS
                                                          for suffix in "wm"]
    x = width - 1.0
    for net in shared:
        while abs(x - link_x["a"]) < LINK_PITCH:
            x -= LINK_PITCH
        link_x[net] = x
        x -= LINK_PITCH

    # The divider returns meet on the axis and reach the PNP array's
    # collectors on a track of their own, so that the currents of R_L and the
    # PNPs on the vss track do not shift one divider's foot against the other.
    # The two tracks are joined by met3 at the axis.
    reach = {net: [x] for net, x in link_x.items()}
    reach["vss_star"].append(axis)
    reach["vss_return"] = [axis]

    widths = {pin.net: 1.0 for pin in row_a.pins + resistors["B"].pins}
    widths.update({net: 2.0 for net in WIDE_NETS})
    channels = []

    def channel(below, above, bottom_y, default_width, extra=()):
        """Route the channel from bottom_y up, then place the blocks above
        on it; returns the top of the highest block placed."""
        pins = [pin for block in below for pin in block.pins if pin.side == "below"]
        pins += [pin for block in above for pin in block.pins if pin.side == "above"]
        track_y, top_y = route(drawing, pins, bottom_y, widths, default_width, reach, extra)
        channels.append((track_y, pins))
        for block in above:
            block.move(0.0, top_y + BLOCK_GAP - block.bounds()[1])
        return max(block.bounds()[3] for block in above)

    y = channel([row_a], [resistors["B"]], row_a.bounds()[3] + BLOCK_GAP, 1.0, ["vss_star"])
    track_r = channels[0][0]

    # Away from the resistors only the core nodes keep wide tracks; the
    # others carry 2.5 uA or less over 0.35 mm at most.
    widths = {net: 2.0 if net in CORE_NODES else 1.0 for net in WIDE_NETS}
    for block in core:
        y = channel([], [block], y + BLOCK_GAP, 0.5)

    # injection row upside down under the top row, both on one channel
    injection.flip()
    injection.move(0.0, y + BLOCK_GAP - injection.bounds()[1])
    # The top row slides right in steps until no stub of it meets a stub of
    # the injection row in a cycle.
    pnp_block.move(-pnp_block.bounds()[0], 0.0)
    top_row.move(pnp_block.bounds()[2] + 3.0 - top_row.bounds()[0], 0.0)
    for step in range(12):
        try:
            y = channel([injection], [pnp_block, top_row], injection.bounds()[3] + BLOCK_GAP, 0.5)
            break
        except ChannelCycle:
            top_row.move(0.25, 0.0)
    else:
        sys.exit("channel: the top row meets the injection row in a cycle at every place tried")

    blocks = [row_a, resistors["B"]] + core + [injection, pnp_block, top_row]
    for block in blocks:
        drawing.add(block.drawing)
    vias = {}
    for track_y, pins in channels:
        vias.update(draw_stubs(drawing, pins, track_y))
    draw_links(drawing, [track_y for track_y, pins in channels], link_x)
    drop_crowded_cuts(drawing, VIA1, 0.165)
    star = [track_r[net] for net in ("vss_return", "vss_star")]
    for y1, y2 in star:
        drawing.box(VIA2, axis - 0.1, (y1 + y2) / 2 - 0.1, axis + 0.1, (y1 + y2) / 2 + 0.1, "vss_star")
    drawing.box(MET3, axis - 0.2, min(sum(track) / 2 for track in star) - 0.2,
                axis + 0.2, max(sum(track) / 2 for track in star) + 0.2, "vss_star")

    # n-well over every PMOS block: the core array and the injection row
    # share one, M7 and the cascodes have their own
    for block in core + [injection, top_row]:
        nwell_over(drawing, block)
    upper_core = [box for layer, box, net in core[-1].drawing.boxes if layer in (DIFF, TAP)]
    lower_injection = [box for layer, box, net in injection.drawing.boxes if layer in (DIFF, TAP)]
    drawing.box(NWELL, min(box[0] for box in upper_core + lower_injection),
                max(box[3] for box in upper_core),
                max(box[2] for box in upper_core + lower_injection),
                min(box[1] for box in lower_injection))

    # ---- ports -------------------------------------------------------------
    for net in PORTS:
        found = [(track_y, pins) for track_y, pins in channels if net in track_y]
        if not found:
            sys.exit(f"port {net} has no track")
        track_y, pins = found[0]
        y1, y2 = track_y[net]
        left = min(pin.x - pin.width / 2 for pin in pins if pin.net == net)
        drawing.box(MET2_PIN, left, y1, left + 1.0, y2)
        drawing.labels.append((MET2_TEXT, net, left + 0.5, (y1 + y2) / 2))

    check_shorts(drawing)

    # Shapes of one net closer than the layer's spacing are joined, so that
    # stubs of one net that meet on a track leave no narrow gap.
    closing = {LI: 85, MET1: 70, MET2: 70, MET3: 150}
    joined = {}
    for layer, (x1, y1, x2, y2), net in drawing.boxes:
        shape = db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))
        if layer in closing and net is not None:
            joined.setdefault((layer, ALIASES.get(net, net)), db.Region()).insert(shape)
        else:
            top.shapes(layout.layer(*layer)).insert(shape)
    for (layer, net), region in joined.items():
        grow = closing[layer]
        top.shapes(layout.layer(*layer)).insert(region.merged().sized(grow).sized(-grow))
    for layer, text, x, y in drawing.labels:
        top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(db.Point(round(x * 1000), round(y * 1000)))))
    for x, y in drawing.instances:
        top.insert(db.CellInstArray(pnp.cell_index(), db.Trans(db.Point(round(x * 1000), round(y * 1000)))))

    report = wiring(divider, divider_net, track_r, vias, axis, {"R1": link_x["a"], "R2": r0_pin.x})
    return layout, top, report


# =============================================================================
# Divider wiring resistance
# =============================================================================
# Capacitance-only extraction leaves wire resistance out of every simulation,
# so the R1 and R2 paths are summed here from the drawn geometry: head mcon
# rows, met1 stubs and strips, via1 arrays and the met2 runs between sections.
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
            "feed": track_ohm(nets[name][0], feeds[name], centroid(first), track_y),
            "upper": sum(unit_ohm(unit) for unit in range(tap))
            + sum(node_ohm(index) for index in range(1, tap)),
            "tap": node_ohm(tap),
            "lower": sum(unit_ohm(unit) for unit in range(tap, DIVIDER_SECTIONS))
            + sum(node_ohm(index) for index in range(tap + 1, DIVIDER_SECTIONS)),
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

    try:
        layout, top, report = build(str(kit_gds))
    except ChannelCycle as error:
        sys.exit(str(error))
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(output), options)
    output.with_suffix(".wiring.txt").write_text(report)
    box = top.dbbox()
    print(f"{output}: {box.width():.1f} x {box.height():.1f} um")
    print(report, end="")


if __name__ == "__main__":
    main()
