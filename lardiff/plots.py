# ======================================================================
# plots.py  Datasheet curves from a sign-off run
# ======================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np

from lardiff.datasheet import MODE_NAMES, load_specification, mode_name, read_values
from lardiff.errors import LardiffError, PlotError
from lardiff import harmonics
from lardiff.harmonics import DEFAULT_F0, DEFAULT_PERIODS
from lardiff.mc import VOC_F_MAX_MV
from lardiff.rawfile import read_tone

WIDTH_IN   = 6.4
HEIGHT_IN  = 4.0
DPI        = 100
FLOOR_DBC  = -160.0
HARMONICS  = 10          # spectrum span of the tone plot, in multiples of f0

VOC_DC_ROW = "voc_dc"
PLOTS      = ("voc_dc", "voc_f", "spectrum", "response", "model_spectrum")
MODEL_PERIODS = 200     # periods of the model bench's long tone

NUMBER      = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
VOC_F_LINE  = re.compile(rf"^voc_f_mv = ({NUMBER})$")
MODE_PART   = re.compile(r"(?:^|_)mode_(-?\d+(?:\.\d+)?)(?=_|$)")
SAMPLE_PART = re.compile(r"_sample_(\d+)$")
PARAM_PART  = re.compile(r"_(?!mode_|sample_)([a-z]\w*?)_(-?[\d.]+(?:e-?\d+)?)(?=_|$)")


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def _figure():
    try:
        from matplotlib.backends.backend_agg import FigureCanvasAgg
        from matplotlib.figure import Figure
    except ImportError as error:
        raise PlotError(f"matplotlib is not installed ({error})") from error
    figure = Figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    FigureCanvasAgg(figure)
    return figure, figure.add_subplot()


def _save(figure, path, run, view):
    figure.text(0.99, 0.01, f"run {run}, {view}", ha="right", va="bottom", fontsize=8, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))

    # The Software entry is dropped so that an unchanged plot is an
    # unchanged file whichever matplotlib wrote it.
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    return Path(path)


def plot_strip(groups, path, *, title, ylabel, limit, limit_label, unit, run, view):
    """Strip plot of per-sample values in labelled groups, with a limit line."""
    if not groups or not all(len(numbers) for _, numbers in groups):
        raise PlotError(f"{path}: no values to plot")
    figure, axes = _figure()

    # Horizontal jitter from a fixed seed, so that reruns draw the same picture
    jitter = np.random.default_rng(1)
    for index, (_, numbers) in enumerate(groups):
        offsets = jitter.uniform(-0.18, 0.18, len(numbers))
        axes.plot(index + offsets, numbers, "o", markersize=3.5, color="C0", alpha=0.75)

    axes.axhline(limit, color="C3", linestyle="--", linewidth=1.2)
    axes.text(len(groups) - 0.5, limit, f"{limit_label} {limit:g} {unit}", color="C3",
              ha="right", va="bottom", fontsize=8)

    highest = max(max(numbers) for _, numbers in groups)
    axes.set_ylim(0, max(limit, highest) * 1.12)
    axes.set_xlim(-0.6, len(groups) - 0.4)
    axes.set_xticks(range(len(groups)), [label for label, _ in groups], fontsize=8)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(axis="y", alpha=0.3)
    return _save(figure, path, run, view)


