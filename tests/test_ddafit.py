# ======================================================================
# test_ddafit.py  Open-DDA sweep reader and Taylor fit
# ======================================================================

import dataclasses
import math
import struct

import numpy as np
import pytest

from conftest import CASES
from lardiff.ddafit import HEADER, fit, main, read_sweep, taylor
from lardiff.errors import DdaFitError

# Coefficients of the synthetic sweep
I0  = 4e-6
G   = 10e-6
A2  = 0.1
A4  = 0.005
A6  = 8e-4
B2  = -2e-9
B4  = 0.4e-9

VERR_STEPS = (-40e-3, -20e-3, 0.0, 20e-3, 40e-3)


# ----------------------------------------------------------------------
# Synthetic sweeps
# ----------------------------------------------------------------------

def sweep_grid(verr_steps=VERR_STEPS, vod_step=0.02, vod_end=1.2):
    count = round(vod_end / vod_step)
    vod = np.arange(-count, count + 1) * vod_step
    return np.tile(vod, len(verr_steps)), np.repeat(verr_steps, len(vod))


def polynomial(vod, verr, i0=I0, g=G, a2=A2, a4=A4, a6=A6, b2=B2, b4=B4):
    v2 = vod ** 2
    return i0 + b2 * v2 + b4 * v2 ** 2 + g * verr * (1 - a2 * v2 - a4 * v2 ** 2 - a6 * v2 ** 3)


def square_law_pairs(vod, verr, k, vov):
    """Sum of the paper's equations (2a) and (2b) for a matched DDA."""
    def half(difference):
        return k * vov ** 2 + k / 2 * difference * np.sqrt(4 * vov ** 2 - difference ** 2)
    return half(verr + vod / 2) + half(verr - vod / 2)


