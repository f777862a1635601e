# ======================================================================
# extract.py  Magic extraction with the kit's isolbox devices added
# ======================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402  registers SG13_dev, whose parameters the isolbox cells carry
import klayout.db as db  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
MAGIC_MINUTES = 10

ACTIV = kit.LAYERS["Activ"]
NWELL = kit.LAYERS["NWell"]
METAL_NUMBERS = {kit.LAYERS[metal][0] for metal in kit.METALS}
SUBSTRATE_TEXT = (kit.LAYERS["Substrate"][0], kit.LABEL_TYPE)


class ExtractionError(Exception):
    pass


# ----------------------------------------------------------------------
# Schematic ports
# ----------------------------------------------------------------------
def schematic_ports(path, cell):
    if not path.is_file():
        raise ExtractionError(f"schematic {path} does not exist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise ExtractionError(f"{path} has no .subckt {cell}")


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------
class Isolbox:
    def __init__(self, index, ring, width, length, dbu):
        self.index = index
        self.ring = ring
        self.width = width
        self.length = length
        self.name = f"xiso{index}"
        self.dbu = dbu

    @property
    def place(self):
        box = self.ring.bbox()
        return f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}) um"


def interior_point(polygon):
    """A point strictly inside the polygon, at the centre of its first trapezoid."""
    return polygon.decompose_trapezoids()[0].bbox().center()


def parameter(cell, name):
    """A size in um. The kit writes them as strings with a unit, such as 13.34u."""
    value = cell.pcell_parameters_by_name().get(name)
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE]-?\d+)?)\s*(u?)\s*", str(value or ""))
    if not match:
        raise ExtractionError(f"the isolbox cell {cell.name} has no readable {name} ({value!r}); "
                              "it must be the kit's PCell, with its parameters stored in the GDS")
    return float(match[1]) * (1.0 if match[2] else 1e6)


def find_isolboxes(layout, top):
    nwell = layout.find_layer(*NWELL)
    found = []
    walk = top.begin_instances_rec()
    while not walk.at_end():
        child = walk.inst_cell()
        if child.basic_name() == "isolbox":
            trans = walk.trans() * walk.inst_trans()
            ring = db.Region(child.begin_shapes_rec(nwell)).transformed(trans) if nwell is not None else db.Region()
            found.append((ring, parameter(child, "w"), parameter(child, "l")))
        walk.next()
    found.sort(key=lambda item: (item[0].bbox().left, item[0].bbox().bottom))
    return [Isolbox(index, ring.merged(), width, length, layout.dbu) for index, (ring, width, length) in enumerate(found)]


def region_of(top, layer):
    index = top.layout().find_layer(*layer)
    return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()


