# ======================================================================
# symmetry.py  Coupling balance of differential nets in an extraction
# ======================================================================

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------
# A comparison fails only where both are exceeded.
RELATIVE_LIMIT = 0.10       # of the smaller side
ABSOLUTE_LIMIT = 1.0        # fF

# ----------------------------------------------------------------------
# Differential pairs of the drawn core, P half first
# ----------------------------------------------------------------------
# X1N is the first-stage drain on the SUMP side. The links between the
# degeneration resistors' segments are counted from SA1 and SB1, those of
# the DDA's nulling resistors from the bottom plates ZP and ZN.
CORE_PAIRS = [
    ("SUMP",        "SUMN"),
    ("x1n",         "x1p"),
    ("OUTP",        "OUTN"),
    ("SENP",        "SENN"),
    ("xota_zp",     "xota_zn"),
    ("xota_OUTPC",  "xota_OUTNC"),
    ("xcm1_tlb",    "xcm1_tla"),
    ("xdda_SA1",    "xdda_SB1"),
    ("xdda_SA2",    "xdda_SB2"),
    ("xdda_TA1",    "xdda_TB1"),
    ("xdda_TA2",    "xdda_TB2"),
    ("xdda_ZP",     "xdda_ZN"),
] + [(f"xdda_xra_{link}", f"xdda_xrb_{link}") for link in range(1, 30)] \
  + [(f"xdda_xrzp_{link}", f"xdda_xrzn_{link}") for link in range(1, 8)]

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnum])?f?", re.I)
ELEMENTS = "XMRDQ"


class SymmetryError(Exception):
    pass


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------
def farads(text, line):
    match = VALUE.fullmatch(text)
    if not match or (match[2] or "").lower() == "meg":
        raise SymmetryError(f"cannot read the capacitance {text!r} on line {line}")
    return float(match[1]) * SCALE[(match[2] or "").lower()]


def read_netlist(path):
    """Capacitance in fF between each two nets, and every net that the netlist names."""
    if not path.is_file():
        raise SymmetryError(f"netlist {path} does not exist")
    statements = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        text = text.split("$")[0].rstrip()
        if text.startswith("+") and statements:
            statements[-1][1].extend(text[1:].split())
        elif text.strip() and not text.lstrip().startswith("*"):
            statements.append((number, text.split()))
    if not statements:
        raise SymmetryError(f"netlist {path} holds no statement")

    coupling = defaultdict(float)
    nets = {}
    for number, words in statements:
        head = words[0].lower()
        if head in (".subckt", ".ends", ".end", ".include", ".lib", ".param", ".option", ".options"):
            if head == ".subckt":
                for word in words[2:]:
                    if "=" not in word:
                        nets.setdefault(word.lower(), word)
            continue
        letter = head[0].upper()
        if letter == "C":
            if len(words) < 4 or "=" in words[1] + words[2]:
                raise SymmetryError(f"line {number} is not a capacitor of two nets and a value: {' '.join(words)}")
            first, second = words[1], words[2]
            value = farads(words[3], number) * 1e15
            for net in (first, second):
                nets.setdefault(net.lower(), net)
            if first.lower() != second.lower():
                coupling[frozenset((first.lower(), second.lower()))] += value
        elif letter in ELEMENTS and len(words) >= 3:
            for word in words[1:]:
                if "=" in word:
                    break
                nets.setdefault(word.lower(), word)
        else:
            raise SymmetryError(f"line {number} cannot be read: {' '.join(words)}")
    return coupling, nets


def read_pairs(path):
    if not path.is_file():
        raise SymmetryError(f"pair list {path} does not exist")
    pairs = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        words = text.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise SymmetryError(f"line {number} of {path} is not one pair of nets: {text.strip()}")
        pairs.append(tuple(words))
    if not pairs:
        raise SymmetryError(f"pair list {path} holds no pair")
    return pairs


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
class Row:
    def __init__(self, pair, other, mirror, positive, negative):
        self.pair = pair
        self.other = other
        self.mirror = mirror
        self.positive = positive
        self.negative = negative
        self.difference = abs(positive - negative)
        smaller = min(positive, negative)
        self.relative = self.difference / smaller if smaller > 0 else (float("inf") if self.difference else 0.0)
        self.failed = self.difference > ABSOLUTE_LIMIT and self.relative > RELATIVE_LIMIT

    @property
    def against(self):
        return self.other if self.mirror == self.other else f"{self.other} / {self.mirror}"

    def text(self):
        percent = "inf" if self.relative == float("inf") else f"{100 * self.relative:.1f}"
        verdict = "FAIL" if self.failed else "ok"
        return (f"  {self.against:<30} {self.positive:10.3f} {self.negative:10.3f} "
                f"{self.difference:9.3f} {percent:>8}  {verdict}")