def write_sweep(path, vod, verr, current):
    """Write a sweep in the column format of ngspice's wrdata."""
    lines = ["".join(f" {name:<19}" for name in HEADER)]
    lines += [f"{v: .12e} {e: .12e} {i: .12e} " for v, e, i in zip(vod, verr, current)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def sweep_file(tmp_path):
    def make(name="ddasweep.txt", current=polynomial, **grid):
        vod, verr = sweep_grid(**grid)
        return write_sweep(tmp_path / name, vod, verr, current(vod, verr))
    return make


# ----------------------------------------------------------------------
# Known coefficients
# ----------------------------------------------------------------------

def test_polynomial_recovered(sweep_file):
    result = fit(*read_sweep(sweep_file()))
    for name, value in (("i0", I0), ("g", G), ("a2", A2), ("a4", A4), ("a6", A6), ("b2", B2), ("b4", B4)):
        assert getattr(result, name) == pytest.approx(value, rel=1e-3), name
    assert abs(result.b6) < 1e-3 * abs(B4)
    assert result.residual_max < 1e-15
    assert result.points == 605
    assert result.vod_max == pytest.approx(1.2)


def test_taylor_terms():
    # (6a) to (6c) at Verr = 0 combine into a4 = 5/18 a2^2 and a6 = 7/54 a2^3
    vov, a4, a6 = taylor(A2)
    assert vov == pytest.approx(math.sqrt(3 / 3.2), rel=1e-12)
    assert a4 == pytest.approx(5 / 18 * A2 ** 2, rel=1e-12)
    assert a6 == pytest.approx(7 / 54 * A2 ** 3, rel=1e-12)


def test_fit_reports_taylor_of_its_own_a2(sweep_file):
    result = fit(*read_sweep(sweep_file()))
    assert (result.vov_eq, result.a4_taylor, result.a6_taylor) == pytest.approx(taylor(result.a2), rel=1e-12)


def test_square_law_pair_gives_its_overdrive():
    k, vov = 50e-6, 1.0
    vod, verr = sweep_grid()
    result = fit(vod, verr, square_law_pairs(vod, verr, k, vov))
    assert result.g == pytest.approx(2 * k * vov, rel=1e-3)
    assert result.vov_eq == pytest.approx(vov, rel=1e-3)
    assert result.a4 == pytest.approx(result.a4_taylor, rel=0.01)
    assert abs(result.b2) < 1e-15


@pytest.mark.parametrize("largest, smallest", [(5e-9, -2e-9), (-2e-9, 5e-9)])
def test_residual_figures_either_order(largest, smallest):
    vod, verr = sweep_grid()
    current = polynomial(vod, verr)

    # A term odd in Vod is orthogonal to every term of the fit, so it stays
    # in the residual whole.
    bump = np.zeros_like(current)
    for level, size in ((-20e-3, largest), (40e-3, smallest)):
        bump[np.isclose(verr, level) & np.isclose(vod, 0.5)] = size
        bump[np.isclose(verr, level) & np.isclose(vod, -0.5)] = -size
    result = fit(vod, verr, current + bump)
    assert result.residual_max == pytest.approx(5e-9, rel=1e-6)
    assert result.residual_rms == pytest.approx(math.sqrt(2 * (25 + 4) / len(vod)) * 1e-9, rel=1e-6)
    assert result.a2 == pytest.approx(A2, rel=1e-6)


def test_vod_span_leaves_out_outer_points():
    vod, verr = sweep_grid()
    current = polynomial(vod, verr)
    current[np.abs(vod) > 0.8 + 1e-9] += 30e-9
    whole = fit(vod, verr, current)
    inner = fit(vod, verr, current, vod_max=0.8)
    assert whole.residual_max > 1e-9
    assert inner.a2 == pytest.approx(A2, rel=1e-3)
    assert inner.b2 == pytest.approx(B2, rel=1e-3)
    assert inner.vod_max == pytest.approx(0.8)
    assert inner.points == 5 * 81


# ----------------------------------------------------------------------
# Slips that the fit must show
# ----------------------------------------------------------------------

def test_negated_g_fails(sweep_file):
    path = sweep_file(current=lambda vod, verr: polynomial(vod, verr, g=-G))
    with pytest.raises(DdaFitError, match="G = -10 uS is not positive"):
        fit(*read_sweep(path))


def test_negated_a2_fails(sweep_file):
    path = sweep_file(current=lambda vod, verr: polynomial(vod, verr, a2=-A2))
    with pytest.raises(DdaFitError, match="a2 = -0.1 /V"):
        fit(*read_sweep(path))


def test_vod_scaled_by_two_is_seen(sweep_file):
    vod, verr, current = read_sweep(sweep_file())
    result = fit(2 * vod, verr, current)
    assert result.a2 == pytest.approx(A2 / 4, rel=1e-3)
    assert result.b2 == pytest.approx(B2 / 4, rel=1e-3)
    assert result.vov_eq == pytest.approx(2 * taylor(A2)[0], rel=1e-3)
    assert result.a2 != pytest.approx(A2, rel=0.5)


# ----------------------------------------------------------------------
# Inputs that cannot be fitted
# ----------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(DdaFitError, match="no such sweep file"):
        read_sweep(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "ddasweep.txt"
    path.write_text("")
    with pytest.raises(DdaFitError, match="empty"):
        read_sweep(path)


def test_header_without_data_fails(tmp_path):
    path = write_sweep(tmp_path / "ddasweep.txt", [], [], [])
    with pytest.raises(DdaFitError, match="no data"):
        read_sweep(path)


def test_wrong_header_fails(sweep_file):
    path = sweep_file()
    lines = path.read_text().splitlines()
    lines[0] = "v-sweep verr_v idr_a"
    path.write_text("\n".join(lines))
    with pytest.raises(DdaFitError, match="line 1 should be the header"):
        read_sweep(path)


@pytest.mark.parametrize("line, message", [
    ("-1.0e-01 -4.0e-02", "line 100 has 2 fields instead of 3"),
    ("-1.0e-01 -4.0e-02 3.9e-07 1.0", "line 100 has 4 fields"),
    ("-1.0e-01 -4.0e-02 3.9e-07x", "line 100 is not numeric"),
    ("-1.0e-01 -4.0e-02 nan", "line 100 holds a non-finite value"),
])
def test_garbled_line_fails(sweep_file, line, message):
    path = sweep_file()
    lines = path.read_text().splitlines()
    lines[99] = line
    path.write_text("\n".join(lines))
    with pytest.raises(DdaFitError, match=message):
        read_sweep(path)


def test_cut_off_run_fails():
    with pytest.raises(DdaFitError, match="line 10 has 2 fields"):
        read_sweep(CASES / "ddasweep_truncated.txt")


def test_single_verr_fails(sweep_file):
    path = sweep_file(verr_steps=(0.0,))
    with pytest.raises(DdaFitError, match="1 Verr value"):
        read_sweep(path)


def test_two_verr_values_fail(sweep_file):
    with pytest.raises(DdaFitError, match="2 Verr value"):
        read_sweep(sweep_file(verr_steps=(-20e-3, 20e-3)))


def test_short_vod_sweep_fails(sweep_file):
    path = sweep_file(vod_step=0.2)
    with pytest.raises(DdaFitError, match="13 Vod points"):
        read_sweep(path)


def test_narrow_span_fails():
    vod, verr = sweep_grid()
    with pytest.raises(DdaFitError, match="Vod points"):
        fit(vod, verr, polynomial(vod, verr), vod_max=0.1)


def test_unequal_arrays_fail():
    vod, verr = sweep_grid()
    with pytest.raises(DdaFitError, match="idr_a has 604 points"):
        fit(vod, verr, polynomial(vod, verr)[:-1])


def test_result_is_frozen(sweep_file):
    result = fit(*read_sweep(sweep_file()))
    with pytest.raises(dataclasses.FrozenInstanceError):
        result.a2 = 0.0


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_prints_figures(sweep_file, command, figures_of):
    result = command("lardiff.ddafit", sweep_file())
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["i0_ua", "g_us", "a2", "a4", "a6", "b2_na_per_v2", "b4", "b6", "vov_eq_v",
                             "a4_taylor", "a6_taylor", "residual_rms_na", "residual_max_na"]
    assert figures["i0_ua"] == pytest.approx(4.0, rel=1e-3)
    assert figures["g_us"] == pytest.approx(10.0, rel=1e-3)
    assert figures["a2"] == pytest.approx(A2, rel=1e-3)
    assert figures["b2_na_per_v2"] == pytest.approx(-2.0, rel=1e-3)
    assert figures["b4"] == pytest.approx(B4, rel=1e-3)


def test_command_fails_on_garbled_file(command):
    result = command("lardiff.ddafit", CASES / "ddasweep_truncated.txt")
    assert result.returncode != 0
    assert "line 10" in result.stderr
    assert result.stdout == ""


def test_command_fails_on_negated_g(sweep_file):
    path = sweep_file(current=lambda vod, verr: polynomial(vod, verr, g=-G))
    assert main([str(path)]) == 1


def test_command_draws_png(sweep_file, tmp_path):
    picture = tmp_path / "ddasweep.png"
    assert main([str(sweep_file()), "--png", str(picture), "--label", "synthetic"]) == 0
    data = picture.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", data[16:24]) == (640, 400)
    assert len(data) < 80_000


def test_command_fails_on_unwritable_png(sweep_file, tmp_path):
    assert main([str(sweep_file()), "--png", str(tmp_path / "absent" / "ddasweep.png")]) == 1
