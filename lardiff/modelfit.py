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

# input pair sweep
PAIR_SPAN        = 0.04    # V, largest |Vid| of the fit
PAIR_DEGREE      = 7
MIN_PAIR_POINTS  = 21

# second stage sweep
STAGE_SWING      = 0.8     # V, largest |Vod| of the fit
STAGE_DEGREE     = 3
MIN_STAGE_LEVELS = 5       # of each swept voltage
LEVEL_DIGITS     = 9       # voltages this close are one level

# tone records of the DDA
GRID_ROUNDING    = 1e-6    # relative, step error that still counts as one grid
MIN_CHARGE_TONES = 2
MIN_TONE_RATIO   = 1.5     # between the highest and the lowest drive frequency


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
# Input pair
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class PairFit:
    gm:            float    # A/V, slope at Vid = 0
    k3:            float    # 1/V^2, i = gm (vid - k3 vid^3 + ...)
    vs:            float    # V, range of the tanh with the same slope and cubic
    residual_max:  float    # A
    points:        int


def pair_tanh(vid, current, span=PAIR_SPAN):
    """Slope and cubic of the pair's differential current over +-span.

    The model takes vs tanh(vid/vs) with vs = 1/sqrt(3 k3), which has the
    fitted cubic and saturates as a pair does.
    """
    vid = np.asarray(vid, dtype=float)
    current = np.asarray(current, dtype=float)
    if vid.ndim != 1 or vid.shape != current.shape:
        raise ModelFitError("a pair sweep needs one current for every input voltage")
    if not (np.all(np.isfinite(vid)) and np.all(np.isfinite(current))):
        raise ModelFitError("pair sweep holds non-finite values")
    reach = span * (1 - GRID_ROUNDING)
    if len(vid) == 0 or not (vid.min() <= -reach and vid.max() >= reach):
        raise ModelFitError(f"pair sweep does not reach +-{span * 1e3:g} mV")

    keep = np.abs(vid) <= span * (1 + GRID_ROUNDING)
    if np.count_nonzero(keep) < MIN_PAIR_POINTS:
        raise ModelFitError(f"{np.count_nonzero(keep)} pair sweep points within +-{span * 1e3:g} mV, "
                            f"at least {MIN_PAIR_POINTS} are needed")
    scaled = vid[keep] / span
    basis = np.column_stack([scaled ** power for power in range(PAIR_DEGREE + 1)])
    coefficients, *_ = np.linalg.lstsq(basis, current[keep], rcond=None)
    residual = current[keep] - basis @ coefficients

    gm = coefficients[1] / span
    cubic = coefficients[3] / span ** 3
    if not gm > 0:
        raise ModelFitError(f"pair slope {gm * 1e6:.4g} uS is not positive, but the positive input "
                            "must raise the current")
    k3 = -cubic / gm
    if not k3 > 0:
        raise ModelFitError(f"pair cubic k3 = {k3:.4g} /V^2 is not positive, so the pair does not "
                            "compress and has no tanh")
    return PairFit(gm=float(gm), k3=float(k3), vs=float(1 / math.sqrt(3 * k3)),
                   residual_max=float(np.max(np.abs(residual))), points=int(np.count_nonzero(keep)))


# ----------------------------------------------------------------------
# Second stage
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class StageFit:
    resistance:    float    # V/A, dVx/dIo at the origin, 1/gm2
    r30:           float    # V/A^3
    r21:           float    # V/(A^2 V)
    r12:           float    # V/(A V^2)
    r03:           float    # V/V^3
    residual_max:  float    # V
    points:        int

    def error(self, current, swing):
        """Third-order part of the input that the stage needs, V."""
        i = np.asarray(current, dtype=float)
        v = np.asarray(swing, dtype=float)
        return i * i * (self.r30 * i + self.r21 * v) + v * v * (self.r12 * i + self.r03 * v)


def _levels(values):
    return len(np.unique(np.round(values, LEVEL_DIGITS)))


