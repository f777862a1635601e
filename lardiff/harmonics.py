# ======================================================================
# harmonics.py  Coherent DFT of a fully differential tone record
# ======================================================================

import math
import numbers
from dataclasses import dataclass

import numpy as np

from lardiff.errors import MeasurementError

DEFAULT_F0        = 100e3
DEFAULT_PERIODS   = 3
MIN_PERIODS       = 2
MIN_POINTS        = 32     # samples per period, on average over the window
NYQUIST_HARMONIC  = 5      # Nyquist of the coarsest step must exceed this times f0

# Relative slack on the density and length checks, so that a record
# exactly at a limit is not rejected for floating-point rounding.
ROUNDING = 1e-9


@dataclass(frozen=True)
class ToneFigures:
    gain:      float
    hd3_dbc:   float
    voc_f_mv:  float
    voc_2f_mv: float


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

def _check_tone(f0, periods):
    if isinstance(f0, bool) or not (isinstance(f0, numbers.Real) and math.isfinite(f0) and f0 > 0):
        raise MeasurementError(f"fundamental must be a positive frequency, got {f0!r}")
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral):
        raise MeasurementError(f"number of periods must be an integer, got {periods!r}")
    if periods < MIN_PERIODS:
        raise MeasurementError(f"at least {MIN_PERIODS} periods are needed, got {periods}")


def _check_waves(time, waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time must be a 1-D array of at least 2 points")
    if not np.all(np.isfinite(time)):
        raise MeasurementError("time holds non-finite values")
    if not np.all(np.diff(time) > 0):
        raise MeasurementError("time is not strictly increasing")

    checked = {}
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasurementError(f"{name} has shape {wave.shape}, time has {time.shape}")
        if not np.all(np.isfinite(wave)):
            raise MeasurementError(f"{name} holds non-finite values")
        checked[name] = wave
    return time, checked


# ----------------------------------------------------------------------
# Analysis window
# ----------------------------------------------------------------------

def _window(time, f0, periods):
    """Check the last whole periods of the record and return a uniform grid."""
    span = periods / f0
    end = time[-1]
    start = end - span

    # Steps that cover the window, including the one across its start
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    steps = np.diff(time[first:])
    mean_step = float(np.mean(steps))

    shortfall = time[0] - start
    if shortfall > mean_step * (1 + ROUNDING):
        held = (end - time[0]) * f0
        raise MeasurementError(
            f"record holds {held:.3f} periods of {f0:g} Hz, {periods} whole periods are needed")

    points = 1 / (f0 * mean_step)
    if points < MIN_POINTS * (1 - ROUNDING):
        raise MeasurementError(
            f"sampling too coarse, {points:.1f} points a period, at least {MIN_POINTS} are needed")

    nyquist = 1 / (2 * float(np.max(steps)))
    if nyquist <= NYQUIST_HARMONIC * f0:
        raise MeasurementError(
            f"coarsest step puts Nyquist at {nyquist:.4g} Hz, "
            f"not above {NYQUIST_HARMONIC} f0 = {NYQUIST_HARMONIC * f0:.4g} Hz")

    # A record already on the grid (linearized, with a step that divides
    # the window) is sampled at its own points, so interpolation is exact.
    count = int(round(span / mean_step))
    return start + np.arange(count) * (span / count)


# ----------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------

def _tones(wave, periods, harmonics):
    """Peak amplitudes of the given harmonics over a window of whole periods."""
    spectrum = np.fft.rfft(wave) * (2 / len(wave))
    return [float(abs(spectrum[periods * harmonic])) for harmonic in harmonics]


def measure(time, outp, outn, inp, inn, f0=DEFAULT_F0, periods=DEFAULT_PERIODS):
    """Gain, HD3 and output common-mode tones of the last whole periods."""
    _check_tone(f0, periods)
    time, waves = _check_waves(time, {"outp": outp, "outn": outn, "inp": inp, "inn": inn})
    grid = _window(time, f0, periods)

    def resampled(wave):
        return np.interp(grid, time, wave)

    vod = resampled(waves["outp"] - waves["outn"])
    vid = resampled(waves["inp"] - waves["inn"])
    voc = resampled((waves["outp"] + waves["outn"]) / 2)

    vod_f, vod_3f = _tones(vod, periods, (1, 3))
    (vid_f,) = _tones(vid, periods, (1,))
    voc_f, voc_2f = _tones(voc, periods, (1, 2))

    if not vid_f > 0:
        raise MeasurementError(f"no input tone at {f0:g} Hz, gain is undefined")
    if not vod_f > 0:
        raise MeasurementError(f"no output tone at {f0:g} Hz, HD3 is undefined")
    if not vod_3f > 0:
        raise MeasurementError(f"output tone at {3 * f0:g} Hz is exactly zero, HD3 is undefined")

    return ToneFigures(gain=vod_f / vid_f,
                       hd3_dbc=20 * math.log10(vod_3f / vod_f),
                       voc_f_mv=voc_f * 1e3,
                       voc_2f_mv=voc_2f * 1e3)


# ----------------------------------------------------------------------
# Spectrum of one wave
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Spectrum:
    frequency: np.ndarray    # Hz, bins of f0/periods
    amplitude: np.ndarray    # V peak
    hd2_dbc:   float
    hd3_dbc:   float
    sfdr_db:   float


def spectrum(time, wave, f0=DEFAULT_F0, periods=DEFAULT_PERIODS):
    """Coherent spectrum of the last whole periods, with HD2, HD3 and SFDR.

    The spurious-free range is taken against the largest bin other than DC
    and the fundamental, up to the Nyquist frequency of the grid.
    """
    _check_tone(f0, periods)
    time, waves = _check_waves(time, {"wave": wave})
    grid = _window(time, f0, periods)
    values = np.interp(grid, time, waves["wave"])

    amplitude = np.abs(np.fft.rfft(values)) * (2 / len(values))
    amplitude[0] /= 2
    frequency = np.arange(len(amplitude)) * (f0 / periods)

    fundamental = amplitude[periods]
    if not fundamental > 0:
        raise MeasurementError(f"no tone at {f0:g} Hz, the spectrum has no reference")
    spurs = amplitude.copy()
    spurs[0] = 0
    spurs[periods] = 0
    largest = float(np.max(spurs))
    if not largest > 0:
        raise MeasurementError("every bin but the fundamental is exactly zero, SFDR is undefined")
    if not fundamental > largest:
        raise MeasurementError(f"the bin at {f0:g} Hz is not the largest, the record holds "
                               "no tone at f0")

    def relative(value):
        return 20 * math.log10(value / fundamental) if value > 0 else -math.inf

    return Spectrum(frequency=frequency, amplitude=amplitude,
                    hd2_dbc=relative(amplitude[2 * periods]),
                    hd3_dbc=relative(amplitude[3 * periods]),
                    sfdr_db=-relative(largest))
