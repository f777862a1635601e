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

# Tones on both, one period settled and two analysed. The transistors'
# figures at 200 points a period were those at 1000 within 0.05 dB, and
# those of two periods those of three within 0.01 dB, but the model's own
# floor was near -105 dBc at 200 points.
TONES         = (50e3, 100e3, 200e3)
SHORT_SETTLE  = 1
SHORT_PERIODS = 2
SHORT_POINTS  = 200     # per period, transistors
MODEL_POINTS  = 1000    # per period, model

# DDA's sense gates driven at the rated swing, open on the schematic
# (ddatone.sp) and closed on the extracted core. The charge is fitted at
# 30 and 300 kHz, whose products at 2f and 4f (60, 120, 600 kHz and
# 1.2 MHz) are none of TONES nor their 2f, so it is not judged on its
# own fit.
DDA_TONES     = ((30e3, "ddatone_30k.txt"), (300e3, "ddatone_300k.txt"))
DDA_PERIODS   = 2
DDA_SWING     = 0.8     # V peak, differential
DDA_VOD_MAX   = 0.8     # fit over the rated swing

STATIC_STEPS  = 21
STATIC_VID    = 0.42    # largest input differential of the static sweep, V
SIM_MINUTES   = 20
NO_POLE       = 1e15    # Hz, stands for a pole or zero that the fit left out

# files of the block decks
PAIR_HEADER   = ("vid_v", "id_a")
STAGE_HEADER  = ("vx_v", "vo_v", "io_a", "ix_a")
TONE_HEADER   = ("time", "vod_v", "idr_a")
SENSE_HEADER  = ("time", "sense_v", "voc_v")
SCHEMATIC     = ("core", "ota", "cmfb1", "dda")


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
.csparam amp={{amp}}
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

* output common-mode loop opened at the DDA sense gates, where a
* differential tone can also be added
vcmp   outp  senp  dc 0 ac 0 sin(0 0 {f0} 0 0 180)
vcmn   outn  senn  dc 0 ac 0 sin(0 0 {f0} 0 0 0)

.control
set num_threads=1
set numdgt=12
{commands}
.endc
.end
"""

LOOP_COMMANDS = """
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
{static}"""

STATIC_SWEEP = """let low = vicm - {span}
let high = vicm + {span}
dc vip $&low $&high {step}
let vodc = v(outp) - v(outn)
let vidc = v(csp) - v(csn)
wrdata {prefix}static.txt vodc vidc
"""

MODEL_EXTRA = """
* static transfer, as on the transistors
{static}
* long tone, with tolerances that keep the numerical floor under the tones
option reltol=1e-6 vntol=1e-9
tran {step} {stop} 0 {step}
linearize v(outp) v(outn) v(inp) v(inn)
write model_tone.raw v(outp) v(outn) v(inp) v(inn)
{tones}
"""

# The harness's input sources are retuned between the runs, with their
# common mode, amplitude and phases as the harness writes them.
TONE_COMMANDS = """
* tone at {label}
alter @vip[sin] = [ $&vicm $&amp {f0:.8g} 0 0 0 ]
alter @vin[sin] = [ $&vicm $&amp {f0:.8g} 0 0 180 ]
tran {step:.6g} {stop:.6g} 0 {step:.6g}
linearize v(outp) v(outn) v(inp) v(inn)
write {prefix}tone_{label}.raw v(outp) v(outn) v(inp) v(inn)
"""

# The sense gates alone swing, with the outputs quiet and the output
# common-mode loop closed, so the extracted DDA's own charge is seen. The
# steps of the tones of DDA_TONES are not round numbers, and at 6 digits
# a period would be no whole number of them, so they take 12.
SENSE_COMMANDS = """
* sense gates at {label}
alter @vcmp[sin] = [ 0 {amplitude:.6g} {f0:.8g} 0 0 180 ]
alter @vcmn[sin] = [ 0 {amplitude:.6g} {f0:.8g} 0 0 0 ]
tran {step:.12g} {stop:.12g} 0 {step:.12g}
linearize v(outp) v(outn) v(senp) v(senn)
let sense_v = v(senp) - v(senn)
let voc_v = (v(outp) + v(outn)) / 2
wrdata sense_{label}.txt sense_v voc_v
"""

# The model takes no bias, so the bias block is left empty and its lines
# are held only by the header's shunt resistance.
MODEL_BLOCKS = """* core replaced by the fitted model
{core}
nota   SUMP  SUMN  OUTP  OUTN  VCM  lardiff_fit
.ends core
.model lardiff_fit lardiff_ota {parameters}