def _cubic_in_two(x, y, target, refusal):
    """Least-squares cubic of target in x and y, each term x**a y**b with a + b <= STAGE_DEGREE."""
    powers = [(a, total - a) for total in range(STAGE_DEGREE + 1) for a in range(total, -1, -1)]
    basis = np.column_stack([x ** a * y ** b for a, b in powers])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, target, rcond=None)
    if rank < len(powers):
        raise ModelFitError(refusal)
    return powers, coefficients, target - basis @ coefficients


def stage_cubic(vx, vod, current, swing=STAGE_SWING):
    """Input of the second stage as a cubic of its current and output swing.

    vx is the swept input (X1P - X1N), vod the held output (OUTP - OUTN)
    and current the differential current delivered to the outputs. The
    input is fitted as a full polynomial of degree 3 in current and vod,
    and the terms of degree 3 are kept. Above the dominant pole they
    appear unscaled at the OTA's output.
    """
    vx, vod, current = (np.asarray(values, dtype=float) for values in (vx, vod, current))
    if vx.ndim != 1 or not (vx.shape == vod.shape == current.shape):
        raise ModelFitError("a stage sweep needs vx, vod and a current at every point")
    if not (np.all(np.isfinite(vx)) and np.all(np.isfinite(vod)) and np.all(np.isfinite(current))):
        raise ModelFitError("stage sweep holds non-finite values")
    reach = swing * (1 - GRID_ROUNDING)
    if len(vod) == 0 or not (vod.min() <= -reach and vod.max() >= reach):
        raise ModelFitError(f"stage sweep does not reach +-{swing:g} V of output swing")
    keep = np.abs(vod) <= swing * (1 + GRID_ROUNDING)
    vx, vod, current = vx[keep], vod[keep], current[keep]
    for name, values in (("vx", vx), ("vod", vod)):
        if _levels(values) < MIN_STAGE_LEVELS:
            raise ModelFitError(f"stage sweep has {_levels(values)} levels of {name}, "
                                f"at least {MIN_STAGE_LEVELS} are needed")

    scale = float(np.max(np.abs(current)))
    if not scale > 0:
        raise ModelFitError("stage sweep carries no current")
    powers, coefficients, residual = _cubic_in_two(current / scale, vod / swing, vx,
                                                   "the stage sweep cannot separate current from swing")
    terms = {power: value / (scale ** power[0] * swing ** power[1])
             for power, value in zip(powers, coefficients)}

    if not terms[(1, 0)] > 0:
        raise ModelFitError(f"stage input {terms[(1, 0)]:.4g} V/A per current is not positive, but "
                            "a larger current needs a larger input")
    return StageFit(resistance=float(terms[(1, 0)]), r30=float(terms[(3, 0)]),
                    r21=float(terms[(2, 1)]), r12=float(terms[(1, 2)]), r03=float(terms[(0, 3)]),
                    residual_max=float(np.max(np.abs(residual))), points=len(vx))


def first_stage_gain(vx, vod, current, gm):
    """DC gain gm/gx of the first stage, from its output current against vx.

    current is the one that the held first-stage outputs take from the
    stage, which falls as vx rises, so gx is minus its slope at the origin.
    """
    vx, vod, current = (np.asarray(values, dtype=float) for values in (vx, vod, current))
    if vx.ndim != 1 or not (vx.shape == vod.shape == current.shape) or len(vx) < 10:
        raise ModelFitError("a first-stage sweep needs vx, vod and a current at 10 points or more")
    if not (np.all(np.isfinite(vx)) and np.all(np.isfinite(vod)) and np.all(np.isfinite(current))):
        raise ModelFitError("first-stage sweep holds non-finite values")
    if not gm > 0:
        raise ModelFitError(f"input pair's gm {gm!r} is not positive")
    vx_scale = float(np.max(np.abs(vx)))
    vod_scale = float(np.max(np.abs(vod)))
    if not (vx_scale > 0 and vod_scale > 0):
        raise ModelFitError("first-stage sweep does not move vx and vod")
    powers, coefficients, _ = _cubic_in_two(vx / vx_scale, vod / vod_scale, current,
                                            "the first-stage sweep cannot separate vx from vod")
    conductance = -coefficients[powers.index((1, 0))] / vx_scale
    if not conductance > 0:
        raise ModelFitError(f"first-stage output conductance {conductance * 1e6:.4g} uS is not positive, "
                            "but a higher X1 must take less current from the loads")
    return gm / conductance


