# ======================================================================
# test_gatestress.py  Netlist reader and gate stress of every MOS
# ======================================================================

from pathlib import Path

import pytest

from conftest import write_ngspice_raw
from lardiff.errors import RawFileError
from lardiff.gatestress import (Device, NetlistError, devices, read_netlist,
                                read_operating_point, report_lines, stresses)

CASES = Path(__file__).resolve().parent / "cases"

# Devices of tests/cases/gatestress_known.sp as (path, cell, d, g, s, b)
KNOWN_DEVICES = {
    ("xtop.xinv1.xp", "inverter", "xtop.mid", "a",        "vdd",      "vdd"),
    ("xtop.xinv1.xn", "inverter", "xtop.mid", "a",        "0",        "0"),
    ("xtop.xinv2.xp", "inverter", "xtop.b",   "xtop.mid", "vdd",      "vdd"),
    ("xtop.xinv2.xn", "inverter", "xtop.b",   "xtop.mid", "0",        "0"),
    ("xtop.xgd",      "chain",    "0",        "vdd",      "a",        "xtop.mid"),
    ("xtop.xgb",      "chain",    "a",        "xtop.mid", "xtop.mid", "vdd"),
    ("xlone",         "top",      "a",        "vdd",      "0",        "vdd"),
}

# Largest gate voltage and its pairs, from the sources of the same deck
KNOWN_STRESS = {
    "xlone":         (3.6,  ("gs",)),
    "xtop.xgd":      (3.6,  ("gd",)),
    "xtop.xinv1.xp": (3.1,  ("gs", "gb")),
    "xtop.xgb":      (2.35, ("gb",)),
    "xtop.xinv2.xp": (2.35, ("gs", "gb")),
    "xtop.xinv2.xn": (1.25, ("gs", "gb")),
    "xtop.xinv1.xn": (0.75, ("gd",)),
}


def write_deck(folder, body, name="deck.sp"):
    path = Path(folder) / name
    path.write_text("test deck\n" + body)
    return path


def device(path, drain, gate, source, bulk):
    return Device(path, "cell", "sg13_hv_nmos", drain, gate, source, bulk)


# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------

def test_known_netlist_gives_every_device():
    found = devices(read_netlist(CASES / "gatestress_known.sp"))
    listed = {(d.path, d.cell, d.drain, d.gate, d.source, d.bulk) for d in found}
    assert listed == KNOWN_DEVICES
    assert len(found) == len(KNOWN_DEVICES)