def flat_copy(gds, cell, schematic, target):
    """The cell flattened, with every label renamed and probe labels on the isolbox terminals."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ExtractionError(f"{gds} has no cell {cell}")
    ghosts = [layout.cell(index).name for index in top.called_cells() if layout.cell(index).is_ghost_cell()]
    if ghosts:
        raise ExtractionError(f"{gds} places cells that it does not hold: {', '.join(ghosts)}")
    boxes = find_isolboxes(layout, top)

    # Only texts on metal in the top cell name nets, as in signoff's LVS.
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
    top.flatten(True)

    labels = {}
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        shapes = top.shapes(layer)
        texts = [shape.text for shape in shapes.each(db.Shapes.STexts)]
        shapes.clear(db.Shapes.STexts)
        if info.layer in METAL_NUMBERS and info.datatype == kit.PIN_TYPE:
            shapes.clear()  # Magic reads pin boxes as metal, which may bridge a gap that no mask has.
        if info.layer not in METAL_NUMBERS or info.datatype not in (0, kit.PIN_TYPE, kit.LABEL_TYPE):
            continue
        for text in texts:
            token = f"label{len(labels)}"
            labels[token] = text.string
            shapes.insert(db.Text(token, text.trans))
    ports = schematic_ports(schematic, cell)
    missing = [port for port in ports if port not in labels.values()]
    if missing:
        raise ExtractionError(f"no label on metal in the top cell of {gds} for port {', '.join(missing)}")

    # Probes on the isolbox terminals. The kit's Magic rules take a text on the
    # Substrate label layer (40/25) as a label of the p-well under it, and a
    # text on NWell as one of the n-well, so no metal is needed at either point.
    probes = {}
    active, nwell = region_of(top, ACTIV), region_of(top, NWELL)
    well_text, ring_text = layout.layer(*SUBSTRATE_TEXT), layout.layer(*NWELL)
    for box in boxes:
        holes = box.ring.holes()
        if holes.is_empty():
            raise ExtractionError(f"isolbox {box.index} at {box.place} has no closed n-well ring")
        inside = ((active & holes) - nwell).merged()
        if inside.is_empty():
            raise ExtractionError(f"isolbox {box.index} at {box.place} holds no diffusion, so its p-well has no net")
        for number, piece in enumerate(inside.each()):
            token = f"isowell{box.index}x{number}"
            probes[token] = (box, "well")
            top.shapes(well_text).insert(db.Text(token, db.Trans(interior_point(piece))))
        token = f"isoring{box.index}"
        probes[token] = (box, "ring")
        top.shapes(ring_text).insert(db.Text(token, db.Trans(interior_point(next(box.ring.each())))))
    layout.write(str(target))
    return ports, labels, probes, boxes


# ----------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------
MAGIC_SCRIPT = """crashbackups stop
drc off
if {{[catch {{
    gds readonly true
    gds read {gds}
    if {{[cellname list exists {cell}] == 0}} {{ error "no cell {cell} was read" }}
    load {cell}
    select top cell
    expand
    extract do local
    extract all
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice subcircuit top on
    ext2spice -o {cell}.spice
}} problem]}} {{
    puts "EXTRACTION FAILED: $problem"
}} else {{
    puts "EXTRACTION FINISHED"
}}
quit -noprompt
"""


def run_magic(folder, cell):
    if shutil.which("magic") is None:
        raise ExtractionError("magic is not on PATH")
    if not MAGICRC.is_file():
        raise ExtractionError(f"the kit's Magic start file {MAGICRC} does not exist")
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds="flat.gds", cell=cell))
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name], cwd=folder,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=MAGIC_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"magic ran longer than {MAGIC_MINUTES} minutes") from None
    log = result.stdout + result.stderr
    (folder / "magic.log").write_text(log)
    failed = re.search(r"^EXTRACTION FAILED: (.*)$", log, re.M)
    if failed or "EXTRACTION FINISHED" not in log:
        reason = failed[1] if failed else f"magic stopped with status {result.returncode}"
        raise ExtractionError(f"{reason}; see {folder / 'magic.log'}")
    for name in (f"{cell}.ext", f"{cell}.spice"):
        if not (folder / name).is_file():
            raise ExtractionError(f"Magic wrote no {name}; see {folder / 'magic.log'}")
    return log


# ----------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------
class Nets:
    """Magic's nodes, joined where the .ext file lists two names of one node."""

    def __init__(self, ext_text):
        self.parent = {}
        self.substrate = None
        for line in ext_text.splitlines():
            words = re.findall(r'"([^"]*)"', line)
            if line.startswith(("node ", "substrate ")) and words:
                self.find(words[0])
                if line.startswith("substrate "):
                    self.substrate = words[0]
            elif line.startswith("equiv ") and len(words) == 2:
                self.parent[self.find(words[0])] = self.find(words[1])

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def __contains__(self, name):
        return name in self.parent


def resistor_bodies(ext_text):
    """{body node: (end, end, bulk)} for every resistor whose body Magic gives a node of its own."""
    bodies = {}
    for line in ext_text.splitlines():
        if not line.startswith("device rsubckt "):
            continue
        nodes = re.findall(r'"([^"]*)"', line)
        if len(nodes) != 4:
            raise ExtractionError(f"cannot read the resistor line of the .ext file: {line[:80]}")
        bulk, body, *ends = nodes
        bodies[body] = (*ends, bulk)
    return bodies


