# ======================================================================
# ota.py  Layout of the two-stage Miller OTA
# ======================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import box, path, via, place  # noqa: E402

# ----------------------------------------------------------------------
# Device sizes (cells/ota.spice)
# ----------------------------------------------------------------------
# Transistors are (total width, length, fingers) in um, and each is drawn
# as equal units of the finger count given in the last column.
#               width   length  fingers  unit
TAIL1       = (96.0,    1.0,    12,      6)     # xm0
INPUT       = (40.0,    1.0,    4,       2)     # xm1 xm2
LOAD_FIXED  = (32.0,    1.0,    4,       1)     # xm3a xm4a
LOAD_CTRL   = (16.0,    1.0,    2,       1)     # xm3b xm4b
TAIL2       = (512.0,   1.0,    64,      16)    # xm5
PAIR2       = (160.0,   0.5,    16,      4)     # xm6 xm7
SINK        = (256.0,   1.0,    32,      8)     # xm8 xm9
CASCODE     = (256.0,   1.0,    32,      8)     # xm8c xm9c
FIXED_SINK  = (12.0,    10.0,   3,       1)     # xm10 xm11
SLOW_SINK   = (20.0,    10.0,   5,       1)     # xm12 xm13
MILLER      = 25.8                              # xcc1 xcc2, square
NULLING     = (1.0,     11.0)                   # xrz1 xrz2, width and length

GAP = 0.6           # diffusion to diffusion within a row
SINK_PITCH = 4.8    # turned sink columns
WIRE = 0.3


def unit(layout, kind, size):
    width, length, fingers, per_unit = size
    return kit.Mos(layout, kind, width * per_unit / fingers, length, per_unit)


def dummy(layout, kind, finger, length):
    return kit.Mos(layout, kind, finger, length, 1)


