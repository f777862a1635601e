# ======================================================================
# rules.py  Latch-up tie reach and wide-metal spacing checks
# ======================================================================

import argparse
import math
import sys

import klayout.db as db

# ----------------------------------------------------------------------
# Layers and rule values
# ----------------------------------------------------------------------

LAYERS = {
    "Activ":      (1, 0),
    "Cont":       (6, 0),
    "nSDblock":   (7, 21),
    "Metal1":     (8, 0),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "nBuLay":     (32, 0),
    "PWellblock": (46, 21),
    "Metal4":     (50, 0),
    "Metal5":     (67, 0),
    "TopMetal2":  (134, 0),
}

TIE_REACH     = 20.0    # um, LU.b
CIRCLE_SIDES  = 64

# rule      layer         wider than   run above   space
WIDE_RULES = [
    ("M1.e",   "Metal1",     0.30,        1.0,       0.22),
    ("M1.f",   "Metal1",    10.0,        10.0,       0.60),
    ("M2.e",   "Metal2",     0.39,        1.0,       0.24),
    ("M2.f",   "Metal2",    10.0,        10.0,       0.60),
    ("M3.e",   "Metal3",     0.39,        1.0,       0.24),
    ("M3.f",   "Metal3",    10.0,        10.0,       0.60),
    ("M4.e",   "Metal4",     0.39,        1.0,       0.24),
    ("M4.f",   "Metal4",    10.0,        10.0,       0.60),
    ("M5.e",   "Metal5",     0.39,        1.0,       0.24),
    ("M5.f",   "Metal5",    10.0,        10.0,       0.60),
    ("TM2.bR", "TopMetal2",  5.0,        50.0,       5.00),
]


class RuleError(Exception):
    """The layout cannot be judged."""


# ----------------------------------------------------------------------
# Layout access
# ----------------------------------------------------------------------

class FlatLayout:
    def __init__(self, path, top=None):
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except Exception as error:
            raise RuleError(f"cannot read {path}: {' '.join(str(error).split())}")

        if top is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = ", ".join(cell.name for cell in tops) or "none"
                raise RuleError(f"{path} has {len(tops)} top cells ({names}), name one with --top")
            self.cell = tops[0]
        else:
            self.cell = self.layout.cell(top)
            if self.cell is None:
                raise RuleError(f"{path} has no cell {top}")

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def um(self, value):
        return int(round(value / self.layout.dbu))

    def point(self, box):
        center = box.center()
        return f"({center.x * self.layout.dbu:.3f}, {center.y * self.layout.dbu:.3f})"


# ----------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------

def check_tie_reach(flat):
    activ = flat.region("Activ")
    if activ.is_empty():
        raise RuleError(f"cell {flat.cell.name} has no Activ to judge")

    nwell = flat.region("NWell")
    pwell = db.Region(flat.cell.bbox()) - nwell - flat.region("PWellblock")
    nplus = (activ - flat.region("pSD") - flat.region("nSDblock")) & pwell
    ties = (activ & flat.region("pSD") & pwell).interacting(flat.region("Cont"))

    # An isolated p-well is a p-region of its own, so only ties inside
    # it count for its N+ and none of its ties count for the substrate.
    isolated = pwell & nwell.holes() & flat.region("nBuLay")
    regions = [(db.Region(polygon), "isolated p-well") for polygon in isolated.each()]
    regions.append((pwell - isolated, "substrate"))

    # The polygon is inscribed in the circle, so the reach falls short
    # by at most 25 nm and a tie never covers more than it should.
    reach = flat.um(TIE_REACH)
    circle = db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  round(reach * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])

    lines = []
    for region, where in regions:
        covered = (ties & region).minkowski_sum(circle)
        for polygon in ((nplus & region) - covered).each():
            box = polygon.bbox()
            size = f"{box.width() * flat.layout.dbu:.3f} x {box.height() * flat.layout.dbu:.3f} um"
            lines.append(f"LU.b  {size} of N+ at {flat.point(box)} um lies over "
                         f"{TIE_REACH:g} um from a tie in the {where}")

    lines.append(f"LU.b: {len(lines)} violation{'' if len(lines) == 1 else 's'}")
    return lines


# ----------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------

def check_wide_spacing(flat):
    metals = {layer: flat.region(layer) for _, layer, _, _, _ in WIDE_RULES}
    if all(region.is_empty() for region in metals.values()):
        raise RuleError(f"cell {flat.cell.name} has no metal to judge")

    lines = []
    counts = {}
    for rule, layer, width, run, space in WIDE_RULES:
        metal = metals[layer]
        half = flat.um(width / 2)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, flat.um(space), min_projection=flat.um(run) + 1)
        for pair in pairs.each():
            box = pair.bbox()
            run_length = min(pair.first.length(), pair.second.length()) * flat.layout.dbu
            lines.append(f"{rule:<6}  space {pair.distance() * flat.layout.dbu:.3f} um < {space:.2f} "
                         f"beside a line wider than {width:g} um at {flat.point(box)} um, "
                         f"run {run_length:.3f} um")
        if pairs.count():
            counts[rule] = pairs.count()

    total = sum(counts.values())
    detail = " (" + ", ".join(f"{rule} {count}" for rule, count in counts.items()) + ")" if counts else ""
    lines.append(f"wide spacing: {total} violation{'' if total == 1 else 's'}{detail}")
    return lines


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

CHECKS = {"lub": check_tie_reach, "widespace": check_wide_spacing}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rules.py")
    parser.add_argument("rule", choices=sorted(CHECKS))
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    options = parser.parse_args(argv)

    try:
        lines = CHECKS[options.rule](FlatLayout(options.gds, options.top))
    except RuleError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    return 0 if len(lines) == 1 else 1


if __name__ == "__main__":
    sys.exit(main())
