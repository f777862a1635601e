# ======================================================================
# modelfit.py  Fits of the behavioural model's parameters
# ======================================================================

import math
from dataclasses import dataclass

import numpy as np

from lardiff.errors import ModelFitError

# The open loop is matched where |A| equals the inverse of the network's
# high-frequency feedback factor, near 1/3, which is about the
# differential loop's crossover.
CROSSOVER_GAIN = 3.0
MID_BAND       = 10.0    # gain-bandwidth product taken this far below
FIT_BAND       = 3.0     # zero and second pole fitted within this factor
INDEPENDENCE   = 1e-9    # smallest determinant against its terms


@dataclass(frozen=True)
class OpenLoop:
    a0:    float    # V/V
    fp1:   float    # Hz
    fp2:   float    # Hz
    fz:    float    # Hz, negative for a right-half-plane zero
    f_ref: float    # Hz, where magnitude and phase are matched


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

def _frequency_response(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or len(freq) < 8:
        raise ModelFitError("a response needs at least 8 frequency points")
    if freq.shape != response.shape:
        raise ModelFitError(f"response has shape {response.shape}, frequency has {freq.shape}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise ModelFitError("response holds non-finite values")
    if not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        raise ModelFitError("frequency must be positive and strictly increasing")
    return freq, response


def _crossing(freq, magnitude, level):
    """Frequency of the first fall of magnitude through level, log-interpolated."""
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelFitError(f"magnitude never falls through {level:g} inside the swept band")
    k = below[0]
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))


def _at(freq, response, f):
    """Complex response at f, interpolated in log frequency."""
    x = math.log(f)
    logf = np.log(freq)
    magnitude = np.interp(x, logf, np.log(np.abs(response)))
    phase = np.interp(x, logf, np.unwrap(np.angle(response)))
    return math.exp(magnitude) * complex(math.cos(phase), math.sin(phase))


# ----------------------------------------------------------------------
# Open-loop gain and poles
# ----------------------------------------------------------------------

def open_loop(freq, gain, crossover_gain=CROSSOVER_GAIN):
    """A0 (1 + s/z)/((1 + s/p1)(1 + s/p2)) from an open-loop response.

    A0 comes from the lowest frequency, where 1/A = (1 + j f/fp1)/A0
    holds, and p1 from the gain-bandwidth product a decade below the
    crossover. The zero and the second pole are a least-squares fit over
    the octaves around the crossover, where the closed loop's bandwidth is
    decided. A second pole that the band does not show is left out.
    """
    freq, gain = _frequency_response(freq, gain)
    inverse = 1 / gain[0]
    a0 = 1 / inverse.real
    if not a0 > crossover_gain:
        raise ModelFitError(f"low-frequency gain {a0:.4g} is not above {crossover_gain:g}, "
                            "or has the wrong sign")
    if not inverse.imag > 0:
        raise ModelFitError(f"the response at {freq[0]:.4g} Hz does not lag, no dominant pole")
    f_ref = _crossing(freq, np.abs(gain), crossover_gain)

    f_mid = f_ref / MID_BAND
    if f_mid <= freq[0]:
        raise ModelFitError(f"the band starts above {f_mid:.4g} Hz, no gain-bandwidth product")
    gbw = abs(_at(freq, gain, f_mid)) * f_mid
    fp1 = gbw / a0

    # (1 + j f x)/(1 + j f y) = ratio is linear in x = 1/fz and y = 1/fp2
    band = (freq >= f_ref / FIT_BAND) & (freq <= f_ref * FIT_BAND)
    if np.count_nonzero(band) < 4:
        raise ModelFitError(f"fewer than 4 points within a factor {FIT_BAND:g} of {f_ref:.4g} Hz")
    f = freq[band]
    ratio = gain[band] * (1 + 1j * f / fp1) / a0
    x, y = _solve(np.column_stack([1j * f, -1j * f * ratio]), ratio - 1)
    if not y > 0:
        (x,) = _solve(np.column_stack([1j * f]), ratio - 1)
        y = 0.0
    return OpenLoop(a0=a0, fp1=fp1, fp2=1 / y if y > 0 else math.inf,
                    fz=1 / x if x != 0 else math.inf, f_ref=f_ref)


def _solve(basis, target):
    """Real least-squares solution of a complex linear system."""
    stacked = np.vstack([basis.real, basis.imag])
    values, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    return [float(value) for value in values]


def pole_zero(freq, fit):
    """Response of the fitted open loop."""
    s = 1j * np.asarray(freq, dtype=float)
    return fit.a0 * (1 + s / fit.fz) / ((1 + s / fit.fp1) * (1 + s / fit.fp2))


def thevenin(excitations):
    """Open-loop gain and output impedance from two excitations of one port.

    Each excitation gives the output vo, the input vi and the current io
    that the output delivers, with vo = A vi - Z io at every frequency.
    """
    (vo1, vi1, io1), (vo2, vi2, io2) = [[np.asarray(v, dtype=complex) for v in run]
                                        for run in excitations]
    determinant = vi2 * io1 - vi1 * io2
    if np.any(np.abs(determinant) <= INDEPENDENCE * (np.abs(vi2 * io1) + np.abs(vi1 * io2))):
        raise ModelFitError("the two excitations are not independent")
    gain = (vo2 * io1 - vo1 * io2) / determinant
    impedance = (vi1 * vo2 - vo1 * vi2) / determinant
    return gain, impedance