def via_rows(width):
    return max(1, int((width + 0.12) // 0.41))


def track(cell, y, x1, x2, width, metal="Metal2"):
    path(cell, metal, [(x1, y), (x2, y)], width)


def riser(cell, metal, x, y1, y2, width=WIRE):
    path(cell, metal, [(x, y1), (x, y2)], width)


def jumper(cell, x, y1, y2, width=0.5):
    """Metal3 link between two Metal2 tracks at x."""
    riser(cell, "Metal3", x, y1, y2, width)
    via(cell, x, y1, "Metal2", "Metal3", rows=2)
    via(cell, x, y2, "Metal2", "Metal3", rows=2)


# ----------------------------------------------------------------------
# Rows of upright units
# ----------------------------------------------------------------------
# Each entry is (device, source, drain, gate). Strips alternate source and
# drain from the left, and a strip reaches the Metal2 track of its net
# through a via column. A dummy has source, drain and gate joined on Metal1.
# Units right of the axis are mirror images of those left of it. The strips
# of the nets in tie are carried down on Metal1 to the substrate or n-well
# strip whose Metal1 top edge is at tie_y.
class Row:
    def __init__(self, cell, entries, x, y, tracks, axis=None, tie=(), tie_y=None):
        self.cell = cell
        self.y = y
        self.tracks = tracks
        self.units = []
        for mos, source, drain, gate in entries:
            flipped = axis is not None and x + mos.right / 2 > axis + 0.01
            if flipped:
                place(cell, mos.cell, x + mos.right, y, rotation=180, mirror=True)
            else:
                place(cell, mos.cell, x, y)
            for index in range(mos.fingers + 1):
                net = source if index % 2 == 0 else drain
                strip = x + (mos.right - mos.strip(index) if flipped else mos.strip(index))
                if net in tracks:
                    offset, width = tracks[net]
                    via(cell, strip, y + offset, "Metal1", "Metal2", rows=via_rows(width))
                if net in tie:
                    box(cell, "Metal1", strip - 0.08, tie_y - 0.1, strip + 0.08, y + 0.3)
            if gate == "dummy":
                box(cell, "Metal1", x + 0.07, y + mos.finger - 0.3, x + mos.right - 0.07, y + mos.gate.top)
            self.units.append((x, mos, source, drain, gate, flipped))
            x += mos.right + GAP
        self.left = self.units[0][0]
        self.right = self.units[-1][0] + self.units[-1][1].right
        self.finger = max(mos.finger for _, mos, *_ in self.units)

    def real(self):
        return [entry for entry in self.units if entry[4] != "dummy"]

    def span(self, net, x1=None, x2=None):
        """Draw the track of a net from x1 (default the row's left) to x2."""
        offset, width = self.tracks[net]
        track(self.cell, self.y + offset, self.left if x1 is None else x1, self.right if x2 is None else x2, width)
        return self.y + offset

    def gate_bar(self):
        """Join the gate strips of every unit that is no dummy on Metal1."""
        units = self.real()
        first, last = units[0], units[-1]
        y1, y2 = self.y + first[1].gate.bottom, self.y + first[1].gate.top
        box(self.cell, "Metal1", first[0] + first[1].gate.left, y1, last[0] + last[1].right - last[1].gate.left, y2)
        return first[0] + first[1].gate.left + 0.2, (y1 + y2) / 2

    def gate_riser(self, entry, y):
        """A Metal3 riser from the gate strip of one unit up to a Metal2 track at y."""
        x, mos, flipped = entry[0], entry[1], entry[5]

        # Between the first drain and the next source, so the riser clears
        # the tail2 links that rise from the source strips of xm6 and xm7.
        offset = (mos.strip(0) + mos.strip(1)) / 2 if mos.fingers == 1 else (mos.strip(1) + mos.strip(2)) / 2
        gx = x + (mos.right - offset if flipped else offset)
        gy = self.y + mos.gate.center().y
        via(self.cell, gx, gy, "Metal1", "Metal3")
        riser(self.cell, "Metal3", gx, gy, y)
        via(self.cell, gx, y, "Metal2", "Metal3")
        return gx


def substrate_strip(cell, x1, x2, y, rail_x):
    """A ptap1 strip from x1 to x2 with its Metal1 carried left to the VSS rail."""
    kit.ptap(cell, x1, y, x2 - x1, 0.5)
    box(cell, "Metal1", rail_x, y + 0.12, x2 - 0.08, y + 0.38)
    via(cell, rail_x, y + 0.25, "Metal1", "Metal3")


# ----------------------------------------------------------------------
# Turned sink row
# ----------------------------------------------------------------------
# The 16 single-finger units of xm10 to xm13 lie on their side in one row
# of columns around a dummy on the axis. The N half is the mirror image of
# the P half, units included, and each device's units sum to the axis, so
# xm10 and xm11 share one centroid, as do xm12 and xm13. Devices of three
# and five units cannot do both about an axis between two columns.
SINK_LEFT = ["xm12", "xm13", "xm13", "xm10", "xm12", "xm11", "xm11", "xm12"]
MIRROR = {"xm10": "xm11", "xm11": "xm10", "xm12": "xm13", "xm13": "xm12", "dummy": "dummy"}
SINK_ORDER = ["dummy"] + SINK_LEFT + ["dummy"] + [MIRROR[name] for name in reversed(SINK_LEFT)] + ["dummy"]
SINK_DRAIN = {"xm10": "OUTP", "xm12": "OUTP", "xm11": "OUTN", "xm13": "OUTN"}
SINK_GATE = {"xm10": "VBNF", "xm11": "VBNF", "xm12": "VBNS", "xm13": "VBNS"}


def sink_row(top, layout, x0, y0):
    mos = kit.Mos(layout, "nmosHV", FIXED_SINK[0] / FIXED_SINK[2], FIXED_SINK[1], 1)
    width, height = mos.finger, mos.right
    columns = [x0 + index * SINK_PITCH for index in range(len(SINK_ORDER))]
    middle = len(columns) // 2
    above = y0 + height

    # Each output track lies between VBNS and a VBNF track. With the outputs
    # outermost, OUTP lay beside the units and OUTN beside open field, which
    # gave OUTN 2 fF more to the substrate.
    tracks = {"VBNF": above + 0.9, "OUTP": above + 1.65, "VBNS": above + 2.4, "OUTN": above + 3.15, "VBNF2": above + 3.9}

    # sources down to the substrate strip below
    box(top, "Metal1", columns[0] - 0.5, y0 - 0.98, columns[-1] + width + 0.5, y0 + 0.23)

    for index, (x, name) in enumerate(zip(columns, SINK_ORDER)):
        flipped = index > middle
        centre = x + width / 2

        def side(offset):
            return centre + (offset if flipped else -offset)

        if flipped:
            place(top, mos.cell, x, y0, rotation=90, mirror=True)
        else:
            place(top, mos.cell, x + width, y0, rotation=90)
        gate_x = side(width / 2 + 0.305)
        bottom = y0 + mos.gate.left + 0.1
        if name == "dummy":
            path(top, "Metal1", [(gate_x, bottom), (gate_x, above - mos.gate.left - 0.1)], 0.23)
            for y1, y2 in ((y0 + 0.07, y0 + 0.6), (above - 0.6, above - 0.07)):
                box(top, "Metal1", side(width / 2 + 0.42), y1, side(width / 2 - 0.3), y2)
            continue
        # Every gate line reaches past the upper VBNF track, so that both
        # output tracks cross the same gate lines.
        gate_y = tracks[SINK_GATE[name]]
        path(top, "Metal1", [(gate_x, bottom), (gate_x, tracks["VBNF2"] + 0.45)], 0.23)
        via(top, gate_x, gate_y, "Metal1", "Metal2")

        # Every drain riser reaches the upper output track, so that both
        # output tracks cross the same risers.
        drain_y = tracks[SINK_DRAIN[name]]
        via(top, centre, above - 0.15, "Metal1", "Metal3")
        riser(top, "Metal3", centre, above - 0.15, tracks["OUTN"])
        via(top, centre, drain_y, "Metal2", "Metal3")
    return {"tracks": tracks, "top": tracks["VBNF2"] + 0.3, "first": columns[1] + width / 2, "last": columns[-2] + width / 2}


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
# The input buses have a VSS line on either side, so that each sees the
# same neighbours.
BUSES = ["VBNS", "VBNF", "VBN", "VBNC", "VSS", "INP", "INN", "VSS2", "VBP", "LOADG"]

# Tracks of the rows as (offset above the row, width). The order of every
# row is a palindrome of the differential pairs around the common nets.
# The output rows centre theirs between the substrate strip below and the
# gate strip above.
LOAD_TRACKS     = {"OUTPC": (1.75, 1.0), "VSS": (3.75, 1.6), "OUTNC": (5.75, 1.0)}
CASCODE_TRACKS  = {"OUTPC": (1.1, 1.0), "OUTP": (3.0, 1.2), "OUTN": (5.0, 1.2), "OUTNC": (6.9, 1.0)}
FIRST_TRACKS    = {"X1N": (2.2, 0.8), "tail1": (4.0, 1.2), "X1P": (5.8, 0.8)}
FIRST_GATES     = {"VBN": 11.0, "VSS": 11.6, "INP": 12.2, "INN": 12.8, "VSS2": 13.4}
LOADS_TRACKS    = {"X1N": (2.2, 0.8), "VDD": (4.0, 1.2), "X1P": (5.8, 0.8)}
PAIR_TRACKS     = {"OUTP": (2.4, 1.2), "tail2": (5.0, 2.0), "OUTN": (7.6, 1.2)}
PMOS_GATES      = {"VBP": 11.0, "LOADG": 11.6, "VDD": 12.2, "X1N": 12.8, "X1P": 13.4, "VDD2": 14.0}
X1_ROUTE        = {"VDD": 0.0, "X1N": 0.6, "X1P": 1.2, "VDD2": 1.8}
DROP_X          = {"X1N": 4.5, "X1P": 5.3}

# first-stage loads, the N half the mirror image of the P half
LOADS_LEFT = ["xm3a", "xm4a", "xm4a", "xm3a", "xm4b", "xm3b"]
LOAD_TWIN = {"xm3a": "xm4a", "xm4a": "xm3a", "xm3b": "xm4b", "xm4b": "xm3b"}
LOADS_ORDER = LOADS_LEFT + [LOAD_TWIN[name] for name in reversed(LOADS_LEFT)]


def draw(layout):
    top = layout.create_cell("ota")
    pins = {}
    inner = {}
    rail = (0.0, 2.0)
    rail_x = 1.0
    bus_x = {net: 2.9 + index * 0.9 for index, net in enumerate(BUSES)}
    taps = {net: [] for net in BUSES}
    centre = 62.8

    def gates_to_bus(row, net):
        bar_x, bar_y = row.gate_bar()
        via(top, bar_x, bar_y, "Metal1", "Metal2")
        track(top, bar_y, bus_x[net], bar_x, WIRE)
        taps[net].append(bar_y)

    def shield(y, net, x1, x2):
        """A plain track of a supply from its rail to x2, with the bus at x1 joined if it has one."""
        track(top, y, rail_x, x2, WIRE)
        via(top, rail_x, y, "Metal2", "Metal3")
        if net in bus_x:
            taps[net].append(y)

    nmos_sink = unit(layout, "nmosHV", SINK)
    nmos_cascode = unit(layout, "nmosHV", CASCODE)
    nmos_end = dummy(layout, "nmosHV", 8.0, 1.0)

    # ------------------------------------------------------------------
    # Output loads xm8 xm9, cascodes above
    # ------------------------------------------------------------------
    order = ["P", "N", "N", "P", "P", "N", "N", "P"]
    width_row = 8 * (nmos_sink.right + GAP) + 2 * (nmos_end.right + GAP) - GAP
    x_row = kit.snap(centre - width_row / 2)
    substrate_strip(top, x_row - 0.6, x_row + width_row + 0.6, 1.0, rail_x)
    load_y = 2.1
    entries = [(nmos_end, "VSS", "VSS", "dummy")]
    entries += [(nmos_sink, "VSS", "OUTPC" if side == "P" else "OUTNC", "VBN") for side in order]
    entries += [(nmos_end, "VSS", "VSS", "dummy")]
    loads = Row(top, entries, x_row, load_y, LOAD_TRACKS, axis=centre)
    vss_y = loads.span("VSS", rail_x)
    via(top, rail_x, vss_y, "Metal2", "Metal3", columns=2, rows=3)
    for net in ("OUTPC", "OUTNC"):
        inner[net] = ("Metal2", loads.left + 0.5, loads.span(net))
    gates_to_bus(loads, "VBN")

    strip_y = load_y + nmos_sink.finger + 0.8
    substrate_strip(top, x_row - 0.6, x_row + width_row + 0.6, strip_y, rail_x)
    cascode_y = strip_y + 1.1
    entries = [(nmos_end, "VSS", "VSS", "dummy")]
    entries += [(nmos_cascode, "OUTPC" if side == "P" else "OUTNC", "OUTP" if side == "P" else "OUTN", "VBNC")
                for side in order]
    entries += [(nmos_end, "VSS", "VSS", "dummy")]
    cascodes = Row(top, entries, x_row, cascode_y, CASCODE_TRACKS, axis=centre)
    for entry in (cascodes.units[0], cascodes.units[-1]):
        x = entry[0]
        box(top, "Metal1", x + 0.07, strip_y + 0.3, x + 0.23, cascode_y + 0.3)
    cascodes.span("OUTPC")
    cascodes.span("OUTNC")
    gates_to_bus(cascodes, "VBNC")

    # A second VBNC bar along the lower edge of the cascodes mirrors the gate
    # strip at the top, which otherwise couples more to the upper track.
    first_unit, last_unit = cascodes.real()[0], cascodes.real()[-1]
    bar_y = cascode_y - 0.3
    box(top, "Metal1", first_unit[0] + 0.07, bar_y - 0.115, last_unit[0] + last_unit[1].right - 0.07, bar_y + 0.115)
    via(top, first_unit[0] + 0.3, bar_y, "Metal1", "Metal2")
    track(top, bar_y, bus_x["VBNC"], first_unit[0] + 0.3, WIRE)
    taps["VBNC"].append(bar_y)

    # Cascode sources meet the load drains unit by unit. Every link runs
    # from the lowest of these tracks to the highest, so that the P and N
    # tracks cross the same links.
    low = load_y + LOAD_TRACKS["OUTPC"][0]
    high = cascode_y + CASCODE_TRACKS["OUTNC"][0]
    for x, mos, _, drain, _, flipped in loads.units[1:-1]:
        for strip in (1, mos.fingers - 1):
            sx = x + (mos.right - mos.strip(strip) if flipped else mos.strip(strip))
            riser(top, "Metal3", sx, low, high, 0.5)
            via(top, sx, load_y + LOAD_TRACKS[drain][0], "Metal2", "Metal3", rows=2)
            via(top, sx, cascode_y + CASCODE_TRACKS[drain][0], "Metal2", "Metal3", rows=2)

    # ------------------------------------------------------------------
    # Sinks xm10 to xm13
    # ------------------------------------------------------------------
    strip_y = cascode_y + nmos_cascode.finger + 0.8
    sink_x = kit.snap(centre - ((len(SINK_ORDER) - 1) * SINK_PITCH + 4.0) / 2)
    sinks_y = strip_y + 1.25
    substrate_strip(top, x_row - 0.6, x_row + width_row + 0.6, strip_y, rail_x)
    sinks = sink_row(top, layout, sink_x, sinks_y)
    for net, bus in (("VBNF", "VBNF"), ("VBNS", "VBNS"), ("VBNF2", "VBNF")):
        y = sinks["tracks"][net]
        track(top, y, bus_x[bus], sinks["last"] + 2.6, WIRE)
        taps[bus].append(y)

    # ------------------------------------------------------------------
    # First stage: xm0 halves around the input pair A B B A
    # ------------------------------------------------------------------
    strip_y = sinks["top"] + 0.8
    substrate_strip(top, x_row - 0.6, x_row + width_row + 0.6, strip_y, rail_x)
    first_y = strip_y + 1.1
    tail = unit(layout, "nmosHV", TAIL1)
    pair = unit(layout, "nmosHV", INPUT)
    entries = [(nmos_end, "VSS", "VSS", "dummy"), (tail, "VSS", "tail1", "VBN")]
    entries += [(pair, "tail1", "X1N" if name == "A" else "X1P", "INP" if name == "A" else "INN") for name in "ABBA"]
    entries += [(tail, "VSS", "tail1", "VBN"), (nmos_end, "VSS", "VSS", "dummy")]
    widths = [mos.right for mos, *_ in entries]
    first_x = kit.snap(centre - (sum(widths) + GAP * (len(widths) - 1)) / 2)

    # The tail sources go down to the substrate strip, which leaves the row
    # free for a palindrome of X1N, tail1 and X1P.
    first = Row(top, entries, first_x, first_y, FIRST_TRACKS, axis=centre, tie=("VSS",), tie_y=strip_y + 0.38)
    inner["tail1"] = ("Metal2", first.left + 0.5, first.span("tail1"))
    gates = {net: first_y + offset for net, offset in FIRST_GATES.items()}
    for entry in first.real():
        first.gate_riser(entry, gates[entry[4]])
    for net in ("VBN", "INP", "INN"):
        track(top, gates[net], bus_x[net], first.right - 2.0, WIRE)
        taps[net].append(gates[net])
    for net in ("VSS", "VSS2"):
        shield(gates[net], net, bus_x[net], first.right - 1.4)
    x1_low = {net: first_y + FIRST_TRACKS[net][0] for net in ("X1N", "X1P")}
    box(top, "Metal3", rail[0], 0.0, rail[1], gates["VSS2"] + 0.6)

    # ------------------------------------------------------------------
    # PMOS row: second-stage pair halves around the first-stage loads
    # ------------------------------------------------------------------
    pmos_y = kit.snap(gates["VSS2"] + 3.3)
    tie_y = pmos_y - 1.9
    load = unit(layout, "pmosHV", LOAD_FIXED)
    load_end = dummy(layout, "pmosHV", 8.0, 1.0)
    drain = {"xm3a": "X1N", "xm3b": "X1N", "xm4a": "X1P", "xm4b": "X1P"}
    gate = {"xm3a": "VBP", "xm4a": "VBP", "xm3b": "LOADG", "xm4b": "LOADG"}
    entries = [(load_end, "VDD", "VDD", "dummy")]
    entries += [(load, "VDD", drain[name], gate[name]) for name in LOADS_ORDER]
    entries += [(load_end, "VDD", "VDD", "dummy")]
    widths = [mos.right for mos, *_ in entries]
    loads_x = kit.snap(centre - (sum(widths) + GAP * (len(widths) - 1)) / 2)
    first_loads = Row(top, entries, loads_x, pmos_y, LOADS_TRACKS, axis=centre, tie=("VDD",), tie_y=tie_y + 0.9)
    load_vdd = first_loads.span("VDD")
    x1_mid = {net: first_loads.span(net) for net in ("X1N", "X1P")}
    pmos_gates = {net: pmos_y + offset for net, offset in PMOS_GATES.items()}
    for entry in first_loads.real():
        first_loads.gate_riser(entry, pmos_gates[entry[4]])
    for net in ("VBP", "LOADG"):
        track(top, pmos_gates[net], bus_x[net], first_loads.right - 1.0, WIRE)
        taps[net].append(pmos_gates[net])

    pair2 = unit(layout, "pmosHV", PAIR2)
    pair2_end = dummy(layout, "pmosHV", PAIR2[0] / PAIR2[2], PAIR2[1])
    entries = [(pair2_end, "tail2", "tail2", "dummy")]
    entries += [(pair2, "tail2", "OUTP" if name == "A" else "OUTN", "X1N" if name == "A" else "X1P") for name in "ABBA"]
    entries += [(pair2_end, "tail2", "tail2", "dummy")]
    widths = [mos.right for mos, *_ in entries]
    half_width = sum(widths) + GAP * (len(widths) - 1)
    well_gap = 3.76 + 0.62 + 0.62
    halves = []
    for x in (first_loads.left - well_gap - half_width, first_loads.right + well_gap):
        half = Row(top, entries, kit.snap(x), pmos_y, PAIR_TRACKS, axis=centre, tie=("tail2",), tie_y=tie_y + 0.9)
        halves.append(half)
    second_left, second_right = halves[0].left, halves[1].right
    x1_high = {net: pmos_gates[net] for net in ("X1N", "X1P")}
    for half in halves:
        half.span("tail2")
        for entry in half.real():
            half.gate_riser(entry, x1_high[entry[4]])
    inner["tail2"] = ("Metal2", halves[0].left + 0.5, pmos_y + PAIR_TRACKS["tail2"][0])

    # supply shields around the second-stage gate tracks
    for net in ("VDD", "VDD2"):
        shield(pmos_gates[net], net, None, second_right)

    # wells, ties and implant
    # The wells reach 0.62 um past the n-well ties, which the PCell's own
    # well does not do under thick oxide (NW.e1).
    for row, finger in ((first_loads, load.finger), (halves[0], pair2.finger), (halves[1], pair2.finger)):
        box(top, "NWell", row.left - 0.62, tie_y - 0.62, row.right + 0.62, pmos_y + finger + 0.62)
        box(top, "pSD", row.left - 0.18, pmos_y - 0.4, row.right + 0.18, pmos_y + finger + 0.4)
        kit.ntap(top, row.left, tie_y, row.right - row.left, 1.0)

    # The loads' VDD track reaches the lower shield at the outer load units.
    for entry in (first_loads.real()[0], first_loads.real()[-1]):
        x, mos, flipped = entry[0], entry[1], entry[5]
        sx = x + (mos.right - mos.strip(0) if flipped else mos.strip(0))
        riser(top, "Metal3", sx, x1_mid["X1N"] - 0.6, pmos_gates["VDD"], 0.5)
        via(top, sx, load_vdd, "Metal2", "Metal3", rows=2)
        via(top, sx, pmos_gates["VDD"], "Metal2", "Metal3")

    # ------------------------------------------------------------------
    # Second-stage tail xm5
    # ------------------------------------------------------------------
    tail2_y = kit.snap(pmos_gates["VDD2"] + 1.2)
    quarter = unit(layout, "pmosHV", TAIL2)
    entries = [(load_end, "VDD", "VDD", "dummy")] + [(quarter, "VDD", "tail2", "VBP")] * 4
    entries += [(load_end, "VDD", "VDD", "dummy")]
    widths = [mos.right for mos, *_ in entries]
    tail2_x = kit.snap(centre - (sum(widths) + GAP * (len(widths) - 1)) / 2)
    tail2_row = Row(top, entries, tail2_x, tail2_y, {"tail2": (1.2, 1.6), "VDD": (4.6, 2.0)}, axis=centre)
    tail2_row.span("tail2")
    vdd_y = tail2_row.span("VDD", rail_x)
    via(top, rail_x, vdd_y, "Metal2", "Metal3", columns=2, rows=3)
    gates_to_bus(tail2_row, "VBP")
    top_tie = tail2_y + quarter.finger + 0.8
    kit.ntap(top, tail2_row.left, top_tie, tail2_row.right - tail2_row.left, 1.0)
    box(top, "Metal1", rail_x, top_tie + 0.35, tail2_row.left + 0.5, top_tie + 0.65)
    via(top, rail_x, top_tie + 0.5, "Metal1", "Metal3")
    box(top, "NWell", tail2_row.left - 0.62, tail2_y - 0.62, tail2_row.right + 0.62, top_tie + 1.62)
    box(top, "pSD", tail2_row.left - 0.18, tail2_y - 0.4, tail2_row.right + 0.18, tail2_y + quarter.finger + 0.4)

    # Links from tail2 between the pair and the tail reach down past OUTP,
    # so that both output tracks cross all of them.
    for half in halves:
        for x, mos, *_ in half.real():
            for strip in (0, mos.fingers):
                sx = x + mos.strip(strip)
                riser(top, "Metal3", sx, pmos_y + PAIR_TRACKS["OUTP"][0] - 1.0, tail2_y + 1.2, 0.6)
                via(top, sx, pmos_y + PAIR_TRACKS["tail2"][0], "Metal2", "Metal3", rows=2)
                via(top, sx, tail2_y + 1.2, "Metal2", "Metal3", rows=2)

    route_y = top_tie + 2.0
    box(top, "Metal3", rail[0], tie_y - 0.2, rail[1], route_y + X1_ROUTE["VDD2"] + 0.6)
    box(top, "ThickGateOx", x_row - 1.2, 0.4, x_row + width_row + 1.2, top_tie + 1.3)

    # ------------------------------------------------------------------
    # Miller capacitors and nulling resistors
    # ------------------------------------------------------------------
    x1_pin = {net: route_y + X1_ROUTE[net] for net in ("X1N", "X1P")}
    out_y = {"OUTP": route_y + 3.0, "OUTN": route_y + 4.4}
    cap_y = kit.snap(route_y + 8.5)
    cap = kit.pcell(layout, "cmim", w=f"{MILLER:g}u", l=f"{MILLER:g}u")
    cap_x = {"X1N": kit.snap(centre - 2.5 - MILLER - 0.6), "X1P": kit.snap(centre + 2.5 + 0.6)}
    for x in cap_x.values():
        place(top, cap, x, cap_y)
    tab_x = {"X1N": cap_x["X1N"] + MILLER - 1.8, "X1P": cap_x["X1P"] + 1.8}
    tab_y = cap_y - 2.2
    for net, x in tab_x.items():
        box(top, "TopMetal1", x - 1.0, tab_y - 1.0, x + 1.0, cap_y + 1.0)
        via(top, x, tab_y, "Metal4", "TopMetal1")

    # first-stage outputs on Metal4 up the axis
    x1_x = {"X1N": centre - 0.8, "X1P": centre + 0.8}
    for net, x in x1_x.items():
        for y in (x1_low[net], x1_mid[net], x1_high[net], x1_pin[net]):
            via(top, x, y, "Metal2", "Metal4")
        path(top, "Metal4", [(x, x1_low[net]), (x, tab_y), (tab_x[net], tab_y)], 0.6)
    first.span("X1N")
    first.span("X1P")
    for net in ("X1N", "X1P"):
        track(top, x1_high[net], second_left + 1.0, second_right - 1.0, WIRE)

    # The first-stage outputs leave on the left between two VDD shields.
    for net in ("X1N", "X1P"):
        track(top, x1_pin[net], 0.15, x1_x[net], WIRE)
        pins[net] = kit.port(top, "Metal2", net, 0.0, x1_pin[net] - 0.15, 0.6, x1_pin[net] + 0.15)
    for net in ("VDD", "VDD2"):
        track(top, route_y + X1_ROUTE[net], rail_x, centre + 0.8, WIRE)
        via(top, rail_x, route_y + X1_ROUTE[net], "Metal2", "Metal3")

    # nulling resistors between the capacitors
    resistor = kit.pcell(layout, "rppd", w=f"{NULLING[0]:g}u", l=f"{NULLING[1]:g}u")
    res_y = cap_y + 2.0
    res_x = {"OUTP": centre - 1.5, "OUTN": centre + 0.5}
    for net, x in res_x.items():
        place(top, resistor, x, res_y)
        middle = x + NULLING[0] / 2
        high = res_y + NULLING[1] + 0.28
        via(top, middle, high, "Metal1", "Metal5")
        plate = cap_x["X1N"] + MILLER + 0.5 if net == "OUTP" else cap_x["X1P"] - 0.5
        box(top, "Metal5", min(middle, plate) - 0.3, high - 0.4, max(middle, plate) + 0.3, high + 0.4)
        inner["zp" if net == "OUTP" else "zn"] = ("Metal5", middle, high)
        low = res_y - 0.28
        via(top, middle, low, "Metal1", "Metal3")
        riser(top, "Metal3", middle, low, out_y[net], 0.5)

    # ------------------------------------------------------------------
    # Outputs on Metal4 up the right side
    # ------------------------------------------------------------------
    out_x = {"OUTP": x_row + width_row + 2.0, "OUTN": x_row + width_row + 3.6}
    edge = out_x["OUTN"] + 1.2
    for net, x in out_x.items():
        levels = [cascode_y + CASCODE_TRACKS[net][0], sinks["tracks"][net], pmos_y + PAIR_TRACKS[net][0]]
        cascodes.span(net, None, x)
        track(top, sinks["tracks"][net], sinks["first"] - 0.3, x, 0.6)
        halves[0].span(net)
        halves[1].span(net, None, x)

        # The left half's output reaches the right half's on Metal5 over the loads.
        ends = [halves[0].right - pair2_end.right / 2, halves[1].left + pair2_end.right / 2]
        for end in ends:
            via(top, end, levels[2], "Metal2", "Metal5")
        track(top, levels[2], ends[0], ends[1], 0.6, "Metal5")
        for y in levels:
            via(top, x, y, "Metal2", "Metal4", rows=2)
        via(top, x, out_y[net], "Metal3", "Metal4", columns=2, rows=2)
        path(top, "Metal4", [(x, levels[0]), (x, out_y[net])], 1.0)
        track(top, out_y[net], res_x[net] + NULLING[0] / 2, edge - 0.4, 0.8, "Metal3")
        pins[net] = kit.port(top, "Metal3", net, edge - 0.8, out_y[net] - 0.4, edge, out_y[net] + 0.4)

    # ------------------------------------------------------------------
    # Bias buses and ports
    # ------------------------------------------------------------------
    for net, x in bus_x.items():
        riser(top, "Metal3", x, 0.2, max(taps[net]), 0.4)
        for y in taps[net]:
            via(top, x, y, "Metal2", "Metal3")
        if net.startswith("VSS"):
            pins[f"shield {net}"] = kit.db.DBox(x - 0.2, 0.0, x + 0.2, 0.6)
        else:
            pins[net] = kit.port(top, "Metal3", net, x - 0.2, 0.0, x + 0.2, 0.6)
    pins["VSS"] = kit.port(top, "Metal3", "VSS", rail[0], 0.0, rail[1], 0.6)
    supply_y = pmos_y + 6.0
    pins["VDD"] = kit.port(top, "Metal3", "VDD", rail[0], supply_y - 0.5, rail[0] + 0.6, supply_y + 0.5)
    return top, pins, inner


if __name__ == "__main__":
    layout = kit.new_layout()
    cell, *_ = draw(layout)
    print(kit.write(cell))
