# ======================================================================
# test_gatestress.py  Netlist reader and gate stress of every MOS
# ======================================================================

from pathlib import Path

import numpy as np
import pytest

from conftest import write_ngspice_raw
from lardiff.errors import RawFileError
from lardiff.gatestress import (Device, NetlistError, Record, devices, read_netlist,
                                read_record, report_lines, stresses)

CASES = Path(__file__).resolve().parent / "cases"
US    = 1e-6

# Devices of tests/cases/gatestress_known.sp as (path, cell, d, g, s, b)
KNOWN_DEVICES = {
    ("xtop.xinv1.xp", "inverter", "xtop.mid", "a",        "vdd",      "vdd"),
    ("xtop.xinv1.xn", "inverter", "xtop.mid", "a",        "0",        "0"),
    ("xtop.xinv2.xp", "inverter", "xtop.b",   "xtop.mid", "vdd",      "vdd"),
    ("xtop.xinv2.xn", "inverter", "xtop.b",   "xtop.mid", "0",        "0"),
    ("xtop.xgd",      "chain",    "0",        "vdd",      "a",        "xtop.mid"),
    ("xtop.xgb",      "chain",    "a",        "xtop.mid", "xtop.mid", "vdd"),
    ("xlone",         "top",      "a",        "vdd",      "0",        "vdd"),
    ("xkick",         "top",      "0",        "kick",     "0",        "0"),
    ("xdip",          "top",      "vdd",      "dip",      "vdd",      "vdd"),
    ("xhold",         "top",      "0",        "hold",     "0",        "0"),
}

# Largest gate voltage, its pairs and where it was first reached (a time
# in s, or the operating point's number), from the sources of the deck
ALL = ("gs", "gd", "gb")
KNOWN_STRESS = {
    "xlone":         (3.6,  ("gs",),       10 * US),
    "xtop.xgd":      (3.6,  ("gd",),       10 * US),
    "xhold":         (3.5,  ALL,           "op2"),
    "xkick":         (3.45, ALL,           4 * US),
    "xtop.xinv1.xp": (3.1,  ("gs", "gb"),  10 * US),
    "xdip":          (2.9,  ALL,           30.01 * US),
    "xtop.xgb":      (2.35, ("gb",),       10 * US),
    "xtop.xinv2.xp": (2.35, ("gs", "gb"),  10 * US),
    "xtop.xinv1.xn": (1.25, ("gd",),       0.0),
    "xtop.xinv2.xn": (1.25, ("gs", "gb"),  "op1"),
}


def write_deck(folder, body, name="deck.sp"):
    path = Path(folder) / name
    path.write_text("test deck\n" + body)
    return path


def device(path, drain, gate, source, bulk):
    return Device(path, "cell", "sg13_hv_nmos", drain, gate, source, bulk)


def record(time, points=0, **waves):
    return Record(np.asarray(time, dtype=float),
                  {net: np.asarray(wave, dtype=float) for net, wave in waves.items()}, points)


