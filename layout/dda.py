# ======================================================================
# dda.py  Layout of the DDA output common-mode loop
# ======================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import box, path, via, place  # noqa: E402

# ----------------------------------------------------------------------
# Device sizes (cells/dda.spice)
# ----------------------------------------------------------------------
# Transistors are (total width, length, fingers) and resistors
# (width, total length, segments), in um.
INPUT       = (10.0,    8.0,    1)      # xa1 xa2 xb1 xb2, each in its own isolbox
TAIL        = (4.0,     10.0,   1)      # xta1a to xtb2d
LOAD        = (10.0,    2.0,    4)      # xld xlr, two 2-finger halves each
CORRECTION  = (5.0,     0.5,    8)      # xcp xcn
DEGENERATE  = (0.5,     584.0,  30)     # xra xrb
LOAD_RES    = (1.0,     190.0,  5)      # xrld xrlr
MIM_SIDE    = 23.0                      # xcmp xcmn
NULLING     = (0.5,     150.0,  8)      # xrzp xrzn

TRACK = 0.6
SEGMENT_PITCH = 0.8
WIRE = 0.3


def track_path(cell, metal, y, x1, x2):
    path(cell, metal, [(x1, y), (x2, y)], WIRE)


def riser(cell, metal, x, y1, y2):
    path(cell, metal, [(x, y1), (x, y2)], WIRE)


# ----------------------------------------------------------------------
# Tail array
# ----------------------------------------------------------------------
# Two rows of rotated units. The lower row holds the units from each tail
# node to VSS, the upper row those from the sources to the tail nodes, and
# each tail takes mirrored columns in both rows. Columns 0 and 9 are dummies.
LOWER = ["TA1", "TB1", "TA2", "TB2", "TB2", "TA2", "TB1", "TA1"]
UPPER = ["TB1", "TA1", "TB2", "TA2", "TA2", "TB2", "TA1", "TB1"]
SOURCE_OF = {"TA1": "SA1", "TA2": "SA2", "TB1": "SB1", "TB2": "SB2"}
PITCH = 4.8


