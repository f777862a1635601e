# ======================================================================
# modelbench.py  Model fit and comparison at one corner and mode
# ======================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from lardiff import ddafit, harmonics, modelfit
from lardiff.errors import LardiffError, ModelFitError
from lardiff.rawfile import read_tone

ROOT     = Path(__file__).resolve().parent.parent
OSDI     = ROOT / "build" / "model" / "lardiff_ota.osdi"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FAILURE  = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)

# long tone on the model
TONE_F0       = 100e3
TONE_AMP      = 0.2
TONE_SETTLE   = 10
TONE_PERIODS  = 200
TONE_POINTS   = 500     # per period
DDA_VOD_MAX   = 0.8     # fit over the rated swing
STATIC_STEPS  = 21
STATIC_VID    = 0.42    # largest input differential of the static sweep, V
SIM_MINUTES   = 20
NO_POLE       = 1e15    # Hz, stands for a pole or zero that the fit left out


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
# The corner's .param lines are repeated below the harness, whose defaults
# would otherwise win.
#
# Both the transistors and the model run in the top cell's own wiring,
# lardiff_loops with its loops brought out, so they share the feedback
# network, the wire loads and the bench's load. The model replaces the
# core by a subcircuit of the same name and ports.

LOOP_DECK = """lardiff model bench, {title}

.include {header}
.include {netlist}
.include {root}/benches/harness.spice
.param amp={amp} f0={f0}
{corner_params}
.csparam vicm={{vicm}}
.include {root}/cells/lardiff.spice

xdut   vdd 0 vddd inp inn outp outn vcm iref mode yp yn sump sumn csp csn senp senn loadg loadg lardiff_loops

* differential loop opened at the core's outputs
vdmp   yp    outp  dc 0 ac 0
vdmn   yn    outn  dc 0 ac 0
idmp   0     outp  dc 0 ac 0
idmn   0     outn  dc 0 ac 0

* summing-node current into the core
vsp    sump  csp   dc 0
vsn    sumn  csn   dc 0

* output common-mode loop opened at the DDA sense gates
vcmp   outp  senp  dc 0 ac 0
vcmn   outn  senn  dc 0 ac 0

.control
set num_threads=1
set numdgt=12

* closed loop, source to Vod
alter vip acmag=0.5
alter vin acmag=0.5
ac dec 40 1k 1g
let vod = v(outp) - v(outn)
wrdata {prefix}closed.txt vod

* Differential loop gain by double injection. The voltage and current
* runs are also the two excitations of the core's output port.
alter vip acmag=0
alter vin acmag=0
alter vdmp acmag=1
alter vdmn acmag=-1
ac dec 40 1k 1g
set vplot = $curplot
let tv = -(v(yp) - v(yn))/(v(outp) - v(outn))
let vo = v(yp) - v(yn)
let vi = v(csp) - v(csn)
let io = i(vdmp) - i(vdmn)
let ii = i(vsp) - i(vsn)
alter vdmp acmag=0
alter vdmn acmag=0
alter idmp acmag=1
alter idmn acmag=-1
ac dec 40 1k 1g
let iy = -(i(vdmp) - i(vdmn))/2
let ti = iy/(1 - iy)
let tdm = ({{$vplot}}.tv*ti - 1)/({{$vplot}}.tv + ti + 2)
let vo2 = v(yp) - v(yn)
let vi2 = v(csp) - v(csn)
let io2 = i(vdmp) - i(vdmn)
let ii2 = i(vsp) - i(vsn)
wrdata {prefix}loop.txt tdm
wrdata {prefix}ports.txt {{$vplot}}.vo {{$vplot}}.vi {{$vplot}}.io {{$vplot}}.ii vo2 vi2 io2 ii2
alter idmp acmag=0
alter idmn acmag=0
{extra}
.endc
.end
"""

TRANSISTOR_EXTRA = """
* output common-mode loop, opened at gates, so Tv is the loop gain
alter vcmp acmag=1
alter vcmn acmag=1
ac dec 40 1k 1g
let tcm = -(v(outp) + v(outn))/(v(senp) + v(senn))
wrdata cm.txt tcm
alter vcmp acmag=0
alter vcmn acmag=0

* Static transfer in closed loop. Only one input is swept, so that the
* sweep continues from point to point. Its common-mode share moves the
* fitted gain and square term a little, never the cubic.
let low = vicm - {span}
let high = vicm + {span}
dc vip $&low $&high {step}
let vodc = v(outp) - v(outn)
let vidc = v(csp) - v(csn)
wrdata static.txt vodc vidc
"""