def test_extra_netlist_supplies_subcircuits(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt cell a b\nxm1 a b b 0 sg13_hv_nmos\n.ends\n")
    deck = write_deck(tmp_path, "x1 n1 n2 cell\n")
    found = devices(read_netlist(deck, tmp_path / "cells.spice"))
    assert [(d.path, d.drain, d.gate, d.source, d.bulk) for d in found] == [("x1.xm1", "n1", "n2", "n2", "0")]


def test_title_line_is_not_an_instance(tmp_path):
    deck = tmp_path / "titled.sp"
    deck.write_text("xm1 d g sg13_hv_nmos\nxm2 d g s b sg13_hv_nmos\n")
    assert [d.path for d in devices(read_netlist(deck))] == ["xm2"]


@pytest.mark.parametrize("body, fragment", [
    ("xm1 d g s sg13_hv_nmos w=1u\n",                           "has 3 nets"),
    (".subckt cell a b\nxm1 a b b 0 sg13_hv_nmos\n.ends\nx1 n1 cell\n", "which has 2 ports"),
    (".subckt cell a b\nxm1 a b b 0 sg13_hv_nmos\n",             "has no .ends"),
    ("+ w=1u\nxm1 d g s b sg13_hv_nmos\n",                       "nothing to continue"),
    (".ends\n",                                                  ".ends without .subckt"),
    ("x1\n",                                                     "names no subcircuit"),
    (".include missing.spice\n",                                 "no such netlist"),
    (".subckt a p\n.ends\n.subckt a p\n.ends\n",                 "defined twice"),
    ("vdd vdd 0 3.3\n",                                          "no MOS device"),
])
def test_garbled_netlist_fails(tmp_path, body, fragment):
    deck = write_deck(tmp_path, body)
    with pytest.raises(NetlistError, match=fragment):
        devices(read_netlist(deck))


# ----------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------

def test_stress_of_known_deck(ngspice_run):
    voltages = read_operating_point(ngspice_run("gatestress_known.sp") / "gatestress_known.raw")
    found = stresses(devices(read_netlist(CASES / "gatestress_known.sp")), voltages)

    measured = {stress.device.path: (stress.volts, stress.pairs) for stress in found}
    assert measured.keys() == KNOWN_STRESS.keys()
    for path, (volts, pairs) in KNOWN_STRESS.items():
        assert measured[path][0] == pytest.approx(volts, abs=1e-6), path
        assert measured[path][1] == pairs, path
    assert [stress.volts for stress in found] == sorted((s.volts for s in found), reverse=True)

    figures = dict(line.split(" = ") for line in report_lines(found) if " = " in line)
    assert figures == {"gate_over_count": "2", "gate_max_v": "3.6",
                       "gate_max_below_v": "3.1", "gate_device_count": "7"}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_pair_and_device_in_either_order(order):
    voltages = {"d1": 0.4, "g1": 3.0, "s1": 1.0, "d2": 2.9, "g2": 3.5, "s2": 0.1}
    pair = [device("xa", "d1", "g1", "s1", "s1"), device("xb", "d2", "g2", "s2", "d2")]
    found = stresses([pair[index] for index in order], voltages)

    assert [stress.device.path for stress in found] == ["xb", "xa"]
    assert found[0].volts == pytest.approx(3.4) and found[0].pairs == ("gs",)
    assert found[1].volts == pytest.approx(2.6) and found[1].pairs == ("gd",)


def test_count_above_rating_only():
    voltages = {"g1": 3.6, "g2": 3.3, "g3": 3.25, "g4": 3.31}
    found = stresses([device(f"x{n}", "0", f"g{n}", "0", "0") for n in range(1, 5)], voltages)
    figures = dict(line.split(" = ") for line in report_lines(found) if " = " in line)
    assert figures["gate_over_count"] == "2"
    assert figures["gate_max_v"] == "3.6"
    assert figures["gate_max_below_v"] == "3.25"


def test_missing_net_fails():
    with pytest.raises(RawFileError, match="net s1 of xa is missing"):
        stresses([device("xa", "d1", "g1", "s1", "0")], {"d1": 1.0, "g1": 2.0})


# ----------------------------------------------------------------------
# Raw files and command
# ----------------------------------------------------------------------

def test_garbled_raw_file_fails():
    with pytest.raises(RawFileError, match="garbled|operating-point"):
        read_operating_point(CASES / "garbled_record.txt")


def test_transient_raw_file_fails(tmp_path):
    path = write_ngspice_raw(tmp_path / "tran.raw", {"time": [0.0, 1e-9], "v(a)": [1.0, 1.0]})
    with pytest.raises(RawFileError, match="0 operating-point plots"):
        read_operating_point(path)


def test_command_prints_every_device(ngspice_run, command, figures_of):
    raw = ngspice_run("gatestress_known.sp") / "gatestress_known.raw"
    result = command("lardiff.gatestress", raw, CASES / "gatestress_known.sp")

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    table = [line for line in lines if " = " not in line]
    assert len(table) == 1 + len(KNOWN_STRESS)
    assert table[1].split() == ["xlone", "top", "sg13_hv_pmos", "gs", "3.6000"]
    assert figures_of("\n".join(line for line in lines if " = " in line))["gate_over_count"] == 2


def test_command_fails_on_garbled_netlist(tmp_path, ngspice_run, command):
    raw = ngspice_run("gatestress_known.sp") / "gatestress_known.raw"
    deck = write_deck(tmp_path, "xm1 d g sg13_hv_nmos\n")
    result = command("lardiff.gatestress", raw, deck)

    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "has 2 nets" in result.stderr