def miller_capacitance(gm, a0, fp1):
    """Compensation capacitance of the gain-bandwidth product gm/(2 pi C)."""
    if not (gm > 0 and a0 > 0 and fp1 > 0):
        raise ModelFitError(f"gm {gm!r}, a0 {a0!r} and fp1 {fp1!r} must be positive")
    return gm / (2 * math.pi * a0 * fp1)


# ----------------------------------------------------------------------
# Charge of the DDA
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class TonePhasors:
    f0:         float      # Hz
    amplitude:  float      # V, peak of the drive at f0
    current:    tuple      # A, phasors at 2 f0 and 4 f0 against a cosine drive


@dataclass(frozen=True)
class ChargeFit:
    q2:          float     # C/V^2
    q4:          float     # C/V^4
    static_2f:   float     # A, mean in-phase current at 2 f0
    charge_2f:   tuple     # A, quadrature current at 2 f0 at each drive frequency
    spread_pct:  float     # spread of the 2 f0 charge between the drive frequencies


def tone_phasors(time, drive, current, f0, periods):
    """Phasors of the current at 2 f0 and 4 f0, with the drive's phase taken out.

    The record must be on a uniform grid (ngspice's linearize) with a whole
    number of steps a period, and its last periods are used. A drive
    V cos(w t + p) gives each harmonic h with the phase h p removed.
    """
    time = np.asarray(time, dtype=float)
    drive = np.asarray(drive, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or drive.shape != time.shape or current.shape != time.shape:
        raise ModelFitError("a tone record needs time, drive and current of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(drive)) and np.all(np.isfinite(current))):
        raise ModelFitError("tone record holds non-finite values")
    if not (f0 > 0 and periods >= 1):
        raise ModelFitError(f"tone of {f0!r} Hz over {periods!r} periods")
    if len(time) < 3:
        raise ModelFitError("tone record is too short")
    steps = np.diff(time)
    step = float(np.mean(steps))
    if not (step > 0 and np.all(np.abs(steps - step) <= GRID_ROUNDING * step + 1e-21)):
        raise ModelFitError("tone record is not on a uniform grid")
    points = 1 / (f0 * step)
    per_period = int(round(points))
    if abs(points - per_period) > GRID_ROUNDING * points or per_period < 16:
        raise ModelFitError(f"tone record has {points:.6g} steps a period of {f0:g} Hz, "
                            "not a whole number of at least 16")
    count = periods * per_period
    if len(time) < count + 1:
        raise ModelFitError(f"tone record holds {(len(time) - 1) / per_period:.3g} periods, "
                            f"{periods} are needed")

    window = slice(len(time) - 1 - count, len(time) - 1)
    drive_bins = np.fft.rfft(drive[window]) * (2 / count)
    current_bins = np.fft.rfft(current[window]) * (2 / count)
    fundamental = drive_bins[periods]
    amplitude = abs(fundamental)
    others = np.abs(np.delete(drive_bins, periods))
    if not (amplitude > 0 and amplitude > others.max()):
        raise ModelFitError(f"the drive's largest tone is not at {f0:g} Hz")
    phase = np.angle(fundamental)
    phasors = tuple(complex(current_bins[h * periods] * np.exp(-1j * h * phase)) for h in (2, 4))
    return TonePhasors(f0=float(f0), amplitude=float(amplitude), current=phasors)


def loop_referred(tone, freq, loop_gain, g):
    """Control currents that give a tone's Voc phasors through a closed loop.

    The phasors of the tone are Voc at 2 f0 and 4 f0, and the loop gain T
    is that of the output common-mode loop, so I = -G Voc (1 + T)/T.
    """
    freq, loop_gain = _frequency_response(freq, loop_gain)
    if not g > 0:
        raise ModelFitError(f"DDA transconductance {g!r} is not positive")
    currents = []
    for harmonic, voltage in zip((2, 4), tone.current):
        f = harmonic * tone.f0
        if not freq[0] <= f <= freq[-1]:
            raise ModelFitError(f"{f:.4g} Hz is outside the loop gain's band")
        t = _at(freq, loop_gain, f)
        currents.append(-g * voltage * (1 + t) / t)
    return TonePhasors(f0=tone.f0, amplitude=tone.amplitude, current=tuple(currents))


def charge_fit(tones):
    """q2 and q4 of the current d/dt(q2 Vod^2 + q4 Vod^4) from tones at two frequencies.

    For Vod = V cos(w t) the charge gives j 2w (q2 V^2/2 + q4 V^4/2) at 2f
    and j 4w q4 V^4/8 at 4f, in quadrature with the static even terms. q4
    comes from the 4f currents and q2 from the 2f currents that remain.
    """
    tones = list(tones)
    if len(tones) < MIN_CHARGE_TONES:
        raise ModelFitError(f"{len(tones)} drive tone(s), at least {MIN_CHARGE_TONES} are needed")
    frequencies = np.array([tone.f0 for tone in tones])
    if not frequencies.max() >= MIN_TONE_RATIO * frequencies.min():
        raise ModelFitError(f"drive tones from {frequencies.min():g} to {frequencies.max():g} Hz "
                            f"are not a factor {MIN_TONE_RATIO:g} apart")
    w = 2 * math.pi * frequencies
    v = np.array([tone.amplitude for tone in tones])
    second = np.array([tone.current[0] for tone in tones])
    fourth = np.array([tone.current[1] for tone in tones])

    q4 = float(np.sum(fourth.imag * w * v ** 4 / 2) / np.sum((w * v ** 4 / 2) ** 2))
    remaining = second.imag - w * q4 * v ** 4
    q2 = float(np.sum(remaining * w * v ** 2) / np.sum((w * v ** 2) ** 2))

    per_tone = second.imag / w
    spread = 100 * (per_tone.max() - per_tone.min()) / abs(np.mean(per_tone)) if np.any(per_tone) else 0.0
    return ChargeFit(q2=q2, q4=q4, static_2f=float(np.mean(second.real)),
                     charge_2f=tuple(float(value) for value in second.imag), spread_pct=float(spread))


# ----------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------

def _paired(model, transistors):
    if not model or set(model) != set(transistors):
        raise ModelFitError(f"model tones {sorted(model)} and transistor tones {sorted(transistors)} "
                            "are not the same")
    for name, values in (("model", model), ("transistors", transistors)):
        if not all(math.isfinite(value) for value in values.values()):
            raise ModelFitError(f"a figure of the {name} is not finite")
    return sorted(model)


def largest_difference(model, transistors):
    """Largest absolute difference over tones, as {tone: value} of each."""
    return max(abs(model[tone] - transistors[tone]) for tone in _paired(model, transistors))


def largest_error_pct(model, transistors):
    """Largest relative difference over tones against the transistors, in %."""
    return max(error_pct(model[tone], transistors[tone]) for tone in _paired(model, transistors))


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


def integrator_pole(freq, loop_gain):
    """Unity-gain frequency of an integrator and its second pole, both in Hz.

    They give the loop gain's crossover and phase margin. A margin of 90
    deg or more leaves the pole out (infinite).
    """
    margin, crossover = phase_margin(freq, loop_gain)
    if not 0 < margin < 180:
        raise ModelFitError(f"phase margin {margin:.1f} deg leaves no stable loop to fit")
    if margin >= 90:
        return crossover, math.inf
    pole = crossover / math.tan(math.radians(90 - margin))
    return crossover * math.sqrt(1 + (crossover / pole) ** 2), pole


def error_pct(model, reference):
    if not reference > 0:
        raise ModelFitError(f"reference {reference!r} is not positive")
    return 100 * abs(model - reference) / reference