def tails(top, layout, x0, y0):
    unit = kit.Mos(layout, "nmosHV", *TAIL)
    width, length = TAIL[0], unit.right
    columns = [x0 + index * PITCH for index in range(10)]
    upper_y = y0 + length + 0.7 + 4 * TRACK + 0.72
    rows = [y0, upper_y]

    # The channel between the rows and the source tracks above are
    # palindromes of the A and B nodes around the common ones.
    middle = {net: y0 + length + 0.7 + index * TRACK for index, net in enumerate(["TA1", "TA2", "VBNF", "TB2", "TB1"])}
    sources = {net: upper_y + length + 1.2 + index * TRACK for index, net in enumerate(["SA1", "SA2", "SB2", "SB1"])}
    left, right = columns[0] - 1.1, columns[-1] + width + 1.1

    # The right half is the mirror image of the left, gate lines included.
    def at(index, offset):
        x = columns[index]
        return x + width - offset if index >= 5 else x + offset

    for index, x in enumerate(columns):
        for y in rows:
            if index >= 5:
                place(top, unit.cell, x, y, rotation=90, mirror=True)
            else:
                place(top, unit.cell, x + width, y, rotation=90)

    # gate lines, one per column through both rows
    for index in range(10):
        gate = at(index, -0.305)
        path(top, "Metal1", [(gate, y0 + unit.gate.left + 0.1), (gate, upper_y + unit.gate.right - 0.1)], 0.23)
        if 0 < index < 9:
            via(top, gate, middle["VBNF"], "Metal1", "Metal2")

    # dummies: every terminal to the ring
    for index in (0, 9):
        for y in rows:
            box(top, "Metal1", at(index, -0.42), y + 0.07, at(index, 0.3), y + 0.6)
            box(top, "Metal1", at(index, -0.42), y + length - 0.6, at(index, 0.3), y + length - 0.07)
            box(top, "Metal1", columns[index], y + length - 0.23, columns[index] + width, y + length - 0.07)
        box(top, "Metal1", at(index, -0.93), y0 - 0.71, at(index, -0.19), upper_y + length + 0.72)

    # substrate ring
    ring = [
        (left, y0 - 0.81, right - left, 0.5),
        (left, upper_y + length + 0.32, right - left, 0.5),
        (left, y0 - 0.31, 0.5, upper_y + length + 0.63 - y0),
        (right - 0.5, y0 - 0.31, 0.5, upper_y + length + 0.63 - y0),
    ]
    for x, y, w, h in ring:
        kit.ptap(top, x, y, w, h)
    low, high = y0 - 0.71, upper_y + length + 0.72
    box(top, "Metal1", left + 0.1, low, right - 0.1, low + 0.3)
    box(top, "Metal1", left + 0.1, high - 0.3, right - 0.1, high)
    box(top, "Metal1", left + 0.1, low, left + 0.4, high)
    box(top, "Metal1", right - 0.4, low, right - 0.1, high)

    # lower row sources
    box(top, "Metal1", left + 0.1, y0 - 0.71, right - 0.1, y0 + 0.23)
    box(top, "ThickGateOx", left - 0.3, y0 - 1.1, right + 0.3, upper_y + length + 1.1)

    # tail nodes through the middle channel, sources to the top channel
    risers = []
    for index in range(1, 9):
        lower, upper = LOWER[index - 1], UPPER[index - 1]
        x = at(index, 1.0)
        via(top, x, y0 + length - 0.15, "Metal1", "Metal3")
        riser(top, "Metal3", x, y0 + length - 0.15, middle[lower])
        via(top, x, middle[lower], "Metal2", "Metal3")
        x = at(index, 3.0)
        via(top, x, upper_y + 0.15, "Metal1", "Metal3")
        riser(top, "Metal3", x, upper_y + 0.15, middle[upper])
        via(top, x, middle[upper], "Metal2", "Metal3")
        x = at(index, 2.0)
        via(top, x, upper_y + length - 0.15, "Metal1", "Metal3")
        riser(top, "Metal3", x, upper_y + length - 0.15, sources[SOURCE_OF[upper]])
        via(top, x, sources[SOURCE_OF[upper]], "Metal2", "Metal3")
        risers.append((x, SOURCE_OF[upper]))
    for net, y in middle.items():
        if net == "VBNF":
            track_path(top, "Metal2", y, left, at(8, -0.305) + 0.3)
        else:
            track_path(top, "Metal2", y, at(1, 1.0) - 0.5, at(8, 1.0) + 0.5)
    return {"left": left, "right": right, "top": upper_y + length + 0.82, "sources": sources, "risers": risers, "VBNF": middle["VBNF"],
            "VSS": (left, y0 - 0.81), "tails": {net: ("Metal2", at(8, 1.0), y) for net, y in middle.items() if net != "VBNF"}}


# ----------------------------------------------------------------------
# Interleaved resistor pairs
# ----------------------------------------------------------------------
# Segments of the two resistors alternate. Each resistor runs through its
# own segments in the order given, entering its first segment at the
# bottom. Links between neighbouring segments of the first resistor are on
# Metal2 and those of the second on Metal3, so they cross without touching.
# A link that skips segments runs on an outer rail of its own.
def interleaved(layout, name, width, total, count, pitch, orders=None):
    cell = layout.create_cell(name)
    length = kit.snap(total / count)
    segment = kit.pcell(layout, "rppd", w=f"{width:g}u", l=f"{length:g}u")
    low, high = -0.28, length + 0.28
    for position in range(2 * count):
        place(cell, segment, position * pitch, 0)
    ends, links = {}, {0: [], 1: []}
    for resistor in (0, 1):
        order = orders[resistor] if orders else list(range(count))
        xs = [(2 * index + resistor) * pitch + width / 2 for index in order]
        metal = "Metal2" if resistor == 0 else "Metal3"
        for step in range(count - 1):
            y = high if step % 2 == 0 else low
            a, b = xs[step], xs[step + 1]
            outward = 1 if y == high else -1
            via(cell, a, y, "Metal1", metal)
            via(cell, b, y, "Metal1", metal)
            links[resistor].append((metal, a, y))
            if abs(order[step + 1] - order[step]) > 1:
                rail = y + 1.3 * outward
                path(cell, metal, [(a, y), (a, rail), (b, rail), (b, y)], 0.2)
            elif resistor == 0:
                rail = y + 0.7 * outward
                path(cell, metal, [(a, y), (a, rail), (b, rail), (b, y)], 0.2)
            else:
                path(cell, metal, [(a, y), (b, y)], 0.2)
        ends[resistor] = [(xs[0], low), (xs[-1], low if count % 2 == 0 else high)]
    span = (2 * count - 1) * pitch + width
    return cell, {"ends": ends, "links": links, "low": low, "height": high + 1.68, "span": span, "length": length}


