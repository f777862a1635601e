# ======================================================================
# ddafit.py  Open-DDA control current against its Taylor series
# ======================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lardiff.errors import DdaFitError

HEADER           = ("vod_v", "verr_v", "idr_a")
MIN_VERR_VALUES  = 3
MIN_VOD_POINTS   = 20
VERR_RESOLUTION  = 1e-6     # V, Verr values closer than this are one step of the sweep
SPAN_ROUNDING    = 1e-9     # relative, so that a point exactly at --vod-max is kept

PLOT_SIZE        = (6.4, 4.0)
PLOT_DPI         = 100


@dataclass(frozen=True)
class DdaFit:
    i0:            float    # A, at Vod = 0 and Verr = 0
    g:             float    # A/V, dI/dVerr at Vod = 0
    a2:            float    # 1/V^2
    a4:            float    # 1/V^4
    a6:            float    # 1/V^6
    b2:            float    # A/V^2, pure even terms at Verr = 0
    b4:            float    # A/V^4
    b6:            float    # A/V^6
    residual_rms:  float    # A
    residual_max:  float    # A
    vov_eq:        float    # V
    a4_taylor:     float    # 1/V^4
    a6_taylor:     float    # 1/V^6
    vod_max:       float    # V, largest |Vod| in the fit
    points:        int

    def current(self, vod, verr):
        """Fitted DR current in A."""
        vod = np.asarray(vod, dtype=float)
        verr = np.asarray(verr, dtype=float)
        v2 = vod ** 2
        even = self.b2 * v2 + self.b4 * v2 ** 2 + self.b6 * v2 ** 3
        compression = 1 - self.a2 * v2 - self.a4 * v2 ** 2 - self.a6 * v2 ** 3
        return self.i0 + even + self.g * verr * compression


# ----------------------------------------------------------------------
# Sweep file
# ----------------------------------------------------------------------

def _verr_steps(verr):
    return np.round(np.asarray(verr) / VERR_RESOLUTION).astype(np.int64)


def _check_grid(vod, verr):
    steps = _verr_steps(verr)
    values = np.unique(steps)
    if len(values) < MIN_VERR_VALUES:
        found = ", ".join(f"{step * VERR_RESOLUTION * 1e3:g} mV" for step in values)
        raise DdaFitError(f"{len(values)} Verr value(s) ({found}), at least {MIN_VERR_VALUES} are needed")
    for step in values:
        count = len(np.unique(vod[steps == step]))
        if count < MIN_VOD_POINTS:
            raise DdaFitError(f"{count} Vod points at Verr = {step * VERR_RESOLUTION * 1e3:g} mV, "
                              f"at least {MIN_VOD_POINTS} are needed")


