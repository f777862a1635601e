# ======================================================================
# test_modelbench.py  File helpers of the model bench
# ======================================================================

import math
import re

import numpy as np
import pytest

from conftest import CASES
from lardiff.errors import ModelFitError
from lardiff.harmonics import ToneFigures
from lardiff.modelbench import (DDA_PERIODS, DDA_TONES, FAILURE, SHORT_PERIODS, SHORT_POINTS,
                                 SHORT_SETTLE, SUMMARY, TONES, comparison, corner_params, read_columns,
                                 read_named, read_static, sense_commands, static_2f, subcircuits, summary,
                                 tone_commands, without_blocks)
from lardiff.modelfit import bandwidth

# tests/cases/modelbench_wrdata.sp wrote both files, and modelbench_named.sp
# the named one, with ngspice-45
AC_FILE      = CASES / "modelbench_ac.txt"
STATIC_FILE  = CASES / "modelbench_static.txt"
NAMED_FILE   = CASES / "modelbench_named.txt"
NAMED        = ("vin_v", "upper_v", "lower_v")
CELLS        = CASES / "modelbench_cells.spice"

POLE          = 1 / (2 * math.pi * 1e3 * 159.154943091895e-12)
STATIC_STEPS  = 7


def lines_of(path):
    return path.read_text().splitlines()


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------
# wrdata columns
# ----------------------------------------------------------------------

def test_columns_read_in_order():
    freq, (out, drop) = read_columns(AC_FILE, 2)
    np.testing.assert_allclose(freq, np.logspace(3, 9, 13), rtol=1e-11)
    s = 1j * freq / POLE
    np.testing.assert_allclose(out, 1 / (1 + s), rtol=1e-9)
    np.testing.assert_allclose(drop, s / (1 + s), rtol=1e-9)


@pytest.mark.parametrize("columns", [1, 3])
def test_wrong_column_count_fails(columns):
    with pytest.raises(ModelFitError, match=f"expected {columns} complex columns"):
        read_columns(AC_FILE, columns)


@pytest.mark.parametrize("line", [
    " 1.000000000000e+05  9.900990099010e-01 -9.900990099010e-02  1.000000000000e+05  9.9x",
    " 1.000000000000e+05  9.900990099010e-01 -9.900990099010e-02  1.000000000000e+05",
], ids=["not_numeric", "truncated"])
def test_garbled_line_fails(tmp_path, line):
    lines = lines_of(AC_FILE)
    lines[4] = line
    path = write_lines(tmp_path / "closed.txt", lines)
    with pytest.raises(ModelFitError, match="unreadable"):
        read_columns(path, 2)


def test_short_file_fails(tmp_path):
    path = write_lines(tmp_path / "closed.txt", lines_of(AC_FILE)[:7])
    with pytest.raises(ModelFitError, match="expected 2 complex columns"):
        read_columns(path, 2)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_empty_file_fails(tmp_path):
    path = tmp_path / "closed.txt"
    path.write_text("")
    with pytest.raises(ModelFitError):
        read_columns(path, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelFitError, match="not written"):
        read_columns(tmp_path / "closed.txt", 1)


def test_nan_reaches_the_fit_and_fails(tmp_path):
    # loadtxt accepts nan, so the fit is the step that must refuse it.
    lines = lines_of(AC_FILE)
    fields = lines[4].split()
    fields[1] = "nan"
    lines[4] = " ".join(fields)
    freq, (out, _) = read_columns(write_lines(tmp_path / "closed.txt", lines), 2)
    with pytest.raises(ModelFitError, match="non-finite"):
        bandwidth(freq, out)


# ----------------------------------------------------------------------
# Static sweep
# ----------------------------------------------------------------------

def test_static_read_in_order():
    vod, vid = read_static(STATIC_FILE, STATIC_STEPS)
    sweep = np.linspace(-0.3, 0.3, STATIC_STEPS)
    np.testing.assert_allclose(vod, 0.75 * sweep, atol=1e-15)
    np.testing.assert_allclose(vid, 0.5 * sweep, atol=1e-15)


@pytest.mark.parametrize("steps", [STATIC_STEPS - 1, STATIC_STEPS + 1])
def test_static_wrong_step_count_fails(steps):
    with pytest.raises(ModelFitError, match=f"expected {steps} rows of 4 columns"):
        read_static(STATIC_FILE, steps)


def test_static_wrong_columns_fail():
    with pytest.raises(ModelFitError, match="rows of 4 columns, got \\(13, 6\\)"):
        read_static(AC_FILE, 13)