def plot_spectrum(frequency, dbc, path, *, title, run, view, limit=None, limit_label="limit",
                  span=None, floor=FLOOR_DBC, notes=()):
    """Spectrum in dBc from arrays, drawn as stems from the floor."""
    frequency = np.asarray(frequency, dtype=float)
    dbc = np.asarray(dbc, dtype=float)
    if frequency.ndim != 1 or frequency.shape != dbc.shape or len(frequency) < 2:
        raise PlotError(f"{path}: frequency and level must be 1-D arrays of one length")
    if np.any(np.isnan(dbc)) or not np.all(np.isfinite(frequency)):
        raise PlotError(f"{path}: spectrum holds values that are not numbers")

    shown = frequency > 0
    if span is not None:
        shown &= frequency <= span * (1 + 1e-9)
    if not np.any(shown):
        raise PlotError(f"{path}: no spectrum line within the span")
    frequency = frequency[shown]
    levels = np.maximum(dbc[shown], floor)

    scale, unit = (1e6, "MHz") if frequency[-1] >= 2e6 else (1e3, "kHz")
    figure, axes = _figure()
    axes.vlines(frequency / scale, floor, levels, color="C0", linewidth=1)
    axes.plot(frequency / scale, levels, "o", color="C0", markersize=3)
    if limit is not None:
        axes.axhline(limit, color="C3", linestyle="--", linewidth=1.2)
        axes.text(frequency[-1] / scale, limit, f"{limit_label} {limit:g} dBc", color="C3",
                  ha="right", va="bottom", fontsize=8)
    for line, note in enumerate(notes):
        axes.text(0.98, 0.95 - 0.07 * line, note, transform=axes.transAxes,
                  ha="right", va="top", fontsize=8)

    axes.set_ylim(floor, 10)
    axes.set_xlim(0, frequency[-1] / scale * 1.03)
    axes.set_xlabel(f"Frequency ({unit})")
    axes.set_ylabel("Level (dBc)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    return _save(figure, path, run, view)


def plot_response(curves, path, *, corners, limits, run, view):
    """Closed-loop gain against frequency, one curve per corner and mode.

    curves holds (corner, mode, frequency in Hz, gain in dB) and limits
    maps a mode to its least bandwidth in Hz.
    """
    if not curves:
        raise PlotError(f"{path}: no response to plot")
    from matplotlib.lines import Line2D

    figure, axes = _figure()
    styles = {1: "-", 0: "--"}
    colours = {corner: f"C{index}" for index, corner in enumerate(corners)}
    for corner, mode, frequency, gain in curves:
        axes.semilogx(frequency, gain, color=colours.get(corner, "0.5"),
                      linestyle=styles.get(mode, ":"), linewidth=1.1)

    top = max(float(np.max(gain)) for _, _, _, gain in curves) + 4
    bottom = max(min(float(np.min(gain)) for _, _, _, gain in curves), top - 50)
    for mode, least in limits.items():
        axes.axvline(least, color="C3", linestyle=styles.get(mode, ":"), linewidth=0.9)
        axes.text(least, bottom + 1, f" {MODE_NAMES.get(mode, mode)} limit {least / 1e6:g} MHz",
                  color="C3", rotation=90, ha="left", va="bottom", fontsize=8)

    handles = [Line2D([], [], color=colours[corner], label=corner)
               for corner in corners if any(curve[0] == corner for curve in curves)]
    handles += [Line2D([], [], color="0.2", linestyle=styles[mode], label=f"{MODE_NAMES[mode]} mode")
                for mode in (1, 0) if any(curve[1] == mode for curve in curves)]
    axes.legend(handles=handles, fontsize=7, loc="lower left")
    axes.set_ylim(bottom, top)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("Closed-loop differential response, 2 pF a side", fontsize=10)
    axes.grid(which="major", alpha=0.35)
    axes.grid(which="minor", alpha=0.1)
    return _save(figure, path, run, view)


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def tone_spectrum(record, f0=DEFAULT_F0, periods=DEFAULT_PERIODS):
    """Frequency and level in dBc of Vod over the last whole periods."""
    spectrum = harmonics.spectrum(record.time, record.outp - record.outn, f0, periods)
    with np.errstate(divide="ignore"):
        dbc = 20 * np.log10(spectrum.amplitude / spectrum.amplitude[periods])
    return spectrum.frequency, dbc


def read_response(path):
    """Frequency and gain of an ac_response.txt written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such response file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if number == 1 and not any(re.fullmatch(NUMBER, word) for word in words):
            continue
        if len(words) != 2 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise PlotError(f"{path}: line {number} is not a frequency and a gain: {line.strip()!r}")
        rows.append([float(word) for word in words])

    if len(rows) < 2:
        raise PlotError(f"{path}: holds {len(rows)} point(s), a response needs at least 2")
    frequency, gain = np.array(rows).T
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise PlotError(f"{path}: holds values that are not finite")
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise PlotError(f"{path}: frequencies are not positive and rising")
    return frequency, gain


def read_voc_f(path):
    """The one voc_f_mv figure that lardiff.mc printed for a sample."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such post log")
    found = [VOC_F_LINE.match(line.strip()) for line in path.read_text().splitlines()
             if line.startswith("voc_f_mv")]
    if len(found) != 1 or found[0] is None:
        raise PlotError(f"{path}: expected exactly one line 'voc_f_mv = number'")
    value = float(found[0].group(1))
    if not math.isfinite(value):
        raise PlotError(f"{path}: voc_f_mv is not finite")
    return value


