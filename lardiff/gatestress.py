# ======================================================================
# gatestress.py  Largest gate voltages of every MOS over a transient
# ======================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from lardiff.errors import LardiffError, NetlistError, RawFileError

# The kit's MOS devices, each a subcircuit with pins d g s b
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RATING_V   = 3.3
GROUNDS    = ("0", "gnd")
PAIRS      = ("gs", "gd", "gb")

# Pairs within this of a device's largest are listed beside it, and the
# largest is dated where it first came this close. A gate counts as over
# the rating only by more than this, so that a rail-to-rail gate at exactly
# 3.3 V is not counted for the solver's last microvolts.
TIE_V = 1e-3


@dataclass(frozen=True)
class Instance:
    name:   str
    nets:   tuple
    model:  str
    origin: str


@dataclass
class Subcircuit:
    name:      str
    ports:     tuple
    instances: list
    origin:    str


@dataclass(frozen=True)
class Device:
    path:   str
    cell:   str
    model:  str
    drain:  str
    gate:   str
    source: str
    bulk:   str


@dataclass(frozen=True)
class Stress:
    device: Device
    volts:  float
    pairs:  tuple
    time:   float | None
    point:  int | None


# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------

def _logical_lines(path, title):
    """Yield (line number, text) with continuations joined and comments cut."""
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read netlist ({error.strerror or error})") from error

    pending = None
    for number, raw in enumerate(text.splitlines(), start=1):
        if title and number == 1:
            continue
        line = re.split(r"\s[$;]|^[$;]|//", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if pending is None:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            pending = (pending[0], pending[1] + " " + stripped[1:])
            continue
        if pending is not None:
            yield pending
        pending = (number, stripped)
    if pending is not None:
        yield pending


def _split_instance(tokens, origin):
    """Return (nets, model) of an element line's tokens, parameters dropped."""
    words = []
    for token in tokens[1:]:
        if "=" in token or token.lower() == "params:":
            break
        words.append(token)
    if not words:
        raise NetlistError(f"{origin}: instance {tokens[0]} names no subcircuit or model")
    return tuple(words[:-1]), words[-1]


class Netlist:
    """Subcircuits and top-level instances of a deck and what it includes."""

    def __init__(self):
        self.subcircuits = {}
        self.top = []
        self.globals = set(GROUNDS)
        self._read = set()

    def read(self, path, title=False):
        """Add a netlist file. A deck's first line is its title and is skipped."""
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        key = path.resolve()
        if key in self._read:
            return self
        self._read.add(key)

        current = None
        in_control = False
        for number, line in _logical_lines(path, title):
            origin = f"{path}:{number}"
            tokens = re.sub(r"\s*=\s*", "=", line).split()
            keyword = tokens[0].lower()

            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
            elif keyword == ".end":
                break
            elif keyword in (".include", ".inc"):
                if len(tokens) != 2:
                    raise NetlistError(f"{origin}: .include needs exactly one file")
                included = Path(tokens[1].strip("'\""))
                self.read(included if included.is_absolute() else path.parent / included)
            elif keyword == ".global":
                self.globals.update(token.lower() for token in tokens[1:])
            elif keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{origin}: .subckt inside subcircuit {current.name}")
                if len(tokens) < 2 or "=" in tokens[1]:
                    raise NetlistError(f"{origin}: .subckt without a name")
                name = tokens[1].lower()
                if name in self.subcircuits:
                    raise NetlistError(f"{origin}: subcircuit {name} defined twice "
                                       f"(first at {self.subcircuits[name].origin})")
                ports = []
                for token in tokens[2:]:
                    if "=" in token or token.lower() == "params:":
                        break
                    ports.append(token.lower())
                current = Subcircuit(name, tuple(ports), [], origin)
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{origin}: .ends without .subckt")
                if len(tokens) > 1 and tokens[1].lower() != current.name:
                    raise NetlistError(f"{origin}: .ends {tokens[1]} closes subcircuit {current.name}")
                self.subcircuits[current.name] = current
                current = None
            elif keyword[0] in "xm":
                nets, model = _split_instance(tokens, origin)
                instance = Instance(keyword, tuple(net.lower() for net in nets), model.lower(), origin)
                (current.instances if current is not None else self.top).append(instance)

        if current is not None:
            raise NetlistError(f"{current.origin}: subcircuit {current.name} has no .ends")
        return self


def read_netlist(deck, *netlists):
    netlist = Netlist().read(deck, title=True)
    for path in netlists:
        netlist.read(path)
    return netlist


# ----------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------

def _is_mos(instance):
    return instance.model in MOS_MODELS


def devices(netlist):
    """Every MOS device of the netlist, with hierarchical net names."""
    found = []

    def net_name(net, prefix, ports):
        if net in netlist.globals:
            return "0" if net in GROUNDS else net
        if net in ports:
            return ports[net]
        return f"{prefix}.{net}" if prefix else net

    def walk(instances, prefix, ports, cell, stack):
        for instance in instances:
            path = f"{prefix}.{instance.name}" if prefix else instance.name
            nets = tuple(net_name(net, prefix, ports) for net in instance.nets)

            if _is_mos(instance) or instance.name.startswith("m"):
                if len(nets) != 4:
                    raise NetlistError(f"{instance.origin}: MOS {instance.name} has {len(nets)} nets, "
                                       f"expected 4 (d g s b)")
                found.append(Device(path, cell, instance.model, *nets))
                continue

            child = netlist.subcircuits.get(instance.model)
            if child is None:
                continue
            if len(nets) != len(child.ports):
                raise NetlistError(f"{instance.origin}: {instance.name} gives {len(nets)} nets to "
                                   f"{child.name}, which has {len(child.ports)} ports")
            if child.name in stack:
                raise NetlistError(f"{instance.origin}: {child.name} instantiates itself")
            walk(child.instances, path, dict(zip(child.ports, nets)), child.name, stack | {child.name})

    walk(netlist.top, "", {}, "top", frozenset())
    if not found:
        raise NetlistError("no MOS device below the top level of the netlist")
    return found


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Record:
    """Node voltages at the operating points, in file order, then over the transient."""
    time:     np.ndarray
    voltages: dict
    points:   int

    def when(self, index):
        """Return (time, operating point number) of a sample, one of them None."""
        if index < self.points:
            return None, index + 1
        return float(self.time[index - self.points]), None


def _node_voltages(plot, path, length):
    voltages = {}
    for name in plot.get_trace_names():
        match = re.fullmatch(r"v\((.+)\)", name.lower())
        if match:
            voltages[match.group(1)] = _wave(plot, name, path, length)
    if not voltages:
        raise RawFileError(f"{path}: no node voltage in plot {plot.get_plot_name()}")
    return voltages


def _wave(plot, name, path, length):
    values = np.asarray(plot.get_wave(name))
    if np.iscomplexobj(values) or values.shape != (length,) or not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: vector {name} of plot {plot.get_plot_name()} "
                           f"is not {length} finite real values")
    return values.astype(float)