def input_port(excitations):
    """Input admittance and reverse admittance from two excitations.

    Each excitation gives the input current ii, the input voltage vi and
    the output vo, with ii = Y vi + Yr vo at every frequency.
    """
    (ii1, vi1, vo1), (ii2, vi2, vo2) = [[np.asarray(v, dtype=complex) for v in run]
                                        for run in excitations]
    determinant = vi1 * vo2 - vi2 * vo1
    if np.any(np.abs(determinant) <= INDEPENDENCE * (np.abs(vi1 * vo2) + np.abs(vi2 * vo1))):
        raise ModelFitError("the two excitations are not independent")
    return (ii1 * vo2 - ii2 * vo1) / determinant, (vi1 * ii2 - vi2 * ii1) / determinant


def parallel_rc(freq, impedance, f_ref):
    """Resistance and capacitance in parallel that give the impedance at f_ref."""
    freq, impedance = _frequency_response(freq, impedance)
    if not freq[0] <= f_ref <= freq[-1]:
        raise ModelFitError(f"{f_ref:.4g} Hz is outside the swept band")
    admittance = 1 / _at(freq, impedance, f_ref)
    if not admittance.real > 0:
        raise ModelFitError(f"output impedance has no positive real part at {f_ref:.4g} Hz")
    return 1 / admittance.real, max(admittance.imag, 0.0) / (2 * math.pi * f_ref)


# ----------------------------------------------------------------------
# Summing node
# ----------------------------------------------------------------------

def shunt(freq, admittance, f_ref, positive=True):
    """Capacitance and conductance of an admittance at f_ref."""
    freq, admittance = _frequency_response(freq, admittance)
    if not freq[0] <= f_ref <= freq[-1]:
        raise ModelFitError(f"{f_ref:.4g} Hz is outside the swept band")
    logf = np.log(freq)
    capacitance = float(np.interp(math.log(f_ref), logf, admittance.imag / (2 * math.pi * freq)))
    conductance = float(np.interp(math.log(f_ref), logf, admittance.real))
    if positive and not (capacitance > 0 and conductance >= 0):
        raise ModelFitError(f"admittance at {f_ref:.4g} Hz is not a capacitor with loss")
    return capacitance, conductance


# ----------------------------------------------------------------------
# Static transfer
# ----------------------------------------------------------------------

def static_cubic(vod, vid):
    """Gain and cubic of vid = v0 + vod/A + c2 vod^2 + c3 vod^3."""
    vod = np.asarray(vod, dtype=float)
    vid = np.asarray(vid, dtype=float)
    if vod.shape != vid.shape or vod.ndim != 1 or len(vod) < 7:
        raise ModelFitError("a static sweep needs at least 7 points of vod and vid")
    if not (np.all(np.isfinite(vod)) and np.all(np.isfinite(vid))):
        raise ModelFitError("static sweep holds non-finite values")
    if not (vod.min() < 0 < vod.max()):
        raise ModelFitError("static sweep does not cross Vod = 0")
    basis = np.column_stack([np.ones_like(vod), vod, vod ** 2, vod ** 3])
    (v0, slope, c2, c3), *_ = np.linalg.lstsq(basis, vid, rcond=None)
    if not slope > 0:
        raise ModelFitError("static gain is not positive")
    residual = vid - basis @ np.array([v0, slope, c2, c3])
    return {"a_dc": 1 / slope, "offset": v0, "c2": c2, "c3": c3,
            "residual_max": float(np.max(np.abs(residual)))}


# ----------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------

def bandwidth(freq, response):
    """-3 dB frequency against the lowest frequency's gain."""
    freq, response = _frequency_response(freq, response)
    magnitude = np.abs(response)
    return _crossing(freq, magnitude, magnitude[0] / math.sqrt(2))


def phase_margin(freq, loop_gain):
    """Phase margin in degrees and crossover in Hz of a loop gain."""
    freq, loop_gain = _frequency_response(freq, loop_gain)
    crossover = _crossing(freq, np.abs(loop_gain), 1.0)
    # T is real and positive at DC, so the phase is unwrapped from the
    # lowest frequency's value taken inside -180 to 180 deg
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    if phase[0] > math.pi / 2:
        raise ModelFitError(f"loop gain leads by {math.degrees(phase[0]):.1f} deg at "
                            f"{freq[0]:.4g} Hz, so its sign is wrong")
    at_crossover = np.interp(math.log(crossover), np.log(freq), phase)
    return 180 + math.degrees(at_crossover), crossover


def error_pct(model, reference):
    if not reference > 0:
        raise ModelFitError(f"reference {reference!r} is not positive")
    return 100 * abs(model - reference) / reference