def read_sweep(path):
    """Vod (V), Verr (V) and DR current (A) of a ddasweep.txt file."""
    path = Path(path)
    if not path.is_file():
        raise DdaFitError(f"{path}: no such sweep file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DdaFitError(f"{path}: cannot be read ({error})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise DdaFitError(f"{path}: the file is empty")
    number, fields = lines[0]
    if tuple(fields) != HEADER:
        raise DdaFitError(f"{path}: line {number} should be the header '{' '.join(HEADER)}'")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(HEADER):
            raise DdaFitError(f"{path}: line {number} has {len(fields)} fields instead of {len(HEADER)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DdaFitError(f"{path}: line {number} is not numeric: {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DdaFitError(f"{path}: line {number} holds a non-finite value")
        rows.append(values)
    if not rows:
        raise DdaFitError(f"{path}: the file has a header but no data")

    data = np.array(rows)
    vod, verr, current = data[:, 0], data[:, 1], data[:, 2]
    try:
        _check_grid(vod, verr)
    except DdaFitError as error:
        raise DdaFitError(f"{path}: {error}") from None
    return vod, verr, current


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

def _arrays(vod, verr, current):
    arrays = [np.asarray(values, dtype=float) for values in (vod, verr, current)]
    for name, values in zip(HEADER, arrays):
        if values.ndim != 1:
            raise DdaFitError(f"{name} must be a 1-D array")
        if values.shape != arrays[0].shape:
            raise DdaFitError(f"{name} has {len(values)} points, vod_v has {len(arrays[0])}")
        if not np.all(np.isfinite(values)):
            raise DdaFitError(f"{name} holds non-finite values")
    return arrays


def taylor(a2):
    """Overdrive and a4, a6 of a square-law pair with the given a2.

    Zhang and Hurst, "Effect of Nonlinearity in the CMFB Circuit that Uses
    the Differential-Difference Amplifier", section II.B, equations (6a) to
    (6c) at Verr = 0.
    """
    vov = math.sqrt(3 / (32 * a2))
    return vov, 5 / (2048 * vov ** 4), 7 / (65536 * vov ** 6)


def fit(vod, verr, current, vod_max=None):
    """Fit I = I0 + B(Vod) + G Verr (1 - a2 Vod^2 - a4 Vod^4 - a6 Vod^6).

    B(Vod) = b2 Vod^2 + b4 Vod^4 + b6 Vod^6 is the part that does not
    scale with Verr (body effect, drain swing).
    """
    vod, verr, current = _arrays(vod, verr, current)

    # span
    if vod_max is not None:
        if not (math.isfinite(vod_max) and vod_max > 0):
            raise DdaFitError(f"the Vod span must be a positive voltage, got {vod_max!r}")
        keep = np.abs(vod) <= vod_max * (1 + SPAN_ROUNDING)
        vod, verr, current = vod[keep], verr[keep], current[keep]
    _check_grid(vod, verr)

    # Vod and Verr are scaled to 1 so that the Vod^6 columns stay well
    # conditioned, and the coefficients are scaled back below.
    vod_scale = float(np.max(np.abs(vod)))
    verr_scale = float(np.max(np.abs(verr)))
    u2 = (vod / vod_scale) ** 2
    e = verr / verr_scale
    basis = np.column_stack([np.ones_like(u2), u2, u2 ** 2, u2 ** 3, e, e * u2, e * u2 ** 2, e * u2 ** 3])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, current, rcond=None)
    if rank < basis.shape[1]:
        raise DdaFitError("the sweep cannot separate the fit's terms")
    residual = current - basis @ coefficients

    # back to volts
    i0, c2, c4, c6, g, d2, d4, d6 = coefficients
    g = g / verr_scale
    b2, b4, b6 = (c / vod_scale ** power for c, power in ((c2, 2), (c4, 4), (c6, 6)))

    # The current is the one out of DR into the bench's holding source, so
    # a sweep with the opposite convention fails here instead of printing
    # a plausible G of the wrong sign.
    if not g > 0:
        raise DdaFitError(f"G = {g * 1e6:.4g} uS is not positive, but Voc above VCM must raise the current "
                          "out of DR, which lowers the correction current")
    a2, a4, a6 = (-d / (g * verr_scale * vod_scale ** power) for d, power in ((d2, 2), (d4, 4), (d6, 6)))
    if not a2 > 0:
        raise DdaFitError(f"a2 = {a2:.4g} /V^2 is not positive, but the pairs' Gm must fall as |Vod| grows")

    vov_eq, a4_taylor, a6_taylor = taylor(a2)
    return DdaFit(i0=float(i0), g=float(g), a2=float(a2), a4=float(a4), a6=float(a6),
                  b2=float(b2), b4=float(b4), b6=float(b6),
                  residual_rms=float(np.sqrt(np.mean(residual ** 2))),
                  residual_max=float(np.max(np.abs(residual))),
                  vov_eq=vov_eq, a4_taylor=a4_taylor, a6_taylor=a6_taylor,
                  vod_max=vod_scale, points=len(current))


def figure_lines(result):
    figures = [("i0_ua",            result.i0 * 1e6),
               ("g_us",             result.g * 1e6),
               ("a2",               result.a2),
               ("a4",               result.a4),
               ("a6",               result.a6),
               ("b2_na_per_v2",     result.b2 * 1e9),
               ("b4",               result.b4),
               ("b6",               result.b6),
               ("vov_eq_v",         result.vov_eq),
               ("a4_taylor",        result.a4_taylor),
               ("a6_taylor",        result.a6_taylor),
               ("residual_rms_na",  result.residual_rms * 1e9),
               ("residual_max_na",  result.residual_max * 1e9)]
    return [f"{name} = {value:.6g}" for name, value in figures]


# ----------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------

def plot_fit(vod, verr, current, result, path, label=None):
    """Measured and fitted change of the DR current from Vod = 0."""
    try:
        from matplotlib.backends.backend_agg import FigureCanvasAgg
        from matplotlib.figure import Figure
    except ImportError as error:
        raise DdaFitError(f"matplotlib is not installed, so {path} cannot be drawn") from error

    vod, verr, current = _arrays(vod, verr, current)
    figure = Figure(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    line = np.linspace(-result.vod_max, result.vod_max, 201)

    steps = _verr_steps(verr)
    for step in np.unique(steps):
        chosen = steps == step
        level = step * VERR_RESOLUTION
        origin = result.i0 + result.g * level
        change = (current[chosen] - origin) * 1e9
        points = axes.plot(vod[chosen], change, "o", markersize=3, markerfacecolor="none",
                           markeredgewidth=0.6, label=f"Verr = {level * 1e3:+g} mV")
        axes.plot(line, (result.current(line, level) - origin) * 1e9, "-", linewidth=1,
                  color=points[0].get_color())

    axes.set_xlabel("Vod (V)")
    axes.set_ylabel("DR current change (nA)")
    axes.set_title(label or "Open DDA, points simulated, lines fitted", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="best")
    figure.tight_layout()
    try:
        figure.savefig(path, dpi=PLOT_DPI)
    except OSError as error:
        raise DdaFitError(f"{path}: cannot be written ({error})") from error


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="lardiff.ddafit",
                                     description="Fit the open DDA's control current over Vod and Verr.")
    parser.add_argument("sweep", help="ddasweep.txt of benches/blocks/ddasweep.sp")
    parser.add_argument("--png", help="draw the points and the fit into this PNG file")
    parser.add_argument("--label", help="title of the plot")
    parser.add_argument("--vod-max", type=float, help="fit only the points with |Vod| up to this (V)")
    args = parser.parse_args(argv)

    try:
        vod, verr, current = read_sweep(args.sweep)
        result = fit(vod, verr, current, vod_max=args.vod_max)
        if args.png:
            plot_fit(vod, verr, current, result, args.png, args.label)
    except DdaFitError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1

    for line in figure_lines(result):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
