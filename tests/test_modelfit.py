# ======================================================================
# test_modelfit.py  Behavioural model fits on known responses
# ======================================================================

import math

import numpy as np
import pytest

from lardiff.errors import ModelFitError
from lardiff.modelfit import (OpenLoop, bandwidth, error_pct, input_port, open_loop, parallel_rc,
                              phase_margin, pole_zero, shunt, static_cubic, thevenin)

# Sweep of the model bench, ac dec 40 1k 1g
FREQ = np.logspace(3, 9, 241)

# Open loop of the synthetic OTA
A0   = 2e4
FP1  = 3e3
FP2  = 120e6
FZ   = 200e6

# Output and summing-node ports
ROUT  = 860.0
COUT  = 660e-15
GIN   = 2e-6
CIN   = 173e-15
CR    = -7e-15

# Static transfer, vid = v0 + vod/A + c2 vod^2 + c3 vod^3
V0  = 12e-6
C2  = 5e-6
C3  = 2.8e-6

MINUS_3DB = 20 * math.log10(1 / math.sqrt(2))


# ----------------------------------------------------------------------
# Known responses
# ----------------------------------------------------------------------

def open_loop_response(fz=FZ, freq=FREQ):
    return pole_zero(freq, OpenLoop(a0=A0, fp1=FP1, fp2=FP2, fz=fz, f_ref=0.0))


def poles(freq, gain, *frequencies):
    response = gain * np.ones(len(freq), dtype=complex)
    for pole in frequencies:
        response /= 1 + 1j * freq / pole
    return response


def two_pole_crossing(p1, p2, ratio):
    """Frequency where (1 + f^2/p1^2)(1 + f^2/p2^2) equals ratio."""
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    return math.sqrt((-b + math.sqrt(b * b + 4 * a * (ratio - 1))) / (2 * a))


def loop_with_crossover(crossover, *frequencies):
    """Loop gain of the given poles scaled to cross unity at crossover."""
    gain = math.prod(math.hypot(1, crossover / pole) for pole in frequencies)
    margin = 180 - sum(math.degrees(math.atan(crossover / pole)) for pole in frequencies)
    return poles(FREQ, gain, *frequencies), margin


def piecewise_db(corners):
    """Magnitude linear in dB against sweep index, so log-log interpolation is exact."""
    indices, levels = zip(*corners)
    return 10 ** (np.interp(np.arange(len(FREQ)), indices, levels) / 20)


def frequency_at(index):
    return 10 ** (3 + index / 40)


def excitations(seed=3):
    rng = np.random.default_rng(seed)
    return [rng.normal(size=len(FREQ)) + 1j * rng.normal(size=len(FREQ)) for _ in range(4)]


def twelve_digits(values):
    """Values as wrdata prints them with numdgt=12."""
    def rounded(x):
        return float(f"{x:.12e}")
    return np.array([complex(rounded(v.real), rounded(v.imag)) for v in values])


# ----------------------------------------------------------------------
# Open loop
# ----------------------------------------------------------------------

@pytest.mark.parametrize("fz", [FZ, -FZ], ids=["lhp_zero", "rhp_zero"])
def test_open_loop_recovered(fz):
    fit = open_loop(FREQ, open_loop_response(fz))
    assert fit.a0  == pytest.approx(A0,  rel=1e-3)
    assert fit.fp1 == pytest.approx(FP1, rel=1e-3)
    assert fit.fp2 == pytest.approx(FP2, rel=5e-3)
    assert fit.fz  == pytest.approx(fz,  rel=5e-3)


@pytest.mark.parametrize("fz", [FZ, -FZ], ids=["lhp_zero", "rhp_zero"])
def test_open_loop_matched_where_gain_is_three(fz):
    fit = open_loop(FREQ, open_loop_response(fz))
    truth = OpenLoop(a0=A0, fp1=FP1, fp2=FP2, fz=fz, f_ref=0.0)
    assert abs(pole_zero([fit.f_ref], truth)[0]) == pytest.approx(3.0, rel=1e-4)
    assert 10e6 < fit.f_ref < 30e6


