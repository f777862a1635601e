# ======================================================================
# cmfb1.py  Layout of the first-stage common-mode feedback
# ======================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import box, path, via, place  # noqa: E402

# ----------------------------------------------------------------------
# Device sizes (cells/cmfb1.spice)
# ----------------------------------------------------------------------
#           width   length  fingers
UNIT    = (8.0,    1.0,    1)      # xm0a xm0b xm1a xm2a xm1b xm2b xm3

PITCH = 2.4
TRACK = 0.6
WIRE = 0.3

# Row order, with dummies at both ends. Each entry is (name, drain, gate, source).
ROW = [
    ("dummy", "VSS",   "VSS",   "VSS"),
    ("xm0a",  "tla",   "VBN",   "VSS"),
    ("xm1a",  "VDD",   "X1P",   "tla"),
    ("xm2a",  "LOADG", "VREF1", "tla"),
    ("xm2b",  "LOADG", "VREF1", "tlb"),
    ("xm1b",  "VDD",   "X1N",   "tlb"),
    ("xm0b",  "tlb",   "VBN",   "VSS"),
    ("dummy", "VSS",   "VSS",   "VSS"),
]


def riser(cell, metal, x, y1, y2):
    path(cell, metal, [(x, y1), (x, y2)], WIRE)


def draw(layout):
    top = layout.create_cell("cmfb1")
    pins = {}
    inner = {}
    unit = kit.Mos(layout, "nmosHV", *UNIT)
    diode = kit.Mos(layout, "pmosHV", *UNIT)
    x0 = 1.5
    xs = [x0 + index * PITCH for index in range(len(ROW))]

    # The two tail nodes share one track, each on its own half of the row,
    # and VBN runs on both sides of the gate tracks.
    below = {"tla": -1.6, "tlb": -1.6, "VDD": -2.2, "LOADG": -2.8}
    above = {net: unit.gate.top + 0.7 + index * TRACK for index, net in enumerate(["VBN", "X1P", "VREF1", "X1N", "VBN2"])}
    taps = []

    # ----------------------------------------------------------------------
    # NMOS row, the right half mirrored
    # ----------------------------------------------------------------------
    half = len(ROW) // 2
    for index, x in enumerate(xs):
        if index < half:
            place(top, unit.cell, x, 0)
        else:
            place(top, unit.cell, x + unit.right, 0, rotation=180, mirror=True)
    row_right = xs[-1] + unit.right
    kit.ptap(top, xs[0] - 0.6, -0.93, row_right - xs[0] + 1.2, 0.5)
    box(top, "Metal1", xs[0] - 0.45, -0.85, row_right + 0.45, -0.51)

    for index, (x, (name, drain, gate, source)) in enumerate(zip(xs, ROW)):
        flipped = index >= half

        def at(offset):
            return x + (unit.right - offset if flipped else offset)

        for strip, net in ((at(unit.strip(0)), source), (at(unit.strip(1)), drain)):
            if net == "VSS":
                box(top, "Metal1", strip - 0.08, -0.6, strip + 0.08, 0.1)
            else:
                via(top, strip, 0.3, "Metal1", "Metal3")
                riser(top, "Metal3", strip, 0.3, below[net])
                via(top, strip, below[net], "Metal2", "Metal3")
                taps.append((strip, net))
        if gate == "VSS":
            box(top, "Metal1", at(0.07), unit.finger - 0.2, at(unit.gate.left + 0.3), unit.gate.top)
        else:
            # Every gate riser reaches the top track, so that all tracks
            # cross the same risers.
            gx = at(unit.gate.center().x)
            via(top, gx, unit.gate.center().y, "Metal1", "Metal3")
            riser(top, "Metal3", gx, unit.gate.center().y, above["VBN2"])
            for net in ([gate, "VBN2"] if gate == "VBN" else [gate]):
                via(top, gx, above[net], "Metal2", "Metal3")
                taps.append((gx, net))

    # ----------------------------------------------------------------------
    # Diode load xm3 in its own well
    # ----------------------------------------------------------------------
    px = kit.snap(row_right + 1.25 + 0.62)
    place(top, diode.cell, px, 0)
    tie_x = px + diode.right + 0.8
    well = (px - 0.62, -0.62, tie_x + 1.0 + 0.62, diode.gate.top + 0.62)
    box(top, "NWell", *well)
    box(top, "ThickGateOx", xs[0] - 1.0, -1.3, well[2], well[3])
    kit.ntap(top, tie_x, 0, 1.0, diode.finger)
    drain = px + diode.strip(1)
    box(top, "Metal1", drain - 0.08, diode.finger - 0.1, drain + 0.08, diode.gate.top)
    box(top, "Metal1", px + diode.gate.right - 0.1, diode.gate.bottom, drain + 0.08, diode.gate.top)
    for strip, net in ((px + diode.strip(0), "VDD"), (drain, "LOADG"), (tie_x + 0.5, "VDD")):
        via(top, strip, 0.3, "Metal1", "Metal3")
        riser(top, "Metal3", strip, 0.3, below[net])
        via(top, strip, below[net], "Metal2", "Metal3")
        taps.append((strip, net))

    # ----------------------------------------------------------------------
    # Tracks and ports
    # ----------------------------------------------------------------------
    ends = {net: [x for x, name in taps if name == net] for net in list(below) + list(above)}
    reach = max(ends["X1P"] + ends["X1N"])
    for net, y in list(below.items()) + list(above.items()):
        if net in ("tla", "tlb"):
            path(top, "Metal2", [(min(ends[net]), y), (max(ends[net]), y)], WIRE)
            inner[net] = ("Metal2", max(ends[net]), y)
            continue
        if net == "VBN2":
            path(top, "Metal2", [(0, y), (max(ends[net]), y)], WIRE)
            continue
        path(top, "Metal2", [(0, y), (reach if net in ("X1P", "X1N") else max(ends[net]), y)], WIRE)
        pins[net] = kit.port(top, "Metal2", net, 0, y - 0.15, 0.6, y + 0.15)
    via(top, xs[0] - 0.3, -0.68, "Metal1", "Metal2")
    path(top, "Metal2", [(0, -0.68), (xs[0] - 0.3, -0.68)], WIRE)
    pins["VSS"] = kit.port(top, "Metal2", "VSS", 0, -0.83, 0.6, -0.53)
    return top, pins, inner


if __name__ == "__main__":
    layout = kit.new_layout()
    cell, *_ = draw(layout)
    print(kit.write(cell))
