# ======================================================================
# kit.py  Kit PCells and drawing helpers
# ======================================================================

import os
import sys
from pathlib import Path

import klayout.db as db

PYCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(PYCELLS), str(PYCELLS / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "SalBlock":    (28, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "nBuLay":      (32, 0),
    "MIM":         (36, 0),
    "Substrate":   (40, 0),
    "ThickGateOx": (44, 0),
    "PWell":       (46, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "TEXT":        (63, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "EXTBlock":    (111, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "PolyRes":     (128, 0),
    "TopVia2":     (133, 0),
    "TopMetal2":   (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
PIN_TYPE = 2
LABEL_TYPE = 25


def layer(layout, name, datatype=None):
    number, kind = LAYERS[name]
    return layout.layer(number, kind if datatype is None else datatype)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


# ----------------------------------------------------------------------
# PCells
# ----------------------------------------------------------------------
_VARIANTS = {}


def pcell(layout, name, **params):
    """One variant of a kit PCell. Values are strings with units, as in the kit's symbols."""
    key = (id(layout), name, tuple(sorted(params.items())))
    if key not in _VARIANTS:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        _VARIANTS[key] = cell
    return _VARIANTS[key]


def place(parent, child, x, y, rotation=0, mirror=False):
    """Place child with its origin at (x, y) um, rotated by a multiple of 90 degrees."""
    trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
    return parent.insert(db.DCellInstArray(child.cell_index(), trans))


# ----------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------
def box(cell, name, x1, y1, x2, y2, datatype=None):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name, datatype)).insert(shape)
    return shape


def path(cell, name, points, width):
    """A Manhattan wire with square ends that reach half a width past the end points."""
    wire = db.DPath([db.DPoint(snap(x), snap(y)) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layer(cell.layout(), name)).insert(wire)
    return wire


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """A via stack centred on (x, y) between two metals."""
    layout = cell.layout()
    stack = pcell(layout, "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                  vt1_columns=columns, vt1_rows=rows, vt2_columns=columns, vt2_rows=rows)
    x, y = snap(x), snap(y)

    # The stack's own landing pads on the metals in between are below the minimum area (M2.d).
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        box(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    return place(cell, stack, x, y)


def ptap(cell, x, y, width, length):
    """A substrate tie with its lower left corner at (x, y)."""
    tie = pcell(cell.layout(), "ptap1", w=f"{width:.3f}u", l=f"{length:.3f}u")
    return place(cell, tie, x, y)


def ntap(cell, x, y, width, length):
    """An n-well tie with its lower left corner at (x, y). Its nBuLay needs a width of 1 um (NBL.a)."""
    tie = pcell(cell.layout(), "ntap1", w=f"{max(width, 1.0):.3f}u", l=f"{max(length, 1.0):.3f}u")
    return place(cell, tie, x, y)


def port(cell, metal, text, x1, y1, x2, y2):
    """A pin box and its label on a metal, in the cell given."""
    box(cell, metal, x1, y1, x2, y2)
    box(cell, metal, x1, y1, x2, y2, PIN_TYPE)
    centre = db.DPoint((x1 + x2) / 2, (y1 + y2) / 2)
    cell.shapes(layer(cell.layout(), metal, LABEL_TYPE)).insert(db.DText(text, db.DTrans(centre.x, centre.y)))
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------
def write(cell, path=None):
    target = Path(path) if path else ROOT / "build/gds" / f"{cell.name}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    cell.write(str(target))
    return target


# ----------------------------------------------------------------------
# Transistor with gate contacts
# ----------------------------------------------------------------------
class Mos:
    """A kit MOS PCell with a contacted poly strip across the top of its fingers.

    Fingers run along y from 0 to the finger width, and the source and drain
    strips alternate along x, starting with a source at the left.
    """

    # The strip pitch and offsets below are those that the kit's nmosHV and
    # pmosHV PCells draw. The poly strip starts 0.07 um above the fingers,
    # because poly touching the diffusion between fingers breaks Gat.d.
    def __init__(self, layout, kind, width, length, fingers=1):
        self.finger = round(width / fingers, 4)
        self.length = length
        self.fingers = fingers
        self.pitch = length + 0.38
        left, right = 0.34, 0.34 + (fingers - 1) * self.pitch + length
        self.contacts = int((right - left - 0.14 + 0.2) // 0.36)
        self.start = (left + right) / 2 - (self.contacts * 0.36 - 0.2) / 2
        self.gate = db.DBox(self.start - 0.05, self.finger + 0.19, self.start + self.contacts * 0.36 - 0.15, self.finger + 0.42)
        name = f"{kind}_w{width:g}_l{length:g}_ng{fingers}".replace(".", "p")
        self.cell = layout.cell(name) or layout.create_cell(name)
        if self.cell.is_empty():
            device = pcell(layout, kind, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
            place(self.cell, device, 0, 0)
            box(self.cell, "GatPoly", left, self.finger + 0.07, right, self.finger + 0.44)
            for index in range(self.contacts):
                x = self.start + index * 0.36
                box(self.cell, "Cont", x, self.finger + 0.21, x + 0.16, self.finger + 0.37)
            box(self.cell, "Metal1", self.gate.left, self.gate.bottom, self.gate.right, self.gate.top)

    def strip(self, index):
        """Centre x of source/drain strip index (0 is the first source)."""
        return 0.15 + index * self.pitch

    @property
    def right(self):
        return self.strip(self.fingers) + 0.15