def test_static_garbled_line_fails(tmp_path):
    lines = lines_of(STATIC_FILE)
    lines[2] = lines[2].replace("e-02", "e-0x", 1)
    path = write_lines(tmp_path / "static.txt", lines)
    with pytest.raises(ModelFitError, match="unreadable"):
        read_static(path, STATIC_STEPS)


def test_static_missing_file_fails(tmp_path):
    with pytest.raises(ModelFitError, match="not written"):
        read_static(tmp_path / "static.txt", STATIC_STEPS)


# ----------------------------------------------------------------------
# Named columns
# ----------------------------------------------------------------------

def test_named_columns_read_in_order():
    vin, upper, lower = read_named(NAMED_FILE, NAMED)
    np.testing.assert_allclose(vin, np.linspace(-0.3, 0.3, 7), atol=1e-15)
    np.testing.assert_allclose(upper, 0.75 * vin, atol=1e-15)
    np.testing.assert_allclose(lower, 0.5 * vin, atol=1e-15)


@pytest.mark.parametrize("names", [
    ("vin_v", "lower_v", "upper_v"),
    ("vin_v", "upper_v"),
    ("vin_v", "upper_v", "lower_v", "extra_v"),
], ids=["swapped", "one_short", "one_extra"])
def test_other_column_names_fail(names):
    with pytest.raises(ModelFitError, match="should name the columns"):
        read_named(NAMED_FILE, names)


def test_named_file_without_header_fails(tmp_path):
    path = write_lines(tmp_path / "sweep.txt", lines_of(NAMED_FILE)[1:])
    with pytest.raises(ModelFitError, match="should name the columns"):
        read_named(path, NAMED)


@pytest.mark.parametrize("line", [
    "-1.000000000000e-01 -7.500000000000e-02 -5.0000x0000000e-02",
    "-1.000000000000e-01 -7.500000000000e-02",
], ids=["not_numeric", "truncated"])
def test_garbled_named_line_fails(tmp_path, line):
    lines = lines_of(NAMED_FILE)
    lines[3] = line
    with pytest.raises(ModelFitError, match="unreadable"):
        read_named(write_lines(tmp_path / "sweep.txt", lines), NAMED)


def test_named_file_with_one_row_fails(tmp_path):
    path = write_lines(tmp_path / "sweep.txt", lines_of(NAMED_FILE)[:2])
    with pytest.raises(ModelFitError, match="expected rows of 3 columns"):
        read_named(path, NAMED)


def test_missing_named_file_fails(tmp_path):
    with pytest.raises(ModelFitError, match="not written"):
        read_named(tmp_path / "sweep.txt", NAMED)


# ----------------------------------------------------------------------
# Tones and comparison
# ----------------------------------------------------------------------

def test_tone_runs_hold_whole_periods():
    text = tone_commands("model_", 1000)
    for f0 in TONES:
        step = 1 / (f0 * 1000)
        stop = (SHORT_SETTLE + SHORT_PERIODS) / f0
        assert f"alter @vip[sin] = [ $&vicm $&amp {f0:.8g} 0 0 0 ]" in text
        assert f"alter @vin[sin] = [ $&vicm $&amp {f0:.8g} 0 0 180 ]" in text
        assert f"tran {step:.6g} {stop:.6g} 0 {step:.6g}" in text
        assert f"write model_tone_{f0 / 1e3:g}k.raw" in text


def test_sense_runs_rest_the_inputs_and_drive_the_gates_apart():
    text = sense_commands()
    assert "alter @vip[sin] = [ $&vicm 0 " in text
    assert "alter @vin[sin] = [ $&vicm 0 " in text
    for f0 in (30e3, 300e3):
        assert f"alter @vcmp[sin] = [ 0 0.4 {f0:.8g} 0 0 180 ]" in text
        assert f"alter @vcmn[sin] = [ 0 0.4 {f0:.8g} 0 0 0 ]" in text
        assert f"wrdata sense_{f0 / 1e3:g}k.txt sense_v voc_v" in text


def test_sense_runs_hold_whole_periods():
    # a step written to too few digits leaves a period short of a whole
    # number of steps, which tone_phasors refuses
    text = sense_commands()
    for f0, _ in DDA_TONES:
        steps = re.findall(rf"alter @vcmn\[sin\] = \[ 0 0.4 {f0:.8g} 0 0 0 \]\ntran (\S+) (\S+) 0 (\S+)",
                           text)
        assert len(steps) == 1
        step, stop, again = (float(value) for value in steps[0])
        assert step == again
        assert 1 / (f0 * step) == pytest.approx(SHORT_POINTS, rel=1e-9)
        assert stop * f0 == pytest.approx(SHORT_SETTLE + DDA_PERIODS, rel=1e-9)


