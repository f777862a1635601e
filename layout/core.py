# ======================================================================
# core.py  Drawn core: OTA, first-stage CMFB and DDA
# ======================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as db  # noqa: E402
import kit  # noqa: E402
import cmfb1  # noqa: E402
import dda  # noqa: E402
import ota  # noqa: E402
from kit import box, path, via, place  # noqa: E402

# ----------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------
# Places and x offsets in um. CMFB1 sits in the free corner above the
# OTA's bias buses, and the DDA stands to the OTA's right.
OTA_AT       = (7.0,    9.0)
CMFB_X       = 13.5
CMFB_CLEAR   = 2.1                  # above the OTA's upper X1 shield
DDA_GAP      = 7.0                  # OTA's right edge to the DDA's pins
OUTPUT_WIDTH = 1.0

# channel under the OTA: centre y, width
CHANNEL = {
    "VSS":      (2.0,   2.0),
    "VDD":      (4.6,   2.0),
    "VBN":      (6.5,   0.4),
    "VBNF":     (7.3,   0.4),
}

# left column from CMFB1: centre x, width
LEFT = {
    "VSS":      (1.0,   1.0),
    "VDD":      (2.8,   1.6),
    "VBN":      (4.2,   0.4),
    "VREF1":    (5.0,   0.4),
    "LOADG":    (5.8,   0.4),
}

# gap lines from the DDA's pins: x from the OTA's right edge, width
RIGHT = {
    "VSS":      (1.3,   0.6),
    "VDD":      (2.3,   0.6),
    "VBNF":     (3.1,   0.4),
    "VCM":      (3.9,   0.4),
    "SENP":     (4.7,   0.4),
    "SENN":     (5.5,   0.4),
    "shield VCM": (6.3, 0.4),
}
SHIELD_STRAP = 1.2                  # y of the strap that joins the VCM shield to VCM
OUTPUT_X = {"OUTN": 1.3, "OUTP": 2.9}
OTA_PORT = {"INP": "SUMP", "INN": "SUMN", "LOADG": "LOADGO"}
WIRE = 0.3
PIN = 0.6


def moved(pins, x, y):
    """Pin boxes of a placed sub-cell in core coordinates."""
    return {net: pin.moved(x, y) for net, pin in pins.items()}