# A single resistor folded into segments linked on Metal1, alternately at
# the far and the near end. With an even count both free ends are at the
# near end (y = low).
def folded(layout, name, width, total, count, pitch):
    cell = layout.create_cell(name)
    length = kit.snap(total / count)
    segment = kit.pcell(layout, "rppd", w=f"{width:g}u", l=f"{length:g}u")
    low, high = -0.28, length + 0.28
    links = []
    for index in range(count):
        place(cell, segment, index * pitch, 0)
    for index in range(count - 1):
        y = high if index % 2 == 0 else low
        a, b = index * pitch + width / 2, (index + 1) * pitch + width / 2
        box(cell, "Metal1", a - 0.23, y - 0.15, b + 0.23, y + 0.15)
        links.append(("Metal1", (a + b) / 2, y))
    last = (count - 1) * pitch + width / 2
    ends = [(width / 2, low), (last, low if count % 2 == 0 else high)]
    return cell, {"ends": ends, "links": links}


# ----------------------------------------------------------------------
# Input devices in isolated wells
# ----------------------------------------------------------------------
MARGIN = 0.62   # NW.d1, and nmosi.b from the isolbox's own nBuLay


def isolated_input(layout):
    """One input device with its bulk tie on the source, in its own isolbox."""
    cell = layout.create_cell("dda_input")
    device = kit.Mos(layout, "nmosHV", *INPUT)
    tie_left, device_x = MARGIN, MARGIN + 0.63
    inner_w = device_x + device.right + MARGIN
    inner_h = MARGIN + device.finger + MARGIN
    size_x, size_y = round(inner_w + 2.1, 2), round(inner_h + 2.1, 2)
    well = kit.pcell(layout, "isolbox", l=f"{size_x}u", w=f"{size_y}u", cont_ring="O")
    place(cell, well, 0, 0)
    place(cell, device.cell, device_x, MARGIN)

    # bulk tie
    box(cell, "Activ", tie_left, MARGIN, tie_left + 0.4, MARGIN + device.finger)
    box(cell, "pSD", tie_left - 0.03, MARGIN - 0.03, tie_left + 0.43, MARGIN + device.finger + 0.03)
    for index in range(int((device.finger - 0.14 + 0.2) // 0.36)):
        y = MARGIN + 0.12 + index * 0.36
        box(cell, "Cont", tie_left + 0.12, y, tie_left + 0.28, y + 0.16)
    box(cell, "Metal1", tie_left + 0.1, MARGIN, device_x + 0.23, MARGIN + device.finger)
    box(cell, "ThickGateOx", tie_left - 0.27, MARGIN - 0.52, device_x + device.right + 0.27, MARGIN + device.finger + 0.52)

    geometry = {
        "size": (size_x, size_y),
        "source": (tie_left + 0.45, MARGIN + 0.4),
        "drain": (device_x + device.strip(1), MARGIN + device.finger - 0.3),
        "gate": (device_x + (device.gate.left + device.gate.right) / 2, MARGIN + device.gate.center().y),
    }
    return cell, geometry


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
def draw(layout):
    top = layout.create_cell("dda")
    pins = {}
    inner = {}

    iso, geometry = isolated_input(layout)
    size_x, size_y = geometry["size"]
    gap = 0.8
    row_width = 4 * size_x + 3 * gap
    centre = row_width / 2

    tail = tails(top, layout, centre - (9 * PITCH + TAIL[0]) / 2, 1.0)
    resistor_x = centre - (2 * DEGENERATE[2] * SEGMENT_PITCH - SEGMENT_PITCH + DEGENERATE[0]) / 2
    resistor_y = tail["top"] + 2.6 + 1.08

    # Each resistor starts at the outer end next to its own well and ends in
    # the middle, so that no source node carries a wire across the block.
    middle_segment = DEGENERATE[2] // 2
    outward = list(range(middle_segment)) + list(range(DEGENERATE[2] - 1, middle_segment - 1, -1))
    pair, resistor = interleaved(layout, "dda_degeneration", *DEGENERATE, SEGMENT_PITCH,
                                 orders=[outward, [DEGENERATE[2] - 1 - index for index in outward]])
    place(top, pair, resistor_x, resistor_y)
    for side, name in ((0, "xra"), (1, "xrb")):
        for link, (metal, x, y) in enumerate(resistor["links"][side], 1):
            inner[f"{name}_{link}"] = (metal, resistor_x + x, resistor_y + y)
    inner.update(tail["tails"])
    well_y = resistor_y + resistor["height"] + 0.6

    # ----------------------------------------------------------------------
    # Input row, a1 a2 b2 b1
    # ----------------------------------------------------------------------
    order = ["A1", "A2", "B2", "B1"]
    inputs = {}
    for index, name in enumerate(order):
        x = 1.05 + index * (size_x + gap)
        place(top, iso, x, well_y + 1.05)
        inputs[name] = {key: (x + px, well_y + 1.05 + py) for key, (px, py) in geometry.items() if key != "size"}

    # sources down to the tail channel, resistor ends to the same tracks
    sources = tail["sources"]
    for name, node in inputs.items():
        net = "S" + name
        x, y = node["source"]
        via(top, x, y, "Metal1", "Metal4")
        riser(top, "Metal4", x, y, sources[net])
        via(top, x, sources[net], "Metal2", "Metal4")
    (a_first, a_last), (b_first, b_last) = [(resistor_x + one[0], resistor_x + other[0]) for one, other in resistor["ends"].values()]
    low = resistor_y + resistor["low"]
    for x, net in ((a_first, "SA1"), (a_last, "SA2"), (b_first, "SB1"), (b_last, "SB2")):
        via(top, x, low, "Metal1", "Metal3")
        riser(top, "Metal3", x, low, sources[net])
        via(top, x, sources[net], "Metal2", "Metal3")
    taps = [(inputs[name]["source"][0], "S" + name) for name in order] + tail["risers"]
    taps += [(a_first, "SA1"), (a_last, "SA2"), (b_first, "SB1"), (b_last, "SB2")]
    for net, y in sources.items():
        ends = [x for x, name in taps if name == net]
        track_path(top, "Metal2", y, min(ends), max(ends))
        inner[net] = ("Metal2", max(ends), y)

    # ----------------------------------------------------------------------
    # Drains and gates up to the channel above the wells
    # ----------------------------------------------------------------------
    box_top = well_y + size_y
    rail_y = box_top - 0.51
    track_path(top, "Metal2", rail_y, 0, row_width)
    for index in range(4):
        via(top, index * (size_x + gap) + size_x / 2, rail_y, "Metal1", "Metal2")
    # SENP and SENN run side by side across the whole row between two VCM
    # tracks, so each sees the same neighbours over the same length.
    channel = {net: box_top + 0.6 + index * TRACK for index, net in enumerate(["VCM", "SENP", "SENN", "VCM2", "DO", "DR"])}
    gate_net = {"A1": "SENP", "A2": "VCM", "B2": "VCM", "B1": "SENN"}
    drain_net = {"A1": "DO", "A2": "DR", "B2": "DR", "B1": "DO"}
    taps = []
    for name, node in inputs.items():
        for key, net in (("drain", drain_net[name]), ("gate", gate_net[name])):
            x, y = node[key]
            nets = [net, "VCM2"] if net == "VCM" else [net]
            via(top, x, y, "Metal1", "Metal3")
            riser(top, "Metal3", x, y, channel[nets[-1]])
            for each in nets:
                via(top, x, channel[each], "Metal2", "Metal3")
                taps.append((x, each))

    # ----------------------------------------------------------------------
    # PMOS row: xcp, load mirror halves a b b a, xcn
    # ----------------------------------------------------------------------
    load = kit.Mos(layout, "pmosHV", LOAD[0] / 2, LOAD[1], LOAD[2] // 2)
    fix = kit.Mos(layout, "pmosHV", *CORRECTION)
    load_pitch = load.right + 0.44
    pmos_width = fix.right + 1.5 + 3 * load_pitch + load.right + 1.5 + fix.right
    row_x = kit.snap(centre - pmos_width / 2)
    row_y = kit.snap(channel["DR"] + 2.0)
    loads_x = row_x + fix.right + 1.5
    fix_x = {"P": row_x, "N": loads_x + 3 * load_pitch + load.right + 1.5}
    for x in fix_x.values():
        place(top, fix.cell, x, row_y)
    for index in range(4):
        place(top, load.cell, loads_x + index * load_pitch, row_y)
    box(top, "pSD", loads_x - 0.18, row_y - 0.4, loads_x + 3 * load_pitch + load.right + 0.18, row_y + load.finger + 0.4)

    # well, tie and thick oxide
    tie_y = row_y - 1.9
    well = (row_x - 0.62, tie_y - 0.62, fix_x["N"] + fix.right + 0.62, row_y + load.finger + 0.62)
    box(top, "NWell", *well)
    box(top, "ThickGateOx", *well)
    kit.ntap(top, row_x, tie_y, fix_x["N"] + fix.right - row_x, 1.0)
    tie_rail = tie_y + 0.5

    # load mirror: common gate, diode on the a halves
    box(top, "Metal1", loads_x + load.gate.left, row_y + load.gate.bottom, loads_x + 3 * load_pitch + load.gate.right, row_y + load.gate.top)
    for index, half in enumerate("abba"):
        x = loads_x + index * load_pitch
        drain = x + load.strip(1)
        if half == "a":
            box(top, "Metal1", drain - 0.08, row_y + load.finger - 0.1, drain + 0.08, row_y + load.gate.bottom + 0.05)
        net = "DO" if half == "a" else "DR"
        via(top, drain, row_y + 0.3, "Metal1", "Metal3")
        riser(top, "Metal3", drain, row_y + 0.3, channel[net])
        via(top, drain, channel[net], "Metal2", "Metal3")
        taps.append((drain, net))
    upper = {"LD": row_y + load.finger + 1.3, "LR": row_y + load.finger + 1.9}
    for index, half in enumerate("abba"):
        x = loads_x + index * load_pitch
        net = "LD" if half == "a" else "LR"
        for strip in (0, 2):
            source = x + load.strip(strip)
            via(top, source, row_y + load.finger - 0.3, "Metal1", "Metal3")
            riser(top, "Metal3", source, row_y + load.finger - 0.3, upper[net])
            via(top, source, upper[net], "Metal2", "Metal3")
            taps.append((source, net))

    # correction devices: sources to the tie, gates to DR, drains joined above
    outputs = {}
    for side, x in fix_x.items():
        for strip in range(0, fix.fingers + 1, 2):
            sx = x + fix.strip(strip)
            box(top, "Metal1", sx - 0.08, tie_rail, sx + 0.08, row_y + 0.1)
        gate_x = x + fix.strip(fix.fingers // 2)
        via(top, gate_x, row_y + fix.gate.center().y, "Metal1", "Metal3")
        riser(top, "Metal3", gate_x, row_y + fix.gate.center().y, channel["DR"])
        via(top, gate_x, channel["DR"], "Metal2", "Metal3")
        taps.append((gate_x, "DR"))
        bar = row_y + fix.finger + 0.9
        drains = [x + fix.strip(strip) for strip in range(1, fix.fingers + 1, 2)]
        for dx in drains:
            via(top, dx, row_y + fix.finger / 2, "Metal1", "Metal3")
            riser(top, "Metal3", dx, row_y + fix.finger / 2, bar)
        track_path(top, "Metal3", bar, drains[0], drains[-1])
        outputs[side] = (kit.snap((drains[0] + drains[-1]) / 2), bar)

    # ----------------------------------------------------------------------
    # Load resistors, segments along x
    # ----------------------------------------------------------------------
    width, total, count = LOAD_RES
    load_pair, info = interleaved(layout, "dda_load_resistors", width, total, count, 1.3)
    res_x = kit.snap(centre - info["length"] / 2)
    res_y = kit.snap(upper["LR"] + 0.75 + info["span"] + 0.2)
    place(top, load_pair, res_x, res_y, rotation=270)

    def turned(point):
        return res_x + point[1], res_y - point[0]

    for side, name in ((0, "xrld"), (1, "xrlr")):
        for link, (metal, x, y) in enumerate(info["links"][side], 1):
            inner[f"{name}_{link}"] = (metal, *turned((x, y)))

    (vdd_a, ld_end), (vdd_b, lr_end) = [[turned(point) for point in pair] for pair in info["ends"].values()]
    # The resistor ends leave sideways on Metal2 and drop on Metal4 outside
    # the capacitors, VDD on the left and LD and LR on the right. A Metal4
    # line under a bottom plate coupled that output alone to VDD.
    drop = {"VDD": kit.snap(centre - MIM_SIDE - 2.6), "LD": kit.snap(centre + MIM_SIDE + 3.4),
            "LR": kit.snap(centre + MIM_SIDE + 4.2)}
    for net, (x, y) in (("VDD", vdd_a), ("VDD", vdd_b), ("LD", ld_end), ("LR", lr_end)):
        via(top, x, y, "Metal1", "Metal2")
        path(top, "Metal2", [(x, y), (drop[net], y)], WIRE)
        via(top, drop[net], y, "Metal2", "Metal4")
    riser(top, "Metal4", drop["VDD"], max(vdd_a[1], vdd_b[1]), rail_y)
    box(top, "Metal1", drop["VDD"] - 0.2, tie_rail - 0.15, row_x + 0.5, tie_rail + 0.15)
    via(top, drop["VDD"], tie_rail, "Metal1", "Metal4")
    via(top, drop["VDD"], rail_y, "Metal2", "Metal4")

    # a VDD line along the N capacitor that mirrors the drop along the P one
    mirror_x = kit.snap(2 * centre - drop["VDD"])
    riser(top, "Metal4", mirror_x, max(vdd_a[1], vdd_b[1]), rail_y)
    via(top, mirror_x, rail_y, "Metal2", "Metal4")
    for net, (x, y) in (("LD", ld_end), ("LR", lr_end)):
        riser(top, "Metal4", drop[net], y, upper[net])
        via(top, drop[net], upper[net], "Metal2", "Metal4")
        taps.append((drop[net], net))

    # ----------------------------------------------------------------------
    # Compensation capacitors over the PMOS row and load resistors
    # ----------------------------------------------------------------------
    cap = kit.pcell(layout, "cmim", w=f"{MIM_SIDE:g}u", l=f"{MIM_SIDE:g}u")
    cap_gap = 2.0
    cap_x = {"P": kit.snap(centre - MIM_SIDE - 0.6 - cap_gap / 2)}
    cap_x["N"] = cap_x["P"] + MIM_SIDE + 1.2 + cap_gap
    cap_y = kit.snap(tie_y)
    for x in cap_x.values():
        place(top, cap, x, cap_y)
    middle = cap_y + MIM_SIDE / 2
    box(top, "TopMetal1", cap_x["P"] + MIM_SIDE - 1.0, middle - 1.0, cap_x["N"] + 1.0, middle + 1.0)
    via(top, centre, middle, "Metal4", "TopMetal1")
    riser(top, "Metal4", centre, middle, channel["DR"])
    via(top, centre, channel["DR"], "Metal2", "Metal4")
    taps.append((centre, "DR"))
    cap_top = cap_y + MIM_SIDE + 0.6

    # ----------------------------------------------------------------------
    # Nulling resistors above the capacitors
    # ----------------------------------------------------------------------
    # Each lies along x above its own capacitor, with both free ends on the
    # side of the axis, and the N resistor is the mirror image of the P one.
    # The first segment's end takes the bottom plate on Metal5, the last
    # one's the output riser on Metal3.
    nulling, fold = folded(layout, "dda_nulling", *NULLING, SEGMENT_PITCH)
    riser_x = {side: cap_x[side] + (MIM_SIDE - 1.5 if side == "P" else 1.5) for side in "PN"}
    band_y = kit.snap(cap_top + 0.8)
    near = kit.snap(riser_x["P"] - 1.2)

    def folded_at(side, point):
        x, y = near - point[1], band_y + point[0]
        return (kit.snap(2 * centre - x) if side == "N" else x), y

    place(top, nulling, near, band_y, rotation=90)
    place(top, nulling, kit.snap(2 * centre - near), band_y, rotation=90, mirror=True)
    band_top = band_y + (NULLING[2] - 1) * SEGMENT_PITCH + 1.3
    for side, (x, y) in outputs.items():
        name = "xrz" + side.lower()
        for link, (metal, lx, ly) in enumerate(fold["links"], 1):
            inner[f"{name}_{link}"] = (metal, *folded_at(side, (lx, ly)))
        plate_end, output_end = (folded_at(side, end) for end in fold["ends"])
        via(top, *plate_end, "Metal1", "Metal5")
        box(top, "Metal5", plate_end[0] - 0.3, cap_top - 1.0, plate_end[0] + 0.3, plate_end[1] + 0.3)
        inner["Z" + side] = ("Metal1", *plate_end)
        via(top, *output_end, "Metal1", "Metal3")
        path(top, "Metal3", [output_end, (riser_x[side], output_end[1])], WIRE)
        jog = upper["LR"] + 0.6
        path(top, "Metal3", [(x, y), (x, jog), (riser_x[side], jog), (riser_x[side], band_top)], WIRE)

    sense_end = max(x for x, name in taps if name in ("SENP", "SENN"))
    for net, y in list(channel.items()) + list(upper.items()):
        ends = [x for x, name in taps if name == net]
        first = 0 if net in ("VCM", "VCM2", "SENP", "SENN") else min(ends)
        track_path(top, "Metal2", y, first, sense_end if net in ("SENP", "SENN") else max(ends))
        if net in ("DO", "DR", "LD", "LR"):
            inner[net] = ("Metal2", max(ends), y)

    # ----------------------------------------------------------------------
    # Ports
    # ----------------------------------------------------------------------
    edge = 0.0
    for net in ("VCM", "SENP", "SENN"):
        pins[net] = kit.port(top, "Metal2", net, edge, channel[net] - 0.15, edge + 0.6, channel[net] + 0.15)
    pins["shield VCM"] = kit.db.DBox(edge, channel["VCM2"] - 0.15, edge + 0.6, channel["VCM2"] + 0.15)
    pins["VDD"] = kit.port(top, "Metal2", "VDD", edge, rail_y - 0.15, edge + 0.6, rail_y + 0.15)
    vbnf = tail["VBNF"]
    path(top, "Metal2", [(edge, vbnf), (tail["left"], vbnf)], WIRE)
    pins["VBNF"] = kit.port(top, "Metal2", "VBNF", edge, vbnf - 0.15, edge + 0.6, vbnf + 0.15)
    vss_y = tail["VSS"][1] + 0.25
    via(top, tail["left"] + 0.25, vss_y, "Metal1", "Metal2")
    path(top, "Metal2", [(edge, vss_y), (tail["left"] + 0.25, vss_y)], WIRE)
    pins["VSS"] = kit.port(top, "Metal2", "VSS", edge, vss_y - 0.15, edge + 0.6, vss_y + 0.15)
    for side, net in (("P", "OUTP"), ("N", "OUTN")):
        x = riser_x[side]
        pins[net] = kit.port(top, "Metal3", net, x - 0.15, band_top - 0.6, x + 0.15, band_top)
    return top, pins, inner


if __name__ == "__main__":
    layout = kit.new_layout()
    cell, *_ = draw(layout)
    print(kit.write(cell))