* bias and control blocks left empty
{bias}
.ends bias
{ctrl}
.ends ctrl
"""

BLOCK_CORNER = "* corner of the command bench\n.include {header}\n"

# The extracted core's inner nodes have no names, so the pair sweep takes
# the schematic core beside the corner's other cells. The extraction holds
# capacitance only, so its operating point is the same.
PAIR_NETLIST = "* cells of the command bench, schematic core\n.include {netlist}\n{core}\n"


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


def read_named(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise ModelFitError(f"{path}: not written")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or tuple(lines[0].split()) != tuple(names):
        raise ModelFitError(f"{path}: the first line should name the columns {' '.join(names)}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ModelFitError(f"{path}: unreadable ({error})") from error
    if table.shape[1] != len(names) or len(table) < 2:
        raise ModelFitError(f"{path}: expected rows of {len(names)} columns, got {table.shape}")
    return [table[:, column] for column in range(len(names))]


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

def loop_deck(title, header, netlist, amp, commands):
    return LOOP_DECK.format(title=title, header=header, netlist=netlist, root=ROOT,
                            corner_params=corner_params(header), amp=amp, f0=TONE_F0,
                            commands=commands)


def tone_commands(prefix, points):
    return "".join(TONE_COMMANDS.format(label=tone_label(f0), f0=f0, prefix=prefix,
                                        step=1 / (f0 * points),
                                        stop=(SHORT_SETTLE + SHORT_PERIODS) / f0)
                   for f0 in TONES)


def tone_label(f0):
    return f"{f0 / 1e3:g}k"


def tone_figures(folder, prefix):
    """Harmonic figures of each short tone, by frequency."""
    figures = {}
    for f0 in TONES:
        record = read_tone(folder / f"{prefix}tone_{tone_label(f0)}.raw")
        figures[f0] = harmonics.measure(record.time, record.outp, record.outn, record.inp, record.inn,
                                        f0, SHORT_PERIODS)
    return figures


def static_sweep(prefix):
    return STATIC_SWEEP.format(span=f"{STATIC_VID:.6g}", step=f"{2 * STATIC_VID / (STATIC_STEPS - 1):.6g}",
                               prefix=prefix)


def transistor_runs(folder, header, netlist):
    extra = TRANSISTOR_EXTRA.format(static=static_sweep(""))
    commands = LOOP_COMMANDS.format(prefix="", extra=extra)
    (folder / "transistors.sp").write_text(loop_deck("transistors", header, netlist, 0, commands))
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
    integrator, pole = modelfit.integrator_pole(freq, tcm)
    vod, vid = read_static(folder / "static.txt", STATIC_STEPS)
    static = modelfit.static_cubic(vod, vid)
    return {"bw": bandwidth, "pm_dm": margin, "loop": loop, "rout": rout, "cout": cout,
            "cin": cin, "cr": cr, "fcm": fcm, "cm_integrator": integrator, "cm_pole": pole,
            "static": static}


def sense_commands():
    commands = ["", "* inputs at rest", f"alter @vip[sin] = [ $&vicm 0 {TONE_F0:.8g} 0 0 0 ]",
                f"alter @vin[sin] = [ $&vicm 0 {TONE_F0:.8g} 0 0 180 ]", "set wr_singlescale",
                "set wr_vecnames"]
    commands += [SENSE_COMMANDS.format(label=tone_label(f0), f0=f0, amplitude=DDA_SWING / 2,
                                       step=1 / (f0 * SHORT_POINTS),
                                       stop=(SHORT_SETTLE + DDA_PERIODS) / f0)
                 for f0, _ in DDA_TONES]
    return "\n".join(commands)


def transistor_tones(folder, header, netlist):
    commands = tone_commands("", SHORT_POINTS) + sense_commands()
    (folder / "transistor_tones.sp").write_text(
        loop_deck("transistor tones", header, netlist, TONE_AMP, commands))
    spiceinit(folder, with_model=False)
    ngspice(folder, "transistor_tones.sp")
    return tone_figures(folder, "")


def sense_charge(folder, gcm):
    """Charge of the extracted DDA, from Voc under the sense-gate tones.

    Each Voc phasor is referred back to a control current through the
    measured output common-mode loop, I = -G Voc (1 + T)/T.
    """
    freq, (tcm,) = read_columns(folder / "cm.txt", 1)
    tones = []
    for f0, _ in DDA_TONES:
        path = folder / f"sense_{tone_label(f0)}.txt"
        time, sense, voc = read_named(path, SENSE_HEADER)
        try:
            tones.append(modelfit.tone_phasors(time, sense, voc, f0, DDA_PERIODS))
        except ModelFitError as error:
            raise ModelFitError(f"{path}: {error}") from None
    referred = [modelfit.loop_referred(tone, freq, tcm, gcm) for tone in tones]
    return modelfit.charge_fit(referred)


def block_folder(folder, name, header):
    block = folder / name
    block.mkdir(exist_ok=True)
    (block / "corner.spice").write_text(BLOCK_CORNER.format(header=header))
    for link in ("cells", "benches"):
        if not (block / link).exists():
            (block / link).symlink_to(ROOT / link)
    spiceinit(block, with_model=False)
    return block


def pair_run(folder, header, netlist):
    pair = block_folder(folder, "pair", header)
    present = subcircuits(netlist)
    without_blocks(netlist, pair / "cells_without_core.spice",
                   names=[name for name in SCHEMATIC if name in present or name == "core"])
    core = "\n".join(f".include {ROOT / 'cells' / name}.spice" for name in SCHEMATIC)
    (pair / "netlist.spice").write_text(
        PAIR_NETLIST.format(netlist=pair / "cells_without_core.spice", core=core))
    for deck in ("pairsweep.sp", "pairsweep_copies.cir"):
        shutil.copy(ROOT / "benches" / "blocks" / deck, pair / deck)
    ngspice(pair, "pairsweep.sp")
    vid, current = read_named(pair / "pairsweep.txt", PAIR_HEADER)
    vx, vod, output, first = read_named(pair / "stagesweep.txt", STAGE_HEADER)
    fit = modelfit.pair_tanh(vid, current)
    return fit, modelfit.stage_cubic(vx, vod, output), modelfit.first_stage_gain(vx, vod, first, fit.gm)


def subcircuits(netlist):
    return {line.lower().split()[1] for line in netlist.read_text().splitlines()
            if line.lower().split()[:1] == [".subckt"] and len(line.split()) > 1}


def dda_run(folder, header):
    dda = block_folder(folder, "dda", header)
    for deck in ("ddasweep.sp", "ddatone.sp"):
        shutil.copy(ROOT / "benches" / "blocks" / deck, dda / deck)
        ngspice(dda, deck)
    sweep = ddafit.read_sweep(dda / "ddasweep.txt")
    static = ddafit.fit(*sweep, vod_max=DDA_VOD_MAX)

    tones = []
    for f0, name in DDA_TONES:
        time, vod, current = read_named(dda / name, TONE_HEADER)
        try:
            tones.append(modelfit.tone_phasors(time, vod, current, f0, DDA_PERIODS))
        except ModelFitError as error:
            raise ModelFitError(f"{dda / name}: {error}") from None
    return static, tones, modelfit.charge_fit(tones)


def static_2f(dda, amplitude):
    """In-phase current at 2f that the DC sweep's even terms give for V cos(w t)."""
    v2 = amplitude ** 2
    return dda.b2 * v2 / 2 + dda.b4 * v2 ** 2 / 2 + dda.b6 * v2 ** 3 * 15 / 32


