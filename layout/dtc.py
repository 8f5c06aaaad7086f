# ----------------------------------------------------------------------------
# dtc.py : gdstk layout of the DTC cell
# ----------------------------------------------------------------------------
import argparse
import math
from pathlib import Path

import gdstk

# ---------------------------------------------------------------- layers
NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
RPM     = (86, 20)
CAPM    = (89, 44)
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
LABEL   = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# ---------------------------------------------------------------- unit cell
PITCH_X    = 3.3      # capm.2b: 1.2 um between bottom plates
PITCH_Y    = 6.5      # eleven tracks, the pair and the tap row
TRACK_Y0   = 0.2
TRACK_STEP = 0.4      # 0.26 um track encloses a via1 at the bus, 0.14 um space
TRACK_W    = 0.26
DEVICE_X   = 0.8
DEVICE_Y   = 4.5
SWITCH_W   = 1.0      # two fingers, so the shared drain is 1 um long
CLEAR_W    = 0.42
MIM_SIDE   = 1.5
RAIL_W     = 0.48

TAP_Y0      = DEVICE_Y + 1.47   # ptap row under the vss rail, abutting from cell to cell
TAP_Y1      = DEVICE_Y + 1.88
IMPLANT_ENC = 0.125             # psd.5a and nsd.5a: implant around its diffusion or tap