def fold_bodies(capacitors, bodies, nets):
    """Capacitors with each resistor body's share moved onto the resistor's ends.

    Half of a body's coupling goes to each end, which is the pi model of a
    line whose coupling is spread evenly along it, as between interleaved
    segments. The body's capacitance to the resistor's own bulk net is
    dropped, because the kit's rppd model already places it, half at each
    end, on its bulk terminal.
    """
    share = {}
    for body, (first, second, bulk) in bodies.items():
        share[nets.find(body)] = ([(nets.find(first), 0.5), (nets.find(second), 0.5)], nets.find(bulk))
    folded = defaultdict(float)
    for first, second, value in capacitors:
        one, other = nets.find(first), nets.find(second)
        if share.get(one, (None, None))[1] == other or share.get(other, (None, None))[1] == one:
            continue
        for node, weight in share.get(one, ([(one, 1.0)], None))[0]:
            for partner, partner_weight in share.get(other, ([(other, 1.0)], None))[0]:
                if node != partner:
                    folded[tuple(sorted((node, partner)))] += farads(value) * weight * partner_weight
    return folded


def read_spice(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    devices, capacitors = [], []
    for line in lines:
        words = line.split("$")[0].split()
        letter = words[0][0].upper()
        if letter == "X":
            plain = [word for word in words[1:] if "=" not in word]
            devices.append((plain[:-1], plain[-1], [word for word in words[1:] if "=" in word]))
        elif letter == "C":
            capacitors.append((words[1], words[2], words[3]))
        elif letter in "RLVIEFGHDMQJ":
            raise ExtractionError(f"Magic wrote an element this script does not handle: {line[:80]}")
    return devices, capacitors


def farads(value):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)", value)
    if not match:
        raise ExtractionError(f"cannot read the capacitance {value}")
    return float(match[1]) * scale.get(match[2], 1.0)


def name_nets(nets, ports, labels, probes, devices, capacitors):
    """{Magic's root node: the name written}, with labels and probe results checked."""
    texts = defaultdict(set)
    for token, text in labels.items():
        if token not in nets:
            raise ExtractionError(f"the label {text} lies on no extracted net")
        texts[nets.find(token)].add(text)
    pieces = defaultdict(set)
    for root, found in texts.items():
        for text in found:
            pieces[text].add(root)
    split = sorted(text for text, roots in pieces.items() if len(roots) > 1)
    if split:
        raise ExtractionError(f"label {', '.join(split)} is on separate, unconnected nets")

    names = {}
    for root, found in texts.items():
        shorted = sorted(text for text in found if text in ports)
        if len(shorted) > 1:
            raise ExtractionError(f"ports {' and '.join(shorted)} are one net in the layout")
        names[root] = shorted[0] if shorted else sorted(found)[0]

    taken = set(names.values())
    for token, (box, role) in probes.items():
        if token not in nets:
            raise ExtractionError(f"the {role} probe of isolbox {box.index} at {box.place} lies on no extracted net")
        root = nets.find(token)
        if root not in names:
            wanted = f"{box.name}_{role}"
            names[root] = wanted if wanted not in taken else root
            taken.add(names[root])

    # Nodes that Magic named after a probe get the plain names chosen above. Others keep Magic's own.
    for nodes, _, _ in devices:
        for node in nodes:
            names.setdefault(nets.find(node), node)
    for first, second, _ in capacitors:
        for node in (first, second):
            names.setdefault(nets.find(node), node)
    return names