def model_parameters(transistors, pair, stage, a1, dda, charge):
    # The DDA fit refuses a negative G, so its terms keep their signs.
    loop = transistors["loop"]
    return {
        "a0": loop.a0, "fp1": loop.fp1, "fp2": min(loop.fp2, NO_POLE),
        "tz": 1 / (2 * math.pi * loop.fz), "vs": pair.vs,
        "cmil": modelfit.miller_capacitance(pair.gm, loop.a0, loop.fp1), "a1": a1,
        "r30": stage.r30, "r21": stage.r21, "r12": stage.r12, "r03": stage.r03,
        "cin": transistors["cin"], "cr": transistors["cr"],
        "rout": transistors["rout"], "cout": transistors["cout"],
        "fcm": transistors["cm_integrator"], "fpcm": min(transistors["cm_pole"], NO_POLE), "gcm": dda.g,
        "a2": dda.a2, "a4": dda.a4, "a6": dda.a6,
        "b2": dda.b2, "b4": dda.b4, "b6": dda.b6,
        "q2": charge.q2, "q4": charge.q4,
    }


def model_runs(folder, header, netlist, parameters):
    if not OSDI.is_file():
        raise ModelFitError(f"{OSDI}: the model is not compiled (make model)")
    blocks = folder / "model_cells.spice"
    headers = without_blocks(netlist, blocks, names=("core", "bias", "ctrl"))
    if "rshunt" not in header.read_text().lower():
        raise ModelFitError(f"{header}: no rshunt option to hold the empty bias block's lines")
    text = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    (folder / "model_core.spice").write_text(
        MODEL_BLOCKS.format(core=headers["core"], bias=headers["bias"], ctrl=headers["ctrl"],
                            parameters=text))

    step = 1 / (TONE_F0 * TONE_POINTS)
    stop = (TONE_SETTLE + TONE_PERIODS) / TONE_F0
    extra = MODEL_EXTRA.format(step=f"{step:.6g}", stop=f"{stop:.6g}", static=static_sweep("model_"),
                               tones=tone_commands("model_", MODEL_POINTS))
    deck = loop_deck("behavioural core", header, blocks, TONE_AMP,
                     LOOP_COMMANDS.format(prefix="model_", extra=extra))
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
    vod, vid = read_static(folder / "model_static.txt", STATIC_STEPS)
    static = modelfit.static_cubic(vod, vid)
    return bandwidth, margin, tones, common, tone_figures(folder, "model_"), static


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def comparison(model, transistors):
    """Per-tone HD3 and Voc at 2f of both, and the model's largest errors."""
    hd3_err = modelfit.largest_difference({f0: tone.hd3_dbc for f0, tone in model.items()},
                                          {f0: tone.hd3_dbc for f0, tone in transistors.items()})
    voc2f_err = modelfit.largest_error_pct({f0: tone.voc_2f_mv for f0, tone in model.items()},
                                           {f0: tone.voc_2f_mv for f0, tone in transistors.items()})
    figures = {}
    for f0 in sorted(model):
        label = tone_label(f0)
        figures[f"hd3_{label}_dbc"] = model[f0].hd3_dbc
        figures[f"hd3_{label}_transistors_dbc"] = transistors[f0].hd3_dbc
    for f0 in sorted(model):
        label = tone_label(f0)
        figures[f"voc_2f_{label}_mv"] = model[f0].voc_2f_mv
        figures[f"voc_2f_{label}_transistors_mv"] = transistors[f0].voc_2f_mv
    figures["hd3_err_db"] = hd3_err
    figures["voc2f_err_pct"] = voc2f_err
    return figures