# track order from the bottom of the cell
TRACKS = [f"gate{bit}" for bit in range(9)] + ["vdd", "clear"]


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Cuts of one size centred in a box, as many as fit."""
    nx = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
    start_x = x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2
    start_y = y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2
    for i in range(nx):
        for j in range(ny):
            x = round((start_x + i * (size + space)) / 0.005) * 0.005
            y = round((start_y + j * (size + space)) / 0.005) * 0.005
            box(cell, layer, x, y, x + size, y + size)


def tap_ends(cell, x0, x1, y0=0.0):
    """psdm past both ends of a row of abutted units, whose tap runs edge to edge."""
    for x in (x0 - IMPLANT_ENC, x1):
        box(cell, PSDM, x, y0 + TAP_Y0 - IMPLANT_ENC, x + IMPLANT_ENC, y0 + TAP_Y1 + IMPLANT_ENC)


def track_y(name):
    return TRACK_Y0 + TRACK_STEP * TRACKS.index(name)


def unit_cell(name, tap=None):
    """One unit: MIM, two-finger switch and clear device over the track band.

    tap names the gate track of the switch. None draws a dummy: its devices
    are tied to vss and its MIM is shorted onto the ramp strap, so the strap
    runs unbroken to the bus and LVS drops both.
    """
    cell = gdstk.Cell(name)
    dx, dy = DEVICE_X, DEVICE_Y
    cx = dx + SWITCH_W + 0.27

    # track band and vss rail
    for track in TRACKS:
        y = track_y(track)
        box(cell, MET1, 0, y - TRACK_W / 2, PITCH_X, y + TRACK_W / 2)
    rail_y = dy + 1.675
    box(cell, TAP, 0, TAP_Y0, PITCH_X, TAP_Y1)
    box(cell, PSDM, 0, TAP_Y0 - IMPLANT_ENC, PITCH_X, TAP_Y1 + IMPLANT_ENC)
    box(cell, LI, 0, dy + 1.51, PITCH_X, dy + 1.84)
    box(cell, MET1, 0, rail_y - RAIL_W / 2, PITCH_X, rail_y + RAIL_W / 2)
    for x in (0.2, 1.2, 2.2):
        box(cell, LICON, x, dy + 1.59, x + 0.17, dy + 1.76)
        box(cell, MCON, x + 0.5, dy + 1.59, x + 0.67, dy + 1.76)

    # switch, two fingers around the drain row
    box(cell, DIFF, dx, dy, dx + SWITCH_W, dy + 1.17)
    for gate_y in (0.29, 0.73):
        box(cell, POLY, dx - 0.33, dy + gate_y, dx + SWITCH_W + 0.13, dy + gate_y + 0.15)
    box(cell, POLY, dx - 0.5, dy + 0.29, dx - 0.17, dy + 0.88)
    box(cell, LICON, dx - 0.42, dy + 0.5, dx - 0.25, dy + 0.67)
    box(cell, NPC, dx - 0.52, dy + 0.4, dx - 0.15, dy + 0.77)
    for row_y in (0.06, 0.94):
        cuts(cell, LICON, dx + 0.06, dy + row_y, dx + SWITCH_W - 0.06, dy + row_y + 0.17, 0.17, 0.17)
    cuts(cell, LICON, dx + 0.4, dy + 0.5, dx + SWITCH_W - 0.06, dy + 0.67, 0.17, 0.17)
    box(cell, LI, dx - 0.005, dy + 0.06, dx + SWITCH_W + 0.005, dy + 0.23)
    box(cell, LI, dx - 0.005, dy + 0.94, dx + SWITCH_W + 0.005, dy + 1.6)

    # clear device in line with the drain row, gate pad below
    box(cell, DIFF, cx, dy + 0.585 - CLEAR_W / 2, cx + 0.73, dy + 0.585 + CLEAR_W / 2)
    box(cell, POLY, cx + 0.29, dy + 0.2, cx + 0.44, dy + 0.925)
    box(cell, POLY, cx + 0.2, dy - 0.075, cx + 0.53, dy + 0.255)
    box(cell, LICON, cx + 0.28, dy + 0.005, cx + 0.45, dy + 0.175)
    box(cell, NPC, cx + 0.18, dy - 0.095, cx + 0.55, dy + 0.275)
    for x in (0.06, 0.5):
        box(cell, LICON, cx + x, dy + 0.5, cx + x + 0.17, dy + 0.67)
    box(cell, LI, cx + 0.5, dy + 0.42, cx + 0.67, dy + 1.6)
    box(cell, NSDM, dx - 0.125, dy - 0.125, cx + 0.855, dy + 1.295)

    # drain row (the bottom node) across to the clear device
    box(cell, LI, dx + 0.335, dy + 0.5, cx + 0.31, dy + 0.67)

    # lower sources up to the rail in met1
    box(cell, MCON, dx + 0.5, dy + 0.06, dx + 0.67, dy + 0.23)
    box(cell, MET1, dx + 0.44, dy, dx + 0.73, rail_y)

    # gate stubs down into the band
    box(cell, LI, dx - 0.42, TRACK_Y0 - 0.085, dx - 0.25, dy + 0.75)
    box(cell, LI, cx + 0.28, track_y("clear") - 0.085, cx + 0.45, dy + 0.255)

    # via stack between the two drains, pads at their smallest legal area
    stack_x, stack_y = cx - 0.135, dy + 0.585
    if tap is not None:
        box(cell, MCON, stack_x - 0.085, stack_y - 0.085, stack_x + 0.085, stack_y + 0.085)
        box(cell, MET1, stack_x - 0.145, stack_y - 0.16, stack_x + 0.145, stack_y + 0.16)
        box(cell, VIA1, stack_x - 0.075, stack_y - 0.075, stack_x + 0.075, stack_y + 0.075)
        box(cell, MET2, stack_x - 0.14, stack_y - 0.185, stack_x + 0.14, stack_y + 0.185)
        box(cell, VIA2, stack_x - 0.1, stack_y - 0.1, stack_x + 0.1, stack_y + 0.1)

    # MIM left of the stack, plate over the switch
    mim_x = stack_x - 0.24 - MIM_SIDE
    mim_y = dy + 0.4
    box(cell, CAPM, mim_x, mim_y, mim_x + MIM_SIDE, mim_y + MIM_SIDE)
    box(cell, MET3, mim_x - 0.14, mim_y - 0.14, stack_x + 0.165, mim_y + MIM_SIDE + 0.14)
    strap_y = mim_y + MIM_SIDE / 2
    cuts(cell, VIA3, mim_x + 0.35, strap_y - 0.3, mim_x + MIM_SIDE - 0.35, strap_y + 0.3, 0.2, 0.2)
    box(cell, MET4, 0, strap_y - 0.365, PITCH_X, strap_y + 0.365)

    if tap is None:
        box(cell, VIA3, stack_x - 0.1, strap_y - 0.1, stack_x + 0.1, strap_y + 0.1)
        box(cell, LI, dx - 0.42, dy + 0.75, dx - 0.25, dy + 1.6)
        box(cell, LI, dx + SWITCH_W, dy + 0.06, cx + 0.28, dy + 0.23)
        box(cell, LI, cx + 0.31, dy + 0.5, cx + 0.5, dy + 0.67)
    else:
        y = track_y(tap)
        box(cell, MCON, dx - 0.42, y - 0.085, dx - 0.25, y + 0.085)
        y = track_y("clear")
        box(cell, MCON, cx + 0.28, y - 0.085, cx + 0.45, y + 0.085)
    return cell


# ---------------------------------------------------------------- unit map
COLUMNS = 33          # 33 x 31 = 1023 units, so bit 0 sits on the centre
ROWS    = 31
RING    = 1
BITS    = 9
GOLDEN  = 0.618034


def unit_map():
    """Grid position (column, row) of the array, dummy ring included, to its group.

    Groups are "bit0" to "bit8", "offset" and "dummy", counted from the lower
    left of the ring. The offset bank takes one colour of the checkerboard and
    bit 8 every odd column of the even rows, so both are even lattices. The
    rest (odd rows, even columns) is taken in pairs mirrored through the
    centre, in order of distance from it, and pair i goes to bit 7 - j, where
    j is the lowest set bit of i. Every group is point-symmetric about the
    centre, where bit 0 sits. Within a ring of equal distance the start angle
    turns by the golden ratio from ring to ring, so that no bit keeps to the
    same octants.
    """
    centre_c, centre_r = (COLUMNS - 1) // 2, (ROWS - 1) // 2
    groups = {(centre_c, centre_r): "bit0"}
    halves = []
    for c in range(COLUMNS):
        for r in range(ROWS):
            if (c + r) % 2 == 0:
                groups[(c, r)] = "offset"
            elif c % 2 == 1:
                groups[(c, r)] = "bit8"
            else:
                dc, dr = c - centre_c, r - centre_r
                if dr > 0 or (dr == 0 and dc > 0):
                    turn = math.atan2(dr, dc) / (2 * math.pi) - (dc * dc + dr * dr) * GOLDEN
                    halves.append((dc * dc + dr * dr, turn % 1.0, c, r))
    halves.sort()

    for index, (_, _, c, r) in enumerate(halves, start=1):
        lowest = (index & -index).bit_length() - 1
        groups[(c, r)] = groups[(2 * centre_c - c, 2 * centre_r - r)] = f"bit{BITS - 2 - lowest}"

    full = {}
    for c in range(COLUMNS + 2 * RING):
        for r in range(ROWS + 2 * RING):
            full[(c, r)] = groups.get((c - RING, r - RING), "dummy")
    return full


def gate_track(group):
    return "vdd" if group == "offset" else "gate" + group[3:]


# ---------------------------------------------------------------- array
BUS_X0    = -2.0      # capm.2b_a: met3 tracks that end here stay 1.2 um off the plates
BUS_STEP  = 0.8
BUS_W     = 0.4
BUS_NETS  = TRACKS + ["vss"]
RAMP_BUS  = (2.0, 2.0)    # gap and width of the met4 bus right of the array


def bus_x(net):
    return BUS_X0 - BUS_STEP * BUS_NETS.index(net)


def array(top, library):
    """Unit cells on the map, tracks out to the left buses and straps to the ramp bus."""
    cells = {}
    for (c, r), group in unit_map().items():
        tap = None if group == "dummy" else gate_track(group)
        if tap not in cells:
            cells[tap] = unit_cell("dtc_unit_" + (tap or "dummy"), tap)
            library.add(cells[tap])
        top.add(gdstk.Reference(cells[tap], (c * PITCH_X, r * PITCH_Y)))

    width = (COLUMNS + 2 * RING) * PITCH_X
    for r in range(ROWS + 2 * RING):
        base = r * PITCH_Y
        for track in TRACKS:
            y = base + track_y(track)
            x = bus_x(track)
            box(top, MET1, x - 0.2, y - TRACK_W / 2, 0, y + TRACK_W / 2)
            box(top, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        tap_ends(top, 0, width, base)
        y = base + DEVICE_Y + 1.675
        x = bus_x("vss")
        box(top, MET1, x - 0.2, y - RAIL_W / 2, 0, y + RAIL_W / 2)
        box(top, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        y = base + DEVICE_Y + 1.15
        box(top, MET4, width, y - 0.365, width + sum(RAMP_BUS), y + 0.365)
    return width, (ROWS + 2 * RING) * PITCH_Y


# ---------------------------------------------------------------- periphery devices
FINGER_MAX = 4.0      # keeps every row under 5 um of diffusion
GATE_STEP  = 0.44     # 0.15 um gate, 0.29 um contact column
ROW_TRACK  = 0.64     # met3 0.34 um over a via2, 0.3 um space
STUB_W     = 0.3


def mos(cell, x, y, kind, w):
    """Multi-finger MOS with its gate, source, drain and body pins.

    Sources join in a met1 bar above, drains in one below the gate bar, the
    gate pad is at the left and the body tap at the right. Returns the pins as
    (terminal, x, y), the width it takes and its height above the diffusion.
    """
    fingers = -int(-w // FINGER_MAX)
    finger = round(w / fingers, 3)
    length = fingers * GATE_STEP + 0.29
    bar_end = max(length, 0.9)
    tap_x = bar_end + 0.45
    tap_h = max(finger, 0.41)
    device_implant, tap_implant = (PSDM, NSDM) if kind == "p" else (NSDM, PSDM)

    def add(layer, x0, y0, x1, y1):
        box(cell, layer, x + x0, y + y0, x + x1, y + y1)

    # diffusion and gates
    add(DIFF, 0, 0, length, finger)
    add(device_implant, -0.125, -0.125, length + 0.125, finger + 0.125)
    for j in range(fingers):
        gate = j * GATE_STEP + 0.29
        add(POLY, gate, -0.2, gate + 0.15, finger + 0.13)
    add(POLY, -0.66, -0.53, length - 0.29, -0.2)
    add(LICON, -0.58, -0.45, -0.41, -0.28)
    add(NPC, -0.68, -0.55, -0.31, -0.18)
    add(LI, -0.58, -0.535, -0.41, -0.195)
    add(MCON, -0.58, -0.45, -0.41, -0.28)
    add(MET1, -0.655, -0.51, -0.335, -0.22)

    # contact columns, sources up and drains down
    for j in range(fingers + 1):
        column = j * GATE_STEP
        cuts(cell, LICON, x + column + 0.06, y + 0.06, x + column + 0.23, y + finger - 0.06, 0.17, 0.17)
        add(LI, column + 0.06, -0.02, column + 0.23, finger + 0.02)
        if j % 2 == 0:
            add(MCON, column + 0.06, finger - 0.23, column + 0.23, finger - 0.06)
            add(MET1, column + 0.03, finger - 0.29, column + 0.26, finger + 0.48)
        else:
            add(MCON, column + 0.06, 0.06, column + 0.23, 0.23)
            add(MET1, column + 0.03, -1.03, column + 0.26, 0.29)
    add(MET1, 0, finger + 0.2, bar_end, finger + 0.48)
    add(MET1, 0, -1.03, bar_end, -0.75)

    # body tap
    add(TAP, tap_x, 0, tap_x + 0.41, tap_h)
    add(tap_implant, tap_x - 0.125, -0.125, tap_x + 0.535, tap_h + 0.125)
    cuts(cell, LICON, x + tap_x + 0.12, y + 0.06, x + tap_x + 0.29, y + tap_h - 0.06, 0.17, 0.17)
    add(LI, tap_x + 0.12, -0.02, tap_x + 0.29, tap_h + 0.02)
    add(MCON, tap_x + 0.12, tap_h / 2 - 0.085, tap_x + 0.29, tap_h / 2 + 0.085)
    add(MET1, tap_x + 0.045, tap_h / 2 - 0.145, tap_x + 0.365, tap_h / 2 + 0.145)
    if kind == "p":
        add(NWELL, -0.18, -0.18, tap_x + 0.59, tap_h + 0.18)

    pins = [("g", x - 0.495, y - 0.365), ("s", x + 0.16, y + finger + 0.34),
            ("d", x + 0.645, y - 0.89), ("b", x + tap_x + 0.205, y + tap_h / 2)]
    return pins, tap_x + 0.59, finger + 0.48


RESISTOR_LENGTH = 7.2     # xr1's l; LVS does not compare resistor bodies, a test does
RESISTOR_WIDTH  = 5.73
RESISTOR_HEAD   = 2.08


def resistor(cell, x, y, length):
    """res_high_po_5p73 standing on its lower head; pins at both heads."""
    body_top = RESISTOR_HEAD + length
    top = 2 * RESISTOR_HEAD + length
    width = RESISTOR_WIDTH

    def add(layer, x0, y0, x1, y1):
        box(cell, layer, x + x0, y + y0, x + x1, y + y1)

    add(POLY, 0, 0, width, top)
    add(POLYRES, 0, RESISTOR_HEAD, width, body_top)
    add(RPM, -0.2, -0.2, width + 0.2, top + 0.2)
    add(PSDM, -0.11, -0.11, width + 0.11, top + 0.11)
    add(NPC, -0.095, -0.095, width + 0.095, top + 0.095)
    for head in (0.08, body_top):
        for i in range(8):
            slot = 0.285 + 0.71 * i
            add(LICON, slot, head, slot + 0.19, head + 2.0)
        add(LI, 0, head - 0.08, width, head + 2.08)
        add(MET1, 0.02, head - 0.02, width - 0.02, head + 2.02)
        cuts(cell, MCON, x + 0.08, y + head + 0.04, x + width - 0.08, y + head + 1.96, 0.17, 0.19)
    pins = [("a", x + 1.0, y + 1.08), ("b", x + 3.0, y + body_top + 1.0)]
    return pins, width + 2.0, top


# ---------------------------------------------------------------- rows
class Row:
    """Devices side by side in their own cell, each pin on a met2 stub up to
    its net's met3 track above the devices."""

    def __init__(self, name, x, nets):
        self.cell = gdstk.Cell(name)
        self.x, self.nets = x, nets
        self.stubs = []
        self.height = 0.0

    def mos(self, kind, w, gate, source, drain):
        pins, advance, height = mos(self.cell, self.x + 0.7, 0.0, kind, w)
        body = "vdd" if kind == "p" else "vss"
        names = {"g": gate, "s": source, "d": drain, "b": body}
        self.stubs += [(names[pin], x, y) for pin, x, y in pins]
        self.x += advance + 2.0
        self.height = max(self.height, height)

    def resistor(self, length, first, second):
        pins, advance, height = resistor(self.cell, self.x + 0.5, 0.0, length)
        names = {"a": first, "b": second}
        self.stubs += [(names[pin], x, y) for pin, x, y in pins]
        self.x += advance + 0.5
        self.height = max(self.height, height)

    def track_y(self, net):
        return self.height + 0.8 + ROW_TRACK * self.nets.index(net)

    def top(self):
        return self.track_y(self.nets[-1]) + 0.17

    def finish(self, reach):
        """Stubs, vias and tracks. reach gives, for a net, the x of each
        spine or bus its track runs to and the via there (None for a port)."""
        spans = {}
        for net, x, y in self.stubs:
            track = self.track_y(net)
            box(self.cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            box(self.cell, MET2, x - STUB_W / 2, y - 0.16, x + STUB_W / 2, track + 0.185)
            box(self.cell, VIA2, x - 0.1, track - 0.1, x + 0.1, track + 0.1)
            spans.setdefault(net, []).append(x)
        for net, ends in reach.items():
            track = self.track_y(net)
            for x, via in ends:
                if via is not None:
                    box(self.cell, via, x - 0.1, track - 0.1, x + 0.1, track + 0.1)
                spans.setdefault(net, []).append(x)
        for net, points in spans.items():
            track = self.track_y(net)
            box(self.cell, MET3, min(points) - 0.2, track - 0.17, max(points) + 0.2, track + 0.17)
        return self.cell


# ---------------------------------------------------------------- periphery
SLICE_NETS  = ["c", "latch", "latchb", "up", "store", "dn", "gate", "vdd", "vss"]
SLICE_STEP  = 12.8
SLICE_LEFT  = -40.5
SPINES      = {"latch": -43.5, "latchb": -44.5, "vdd": -45.5, "vss": -46.5}
LEFT_EDGE   = -48.5
SPINE_W     = 0.6


def slice_devices(bit):
    """Code latch and gate driver of one bit, as in spice/dtc.spice."""
    driver_n = {7: 13.44, 8: 26.88}.get(bit, 6.72)
    driver_p = 13.44
    c, up, store, dn, gate = f"c{bit}", f"up{bit}", f"store{bit}", f"dn{bit}", f"gate{bit}"
    return [("p", 0.84,     c,        "vdd", up),
            ("p", 0.84,     "latch",  up,    store),
            ("n", 0.42,     "latchb", dn,    store),
            ("n", 0.42,     c,        "vss", dn),
            ("n", driver_n, store,    "vss", gate),
            ("p", driver_p, store,    "vdd", gate)]


BOTTOM_DEVICES = [
    ("n", 8,  "in",     "vss", "clear"),
    ("p", 16, "in",     "vdd", "clear"),
    ("n", 1,  "in",     "vss", "early"),
    ("p", 2,  "in",     "vdd", "early"),
    ("n", 2,  "early",  "vss", "late"),
    ("p", 4,  "early",  "vdd", "late"),
    ("n", 8,  "late",   "vss", "inb"),
    ("p", 16, "late",   "vdd", "inb"),
    ("n", 1,  "in",     "vss", "latchb"),
    ("p", 2,  "in",     "vdd", "latchb"),
    ("n", 1,  "latchb", "vss", "latch"),
    ("p", 2,  "latchb", "vdd", "latch"),
    ("p", 30, "inb",    "vdd", "drive"),
    ("n", 30, "inb",    "vss", "ramp"),
    ("resistor",),
    ("n", 4,  "ramp",   "vss", "cmp"),
    ("p", 8,  "ramp",   "vdd", "cmp"),
    ("n", 3,  "cmp",    "vss", "out"),
    ("p", 6,  "cmp",    "vdd", "out"),
]
BOTTOM_NETS = ["in", "early", "late", "latchb", "latch", "inb", "drive", "cmp", "out",
               "clear", "ramp", "vdd", "vss"]


def slice_row(bit):
    nets = [net if net in SPINES else net + str(bit) for net in SLICE_NETS]
    row = Row(f"dtc_bit{bit}", SLICE_LEFT, nets)
    for device in slice_devices(bit):
        row.mos(*device)
    return row


def bottom_row():
    row = Row("dtc_drive", 2.0, BOTTOM_NETS)
    for device in BOTTOM_DEVICES:
        if device[0] == "resistor":
            row.resistor(RESISTOR_LENGTH, "drive", "ramp")
        else:
            row.mos(*device)
    return row


def spine(cell, layer, x, y0, y1, w):
    box(cell, layer, x - w / 2, y0, x + w / 2, y1)


def dtc_cell(library):
    top = gdstk.Cell("dtc")
    width, height = array(top, library)
    ramp_x = width + RAMP_BUS[0] + RAMP_BUS[1] / 2

    # bottom row under the array
    row = bottom_row()
    base = -(row.top() + 1.5)
    reach = {net: [(x, VIA2)] for net, x in SPINES.items()}
    reach["in"] = [(LEFT_EDGE, None)]
    reach["ramp"] = [(ramp_x, VIA3)]
    for net in ("clear", "vdd", "vss"):
        reach.setdefault(net, []).append((bus_x(net), VIA2))
    library.add(row.finish(reach))
    top.add(gdstk.Reference(row.cell, (0, base)))
    row_stubs = list(row.stubs)
    bottom_tracks = {net: base + row.track_y(net) for net in BOTTOM_NETS}

    # ramp bus down to the drive row
    spine(top, MET4, ramp_x, bottom_tracks["ramp"] - 0.3, height, RAMP_BUS[1])

    # array buses down to the bottom row
    for net in BUS_NETS:
        low = bottom_tracks[net] - 0.3 if net in bottom_tracks else 0.0
        spine(top, MET2, bus_x(net), low, height - 0.1, BUS_W)

    # code latch rows left of the buses
    slice_tracks = {}
    for bit in range(BITS):
        row = slice_row(bit)
        y = bit * SLICE_STEP + 1.0
        reach = {net: [(x, VIA2)] for net, x in SPINES.items()}
        reach[f"c{bit}"] = [(LEFT_EDGE, None)]
        reach[f"gate{bit}"] = [(bus_x(f"gate{bit}"), VIA2)]
        library.add(row.finish(reach))
        top.add(gdstk.Reference(row.cell, (0, y)))
        slice_tracks[bit] = {net: y + row.track_y(net) for net in row.nets}

    # spines of the latch rows
    high = slice_tracks[BITS - 1]
    for net, x in SPINES.items():
        spine(top, MET2, x, bottom_tracks[net] - 0.3, high[net] + 0.3, SPINE_W)

    # ports
    label(top, MET3, "in", LEFT_EDGE + 0.2, bottom_tracks["in"])
    # out is labelled over the output inverter: a track to the cell's edge added
    # 3.7 fF and moved the PFD's lock point 1.3 ps (doc/failures.rst 11.10)
    out_x = min(x for net, x, _ in row_stubs if net == "out")
    label(top, MET3, "out", out_x, bottom_tracks["out"])
    for bit in range(BITS):
        label(top, MET3, f"c{bit}", LEFT_EDGE + 0.2, slice_tracks[bit][f"c{bit}"])
    label(top, MET2, "vdd", SPINES["vdd"], high["vdd"])
    label(top, MET2, "vss", SPINES["vss"], high["vss"])
    return top


# ---------------------------------------------------------------- unit cell alone
def unit_alone():
    """The unit with its ports labelled, for extraction on its own."""
    cell = unit_cell("dtc_unit", tap="gate0")
    tap_ends(cell, 0, PITCH_X)
    label(cell, MET4, "ramp", PITCH_X - 0.3, DEVICE_Y + 0.4 + MIM_SIDE / 2)
    label(cell, MET1, "gate", 0.3, track_y("gate0"))
    label(cell, MET1, "clear", 0.3, track_y("clear"))
    label(cell, MET1, "vss", 0.3, DEVICE_Y + 1.675)
    label(cell, MET3, "bottom", DEVICE_X + 1.135, DEVICE_Y + 0.45)
    return cell


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# ---------------------------------------------------------------- picture
GROUP_COLOURS = {"offset": "#c8c8c8", "dummy": "#ffffff"}


def picture(path):
    """Unit map over the array, with the periphery's diffusion and met3 tracks."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.patches import Rectangle

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    top = dtc_cell(library)
    figure, axes = pyplot.subplots(figsize=(4.6, 5.4), dpi=100)
    colours = pyplot.get_cmap("viridis")
    for (c, r), group in unit_map().items():
        colour = GROUP_COLOURS.get(group) or colours(int(group[3:]) / (BITS - 1))
        axes.add_patch(Rectangle((c * PITCH_X, r * PITCH_Y), PITCH_X, PITCH_Y,
                                 facecolor=colour, edgecolor="none"))
    for polygon in top.get_polygons(layer=DIFF[0], datatype=DIFF[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x0 < 0 or y0 < 0:
            axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor="#b05020", edgecolor="none"))
    for polygon in top.get_polygons(layer=MET3[0], datatype=MET3[1], depth=1):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x0 < 0 or y0 < 0:
            axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor="#3060c0", edgecolor="none"))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"dtc layout, {x1 - x0:.0f} x {y1 - y0:.0f} um; units from bit 0 (dark) to bit 8 (yellow), offset grey",
                   fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description="Write the DTC layout.")
    parser.add_argument("--out", default="build/layout/dtc.gds")
    parser.add_argument("--unit", action="store_true", help="write the unit cell alone")
    parser.add_argument("--picture", help="also draw the layout to this PNG")
    args = parser.parse_args()

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    if args.unit:
        library.add(unit_alone())
    else:
        library.add(dtc_cell(library))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    if args.picture:
        picture(args.picture)


if __name__ == "__main__":
    main()