MODEL_EXTRA = """
* long tone, with tolerances that keep the numerical floor under the tones
option reltol=1e-6 vntol=1e-9
tran {step} {stop} 0 {step}
linearize v(outp) v(outn) v(inp) v(inn)
write model_tone.raw v(outp) v(outn) v(inp) v(inn)
"""

# The model takes no bias, so the bias block is left empty and its lines
# are held only by the header's shunt resistance.
MODEL_BLOCKS = """* core replaced by the fitted model
{core}
nota   SUMP  SUMN  OUTP  OUTN  VCM  lardiff_fit
.ends core
.model lardiff_fit lardiff_ota {parameters}

* bias block left empty
{bias}
.ends bias
"""

DDA_CORNER = "* corner of the command bench\n.include {header}\n"


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def corner_params(header):
    lines = [line for line in header.read_text().splitlines()
             if line.lower().startswith(".param")]
    if not any("mode" in line.split("=")[0] for line in lines):
        raise ModelFitError(f"{header}: the corner header sets no mode")
    return "\n".join(lines)


def spiceinit(folder, with_model):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / name}" for name in KIT_OSDI]
    if with_model:
        lines.append(f"osdi {OSDI}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, deck):
    log = folder / (Path(deck).stem + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log.open("w"),
                                stderr=subprocess.STDOUT, timeout=SIM_MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise ModelFitError(f"{folder / deck}: ngspice ran over {SIM_MINUTES} minutes") from error
    if result.returncode != 0 or FAILURE.search(log.read_text(errors="replace")):
        raise ModelFitError(f"{folder / deck}: ngspice failed, see {log}")


def load_table(path):
    """Numbers of a file that ngspice wrote, as a 2-D array."""
    if not path.is_file():
        raise ModelFitError(f"{path}: not written")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelFitError(f"{path}: unreadable ({error})") from error


def read_columns(path, complex_columns):
    """Frequency and complex vectors from an ngspice wrdata file."""
    table = load_table(path)
    if table.shape[1] != 3 * complex_columns or len(table) < 8:
        raise ModelFitError(f"{path}: expected {complex_columns} complex columns")
    freq = table[:, 0]
    vectors = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(complex_columns)]
    return freq, vectors


def read_static(path, steps):
    table = load_table(path)
    if table.shape != (steps, 4):
        raise ModelFitError(f"{path}: expected {steps} rows of 4 columns, got {table.shape}")
    return table[:, 1], table[:, 3]


def loop_figures(folder, prefix):
    """Closed-loop bandwidth, phase margin and the core's port vectors."""
    freq, (closed,) = read_columns(folder / f"{prefix}closed.txt", 1)
    bandwidth = modelfit.bandwidth(freq, closed)
    freq, (tdm,) = read_columns(folder / f"{prefix}loop.txt", 1)
    margin, _ = modelfit.phase_margin(freq, tdm)
    freq, ports = read_columns(folder / f"{prefix}ports.txt", 8)
    return bandwidth, margin, freq, ports


def without_blocks(netlist, target, names=("core", "bias")):
    """Copy of the cells' netlist without the named subcircuits.

    Returns each left-out subcircuit's .subckt line, so that a stand-in
    with the same ports can be written.
    """
    statements = []
    for line in netlist.read_text().splitlines():
        if statements and line.lstrip().startswith("+"):
            statements[-1].append(line)
        else:
            statements.append([line])

    kept, headers, inside, depth = [], {}, None, 0
    for lines in statements:
        words = lines[0].lower().split()
        if inside is None and words[:1] == [".subckt"] and len(words) > 1 and words[1] in names:
            inside = words[1]
            headers[inside] = "\n".join(lines)
        if inside is None:
            kept += lines
        elif words[:1] == [".subckt"]:
            depth += 1
        elif words[:1] == [".ends"]:
            depth -= 1
            if depth == 0:
                inside = None
    missing = [name for name in names if name not in headers]
    if missing or inside is not None:
        raise ModelFitError(f"{netlist}: no complete subcircuit {', '.join(missing or [inside])}")
    target.write_text("\n".join(kept) + "\n")
    return headers


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

def transistor_runs(folder, header, netlist):
    extra = TRANSISTOR_EXTRA.format(span=f"{STATIC_VID:.6g}",
                                    step=f"{2 * STATIC_VID / (STATIC_STEPS - 1):.6g}")
    deck = LOOP_DECK.format(title="transistors", header=header, netlist=netlist, root=ROOT,
                            corner_params=corner_params(header),
                            amp=0, f0=TONE_F0, prefix="", extra=extra)
    (folder / "transistors.sp").write_text(deck)
    spiceinit(folder, with_model=False)
    ngspice(folder, "transistors.sp")

    bandwidth, margin, freq, ports = loop_figures(folder, "")
    vo, vi, io, ii, vo2, vi2, io2, ii2 = ports
    gain, impedance = modelfit.thevenin(((vo, vi, io), (vo2, vi2, io2)))
    admittance, reverse = modelfit.input_port(((ii, vi, vo), (ii2, vi2, vo2)))

    # The output is a conductance and a differential capacitance, so the
    # model's gain is the Norton one, A/Z times rout.
    crossing = modelfit.open_loop(freq, gain).f_ref
    rout, cout = modelfit.parallel_rc(freq, impedance, crossing)
    norton = gain * (1 + 2j * np.pi * freq * rout * cout)
    loop = modelfit.open_loop(freq, norton)
    cin, _ = modelfit.shunt(freq, admittance, loop.f_ref)
    cr = modelfit.shunt(freq, reverse, loop.f_ref, positive=False)[0]

    freq, (tcm,) = read_columns(folder / "cm.txt", 1)
    _, fcm = modelfit.phase_margin(freq, tcm)
    vod, vid = read_static(folder / "static.txt", STATIC_STEPS)
    static = modelfit.static_cubic(vod, vid)
    return {"bw": bandwidth, "pm_dm": margin, "loop": loop, "rout": rout, "cout": cout,
            "cin": cin, "cr": cr, "fcm": fcm, "static": static}


def dda_run(folder, header):
    dda = folder / "dda"
    dda.mkdir(exist_ok=True)
    (dda / "corner.spice").write_text(DDA_CORNER.format(header=header))
    link = dda / "cells"
    if not link.exists():
        link.symlink_to(ROOT / "cells")
    shutil.copy(ROOT / "benches" / "blocks" / "ddasweep.sp", dda / "ddasweep.sp")
    spiceinit(dda, with_model=False)
    ngspice(dda, "ddasweep.sp")
    sweep = ddafit.read_sweep(dda / "ddasweep.txt")
    return ddafit.fit(*sweep, vod_max=DDA_VOD_MAX)


def model_parameters(transistors, dda):
    # The DDA fit refuses a negative G, so its terms keep their signs.
    loop = transistors["loop"]
    return {
        "a0": loop.a0, "fp1": loop.fp1, "fp2": min(loop.fp2, NO_POLE),
        "tz": 1 / (2 * math.pi * loop.fz), "c3": transistors["static"]["c3"],
        "cin": transistors["cin"], "cr": transistors["cr"],
        "rout": transistors["rout"], "cout": transistors["cout"],
        "fcm": transistors["fcm"], "gcm": dda.g,
        "a2": dda.a2, "a4": dda.a4, "a6": dda.a6,
        "b2": dda.b2, "b4": dda.b4, "b6": dda.b6,
    }


def model_runs(folder, header, netlist, parameters):
    if not OSDI.is_file():
        raise ModelFitError(f"{OSDI}: the model is not compiled (make model)")
    blocks = folder / "model_cells.spice"
    headers = without_blocks(netlist, blocks)
    if "rshunt" not in header.read_text().lower():
        raise ModelFitError(f"{header}: no rshunt option to hold the empty bias block's lines")
    text = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    (folder / "model_core.spice").write_text(
        MODEL_BLOCKS.format(core=headers["core"], bias=headers["bias"], parameters=text))

    step = 1 / (TONE_F0 * TONE_POINTS)
    stop = (TONE_SETTLE + TONE_PERIODS) / TONE_F0
    extra = MODEL_EXTRA.format(step=f"{step:.6g}", stop=f"{stop:.6g}")
    deck = LOOP_DECK.format(title="behavioural core", header=header, netlist=blocks, root=ROOT,
                            corner_params=corner_params(header),
                            amp=TONE_AMP, f0=TONE_F0, prefix="model_", extra=extra)
    deck = deck.replace(f".include {blocks}\n",
                        f".include {blocks}\n.include {folder / 'model_core.spice'}\n")
    (folder / "model.sp").write_text(deck)
    spiceinit(folder, with_model=True)
    ngspice(folder, "model.sp")

    bandwidth, margin, _, _ = loop_figures(folder, "model_")
    record = read_tone(folder / "model_tone.raw")
    tones = harmonics.spectrum(record.time, record.outp - record.outn, TONE_F0, TONE_PERIODS)
    common = harmonics.measure(record.time, record.outp, record.outn, record.inp, record.inn,
                               TONE_F0, TONE_PERIODS)
    return bandwidth, margin, tones, common


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def bench(folder, header, netlist):
    transistors = transistor_runs(folder, header, netlist)
    dda = dda_run(folder, header)
    parameters = model_parameters(transistors, dda)
    (folder / "model_parameters.txt").write_text(
        "".join(f"{name} {value:.10g}\n" for name, value in parameters.items()))
    bw_model, pm_dm, tones, common = model_runs(folder, header, netlist, parameters)

    loop = transistors["loop"]
    return {
        "a0": loop.a0, "fp1_khz": loop.fp1 / 1e3, "fp2_mhz": min(loop.fp2, NO_POLE) / 1e6,
        "fz_mhz": min(loop.fz, NO_POLE) / 1e6, "rout_ohm": transistors["rout"],
        "cout_ff": transistors["cout"] * 1e15, "cin_ff": transistors["cin"] * 1e15,
        "cr_ff": transistors["cr"] * 1e15,
        "c3": transistors["static"]["c3"],
        "fcm_mhz": transistors["fcm"] / 1e6, "gcm_us": dda.g * 1e6,
        "a2": dda.a2, "b2_na": dda.b2 * 1e9,
        "bw_transistors_mhz": transistors["bw"] / 1e6, "bw_model_mhz": bw_model / 1e6,
        "bw_err_pct": modelfit.error_pct(bw_model, transistors["bw"]),
        "pm_dm_transistors_deg": transistors["pm_dm"], "pm_dm_deg": pm_dm,
        "gain": common.gain, "hd2_dbc": tones.hd2_dbc, "hd3_dbc": tones.hd3_dbc,
        "sfdr_db": tones.sfdr_db, "voc_2f_mv": common.voc_2f_mv,
    }


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelFitError(f"not set: {', '.join(missing)} (run as a signoff command bench)")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]))