def read_record(path, points=None):
    """Operating points and one transient of an ngspice raw file.

    points, when given, is the number of operating-point plots that the
    file must hold.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")

    # Every trace is read in one pass. spicelib reads the whole data block
    # again for each trace asked for singly, which took all memory on a
    # record of every node.
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plots = list(raw.plots)
        kinds = [plot.get_plot_name().lower() for plot in plots]
    except Exception as error:
        detail = " ".join(str(error).split()) or type(error).__name__
        raise RawFileError(f"{path}: garbled raw file ({detail})") from error

    operating = [plot for plot, kind in zip(plots, kinds) if kind.startswith("operating point")]
    transient = [plot for plot, kind in zip(plots, kinds) if kind.startswith("transient")]
    others = [kind for kind in kinds if not kind.startswith(("operating point", "transient"))]
    if others:
        raise RawFileError(f"{path}: unexpected plot {others[0]!r} in raw file")
    if len(transient) != 1:
        raise RawFileError(f"{path}: {len(transient)} transient plots in raw file, expected one")
    if points is not None and len(operating) != points:
        raise RawFileError(f"{path}: {len(operating)} operating-point plots in raw file, expected {points}")

    plot = transient[0]
    names = plot.get_trace_names()
    if not names or names[0].lower() != "time":
        raise RawFileError(f"{path}: transient plot has no time scale")
    time = _wave(plot, names[0], path, len(plot.get_wave(names[0])))
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise RawFileError(f"{path}: time scale of {len(time)} points is not a rising sequence")

    swept = _node_voltages(plot, path, len(time))
    fixed = [_node_voltages(point, path, 1) for point in operating]
    voltages = {}
    for net, wave in swept.items():
        if any(net not in point for point in fixed):
            raise RawFileError(f"{path}: node {net} is missing from an operating-point plot")
        voltages[net] = np.concatenate([point[net] for point in fixed] + [wave])
    return Record(time, voltages, len(fixed))


# ----------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------

def stresses(device_list, record):
    """Largest of |Vgs|, |Vgd| and |Vgb| of each device over the record, largest first.

    A device's largest is dated at the first sample that came within TIE_V
    of it, with the operating points taken before the transient, so that a
    stress held from the end of the ramp on is dated at the ramp and not by
    the solver's last microvolts.
    """
    ground = np.zeros(record.points + len(record.time))

    def wave(net, device):
        if net == "0":
            return ground
        if net not in record.voltages:
            raise RawFileError(f"net {net} of {device.path} is missing from the record")
        return record.voltages[net]

    result = []
    for device in device_list:
        gate = wave(device.gate, device)
        across = {"gs": np.abs(gate - wave(device.source, device)),
                  "gd": np.abs(gate - wave(device.drain, device)),
                  "gb": np.abs(gate - wave(device.bulk, device))}
        peaks = {pair: float(across[pair].max()) for pair in PAIRS}
        largest = max(peaks.values())
        pairs = tuple(pair for pair in PAIRS if peaks[pair] >= largest - TIE_V)

        envelope = np.maximum.reduce([across[pair] for pair in PAIRS])
        time, point = record.when(int(np.argmax(envelope >= largest - TIE_V)))
        result.append(Stress(device, largest, pairs, time, point))
    return sorted(result, key=lambda stress: (-stress.volts, stress.device.path))


def report_lines(stress_list, rating=RATING_V):
    over  = [stress for stress in stress_list if stress.volts > rating + TIE_V]
    below = [stress.volts for stress in stress_list if stress.volts < rating - TIE_V]

    width = max(len(stress.device.path) for stress in stress_list)
    lines = [f"{'device':<{width}}  {'cell':<8}  {'model':<12}  {'pair':<8}  {'volts':>6}  {'at_us':>9}"]
    for stress in stress_list:
        device = stress.device
        when = f"op{stress.point}" if stress.time is None else f"{stress.time * 1e6:.4f}"
        lines.append(f"{device.path:<{width}}  {device.cell:<8}  {device.model:<12}  "
                     f"{','.join(stress.pairs):<8}  {stress.volts:6.4f}  {when:>9}")

    lines += [f"gate_over_count = {len(over)}",
              f"gate_max_v = {stress_list[0].volts:.6g}",
              f"gate_max_below_v = {max(below) if below else 0:.6g}",
              f"gate_device_count = {len(stress_list)}"]
    return lines


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="lardiff.gatestress",
        description="Print the largest gate-to-terminal voltage of every MOS device over "
                    "operating points and a transient.")
    parser.add_argument("rawfile", help="ngspice raw file of every node, operating points and one transient")
    parser.add_argument("deck", help="the simulated deck, title line first")
    parser.add_argument("netlists", nargs="*", help="netlists that the deck does not include")
    parser.add_argument("--points", type=int, default=None,
                        help="number of operating-point plots that the raw file must hold")
    parser.add_argument("--rating", type=float, default=RATING_V,
                        help=f"gate voltage rating in V (default {RATING_V})")
    args = parser.parse_args(argv)

    try:
        device_list = devices(read_netlist(args.deck, *args.netlists))
        lines = report_lines(stresses(device_list, read_record(args.rawfile, args.points)), args.rating)
    except LardiffError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
