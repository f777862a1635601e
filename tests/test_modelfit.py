# ======================================================================
# test_modelfit.py  Behavioural model fits on known responses
# ======================================================================

import math

import numpy as np
import pytest

from lardiff.errors import ModelFitError
from lardiff.modelfit import (OpenLoop, TonePhasors, bandwidth, charge_fit, error_pct, first_stage_gain,
                              input_port, integrator_pole, largest_difference, largest_error_pct,
                              loop_referred, miller_capacitance, open_loop, pair_tanh, parallel_rc,
                              phase_margin, pole_zero, shunt, stage_cubic, static_cubic, thevenin,
                              tone_phasors)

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


# ----------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------
# A weak-inversion pair at 85 C: I = Itail tanh(vid/vs)

ITAIL    = 4.3e-6
VS       = 0.094
PAIR_VID = np.linspace(-0.05, 0.05, 101)


def pair_current(vid=PAIR_VID, vs=VS, offset=0.0):
    return offset + ITAIL * np.tanh(np.asarray(vid) / vs)


@pytest.mark.parametrize("vs", [0.052, 0.094, 0.25])
def test_pair_tanh_recovered(vs):
    fit = pair_tanh(PAIR_VID, pair_current(vs=vs))
    assert fit.vs == pytest.approx(vs, rel=2e-3)
    assert fit.gm == pytest.approx(ITAIL / vs, rel=1e-4)
    assert fit.k3 == pytest.approx(1 / (3 * vs ** 2), rel=4e-3)


def test_pair_standing_current_ignored():
    fit = pair_tanh(PAIR_VID, pair_current(offset=0.3e-6))
    assert fit.vs == pytest.approx(VS, rel=2e-3)


def test_pair_square_law_cubic():
    # strong inversion, I = K v sqrt(4 Vov^2 - v^2)/2 with k3 = 1/(8 Vov^2)
    overdrive = 0.2
    current = 1e-4 * PAIR_VID * np.sqrt(4 * overdrive ** 2 - PAIR_VID ** 2) / 2
    assert pair_tanh(PAIR_VID, current).k3 == pytest.approx(1 / (8 * overdrive ** 2), rel=1e-3)


def test_pair_with_swapped_sign_fails():
    with pytest.raises(ModelFitError, match="slope .* not positive"):
        pair_tanh(PAIR_VID, -pair_current())


def test_pair_with_swapped_columns_fails():
    with pytest.raises(ModelFitError, match="does not reach"):
        pair_tanh(pair_current(), PAIR_VID)


def test_expanding_pair_fails():
    with pytest.raises(ModelFitError, match="does not compress"):
        pair_tanh(PAIR_VID, 1e-5 * (PAIR_VID + 20 * PAIR_VID ** 3))


def test_short_pair_sweep_fails():
    short = PAIR_VID[np.abs(PAIR_VID) <= 0.02]
    with pytest.raises(ModelFitError, match="does not reach"):
        pair_tanh(short, pair_current(short))


def test_sparse_pair_sweep_fails():
    vid = np.linspace(-0.05, 0.05, 11)
    with pytest.raises(ModelFitError, match="at least"):
        pair_tanh(vid, pair_current(vid))


@pytest.mark.parametrize("damage", ["nan", "length"])
def test_garbled_pair_sweep_fails(damage):
    current = pair_current()
    if damage == "nan":
        current[40] = math.nan
    else:
        current = current[:-1]
    with pytest.raises(ModelFitError):
        pair_tanh(PAIR_VID, current)


# ----------------------------------------------------------------------
# Second stage
# ----------------------------------------------------------------------
# vx = R i + 0.006 v + r30 i^3 + r21 i^2 v + r12 i v^2 + r03 v^3 on a grid
# of current and swing, as the stage sweep gives after the fact

R_STAGE = 5570.0
R30     = 4.2e12
R21     = 4.5e6
R12     = 16.0
R03     = 1.1e-3


def stage_grid(swing=0.8):
    current, vod = np.meshgrid(np.linspace(-7e-6, 7e-6, 21), np.linspace(-swing, swing, 9))
    current, vod = current.ravel(), vod.ravel()
    vx = (R_STAGE * current + 0.006 * vod + R30 * current ** 3 + R21 * current ** 2 * vod
          + R12 * current * vod ** 2 + R03 * vod ** 3)
    return vx, vod, current