def line(cell, x, y1, y2, width, metal="Metal3"):
    """A vertical wire whose ends stop exactly at y1 and y2."""
    box(cell, metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def land(cell, x, y, width, bottom="Metal2", top="Metal3"):
    columns = 2 if width >= 0.9 else 1
    via(cell, x, y, bottom, top, columns=columns, rows=2 if columns == 2 else 1)


def name_net(cell, name, metal, x, y):
    text = db.DText(name, db.DTrans(kit.snap(x), kit.snap(y)))
    cell.shapes(kit.layer(cell.layout(), metal, kit.LABEL_TYPE)).insert(text)


def strip_labels(layout, cells):
    """Drop the sub-cells' own port labels, so only the core's names reach LVS."""
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == kit.LABEL_TYPE:
            for cell in cells:
                cell.shapes(index).clear()


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
def draw(layout):
    top = layout.create_cell("core")
    ota_cell, ota_pins, ota_inner = ota.draw(layout)
    cmfb_cell, cmfb_pins, cmfb_inner = cmfb1.draw(layout)
    dda_cell, dda_pins, dda_inner = dda.draw(layout)
    strip_labels(layout, [ota_cell, cmfb_cell, dda_cell])

    ota_x, ota_y = OTA_AT
    place(top, ota_cell, ota_x, ota_y)
    ota_box = ota_cell.dbbox().moved(ota_x, ota_y)
    ota_at = moved(ota_pins, ota_x, ota_y)

    cmfb_x = CMFB_X
    cmfb_y = kit.snap(ota_at["X1P"].center().y + 0.6 + CMFB_CLEAR - cmfb_cell.dbbox().bottom)
    place(top, cmfb_cell, cmfb_x, cmfb_y)
    cmfb_at = moved(cmfb_pins, cmfb_x, cmfb_y)

    gap_x = ota_box.right
    dda_x = kit.snap(gap_x + DDA_GAP - dda_cell.dbbox().left)
    dda_y = kit.snap(ota_y - dda_cell.dbbox().bottom)
    place(top, dda_cell, dda_x, dda_y)
    dda_at = moved(dda_pins, dda_x, dda_y)
    top_edge = ota_box.top
    pins = {}

    # ------------------------------------------------------------------
    # Channel
    # ------------------------------------------------------------------
    reach = {
        "VSS":  (LEFT["VSS"][0], gap_x + RIGHT["VSS"][0]),
        "VDD":  (LEFT["VDD"][0], gap_x + RIGHT["VDD"][0]),
        "VBN":  (LEFT["VBN"][0], ota_at["VBN"].center().x),
        "VBNF": (ota_at["VBNF"].center().x, gap_x + RIGHT["VBNF"][0]),
    }
    for net, (y, width) in CHANNEL.items():
        x1, x2 = reach[net]
        box(top, "Metal2", x1 - 0.3, y - width / 2, x2 + 0.3, y + width / 2)

    # ------------------------------------------------------------------
    # OTA buses down to the channel or the edge
    # ------------------------------------------------------------------
    bottom_ports = {net: pin for net, pin in ota_at.items() if pin.bottom < ota_y + 1.0}
    for net, pin in bottom_ports.items():
        x = pin.center().x
        if net == "VSS":
            box(top, "Metal3", pin.left, CHANNEL["VSS"][0], pin.right, pin.top)
            via(top, x, CHANNEL["VSS"][0], "Metal2", "Metal3", columns=3, rows=3)
        elif net.startswith("shield"):
            line(top, x, CHANNEL["VSS"][0], pin.top, 0.4)
            land(top, x, CHANNEL["VSS"][0], 0.4)
        elif net == "VBN":
            line(top, x, CHANNEL["VBN"][0], pin.top, 0.4)
            land(top, x, CHANNEL["VBN"][0], 0.4)
        else:
            line(top, x, 0.0, pin.top, 0.4)
            if net in CHANNEL:
                land(top, x, CHANNEL[net][0], 0.4)
            name = OTA_PORT.get(net, net)
            pins[name] = kit.port(top, "Metal3", name, x - 0.2, 0.0, x + 0.2, PIN)

    # ------------------------------------------------------------------
    # CMFB1 to the left column and the first-stage outputs
    # ------------------------------------------------------------------
    for net, (x, width) in LEFT.items():
        y = cmfb_at[net].center().y
        path(top, "Metal2", [(cmfb_at[net].left + 0.3, y), (x, y)], WIRE)
        land(top, x, y, width)
        line(top, x, 0.0, y + 0.3, width)
        if net in CHANNEL:
            land(top, x, CHANNEL[net][0], width)
        pins[net] = kit.port(top, "Metal3", net, x - width / 2, 0.0, x + width / 2, PIN)

    # OTA's VDD rail
    vdd_y = ota_at["VDD"].center().y
    rail_x = ota_at["VDD"].left + 1.0
    path(top, "Metal2", [(LEFT["VDD"][0], vdd_y), (rail_x, vdd_y)], 1.5)
    for x in (LEFT["VDD"][0], rail_x):
        via(top, x, vdd_y, "Metal2", "Metal3", columns=3, rows=3)

    # first-stage outputs down to the OTA's X1 tracks
    drop_x = {net: ota_x + x for net, x in ota.DROP_X.items()}
    for net, x in drop_x.items():
        high = cmfb_at[net].center().y
        low = ota_at[net].center().y
        path(top, "Metal2", [(cmfb_at[net].left + 0.3, high), (x, high)], WIRE)
        via(top, x, high, "Metal2", "Metal3")
        path(top, "Metal3", [(x, high), (x, low)], WIRE)
        via(top, x, low, "Metal2", "Metal3")

    # ------------------------------------------------------------------
    # DDA pins down the right gap
    # ------------------------------------------------------------------
    for net, (offset, width) in RIGHT.items():
        x = gap_x + offset
        y = dda_at[net].center().y
        path(top, "Metal2", [(x, y), (dda_at[net].left + 0.3, y)], WIRE)
        land(top, x, y, width)
        if net in CHANNEL:
            line(top, x, CHANNEL[net][0], y + 0.3, width)
            land(top, x, CHANNEL[net][0], width)
        elif net.startswith("shield"):
            line(top, x, SHIELD_STRAP, y + 0.3, width)
            land(top, x, SHIELD_STRAP, width)
        else:
            line(top, x, 0.0, y + 0.3, width)
            pins[net] = kit.port(top, "Metal3", net, x - width / 2, 0.0, x + width / 2, PIN)

    # The VCM shield beside SENN meets VCM near the bottom edge.
    path(top, "Metal2", [(gap_x + RIGHT["VCM"][0], SHIELD_STRAP), (gap_x + RIGHT["shield VCM"][0], SHIELD_STRAP)], WIRE)
    land(top, gap_x + RIGHT["VCM"][0], SHIELD_STRAP, RIGHT["VCM"][1])

    # ------------------------------------------------------------------
    # Outputs over the DDA's top edge
    # ------------------------------------------------------------------
    # OUTN rises on the inner line and crosses above OUTP, because the OTA
    # has OUTN above OUTP while the DDA has it to the right.
    dda_top = dda_at["OUTP"].top
    level = {"OUTP": dda_top + 1.4, "OUTN": dda_top + 2.8}
    for net, offset in OUTPUT_X.items():
        x = gap_x + offset
        y = ota_at[net].center().y
        target = dda_at[net].center().x
        path(top, "Metal3", [(ota_at[net].left + 0.5, y), (x, y), (x, level[net]), (target, level[net]),
                             (target, dda_top - 0.5)], OUTPUT_WIDTH)
    half = OUTPUT_WIDTH / 2
    x = gap_x + OUTPUT_X["OUTN"]
    line(top, x, level["OUTN"], top_edge, OUTPUT_WIDTH)
    pins["OUTN"] = kit.port(top, "Metal3", "OUTN", x - half, top_edge - PIN, x + half, top_edge)

    # OUTP leaves on Metal2, under the OUTN line.
    x = gap_x + OUTPUT_X["OUTP"] + 2.0
    via(top, x, level["OUTP"], "Metal2", "Metal3", columns=2, rows=2)
    line(top, x, level["OUTP"], top_edge, OUTPUT_WIDTH, "Metal2")
    pins["OUTP"] = kit.port(top, "Metal2", "OUTP", x - half, top_edge - PIN, x + half, top_edge)

    # ------------------------------------------------------------------
    # Inner nets
    # ------------------------------------------------------------------
    # Each gets the name that the flattened schematic gives it, so that the
    # extraction and the symmetry check name it.
    for net in ("X1P", "X1N"):
        centre = ota_at[net].center()
        name_net(top, net.lower(), "Metal2", centre.x, centre.y)
    for prefix, inner, (x0, y0) in (("xota", ota_inner, (ota_x, ota_y)), ("xcm1", cmfb_inner, (cmfb_x, cmfb_y)),
                                    ("xdda", dda_inner, (dda_x, dda_y))):
        for net, (metal, x, y) in inner.items():
            name_net(top, f"{prefix}_{net}", metal, x0 + x, y0 + y)
    return top, pins


if __name__ == "__main__":
    layout = kit.new_layout()
    cell, _ = draw(layout)
    print(kit.write(cell))