def bench(folder, header, netlist):
    transistors = transistor_runs(folder, header, netlist)
    pair, stage, a1 = pair_run(folder, header, netlist)
    dda, dda_tones, open_charge = dda_run(folder, header)
    measured = transistor_tones(folder, header, netlist)
    charge = sense_charge(folder, dda.g)
    parameters = model_parameters(transistors, pair, stage, a1, dda, charge)
    (folder / "model_parameters.txt").write_text(
        "".join(f"{name} {value:.10g}\n" for name, value in parameters.items()))
    bw_model, pm_dm, tones, common, modelled, static = model_runs(folder, header, netlist, parameters)

    loop = transistors["loop"]
    sweep_2f = static_2f(dda, np.mean([tone.amplitude for tone in dda_tones]))
    figures = {
        # open loop, output and summing node
        "a0": loop.a0, "fp1_khz": loop.fp1 / 1e3, "fp2_mhz": min(loop.fp2, NO_POLE) / 1e6,
        "fz_mhz": min(loop.fz, NO_POLE) / 1e6, "rout_ohm": transistors["rout"],
        "cout_ff": transistors["cout"] * 1e15, "cin_ff": transistors["cin"] * 1e15,
        "cr_ff": transistors["cr"] * 1e15,

        # stages
        "gm_pair_us": pair.gm * 1e6, "vs_mv": pair.vs * 1e3, "cmil_ff": parameters["cmil"] * 1e15,
        "a1": a1, "gm_stage_us": 1e6 / stage.resistance,
        "r30": stage.r30, "r21": stage.r21, "r12": stage.r12, "r03": stage.r03,
        "c3_transistors": transistors["static"]["c3"], "c3_model": static["c3"],

        # output common-mode loop
        "fcm_mhz": transistors["fcm"] / 1e6, "fpcm_mhz": min(transistors["cm_pole"], NO_POLE) / 1e6,
        "gcm_us": dda.g * 1e6, "a2": dda.a2, "b2_na": dda.b2 * 1e9,
        "q2_fc": charge.q2 * 1e15, "q4_fc": charge.q4 * 1e15, "q_spread_pct": charge.spread_pct,
        "q2_open_fc": open_charge.q2 * 1e15, "q4_open_fc": open_charge.q4 * 1e15,
        "dda_2f_static_na": charge.static_2f * 1e9, "dda_2f_open_na": open_charge.static_2f * 1e9,
        "dda_2f_sweep_na": sweep_2f * 1e9,

        # model against transistors
        "bw_transistors_mhz": transistors["bw"] / 1e6, "bw_model_mhz": bw_model / 1e6,
        "bw_err_pct": modelfit.error_pct(bw_model, transistors["bw"]),
        "pm_dm_transistors_deg": transistors["pm_dm"], "pm_dm_deg": pm_dm,
        "gain": common.gain, "hd2_dbc": tones.hd2_dbc, "hd3_dbc": tones.hd3_dbc,
        "sfdr_db": tones.sfdr_db, "voc_2f_mv": common.voc_2f_mv,
    }
    figures.update(comparison(modelled, measured))
    return figures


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

SUMMARY = ("a0", "fp1_khz", "fp2_mhz", "fz_mhz", "rout_ohm", "cout_ff", "cin_ff", "cr_ff",
           "vs_mv", "cmil_ff", "r30", "r03", "fcm_mhz", "gcm_us", "a2", "b2_na", "q2_fc", "q4_fc",
           "bw_transistors_mhz", "bw_model_mhz", "bw_err_pct", "pm_dm_transistors_deg", "pm_dm_deg",
           "hd3_dbc", "sfdr_db", "hd3_err_db", "voc2f_err_pct")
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