def test_stage_cubic_recovered():
    fit = stage_cubic(*stage_grid())
    assert fit.resistance == pytest.approx(R_STAGE, rel=1e-9)
    for name, value in (("r30", R30), ("r21", R21), ("r12", R12), ("r03", R03)):
        assert getattr(fit, name) == pytest.approx(value, rel=1e-6), name


def test_stage_error_is_the_cubic_part():
    fit = stage_cubic(*stage_grid())
    assert fit.error(5e-6, 0.4) == pytest.approx(
        R30 * 1.25e-16 + R21 * 2.5e-11 * 0.4 + R12 * 5e-6 * 0.16 + R03 * 0.064, rel=1e-6)


def test_stage_swing_beyond_the_rated_one_left_out():
    vx, vod, current = stage_grid(swing=1.2)
    vx = vx + 0.05 * np.clip(np.abs(vod) - 0.8, 0, None) ** 2
    assert stage_cubic(vx, vod, current).r03 == pytest.approx(R03, rel=1e-6)


def test_stage_with_swapped_current_sign_fails():
    vx, vod, current = stage_grid()
    with pytest.raises(ModelFitError, match="not positive"):
        stage_cubic(vx, vod, -current)


def test_stage_with_swapped_voltages_fails():
    vx, vod, current = stage_grid()
    with pytest.raises(ModelFitError, match="does not reach"):
        stage_cubic(vod, vx, current)


def test_stage_sweep_at_one_swing_fails():
    vx, vod, current = stage_grid()
    keep = np.abs(vod) < 0.1
    with pytest.raises(ModelFitError):
        stage_cubic(vx[keep], vod[keep], current[keep])


def test_stage_sweep_with_nan_fails():
    vx, vod, current = stage_grid()
    current[7] = math.nan
    with pytest.raises(ModelFitError, match="non-finite"):
        stage_cubic(vx, vod, current)


# first stage, ix = -gx vx + swing terms
def test_first_stage_gain_recovered():
    vx, vod = (values.ravel() for values in np.meshgrid(np.linspace(-0.04, 0.04, 21),
                                                        np.linspace(-0.8, 0.8, 9)))
    current = -0.393e-6 * vx + 2e-9 * vod + 1e-7 * vx ** 3 - 3e-10 * vx * vod ** 2
    assert first_stage_gain(vx, vod, current, 45.5e-6) == pytest.approx(45.5e-6 / 0.393e-6, rel=1e-9)


def test_first_stage_with_swapped_sign_fails():
    vx, vod = (values.ravel() for values in np.meshgrid(np.linspace(-0.04, 0.04, 21),
                                                        np.linspace(-0.8, 0.8, 9)))
    with pytest.raises(ModelFitError, match="not positive"):
        first_stage_gain(vx, vod, 0.393e-6 * vx, 45.5e-6)


def test_miller_capacitance_from_gain_bandwidth():
    # 45.5 uS over 2 pi 6.41 MHz
    assert miller_capacitance(45.5e-6, 18600.0, 344.8) == pytest.approx(
        45.5e-6 / (2 * math.pi * 18600.0 * 344.8), rel=1e-12)
    with pytest.raises(ModelFitError):
        miller_capacitance(45.5e-6, -18600.0, 344.8)


# ----------------------------------------------------------------------
# Charge of the open DDA
# ----------------------------------------------------------------------
# I = b2 v^2 + b4 v^4 + d/dt (q2 v^2 + q4 v^4) under v = V cos(w t + p)

B2, B4 = -2.8e-9, 0.4e-9
Q2, Q4 = 6.9e-15, 0.37e-15
SWING  = 0.8


def charge_record(f0, phase=0.7, q2=Q2, q4=Q4, periods=3, points=1000, noise=0.0):
    time = np.arange(periods * points + 1) / (f0 * points)
    w = 2 * math.pi * f0
    v = SWING * np.cos(w * time + phase)
    dv = -SWING * w * np.sin(w * time + phase)
    current = 4e-6 + B2 * v ** 2 + B4 * v ** 4 + (2 * q2 * v + 4 * q4 * v ** 3) * dv
    current = current + noise * np.sin(5 * w * time)
    return time, v, current


def phasors(f0, **options):
    return tone_phasors(*charge_record(f0, **options), f0, 2)