def terminal(nets, names, probes, box, role, wired):
    roots = {nets.find(token) for token, (owner, kind) in probes.items() if owner is box and kind == role}
    if len(roots) != 1:
        raise ExtractionError(f"the {role} of isolbox {box.index} at {box.place} falls into {len(roots)} nets in Magic")
    root = roots.pop()
    if root not in wired:
        raise ExtractionError(f"the {role} of isolbox {box.index} at {box.place} is connected to no device or labelled net")
    return names[root]


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------
def extract(gds, cell, output, schematic, folder):
    if not gds.is_file():
        raise ExtractionError(f"layout {gds} does not exist")
    ports, labels, probes, boxes = flat_copy(gds, cell, schematic, folder / "flat.gds")
    run_magic(folder, cell)

    nets = Nets((folder / f"{cell}.ext").read_text())
    devices, capacitors = read_spice(folder / f"{cell}.spice")
    if not devices:
        raise ExtractionError(f"Magic found no device in {cell}")
    for node in {node for nodes, _, _ in devices for node in nodes} | {node for pair in capacitors for node in pair[:2]}:
        if node not in nets:
            raise ExtractionError(f"Magic's netlist names a node, {node}, that its .ext file lacks")
    names = name_nets(nets, set(ports), labels, probes, devices, capacitors)

    def rename(node):
        return names[nets.find(node)]

    on_devices = {nets.find(node) for nodes, _, _ in devices for node in nodes}
    wired = on_devices | {nets.find(token) for token in labels}
    if nets.substrate is None or nets.find(nets.substrate) not in {nets.find(token) for token in labels}:
        raise ExtractionError("the substrate is tied to no labelled net")
    substrate = rename(nets.substrate)

    lines = [f"* {cell}, extracted from {gds.name} by Magic with isolbox devices added",
             f".subckt {cell} {' '.join(ports)}"]

    # The kit's MOS models add an estimate of the wiring unless pre_layout is 0.
    for number, (nodes, model, values) in enumerate(devices):
        if re.fullmatch(r"sg13_(hv|lv)_[np]mos", model):
            values = [value for value in values if not value.startswith("pre_layout=")] + ["pre_layout=0"]
        lines.append(" ".join([f"X{number}", *map(rename, nodes), model, *values]))

    # Resistor bodies reach no device, so their coupling is folded onto the ends.
    bodies = resistor_bodies((folder / f"{cell}.ext").read_text())
    for body in bodies:
        if body not in nets:
            raise ExtractionError(f"the resistor body {body} is not a node of Magic's .ext file")
        if nets.find(body) in wired:
            raise ExtractionError(f"the resistor body {body} is wired to {names[nets.find(body)]}")
    folded = fold_bodies(capacitors, bodies, nets)

    # Magic lists the capacitors in an order that changes from run to run,
    # and the order moves ngspice's time steps, so they are sorted.
    merged = defaultdict(float)
    for (first, second), value in folded.items():
        if names[first] != names[second]:
            merged[tuple(sorted((names[first], names[second])))] += value
    total, count, on_capacitors = 0.0, 0, set()
    for (first, second), value in sorted(merged.items()):
        if value <= 0:
            continue
        lines.append(f"C{count} {first} {second} {value * 1e15:.6g}f")
        total += value
        count += 1
        on_capacitors |= {first, second}

    for box in boxes:
        well = terminal(nets, names, probes, box, "well", wired)
        ring = terminal(nets, names, probes, box, "ring", wired)
        lines.append(f"{box.name} {well} {ring} {substrate} isolbox w={box.width:g}u l={box.length:g}u")

    # ngspice needs a DC path from metal that reaches only capacitors.
    kept = on_devices | {nets.find(token) for token in probes}
    kept |= {nets.find(token) for token, text in labels.items() if text in ports}
    loose = sorted(on_capacitors - {names[root] for root in kept})
    lines += [f"Rfloat{number} {node} 0 1e15" for number, node in enumerate(loose)]
    lines.append(f".ends {cell}")

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    return len(devices), count, total, boxes


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Extract a cell with Magic and add its isolbox devices.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--schematic", type=Path, help="default cells/CELL.spice")
    parser.add_argument("--keep", type=Path, help="folder for Magic's files, kept after the run")
    args = parser.parse_args()
    schematic = args.schematic or ROOT / "cells" / f"{args.cell}.spice"

    folder = args.keep or Path(tempfile.mkdtemp(prefix=f"extract_{args.cell}_"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        devices, capacitors, total, boxes = extract(args.gds, args.cell, args.output, schematic, folder)
    except ExtractionError as error:
        print(f"extract.py: {error}", file=sys.stderr)
        return 1
    if not args.keep:
        shutil.rmtree(folder)
    print(f"{args.cell}: devices {devices}, isolbox {len(boxes)}, capacitors {capacitors}, "
          f"wiring {total * 1e15:.1f} fF, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