def test_open_loop_fit_reproduces_response_at_crossover():
    fit = open_loop(FREQ, open_loop_response())
    measured = open_loop_response(freq=np.array([fit.f_ref]))[0]
    modelled = pole_zero([fit.f_ref], fit)[0]
    assert abs(modelled / measured - 1) < 1e-4


def test_negated_open_loop_fails():
    with pytest.raises(ModelFitError, match="wrong sign"):
        open_loop(FREQ, -open_loop_response())


def test_leading_open_loop_fails():
    with pytest.raises(ModelFitError):
        open_loop(FREQ, np.conj(open_loop_response()))


def test_open_loop_without_second_pole():
    response = pole_zero(FREQ, OpenLoop(a0=A0, fp1=FP1, fp2=math.inf, fz=400e6, f_ref=0.0))
    fit = open_loop(FREQ, response)
    assert fit.fp2 == math.inf
    assert fit.fz == pytest.approx(400e6, rel=1e-3)


def test_open_loop_that_stays_above_three_fails():
    band = FREQ[FREQ <= 1e6]
    with pytest.raises(ModelFitError, match="never falls through 3"):
        open_loop(band, open_loop_response(freq=band))


def test_open_loop_band_starting_near_crossover_fails():
    band = FREQ[FREQ >= 3e6]
    response = pole_zero(band, OpenLoop(a0=200.0, fp1=300e3, fp2=FP2, fz=FZ, f_ref=0.0))
    with pytest.raises(ModelFitError, match="no gain-bandwidth product"):
        open_loop(band, response)


def test_open_loop_sparse_around_crossover_fails():
    sparse = np.logspace(3, 9, 13)
    with pytest.raises(ModelFitError, match="fewer than 4 points"):
        open_loop(sparse, open_loop_response(freq=sparse))


# ----------------------------------------------------------------------
# Response checks
# ----------------------------------------------------------------------

def garbled(kind):
    freq, response = FREQ.copy(), open_loop_response()
    if kind == "reversed":
        return freq[::-1], response[::-1]
    if kind == "repeated":
        freq[100] = freq[99]
    elif kind == "zero_hz":
        freq[0] = 0.0
    elif kind == "nan_response":
        response[50] = complex(math.nan, 0)
    elif kind == "nan_frequency":
        freq[50] = math.nan
    elif kind == "short_response":
        response = response[:-1]
    elif kind == "seven_points":
        freq, response = freq[:7], response[:7]
    return freq, response


@pytest.mark.parametrize("kind, message", [
    ("reversed",       "strictly increasing"),
    ("repeated",       "strictly increasing"),
    ("zero_hz",        "positive"),
    ("nan_response",   "non-finite"),
    ("nan_frequency",  "non-finite"),
    ("short_response", "shape"),
    ("seven_points",   "at least 8"),
])
def test_garbled_response_fails(kind, message):
    freq, response = garbled(kind)
    with pytest.raises(ModelFitError, match=message):
        open_loop(freq, response)


# ----------------------------------------------------------------------
# Output port
# ----------------------------------------------------------------------

def output_impedance(freq=FREQ):
    return ROUT / (1 + 2j * math.pi * freq * ROUT * COUT)


def output_runs():
    gain, impedance = open_loop_response(), output_impedance()
    vi1, io1, vi2, io2 = excitations()
    return ((gain * vi1 - impedance * io1, vi1, io1),
            (gain * vi2 - impedance * io2, vi2, io2))


def test_thevenin_recovered():
    gain, impedance = thevenin(output_runs())
    np.testing.assert_allclose(gain, open_loop_response(), rtol=1e-9)
    np.testing.assert_allclose(impedance, output_impedance(), rtol=1e-9)