def test_tone_phasors_known_harmonics():
    f0 = 30e3
    tone = phasors(f0)
    w = 2 * math.pi * f0
    second = B2 * SWING ** 2 / 2 + B4 * SWING ** 4 / 2 + 2j * w * (Q2 * SWING ** 2 / 2 + Q4 * SWING ** 4 / 2)
    fourth = B4 * SWING ** 4 / 8 + 4j * w * Q4 * SWING ** 4 / 8
    assert tone.amplitude == pytest.approx(SWING, rel=1e-9)
    assert tone.current[0] == pytest.approx(second, rel=1e-9)
    assert tone.current[1] == pytest.approx(fourth, rel=1e-9)


@pytest.mark.parametrize("phase", [0.0, 2.4, -1.9])
def test_tone_phasors_take_out_the_drive_phase(phase):
    reference = phasors(300e3, phase=0.0)
    tone = phasors(300e3, phase=phase)
    assert tone.current[0] == pytest.approx(reference.current[0], rel=1e-9)
    assert tone.current[1] == pytest.approx(reference.current[1], rel=1e-9)


def test_charge_recovered_from_two_tones():
    # the model bench's tones, 30 and 300 kHz
    fit = charge_fit([phasors(30e3), phasors(300e3)])
    assert fit.q2 == pytest.approx(Q2, rel=1e-6)
    assert fit.q4 == pytest.approx(Q4, rel=1e-6)
    assert fit.static_2f == pytest.approx(B2 * SWING ** 2 / 2 + B4 * SWING ** 4 / 2, rel=1e-6)
    assert fit.spread_pct == pytest.approx(0.0, abs=1e-6)


def test_charge_of_opposite_sign_recovered():
    fit = charge_fit([phasors(30e3, q2=-Q2), phasors(300e3, q2=-Q2)])
    assert fit.q2 == pytest.approx(-Q2, rel=1e-6)


@pytest.mark.parametrize("order", [(30e3, 300e3), (300e3, 30e3)])
def test_charge_spread_between_tones(order):
    # a charge 10 % larger at one tone shows as a spread, whatever the order
    tones = [phasors(order[0]), phasors(order[1], q2=1.1 * Q2, q4=1.1 * Q4)]
    assert charge_fit(tones).spread_pct == pytest.approx(10.0, rel=0.1)


def test_charge_from_one_tone_fails():
    with pytest.raises(ModelFitError, match="at least 2"):
        charge_fit([phasors(100e3)])


def test_charge_from_close_tones_fails():
    with pytest.raises(ModelFitError, match="not a factor"):
        charge_fit([phasors(100e3), phasors(120e3)])


def test_record_short_of_periods_fails():
    with pytest.raises(ModelFitError, match="periods"):
        tone_phasors(*charge_record(30e3, periods=1), 30e3, 2)


def test_record_off_the_grid_fails():
    time, v, current = charge_record(30e3)
    time = time.copy()
    time[100] += 0.3 * (time[1] - time[0])
    with pytest.raises(ModelFitError, match="uniform grid"):
        tone_phasors(time, v, current, 30e3, 2)


def test_record_of_another_tone_fails():
    # long enough for two periods of 30 kHz, so only the tone is wrong
    with pytest.raises(ModelFitError, match="largest tone"):
        tone_phasors(*charge_record(60e3, periods=6), 30e3, 2)


def test_record_with_swapped_columns_fails():
    time, v, current = charge_record(30e3)
    with pytest.raises(ModelFitError, match="largest tone"):
        tone_phasors(time, current, v, 30e3, 2)


def test_unsettled_steps_per_period_fail():
    time, v, current = charge_record(30e3, points=1000)
    with pytest.raises(ModelFitError, match="whole number"):
        tone_phasors(time, v, current, 30.6e3, 2)


# ----------------------------------------------------------------------
# Closed common-mode loop
# ----------------------------------------------------------------------

FCM  = 0.72e6
FPCM = 1.23e6


def integrator(freq=FREQ, fcm=FCM, fpcm=FPCM):
    return fcm / (1j * freq * (1 + 1j * freq / fpcm))


def test_integrator_and_pole_recovered():
    fcm, fpcm = integrator_pole(FREQ, integrator())
    assert fcm == pytest.approx(FCM, rel=2e-3)
    assert fpcm == pytest.approx(FPCM, rel=5e-3)