def figures(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


@pytest.fixture
def known(ngspice_run):
    return read_record(ngspice_run("gatestress_known.sp") / "gatestress_known.raw", points=2)


# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------

def test_known_netlist_gives_every_device():
    found = devices(read_netlist(CASES / "gatestress_known.sp"))
    listed = {(d.path, d.cell, d.drain, d.gate, d.source, d.bulk) for d in found}
    assert listed == KNOWN_DEVICES
    assert len(found) == len(KNOWN_DEVICES)


def test_extracted_netlist_keeps_inner_nets():
    found = devices(read_netlist(CASES / "gatestress_extracted.sp"))
    listed = {(d.path, d.cell, d.model, d.drain, d.gate, d.source, d.bulk) for d in found}
    assert listed == {
        ("xbuf.x0", "buffer", "sg13_hv_nmos", "xbuf.a_120_340#", "in", "0", "0"),
        ("xbuf.x1", "buffer", "sg13_hv_pmos", "out", "xbuf.a_120_340#", "vdd", "vdd"),
    }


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
# Stress over the record
# ----------------------------------------------------------------------

def test_stress_of_known_deck(known):
    found = stresses(devices(read_netlist(CASES / "gatestress_known.sp")), known)

    measured = {stress.device.path: stress for stress in found}
    assert measured.keys() == KNOWN_STRESS.keys()
    for path, (volts, pairs, when) in KNOWN_STRESS.items():
        stress = measured[path]
        assert stress.volts == pytest.approx(volts, abs=1e-6), path
        assert stress.pairs == pairs, path
        if isinstance(when, str):
            assert (stress.time, f"op{stress.point}") == (None, when), path
        else:
            assert stress.point is None, path
            assert stress.time == pytest.approx(when, abs=1e-9), path
    assert [stress.volts for stress in found] == sorted((s.volts for s in found), reverse=True)

    assert figures(report_lines(found)) == {"gate_over_count": "4", "gate_max_v": "3.6",
                                            "gate_max_below_v": "3.1", "gate_device_count": "10"}


def test_peak_during_ramp_is_counted(known):
    kick = [d for d in devices(read_netlist(CASES / "gatestress_known.sp")) if d.path == "xkick"]
    [stress] = stresses(kick, known)
    assert stress.volts == pytest.approx(3.45, abs=1e-6)
    assert stress.time == pytest.approx(4 * US, abs=1e-9)
    assert known.voltages["kick"][-1] == pytest.approx(1.0)
    assert figures(report_lines([stress]))["gate_over_count"] == "1"


def test_extracted_inner_net_stress(ngspice_run):
    raw = ngspice_run("gatestress_extracted.sp") / "gatestress_extracted.raw"
    found = stresses(devices(read_netlist(CASES / "gatestress_extracted.sp")), read_record(raw, points=1))

    assert [(s.device.path, s.pairs) for s in found] == [("xbuf.x1", ("gd",)), ("xbuf.x0", ("gd",))]
    assert found[0].volts == pytest.approx(3.6, abs=1e-4)
    assert found[1].volts == pytest.approx(3.4, abs=1e-4)
    assert found[0].time == pytest.approx(10 * US, abs=0.01 * US)


def test_brief_peak_between_long_steps():
    time = [0.0, 1.0, 1.001, 1.002, 5.0]
    found = stresses([device("xa", "0", "g", "0", "0")],
                     record(time, g=[0.0, 1.0, 3.5, 1.0, 1.0]))
    assert found[0].volts == pytest.approx(3.5) and found[0].time == pytest.approx(1.001)


def test_held_stress_is_dated_where_it_began():
    # The gate creeps up by 0.4 mV after it reached 3.6 V at 1 s
    found = stresses([device("xa", "0", "g", "0", "0")],
                     record([0.0, 1.0, 3.0, 5.0], g=[0.0, 3.6, 3.6002, 3.6004]))
    assert found[0].volts == pytest.approx(3.6004) and found[0].time == 1.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_pair_and_device_in_either_order(order):
    # xa peaks in gd at the second sample, xb in gs at the third
    time = [0.0, 1.0, 2.0]
    waves = {"d1": [0.4, 0.4, 0.4], "g1": [1.0, 3.0, 1.0], "s1": [1.0, 1.0, 1.0],
             "d2": [2.9, 2.9, 2.9], "g2": [2.0, 3.0, 3.5], "s2": [0.1, 0.1, 0.1]}
    pair = [device("xa", "d1", "g1", "s1", "s1"), device("xb", "d2", "g2", "s2", "d2")]
    found = stresses([pair[index] for index in order], record(time, **waves))

    assert [stress.device.path for stress in found] == ["xb", "xa"]
    assert found[0].volts == pytest.approx(3.4) and found[0].pairs == ("gs",) and found[0].time == 2.0
    assert found[1].volts == pytest.approx(2.6) and found[1].pairs == ("gd",) and found[1].time == 1.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_operating_point_and_transient_in_either_order(order):
    # The first sample is an operating point. xa peaks there, xb in the transient.
    waves = {"ga": [3.4, 1.0, 1.0], "gb": [1.0, 1.0, 3.35]}
    pair = [device("xa", "0", "ga", "0", "0"), device("xb", "0", "gb", "0", "0")]
    found = stresses([pair[index] for index in order], record([0.0, 1.0], points=1, **waves))

    assert [(s.device.path, s.point, s.time) for s in found] == [("xa", 1, None), ("xb", None, 1.0)]
    assert figures(report_lines(found))["gate_over_count"] == "2"


def test_count_above_rating_only():
    waves = {"g1": [0.0, 3.6], "g2": [0.0, 3.3], "g3": [3.25, 0.0], "g4": [0.0, 3.31]}
    found = stresses([device(f"x{n}", "0", f"g{n}", "0", "0") for n in range(1, 5)], record([0.0, 1.0], **waves))
    result = figures(report_lines(found))
    assert result["gate_over_count"] == "2"
    assert result["gate_max_v"] == "3.6"
    assert result["gate_max_below_v"] == "3.25"


def test_missing_net_fails():
    with pytest.raises(RawFileError, match="net s1 of xa is missing"):
        stresses([device("xa", "d1", "g1", "s1", "0")], record([0.0, 1.0], d1=[1.0, 1.0], g1=[2.0, 2.0]))


def test_device_on_net_never_simulated_fails(tmp_path, known):
    deck = tmp_path / "gatestress_known.sp"
    deck.write_text((CASES / "gatestress_known.sp").read_text()
                    .replace(".control", "xstray nowhere vdd 0 0 sg13_hv_nmos\n\n.control"))
    (tmp_path / "gatestress_standins.inc").write_text((CASES / "gatestress_standins.inc").read_text())
    with pytest.raises(RawFileError, match="net nowhere of xstray is missing"):
        stresses(devices(read_netlist(deck)), known)


# ----------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------

def test_node_missing_from_raw_file_fails(tmp_path, known):
    vectors = {"time": known.time}
    vectors.update({f"v({net})": wave[known.points:] for net, wave in known.voltages.items() if net != "xtop.mid"})
    path = write_ngspice_raw(tmp_path / "short.raw", vectors)
    with pytest.raises(RawFileError, match="net xtop.mid of xtop.xinv1.xp is missing"):
        stresses(devices(read_netlist(CASES / "gatestress_known.sp")), read_record(path))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_record(tmp_path / "absent.raw")


def test_garbled_raw_file_fails():
    with pytest.raises(RawFileError, match="garbled|transient"):
        read_record(CASES / "garbled_record.txt")


def test_truncated_raw_file_fails(tmp_path, ngspice_run):
    whole = (ngspice_run("gatestress_known.sp") / "gatestress_known.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(whole[: len(whole) - 5000])
    with pytest.raises(RawFileError):
        read_record(path)


def test_operating_point_alone_fails(tmp_path):
    path = write_ngspice_raw(tmp_path / "op.raw", {"v(a)": [1.0]}, plotname="Operating Point")
    with pytest.raises(RawFileError, match="0 transient plots"):
        read_record(path)


def test_wrong_count_of_operating_points_fails(ngspice_run):
    raw = ngspice_run("gatestress_known.sp") / "gatestress_known.raw"
    with pytest.raises(RawFileError, match="2 operating-point plots in raw file, expected 3"):
        read_record(raw, points=3)


def test_time_running_back_fails(tmp_path):
    path = write_ngspice_raw(tmp_path / "back.raw", {"time": [0.0, 2e-9, 1e-9], "v(a)": [1.0, 1.0, 1.0]})
    with pytest.raises(RawFileError, match="not a rising sequence"):
        read_record(path)


def test_non_finite_wave_fails(tmp_path):
    path = write_ngspice_raw(tmp_path / "nan.raw", {"time": [0.0, 1e-9], "v(a)": [1.0, float("nan")]})
    with pytest.raises(RawFileError, match="v\\(a\\)"):
        read_record(path)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def test_command_prints_every_device(ngspice_run, command, figures_of):
    raw = ngspice_run("gatestress_known.sp") / "gatestress_known.raw"
    result = command("lardiff.gatestress", raw, CASES / "gatestress_known.sp", "--points", 2)

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    table = [line for line in lines if " = " not in line]
    assert len(table) == 1 + len(KNOWN_STRESS)
    assert table[1].split() == ["xlone", "top", "sg13_hv_pmos", "gs", "3.6000", "10.0000"]
    assert table[3].split() == ["xhold", "top", "sg13_hv_nmos", "gs,gd,gb", "3.5000", "op2"]
    assert figures_of("\n".join(line for line in lines if " = " in line))["gate_over_count"] == 4


def test_command_fails_on_garbled_netlist(tmp_path, ngspice_run, command):
    raw = ngspice_run("gatestress_known.sp") / "gatestress_known.raw"
    deck = write_deck(tmp_path, "xm1 d g sg13_hv_nmos\n")
    result = command("lardiff.gatestress", raw, deck)

    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "has 2 nets" in result.stderr


def test_command_fails_on_missing_raw_file(tmp_path, command):
    result = command("lardiff.gatestress", tmp_path / "absent.raw", CASES / "gatestress_known.sp")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no such raw file" in result.stderr