def test_thevenin_does_not_depend_on_run_order():
    first, second = output_runs()
    gain, impedance = thevenin((second, first))
    np.testing.assert_allclose(gain, open_loop_response(), rtol=1e-9)
    np.testing.assert_allclose(impedance, output_impedance(), rtol=1e-9)


def test_identical_output_runs_fail():
    first, _ = output_runs()
    with pytest.raises(ModelFitError, match="not independent"):
        thevenin((first, first))


def test_proportional_output_runs_fail():
    # The second run is the first scaled and rounded to the 12 decimals
    # that wrdata prints with numdgt=12.
    first, _ = output_runs()
    second = tuple(twelve_digits((0.7 - 1.3j) * vector) for vector in first)
    with pytest.raises(ModelFitError, match="not independent"):
        thevenin((first, second))


# ----------------------------------------------------------------------
# Input port
# ----------------------------------------------------------------------

def input_admittances(freq=FREQ):
    omega = 2 * math.pi * freq
    return GIN + 1j * omega * CIN, 1j * omega * CR


def input_runs():
    admittance, reverse = input_admittances()
    vi1, vo1, vi2, vo2 = excitations(seed=5)
    return ((admittance * vi1 + reverse * vo1, vi1, vo1),
            (admittance * vi2 + reverse * vo2, vi2, vo2))


def test_input_port_recovered():
    admittance, reverse = input_port(input_runs())
    expected_admittance, expected_reverse = input_admittances()
    np.testing.assert_allclose(admittance, expected_admittance, rtol=1e-9)
    np.testing.assert_allclose(reverse, expected_reverse, rtol=1e-9)


def test_identical_input_runs_fail():
    first, _ = input_runs()
    with pytest.raises(ModelFitError, match="not independent"):
        input_port((first, first))


def test_proportional_input_runs_fail():
    first, _ = input_runs()
    second = tuple(twelve_digits(3.0 * vector) for vector in first)
    with pytest.raises(ModelFitError, match="not independent"):
        input_port((first, second))


# ----------------------------------------------------------------------
# Parallel RC and shunt
# ----------------------------------------------------------------------

@pytest.mark.parametrize("f_ref", [19.8e6, 2.3e3, 410e6])
def test_parallel_rc_recovered(f_ref):
    rout, cout = parallel_rc(FREQ, output_impedance(), f_ref)
    assert rout == pytest.approx(ROUT, rel=1e-3)
    assert cout == pytest.approx(COUT, rel=1e-3)


def test_negative_output_resistance_fails():
    with pytest.raises(ModelFitError, match="no positive real part"):
        parallel_rc(FREQ, -output_impedance(), 19.8e6)


@pytest.mark.parametrize("f_ref", [500.0, 2e9])
def test_parallel_rc_outside_band_fails(f_ref):
    with pytest.raises(ModelFitError, match="outside the swept band"):
        parallel_rc(FREQ, output_impedance(), f_ref)


def test_shunt_recovered():
    admittance, reverse = input_admittances()
    capacitance, conductance = shunt(FREQ, admittance, 19.8e6)
    assert capacitance == pytest.approx(CIN, rel=1e-9)
    assert conductance == pytest.approx(GIN, rel=1e-9)
    capacitance, conductance = shunt(FREQ, reverse, 19.8e6, positive=False)
    assert capacitance == pytest.approx(CR, rel=1e-9)
    assert conductance == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("conductance, capacitance", [(GIN, -CIN), (-GIN, CIN)],
                         ids=["negative_c", "negative_g"])
def test_shunt_of_wrong_sign_fails(conductance, capacitance):
    admittance = conductance + 2j * math.pi * FREQ * capacitance
    with pytest.raises(ModelFitError, match="not a capacitor with loss"):
        shunt(FREQ, admittance, 19.8e6)


