# ======================================================================
# rule_layouts.py  Generator of the rule scripts' test layouts
# ======================================================================

import sys
from pathlib import Path

import klayout.db as db

ACTIV      = (1, 0)
CONT       = (6, 0)
METAL1     = (8, 0)
METAL2     = (10, 0)
PSD        = (14, 0)
METAL3     = (30, 0)
NWELL      = (31, 0)
NBULAY     = (32, 0)
TOPMETAL2  = (134, 0)


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.cell).shapes(index).insert(db.DBox(left, bottom, right, top))

    def write(self, folder):
        self.layout.write(str(Path(folder) / f"{self.name}.gds"))


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

def ptap(case, x, y, contact=True, cell=None):
    case.box(ACTIV, x, y, x + 1.0, y + 1.0, cell)
    case.box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2, cell)
    case.box(METAL1, x + 0.2, y + 0.2, x + 0.8, y + 0.8, cell)
    if contact:
        case.box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58, cell)


def nplus(case, x, y, cell=None, length=2.0):
    case.box(ACTIV, x, y, x + length, y + 2.0, cell)


def isolated_well(case, x, y, size):
    ring = 2.0
    case.box(NBULAY, x + 0.4, y + 0.4, x + size - 0.4, y + size - 0.4)
    for box in ((x, y, x + size, y + ring), (x, y + size - ring, x + size, y + size),
                (x, y, x + ring, y + size), (x + size - ring, y, x + size, y + size)):
        case.box(NWELL, *box)


# ----------------------------------------------------------------------
# LU.b cases
# ----------------------------------------------------------------------

def tie_reach(folder):
    #        case               gap   contact
    singles = [("lub_pass",         15.0, True),
               ("lub_fail",         25.0, True),
               ("lub_uncontacted",   5.0, False)]
    for name, gap, contact in singles:
        case = Case(name)
        ptap(case, 0.0, 0.0, contact)
        nplus(case, 1.0 + gap, 0.0)
        case.write(folder)

    # A strip from 15 to 25 um fails at its far end.
    case = Case("lub_partial_fail")
    ptap(case, 0.0, 0.0)
    nplus(case, 16.0, 0.0, length=10.0)
    case.write(folder)

    # The substrate tie 10 um from the N+ does not serve an isolated p-well.
    for name, inside in (("lub_isolated_pass", True), ("lub_isolated_fail", False)):
        case = Case(name)
        isolated_well(case, 0.0, 0.0, 12.0)
        nplus(case, 5.0, 5.0)
        if inside:
            ptap(case, 3.0, 8.0)
        ptap(case, 17.0, 5.0)
        case.write(folder)


# ----------------------------------------------------------------------
# Wide-metal cases
# ----------------------------------------------------------------------

def line_pair(name, layer, width, length, space, neighbour, run):
    case = Case(name)
    case.box(layer, 0.0, 0.0, width, length)
    bottom = (length - run) / 2
    case.box(layer, width + space, bottom, width + space + neighbour, bottom + run)
    return case


def wide_spacing(folder):
    #          case                 layer      width  length  space  neighbour  run
    pairs = [("m1_pass",           METAL1,     0.5,    4.0,  0.25,    0.2,     2.0),
             ("m1_fail",           METAL1,     0.5,    4.0,  0.20,    0.2,     2.0),
             ("m1_short_run_pass", METAL1,     0.5,    4.0,  0.20,    0.2,     0.8),
             ("m2_pass",           METAL2,     0.5,    4.0,  0.26,    0.2,     2.0),
             ("m2_fail",           METAL2,     0.5,    4.0,  0.22,    0.2,     2.0),
             ("m3_wide_pass",      METAL3,    12.0,   15.0,  0.65,    1.0,    12.0),
             ("m3_wide_fail",      METAL3,    12.0,   15.0,  0.50,    1.0,    12.0),
             ("tm2_pass",          TOPMETAL2,  6.0,   70.0,  5.50,    2.5,    60.0),
             ("tm2_fail",          TOPMETAL2,  6.0,   70.0,  4.50,    2.5,    60.0)]
    for row in pairs:
        line_pair(*row).write(folder)


# ----------------------------------------------------------------------
# Files that cannot be judged as they are
# ----------------------------------------------------------------------

def odd_files(folder):
    case = Case("empty")
    case.cell.shapes(case.layout.layer(63, 0)).insert(db.Text("empty", db.Trans()))
    case.write(folder)

    case = Case("two_tops")
    other = case.layout.create_cell("far_nplus")
    ptap(case, 0.0, 0.0)
    ptap(case, 0.0, 0.0, cell=other)
    nplus(case, 26.0, 0.0, cell=other)
    case.write(folder)


def main(argv):
    if len(argv) != 2:
        print("usage: rule_layouts.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    tie_reach(folder)
    wide_spacing(folder)
    odd_files(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
