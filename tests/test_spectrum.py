# ======================================================================
# test_spectrum.py  Coherent spectrum of a synthetic tone record
# ======================================================================

import math

import numpy as np
import pytest

from lardiff.errors import MeasurementError
from lardiff.harmonics import spectrum

# Long tone of the model bench
F0       = 100e3
PERIODS  = 200
POINTS   = 500

AMPLITUDE  = 0.8
OFFSET     = 10e-3
HD2_DBC    = -80.0
HD3_DBC    = -90.0
SPUR_DBC   = -75.0
SPUR       = 7


# ----------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------

def uniform_time(periods=PERIODS):
    return np.arange(periods * POINTS + 1) / (POINTS * F0)


def tone(time, hd2_dbc=HD2_DBC, hd3_dbc=HD3_DBC, spur_dbc=SPUR_DBC, offset=OFFSET):
    """Fundamental with HD2, HD3 and one spur, each at its own phase."""
    w = 2 * math.pi * F0 * time
    wave = offset + AMPLITUDE * np.sin(w + 0.3)
    for harmonic, level, phase in ((2, hd2_dbc, 1.1), (3, hd3_dbc, -2.4), (SPUR, spur_dbc, 0.7)):
        wave += AMPLITUDE * 10 ** (level / 20) * np.sin(harmonic * w + phase)
    return wave


def figures(wave, time=None, periods=PERIODS):
    time = uniform_time() if time is None else time
    return spectrum(time, wave, F0, periods)


# ----------------------------------------------------------------------
# Known tones
# ----------------------------------------------------------------------

def test_known_figures():
    result = figures(tone(uniform_time()))
    assert result.hd2_dbc == pytest.approx(HD2_DBC, abs=0.01)
    assert result.hd3_dbc == pytest.approx(HD3_DBC, abs=0.01)
    assert result.sfdr_db == pytest.approx(-SPUR_DBC, abs=0.01)


def test_bins_and_amplitudes():
    result = figures(tone(uniform_time()))
    assert result.frequency[PERIODS] == pytest.approx(F0, rel=1e-12)
    assert result.frequency[SPUR * PERIODS] == pytest.approx(SPUR * F0, rel=1e-12)
    assert result.amplitude[PERIODS] == pytest.approx(AMPLITUDE, rel=1e-9)
    assert result.amplitude[0] == pytest.approx(OFFSET, rel=1e-9)
    assert result.amplitude[SPUR * PERIODS] == pytest.approx(AMPLITUDE * 10 ** (SPUR_DBC / 20),
                                                             rel=1e-6)
    assert len(result.frequency) == len(result.amplitude) == PERIODS * POINTS // 2 + 1


def test_swapped_harmonics_swap_figures():
    result = figures(tone(uniform_time(), hd2_dbc=HD3_DBC, hd3_dbc=HD2_DBC))
    assert result.hd2_dbc == pytest.approx(HD3_DBC, abs=0.01)
    assert result.hd3_dbc == pytest.approx(HD2_DBC, abs=0.01)
    assert result.sfdr_db == pytest.approx(-SPUR_DBC, abs=0.01)


@pytest.mark.parametrize("hd2_dbc, spur_dbc", [(-72.0, -78.0), (-78.0, -72.0)])
def test_sfdr_takes_largest_spur(hd2_dbc, spur_dbc):
    result = figures(tone(uniform_time(), hd2_dbc=hd2_dbc, spur_dbc=spur_dbc))
    assert result.sfdr_db == pytest.approx(72.0, abs=0.01)


@pytest.mark.parametrize("offset", [0.0, -0.2, 1.65])
def test_dc_is_not_a_spur(offset):
    result = figures(tone(uniform_time(), offset=offset))
    assert result.sfdr_db == pytest.approx(-SPUR_DBC, abs=0.01)


def test_last_periods_are_analysed():
    # The settling periods carry a large 2 f0 tone, which is zero at the
    # window's start, so only a slip of the window can show it.
    settle = 10
    time = uniform_time(PERIODS + settle)
    wave = tone(time)
    wave += np.where(time < settle / F0, 0.1 * np.sin(4 * math.pi * F0 * time), 0.0)
    result = figures(wave, time)
    assert result.hd2_dbc == pytest.approx(HD2_DBC, abs=0.01)
    assert result.sfdr_db == pytest.approx(-SPUR_DBC, abs=0.01)


@pytest.mark.parametrize("f0", [50e3, 200e3])
def test_short_tones_agree_over_two_and_three_periods(f0):
    # The model bench settles one period of each short tone and analyses
    # two; a settled record gives the figures of three, with the first
    # period's transient left outside both windows.
    time = np.arange(4 * 200 + 1) / (200 * f0)
    w = 2 * math.pi * f0 * time
    wave = AMPLITUDE * (np.sin(w + 0.3) + 10 ** (HD3_DBC / 20) * np.sin(3 * w - 2.4))
    wave += np.where(time < 1 / f0, 0.05 * np.sin(7 * w), 0.0)
    two, three = (spectrum(time, wave, f0, periods) for periods in (2, 3))
    assert two.hd3_dbc == pytest.approx(HD3_DBC, abs=0.01)
    assert three.hd3_dbc == pytest.approx(HD3_DBC, abs=0.01)


# ----------------------------------------------------------------------
# Records without figures
# ----------------------------------------------------------------------

def silent(time):
    return np.zeros_like(time)


def third_harmonic_only(time):
    return AMPLITUDE * np.sin(6 * math.pi * F0 * time)


def half_frequency(time):
    return AMPLITUDE * np.sin(math.pi * F0 * time)


@pytest.mark.parametrize("make", [silent, third_harmonic_only, half_frequency])
def test_record_without_tone_at_f0_fails(make):
    with pytest.raises(MeasurementError):
        figures(make(uniform_time()))


def test_short_record_fails():
    time = uniform_time(PERIODS - 50)
    with pytest.raises(MeasurementError, match="whole periods are needed"):
        figures(tone(time), time)


@pytest.mark.parametrize("kind, message", [
    ("nan",        "non-finite"),
    ("short_wave", "shape"),
    ("reversed",   "not strictly increasing"),
])
def test_garbled_record_fails(kind, message):
    time = uniform_time()
    wave = tone(time)
    if kind == "nan":
        wave[5000] = math.nan
    elif kind == "short_wave":
        wave = wave[:-1]
    elif kind == "reversed":
        time = time[::-1]
    with pytest.raises(MeasurementError, match=message):
        figures(wave, time)


@pytest.mark.parametrize("f0, periods, message", [
    (-F0,   PERIODS, "positive frequency"),
    (F0,    200.0,   "must be an integer"),
    (F0,    1,       "at least 2 periods"),
])
def test_bad_tone_arguments_fail(f0, periods, message):
    time = uniform_time()
    with pytest.raises(MeasurementError, match=message):
        spectrum(time, tone(time), f0, periods)