def test_shunt_outside_band_fails():
    admittance, _ = input_admittances()
    with pytest.raises(ModelFitError, match="outside the swept band"):
        shunt(FREQ, admittance, 2e9)


# ----------------------------------------------------------------------
# Static transfer
# ----------------------------------------------------------------------

def static_sweep(gain=A0, steps=21, span=0.84):
    vod = np.linspace(-span, span, steps)
    return vod, V0 + vod / gain + C2 * vod ** 2 + C3 * vod ** 3


def test_static_cubic_recovered():
    fit = static_cubic(*static_sweep())
    assert fit["a_dc"]   == pytest.approx(A0, rel=1e-6)
    assert fit["offset"] == pytest.approx(V0, rel=1e-6)
    assert fit["c2"]     == pytest.approx(C2, rel=1e-6)
    assert fit["c3"]     == pytest.approx(C3, rel=1e-6)
    assert fit["residual_max"] < 1e-15


@pytest.mark.parametrize("sign", [1, -1])
def test_static_residual_is_largest_deviation(sign):
    # The bump is even and has no mean and no square moment on this grid,
    # so the cubic leaves it whole in the residual.
    vod, vid = static_sweep()
    bump = np.zeros_like(vid)
    bump[[8, 12]] = 9e-8
    bump[[4, 16]] = -1e-8
    bump[10] = -16e-8
    fit = static_cubic(vod, vid + sign * bump)
    assert fit["residual_max"] == pytest.approx(16e-8, rel=1e-6)
    assert fit["a_dc"] == pytest.approx(A0, rel=1e-6)
    assert fit["c3"] == pytest.approx(C3, rel=1e-6)


def test_swapped_static_columns_give_no_gain():
    vod, vid = static_sweep()
    fit = static_cubic(vid, vod)
    assert fit["a_dc"] < 1e-3


def test_negative_static_gain_fails():
    with pytest.raises(ModelFitError, match="not positive"):
        static_cubic(*static_sweep(gain=-A0))


@pytest.mark.parametrize("sweep, message", [
    (static_sweep(steps=6),                         "at least 7"),
    ((static_sweep()[0] + 1.0, static_sweep()[1]),  "does not cross"),
    ((static_sweep()[0], static_sweep()[1][:-1]),   "at least 7"),
    ((static_sweep()[0], np.where(np.arange(21) == 3, math.nan, static_sweep()[1])), "non-finite"),
], ids=["six_points", "no_zero_crossing", "mismatched", "nan"])
def test_unusable_static_sweep_fails(sweep, message):
    with pytest.raises(ModelFitError, match=message):
        static_cubic(*sweep)


# ----------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------

def test_one_pole_bandwidth():
    assert bandwidth(FREQ, poles(FREQ, 2.0, 12.3e6)) == pytest.approx(12.3e6, rel=1e-3)