def test_charge_is_fitted_off_the_judged_tones():
    # the sense-gate tones and their products at 2f and 4f fall on no
    # judged tone and on no judged tone's 2f
    judged = {f0 for f0 in TONES} | {2 * f0 for f0 in TONES}
    for f0, name in DDA_TONES:
        assert name == f"ddatone_{f0 / 1e3:g}k.txt"
        for harmonic in (1, 2, 4):
            assert all(abs(harmonic * f0 - f) > 0.05 * f for f in judged)


def tones(hd3, voc):
    return {f0: ToneFigures(gain=2.0, hd3_dbc=h, voc_f_mv=0.1, voc_2f_mv=v)
            for f0, h, v in zip(TONES, hd3, voc)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_comparison_picks_the_largest_errors(order):
    sets = [tones((-93.7, -84.4, -61.7), (0.225, 0.381, 0.726)),
            tones((-92.9, -85.0, -62.1), (0.245, 0.432, 0.893))]
    model, transistors = sets[order[0]], sets[order[1]]
    figures = comparison(model, transistors)
    assert figures["hd3_50k_dbc"] == model[50e3].hd3_dbc
    assert figures["hd3_200k_transistors_dbc"] == transistors[200e3].hd3_dbc
    assert figures["voc_2f_100k_transistors_mv"] == transistors[100e3].voc_2f_mv
    assert figures["hd3_err_db"] == pytest.approx(0.8, abs=1e-9)
    worst = max(abs(model[f0].voc_2f_mv - transistors[f0].voc_2f_mv) / transistors[f0].voc_2f_mv
                for f0 in TONES)
    assert figures["voc2f_err_pct"] == pytest.approx(100 * worst, rel=1e-12)
    assert worst == pytest.approx(0.167 / (0.726, 0.893)[order[1]], rel=1e-9)


def test_comparison_with_a_tone_missing_fails():
    model = tones((-93.7, -84.4, -61.7), (0.225, 0.381, 0.726))
    transistors = tones((-92.9, -85.0, -62.1), (0.245, 0.432, 0.893))
    del transistors[100e3]
    with pytest.raises(ModelFitError, match="not the same"):
        comparison(model, transistors)


class EvenTerms:
    b2, b4, b6 = -2.8e-9, 0.4e-9, -2.2e-9


def test_static_2f_of_the_sweeps_even_terms():
    # V^2 cos^2 = V^2 (1 + cos 2wt)/2, V^4 cos^4 = V^4 (3/8 + cos 2wt/2 + cos 4wt/8),
    # V^6 cos^6 = V^6 (10 + 15 cos 2wt + 6 cos 4wt + cos 6wt)/32
    time = np.arange(4000) / 4000
    vod = 0.8 * np.cos(2 * math.pi * time)
    current = EvenTerms.b2 * vod ** 2 + EvenTerms.b4 * vod ** 4 + EvenTerms.b6 * vod ** 6
    in_phase = 2 * np.mean(current * np.cos(4 * math.pi * time))
    assert static_2f(EvenTerms, 0.8) == pytest.approx(in_phase, rel=1e-9)


def test_subcircuits_listed(tmp_path):
    assert {"core", "bias", "fbnet", "corebias"} <= subcircuits(CELLS)
    assert "ota" not in subcircuits(CELLS)


# ----------------------------------------------------------------------
# Block removal
# ----------------------------------------------------------------------

def block(lines, name):
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(k for k, line in enumerate(lines) if line.lower().startswith(f".ends {name}"))
    return start, end


def without(lines, *names):
    for name in names:
        start, end = block(lines, name)
        lines = lines[:start] + lines[end + 1:]
    return lines


def test_blocks_left_out(tmp_path):
    lines = lines_of(CELLS)
    target = tmp_path / "model_cells.spice"
    headers = without_blocks(CELLS, target)
    assert lines_of(target) == without(lines, "core", "bias")
    assert headers == {"core": lines[block(lines, "core")[0]], "bias": lines[block(lines, "bias")[0]]}


def test_other_subcircuits_kept(tmp_path):
    target = tmp_path / "model_cells.spice"
    without_blocks(CELLS, target)
    text = target.read_text()
    for line in (".subckt fbnet", ".ends fbnet", ".subckt corebias", ".ends corebias",
                 "R0 VDD VBN 100k"):
        assert line in text
    for line in (".subckt core ", ".ends core\n", "+ l=10u", "X0 OUTN VBNS",
                 ".subckt bias", "R0 IREF VBN 1k"):
        assert line not in text


def test_core_alone_left_out(tmp_path):
    netlist = write_lines(tmp_path / "cells.spice", without(lines_of(CELLS), "bias"))
    target = tmp_path / "model_cells.spice"
    headers = without_blocks(netlist, target, names=("core",))
    assert set(headers) == {"core"}
    assert lines_of(target) == without(lines_of(CELLS), "bias", "core")


def test_upper_case_core_left_out(tmp_path):
    lines = lines_of(CELLS)
    start, end = block(lines, "core")
    upper = lines[:start] + [line.upper() for line in lines[start:end + 1]] + lines[end + 1:]
    target = tmp_path / "model_cells.spice"
    headers = without_blocks(write_lines(tmp_path / "cells.spice", upper), target)
    assert lines_of(target) == without(lines, "core", "bias")
    assert headers["core"] == upper[start]


def test_continued_subckt_line_keeps_every_port(tmp_path):
    # A netlister may wrap a long port list onto + lines, and the stand-in
    # written from the header must still have every port.
    lines = lines_of(CELLS)
    start, _ = block(lines, "core")
    ports = lines[start].split()[2:]
    wrapped = lines[:start] + [".subckt core " + " ".join(ports[:9]), "+ " + " ".join(ports[9:])]
    netlist = write_lines(tmp_path / "cells.spice", wrapped + lines[start + 1:])
    headers = without_blocks(netlist, tmp_path / "model_cells.spice")
    assert [word for word in headers["core"].split() if word != "+"][2:] == ports


@pytest.mark.parametrize("name", ["core", "bias"])
def test_netlist_without_block_fails(tmp_path, name):
    netlist = write_lines(tmp_path / "cells.spice", without(lines_of(CELLS), name))
    target = tmp_path / "model_cells.spice"
    with pytest.raises(ModelFitError, match=f"no complete subcircuit {name}"):
        without_blocks(netlist, target)
    assert not target.exists()


def test_unterminated_block_fails(tmp_path):
    lines = lines_of(CELLS)
    start, _ = block(lines, "bias")
    netlist = write_lines(tmp_path / "cells.spice", lines[:start + 2])
    target = tmp_path / "model_cells.spice"
    with pytest.raises(ModelFitError, match="no complete subcircuit bias"):
        without_blocks(netlist, target)
    assert not target.exists()


def test_core_without_ends_before_next_subcircuit_fails(tmp_path):
    # Without its .ends the core would run on to the .ends of corebias, and
    # the copy would lose corebias without a word.
    lines = lines_of(CELLS)
    _, end = block(lines, "core")
    netlist = write_lines(tmp_path / "cells.spice", lines[:end] + lines[end + 1:])
    target = tmp_path / "model_cells.spice"
    with pytest.raises(ModelFitError, match="no complete subcircuit"):
        without_blocks(netlist, target)
    assert not target.exists()


# ----------------------------------------------------------------------
# Corner header and ngspice log
# ----------------------------------------------------------------------

def test_corner_params_taken_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_ss\n.temp 85\n.param vdd=3.0\n.param mode=0.0\n")
    assert corner_params(header) == ".param vdd=3.0\n.param mode=0.0"


def test_header_without_mode_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=3.0\n")
    with pytest.raises(ModelFitError, match="no mode"):
        corner_params(header)


@pytest.mark.parametrize("log, failed", [
    ("Note: Simulation executed from .control section\n", False),
    ("the reltol error margin is kept\n", False),
    ("Error: RHS \"k + 1\" invalid\n", True),
    ("op done\n  error: no such vector\n", True),
    ("tran simulation(s) aborted\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 2e-10\n", True),
])
def test_failed_run_recognised(log, failed):
    assert bool(FAILURE.search(log)) is failed


# ----------------------------------------------------------------------
# Summary of a run
# ----------------------------------------------------------------------

def write_model_run(folder, figures):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_summary_lists_every_corner(tmp_path):
    figures = {name: 1.5 for name in SUMMARY}
    write_model_run(tmp_path / "spec" / "model" / "tt_mode_1", figures)
    write_model_run(tmp_path / "spec" / "model" / "ss_hot_mode_0", {**figures, "bw_err_pct": 7.25})
    table = summary(tmp_path).splitlines()
    assert table[0] == "| Figure | ss_hot, mode 0 | tt, mode 1 |"
    assert "| bw_err_pct | 7.25 | 1.5 |" in table


def test_summary_with_a_figure_missing_fails(tmp_path):
    figures = {name: 1.5 for name in SUMMARY if name != "sfdr_db"}
    write_model_run(tmp_path / "spec" / "model" / "tt_mode_1", figures)
    with pytest.raises(ModelFitError, match="sfdr_db"):
        summary(tmp_path)


def test_summary_without_runs_fails(tmp_path):
    with pytest.raises(ModelFitError, match="no model bench runs"):
        summary(tmp_path)