def point_folders(bench_folder, corners):
    """Run folders of one bench as {(corner, mode, sample): folder}."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise PlotError(f"{bench_folder}: no such bench folder")
    by_length = sorted(corners, key=len, reverse=True)
    points = {}
    for folder in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
        corner = next((name for name in by_length
                       if folder.name == name or folder.name.startswith(name + "_")), None)
        if corner is None:
            raise PlotError(f"{folder}: the folder names no known corner")
        rest = folder.name[len(corner):]
        # Runs at other parameters than the mode, such as the input common
        # mode's edges, are not the corner's own point.
        if PARAM_PART.search(rest):
            continue
        mode = MODE_PART.search(rest)
        sample = SAMPLE_PART.search(rest)
        key = (corner,
               _mode_number(mode.group(1)) if mode else None,
               int(sample.group(1)) if sample else None)
        if key in points:
            raise PlotError(f"{bench_folder}: {points[key].name} and {folder.name} are the same point")
        points[key] = folder
    return points


def bench_points(run_folder, specification, bench):
    """Rows of one bench with its run folders, {(corner, mode, sample): folder}."""
    rows = [row for row in specification.rows if row.bench == bench]
    if not rows:
        raise PlotError(f"no row uses the {bench} bench")
    bench_folder = Path(run_folder) / "spec" / bench
    return rows, bench_folder, point_folders(bench_folder, specification.corner_names())


def _mode_number(text):
    number = float(text)
    return int(number) if number.is_integer() else number


def _rated_corners(row, specification):
    return list(row.corners) or specification.corner_names()


def _folder(points, key, bench_folder):
    if key not in points:
        corner, mode, sample = key
        what = f"{corner}, {mode_name(mode)}" + (f", sample {sample}" if sample else "")
        raise PlotError(f"{bench_folder}: no run folder for {what}")
    return points[key]


def _group_label(corner, mode):
    return f"{corner}\n{MODE_NAMES.get(mode, mode)}"


# ----------------------------------------------------------------------
# Plots of a run folder
# ----------------------------------------------------------------------

def make_voc_dc(run_folder, specification, out, run):
    row = specification.row(VOC_DC_ROW)
    values = read_values(Path(run_folder) / "spec" / "values.csv", specification)
    groups = []
    for corner in _rated_corners(row, specification):
        for mode in row.modes:
            numbers = [value.value for value in values
                       if value.row == row.name and value.where.corner == corner and value.where.mode == mode]
            if not numbers:
                raise PlotError(f"{run_folder}: no {row.name} values at {corner}, {mode_name(mode)}")
            groups.append((_group_label(corner, mode), numbers))

    path = plot_strip(groups, Path(out) / "voc-dc-spread.png",
                      title=f"DC |Voc - VCM|, {row.samples} mismatch samples per point",
                      ylabel=f"|Voc - VCM| ({row.unit})", limit=float(row.maximum),
                      limit_label="limit", unit=row.unit, run=run, view=specification.view(row))
    return [path]


def make_voc_f(run_folder, specification, out, run):
    rows, bench_folder, points = bench_points(run_folder, specification, "mc")

    groups = []
    for row in rows:
        for corner in _rated_corners(row, specification):
            for mode in row.modes:
                numbers = [read_voc_f(_folder(points, (corner, mode, sample), bench_folder) / "post.log")
                           for sample in range(1, row.samples + 1)]
                groups.append((_group_label(corner, mode), numbers))

    count = rows[0].samples
    path = plot_strip(groups, Path(out) / "voc-f-spread.png",
                      title=f"Voc tone at f, 1.6 Vpp and {DEFAULT_F0 / 1e3:g} kHz, {count} mismatch samples",
                      ylabel="Voc at f, peak (mV)", limit=VOC_F_MAX_MV, limit_label="pass limit",
                      unit="mV", run=run, view=specification.view(rows[0]))
    return [path]


def make_spectrum(run_folder, specification, out, run, corner="tt", f0=DEFAULT_F0, periods=DEFAULT_PERIODS):
    rows = [row for row in specification.rows if row.figure == "tone.hd3_dbc"]
    if not rows:
        raise PlotError("no row takes tone.hd3_dbc")
    if corner not in specification.corner_names():
        raise PlotError(f"unknown corner {corner}")
    bench_folder = Path(run_folder) / "spec" / "tone"
    points = point_folders(bench_folder, specification.corner_names())

    paths = []
    for row in rows:
        for mode in row.modes:
            record = read_tone(_folder(points, (corner, mode, None), bench_folder) / "tone.raw")
            frequency, dbc = tone_spectrum(record, f0, periods)
            hd3 = dbc[3 * periods]
            name = MODE_NAMES.get(mode, f"mode-{mode}")
            paths.append(plot_spectrum(
                frequency, dbc, Path(out) / f"tone-spectrum-{name}.png",
                title=f"Vod spectrum, 1.6 Vpp at {f0 / 1e3:g} kHz, {mode_name(mode)}, {corner}",
                limit=float(row.maximum), limit_label="HD3 limit", span=HARMONICS * f0,
                notes=[f"HD3 {hd3:.1f} dBc"], run=run, view=specification.view(row)))
    return paths


def make_response(run_folder, specification, out, run):
    rows, bench_folder, points = bench_points(run_folder, specification, "ac")

    curves, limits = [], {}
    for row in rows:
        for mode in row.modes:
            limits[mode] = float(row.minimum) * 1e6
            for corner in _rated_corners(row, specification):
                frequency, gain = read_response(_folder(points, (corner, mode, None), bench_folder)
                                                / "ac_response.txt")
                curves.append((corner, mode, frequency, gain))

    path = plot_response(curves, Path(out) / "closed-loop-response.png",
                         corners=specification.corner_names(), limits=limits,
                         run=run, view=specification.view(rows[0]))
    return [path]


def make_model_spectrum(run_folder, specification, out, run, corner="tt", f0=DEFAULT_F0,
                        periods=MODEL_PERIODS):
    """Spectrum of the model bench's long tone, for each mode the run holds."""
    rows = [row for row in specification.rows if row.figure == "model.sfdr_db"]
    if not rows:
        raise PlotError("no row takes model.sfdr_db")
    bench_folder = Path(run_folder) / "spec" / "model"
    points = point_folders(bench_folder, specification.corner_names())
    modes = sorted(mode for (name, mode, sample) in points if name == corner and sample is None)
    if not modes:
        raise PlotError(f"{bench_folder}: no model run at {corner}")

    paths = []
    for mode in modes:
        record = read_tone(points[(corner, mode, None)] / "model_tone.raw")
        spectrum = harmonics.spectrum(record.time, record.outp - record.outn, f0, periods)
        with np.errstate(divide="ignore"):
            dbc = 20 * np.log10(spectrum.amplitude / spectrum.amplitude[periods])
        name = MODE_NAMES.get(mode, f"mode-{mode}")
        paths.append(plot_spectrum(
            spectrum.frequency, dbc, Path(out) / f"model-spectrum-{name}.png",
            title=f"Model Vod spectrum, {periods} periods at {f0 / 1e3:g} kHz, {mode_name(mode)}, {corner}",
            limit=-float(rows[0].minimum), limit_label="SFDR limit", span=HARMONICS * f0,
            notes=[f"HD3 {spectrum.hd3_dbc:.1f} dBc", f"SFDR {spectrum.sfdr_db:.1f} dB"],
            run=run, view=specification.view(rows[0])))
    return paths


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    from lardiff.tone import OneLineParser

    parser = OneLineParser(prog="lardiff.plots",
                           description="Draw the datasheet's curves from a sign-off run folder.")
    parser.add_argument("run_folder", help="sign-off output folder, such as build/signoff/lardiff")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--run", required=True, help="name of the sign-off run")
    parser.add_argument("--limits", default="signoff/lardiff.limits.toml")
    parser.add_argument("--config", default="signoff/lardiff.toml")
    parser.add_argument("--plot", action="append", choices=PLOTS,
                        help="one plot, repeatable (default: all)")
    parser.add_argument("--corner", default="tt", help="corner of the tone spectrum (default tt)")
    parser.add_argument("--f0", type=float, default=DEFAULT_F0)
    parser.add_argument("--periods", type=int, default=DEFAULT_PERIODS)
    args = parser.parse_args(argv)

    if not Path(args.run_folder).is_dir():
        print(f"{parser.prog}: error: {args.run_folder}: no such run folder", file=sys.stderr)
        return 1
    try:
        specification = load_specification(args.limits, args.config)
    except LardiffError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).mkdir(parents=True, exist_ok=True)

    makers = {"voc_dc":   lambda: make_voc_dc(args.run_folder, specification, args.out, args.run),
              "voc_f":    lambda: make_voc_f(args.run_folder, specification, args.out, args.run),
              "spectrum": lambda: make_spectrum(args.run_folder, specification, args.out, args.run,
                                                args.corner, args.f0, args.periods),
              "response": lambda: make_response(args.run_folder, specification, args.out, args.run),
              "model_spectrum": lambda: make_model_spectrum(args.run_folder, specification, args.out,
                                                            args.run, args.corner)}

    # Every plot with its inputs is drawn, and any plot that lacks one
    # fails the command.
    failed = []
    for name in dict.fromkeys(args.plot or PLOTS):
        try:
            paths = makers[name]()
        except (LardiffError, OSError) as error:
            print(f"{parser.prog}: error: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        for path in paths:
            print(f"{name}: {path} ({path.stat().st_size} bytes)")
    if failed:
        print(f"{parser.prog}: error: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