def test_two_pole_bandwidth():
    p1, p2 = 15e6, 40e6
    reference = (1 + (FREQ[0] / p1) ** 2) * (1 + (FREQ[0] / p2) ** 2)
    expected = two_pole_crossing(p1, p2, 2 * reference)
    response = poles(FREQ, -2.0, p1, p2)
    assert bandwidth(FREQ, response) == pytest.approx(expected, rel=1e-3)
    at_expected = poles(np.array([expected]), -2.0, p1, p2)[0]
    assert abs(at_expected / response[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("first, second", [(-4.0, -10.0), (-10.0, -4.0)])
def test_bandwidth_takes_first_crossing(first, second):
    magnitude = piecewise_db([(0, 0.0), (100, 0.0), (104, first), (108, 0.0),
                              (140, 0.0), (144, second), (148, 0.0), (200, 0.0), (240, -40.0)])
    expected = frequency_at(100 + 4 * MINUS_3DB / first)
    assert bandwidth(FREQ, 2 * magnitude) == pytest.approx(expected, rel=1e-9)


def test_flat_response_has_no_bandwidth():
    with pytest.raises(ModelFitError, match="never falls"):
        bandwidth(FREQ, poles(FREQ, 2.0, 5e9))


# ----------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------

def lagging_ten_degrees(p2):
    """Dominant pole that, with p2, puts the phase at the lowest frequency at -10 deg."""
    return FREQ[0] / math.tan(math.radians(10) - math.atan(FREQ[0] / p2))


@pytest.mark.parametrize("crossover, frequencies", [
    (20e6,  (3e3, 60e6)),
    (20e6,  (lagging_ten_degrees(60e6), 60e6)),
    (0.9e6, (100.0, 3e6)),
    (20e6,  (3e3, 10e6, 15e6)),
], ids=["two_pole", "ten_degrees_at_1k", "common_mode", "negative_margin"])
def test_phase_margin_known(crossover, frequencies):
    loop_gain, expected = loop_with_crossover(crossover, *frequencies)
    margin, found = phase_margin(FREQ, loop_gain)
    assert margin == pytest.approx(expected, abs=0.05)
    assert found == pytest.approx(crossover, rel=1e-3)


def test_ten_degree_case_lags_ten_degrees():
    loop_gain, _ = loop_with_crossover(20e6, lagging_ten_degrees(60e6), 60e6)
    assert math.degrees(np.angle(loop_gain[0])) == pytest.approx(-10.0, abs=1e-9)


def test_two_pole_margin_from_closed_form():
    p1, p2, gain = 3e3, 60e6, 2e4
    crossover = two_pole_crossing(p1, p2, gain ** 2)
    expected = 180 - math.degrees(math.atan(crossover / p1) + math.atan(crossover / p2))
    margin, found = phase_margin(FREQ, poles(FREQ, gain, p1, p2))
    assert found == pytest.approx(crossover, rel=1e-3)
    assert margin == pytest.approx(expected, abs=0.05)
    assert abs(poles(np.array([crossover]), gain, p1, p2)[0]) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("first, second", [(-4.0, -10.0), (-10.0, -4.0)])
def test_phase_margin_takes_first_crossover(first, second):
    # The phase is linear in index, so interpolation is exact at either
    # crossover.
    magnitude = piecewise_db([(0, 20.0), (96, 4.0), (104, first), (120, 6.0),
                              (130, second), (140, 6.0), (240, -60.0)])
    phase = -100 - 0.25 * np.arange(len(FREQ))
    margin, found = phase_margin(FREQ, magnitude * np.exp(1j * np.radians(phase)))
    index = 96 + 8 * 4 / (4 - first)
    assert found == pytest.approx(frequency_at(index), rel=1e-9)
    assert margin == pytest.approx(80 - 0.25 * index, abs=1e-6)


@pytest.mark.parametrize("crossover, frequencies", [
    (20e6,  (lagging_ten_degrees(60e6), 60e6)),
    (0.9e6, (100.0, 3e6)),
], ids=["ten_degrees_at_1k", "common_mode"])
def test_negated_loop_gain_fails(crossover, frequencies):
    loop_gain, _ = loop_with_crossover(crossover, *frequencies)
    with pytest.raises(ModelFitError):
        phase_margin(FREQ, -loop_gain)


def test_loop_gain_below_unity_fails():
    with pytest.raises(ModelFitError, match="never falls through 1"):
        phase_margin(FREQ, poles(FREQ, 0.5, 3e3))


# ----------------------------------------------------------------------
# Model error
# ----------------------------------------------------------------------

@pytest.mark.parametrize("model", [11.5e6, 8.5e6])
def test_error_is_symmetric(model):
    assert error_pct(model, 10e6) == pytest.approx(15.0, rel=1e-12)


@pytest.mark.parametrize("reference", [0.0, -10e6, math.nan])
def test_unusable_reference_fails(reference):
    with pytest.raises(ModelFitError, match="not positive"):
        error_pct(10e6, reference)