# ----------------------------------------------------------------------
# Summary of a sign-off run
# ----------------------------------------------------------------------

SUMMARY = ("a0", "fp1_khz", "fp2_mhz", "fz_mhz", "rout_ohm", "cout_ff", "cin_ff", "cr_ff", "c3",
           "fcm_mhz", "gcm_us", "a2", "b2_na", "bw_transistors_mhz", "bw_model_mhz", "bw_err_pct",
           "pm_dm_transistors_deg", "pm_dm_deg", "hd3_dbc", "sfdr_db")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def summary(run_folder):
    """Markdown table of the model bench's figures at every corner and mode."""
    folders = sorted(path for path in (Path(run_folder) / "spec" / "model").glob("*_mode_*")
                     if path.is_dir())
    if not folders:
        raise ModelFitError(f"{run_folder}: no model bench runs")
    lines = ["| Figure | " + " | ".join(path.name.replace("_mode_", ", mode ") for path in folders) + " |",
             "|---|" + "---|" * len(folders)]
    columns = []
    for folder in folders:
        log = folder / "command.log"
        if not log.is_file():
            raise ModelFitError(f"{folder}: no command.log")
        figures = dict(match.groups() for match in map(FIGURE_LINE.match, log.read_text().splitlines())
                       if match)
        missing = [name for name in SUMMARY if name not in figures]
        if missing:
            raise ModelFitError(f"{log}: no {', '.join(missing)}")
        columns.append(figures)
    for name in SUMMARY:
        lines.append(f"| {name} | " + " | ".join(f"{float(figures[name]):.4g}" for figures in columns) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lardiff.modelbench",
                                     description="Fit the behavioural model at the signoff "
                                                 "corner and compare it with the transistors.")
    parser.add_argument("--summary", metavar="RUN_FOLDER",
                        help="print the figures of a sign-off run's model bench instead")
    args = parser.parse_args(argv)
    try:
        if args.summary:
            print(summary(args.summary))
            return 0
        folder, header, netlist = environment()
        figures = bench(folder, header, netlist)
    except LardiffError as error:
        print(f"lardiff.modelbench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