def compare(coupling, nets, pairs):
    names = {net.lower() for pair in pairs for net in pair}
    if len(names) != 2 * len(pairs):
        raise SymmetryError("a net stands in more than one pair, or twice in one")
    missing = [net for pair in pairs for net in pair if net.lower() not in nets]
    if missing:
        raise SymmetryError(f"pair net {', '.join(missing)} is missing from the netlist")

    mirror = {}
    for positive, negative in pairs:
        mirror[positive.lower()] = negative.lower()
        mirror[negative.lower()] = positive.lower()

    def capacitance(one, other):
        return coupling.get(frozenset((one, other)), 0.0)

    table, seen = [], set()
    for positive, negative in pairs:
        p, n = positive.lower(), negative.lower()
        others = {net for key in coupling for net in key if p in key or n in key} - {p, n}
        rows = []
        for other in others:
            twin = mirror.get(other, other)
            key = frozenset((frozenset((p, other)), frozenset((n, twin))))
            if key in seen:
                continue
            seen.add(key)
            rows.append(Row((positive, negative), nets[other], nets[twin],
                            capacitance(p, other), capacitance(n, twin)))
        rows.sort(key=lambda row: (-row.difference, row.other.lower()))
        total = (sum(capacitance(p, other) for other in others), sum(capacitance(n, mirror.get(other, other)) for other in others))
        table.append(((positive, negative), total, rows))
    return table


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
def report(table):
    lines = [f"Coupling of each differential pair in fF; a row fails above {100 * RELATIVE_LIMIT:.0f} % "
             f"and {ABSOLUTE_LIMIT:g} fF together"]
    for (positive, negative), (total_p, total_n), rows in table:
        lines.append("")
        lines.append(f"{positive} / {negative}: total {total_p:.3f} / {total_n:.3f} fF")
        lines.append(f"  {'other net (P side / N side)':<30} {positive:>10} {negative:>10} {'diff':>9} {'%':>8}")
        lines += [row.text() for row in rows]
    return lines


def summary(table):
    rows = [row for _, _, pair_rows in table for row in pair_rows]
    failed = [row for row in rows if row.failed]
    lines = [f"FAIL {row.pair[0]} / {row.pair[1]} to {row.against}: {row.positive:.3f} fF against "
             f"{row.negative:.3f} fF" for row in failed]
    if rows:
        worst = max(rows, key=lambda row: (row.difference, row.other.lower()))
        lines.append(f"largest asymmetry: {worst.pair[0]} / {worst.pair[1]} to {worst.against}, "
                     f"{worst.positive:.3f} fF against {worst.negative:.3f} fF")
    lines.append(f"{len(table)} pairs, {len(rows)} comparisons, {len(failed)} failed")
    return lines, not failed


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the coupling of each differential pair of nets.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--pairs", type=Path, help="file of pairs, P half first, one a line (default: the core's)")
    parser.add_argument("--table", type=Path, help="write the full table here and print only the summary")
    args = parser.parse_args(argv)
    try:
        pairs = read_pairs(args.pairs) if args.pairs else CORE_PAIRS
        coupling, nets = read_netlist(args.netlist)
        table = compare(coupling, nets, pairs)
    except SymmetryError as error:
        print(f"symmetry.py: {error}", file=sys.stderr)
        return 2
    lines, passed = summary(table)
    full = report(table)
    if args.table:
        args.table.parent.mkdir(parents=True, exist_ok=True)
        args.table.write_text("\n".join(full + [""] + lines) + "\n")
        print(f"table written to {args.table}")
    else:
        print("\n".join(full + [""]))
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