def test_integrator_alone_leaves_the_pole_out():
    fcm, fpcm = integrator_pole(FREQ, 0.8e6 / (1j * FREQ) * (1 + 1j * FREQ / 5e6))
    assert fpcm == math.inf


def test_referred_current_inverts_the_closed_loop():
    loop_gain = integrator()
    current = (-1.1e-9 + 6.0e-9j, -0.06e-9 + 0.17e-9j)
    voltages = []
    for harmonic, value in zip((2, 4), current):
        t = integrator(np.array([harmonic * 300e3]))[0]
        voltages.append(-value / 8.8e-6 * t / (1 + t))
    tone = TonePhasors(f0=300e3, amplitude=0.8, current=tuple(voltages))
    referred = loop_referred(tone, FREQ, loop_gain, 8.8e-6)
    assert referred.current[0] == pytest.approx(current[0], rel=1e-3)
    assert referred.current[1] == pytest.approx(current[1], rel=1e-3)


def test_referred_current_outside_the_band_fails():
    tone = TonePhasors(f0=300e6, amplitude=0.8, current=(1e-4, 1e-6))
    with pytest.raises(ModelFitError, match="outside"):
        loop_referred(tone, FREQ, integrator(), 8.8e-6)


def test_referred_current_with_bad_transconductance_fails():
    tone = TonePhasors(f0=300e3, amplitude=0.8, current=(1e-4, 1e-6))
    with pytest.raises(ModelFitError, match="not positive"):
        loop_referred(tone, FREQ, integrator(), 0.0)


# ----------------------------------------------------------------------
# Largest error over the tones
# ----------------------------------------------------------------------

TRANSISTOR_HD3 = {50e3: -92.9, 100e3: -85.0, 200e3: -62.1}
TRANSISTOR_VOC = {50e3: 0.244, 100e3: 0.432, 200e3: 0.893}


@pytest.mark.parametrize("worst", [50e3, 100e3, 200e3])
@pytest.mark.parametrize("sign", [1, -1])
def test_largest_hd3_difference_found(worst, sign):
    model = {f0: value + 0.5 for f0, value in TRANSISTOR_HD3.items()}
    model[worst] = TRANSISTOR_HD3[worst] + sign * 2.5
    assert largest_difference(model, TRANSISTOR_HD3) == pytest.approx(2.5, abs=1e-9)


def test_largest_difference_does_not_depend_on_order():
    model = {f0: value - 1.0 for f0, value in TRANSISTOR_HD3.items()}
    model[100e3] = -88.0
    assert largest_difference(model, TRANSISTOR_HD3) == pytest.approx(3.0, abs=1e-9)
    assert largest_difference(TRANSISTOR_HD3, model) == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("worst", [50e3, 200e3])
@pytest.mark.parametrize("factor", [0.8, 1.2])
def test_largest_voc_error_found(worst, factor):
    model = {f0: 1.05 * value for f0, value in TRANSISTOR_VOC.items()}
    model[worst] = factor * TRANSISTOR_VOC[worst]
    assert largest_error_pct(model, TRANSISTOR_VOC) == pytest.approx(20.0, rel=1e-9)


def test_voc_error_is_against_the_transistors():
    # 0.3 against 0.4 is 25 % of the transistors' 0.4, not 33 % of 0.3
    assert largest_error_pct({1: 0.3}, {1: 0.4}) == pytest.approx(25.0, rel=1e-12)
    assert largest_error_pct({1: 0.4}, {1: 0.3}) == pytest.approx(100 / 3, rel=1e-12)


@pytest.mark.parametrize("model", [
    {50e3: -92.0, 100e3: -85.0},
    {50e3: -92.0, 100e3: -85.0, 200e3: -62.0, 400e3: -40.0},
    {},
], ids=["tone_missing", "tone_extra", "empty"])
def test_unpaired_tones_fail(model):
    with pytest.raises(ModelFitError, match="not the same"):
        largest_difference(model, TRANSISTOR_HD3)


def test_non_finite_figure_fails():
    model = {**TRANSISTOR_HD3, 100e3: math.nan}
    with pytest.raises(ModelFitError, match="not finite"):
        largest_difference(model, TRANSISTOR_HD3)


def test_voc_against_zero_fails():
    with pytest.raises(ModelFitError, match="not positive"):
        largest_error_pct({1: 0.3}, {1: 0.0})
