# lardiff

lardiff is a two-speed, fully differential ADC driver with a gain of 2 on IHP SG13G2. It runs from the 3.0 to 3.6 V analog rail on sg13_hv devices and drives the sampling capacitors of a microcontroller's SAR converter, 2 pF a side around a 1.8 V output common mode. The MODE pin selects a fast mode (at least 10 MHz closed-loop bandwidth) or a slow mode (at least 1 MHz) from one bias reference. The output common mode is sensed by a differential-difference amplifier (DDA) of two source-degenerated NMOS pairs, each input device in its own isolated p-well, so no resistive detector loads the outputs.

## 1. Block diagram

The signal path is an inverting resistive amplifier around a two-stage Miller OTA, with two common-mode loops.

```
        Rin || Cs         Rf || Cf
 INP --/\/\--+-----------/\/\/\-----------------------+
             |  +-------------------------------+     |
             +--| ota: NMOS pair -> PMOS pair   |-----+--- OUTN
             +--|      (cmfb1)   Cc  with tail  |-----+--- OUTP
 INN --/\/\--+  +-------------------------------+     |
        Rin  +-----------/\/\/\-----------------------+
                          Rf
   OUTP, OUTN, VCM --> dda (degenerated NMOS pairs) --> correction current into OUTP, OUTN
   IREF, MODE      --> bias (mirrors, level shifter, VREF1 replica) --> every block
```

Each block is one hand-written SPICE subcircuit in cells/. The core (cells/core.spice) holds the OTA, CMFB1 and the DDA and is the drawn cell. The top cell cells/lardiff.spice instantiates the core, the bias block and the feedback network.

| Block | Function |
|---|---|
| core | Drawn cell of ota, cmfb1 and dda, with the DDA's sense pins and the first-stage load gates on pins of their own, which the top cell ties to OUTP, OUTN and LOADG |
| ota | Two-stage Miller OTA, NMOS input pair, PMOS second-stage pair with its n-well on its tail, cascoded NMOS loads at half the tail, sinks that set the correction current, cap_cmim Miller capacitors |
| cmfb1 | First-stage common-mode feedback against VREF1 |
| dda | Output common-mode loop, two rppd-degenerated NMOS pairs in isolated p-wells, degenerated PMOS mirror, short correction devices |
| bias | Unit bias lines from IREF in both modes, non-latching MODE level shifter with a weak pull-down, VREF1 replica lowered in fast mode |
| fbnet | rppd Rin = 75 kohm and Rf = 150 kohm with cap_cmim lead capacitors |

The pins of the top cell are listed below.

| Pin | Function |
|---|---|
| VDD, VSS | 3.0 to 3.6 V analog supply and ground |
| VDDD | 1.2 V core logic supply, the level of MODE (no load inside) |
| INP, INN | differential input around VCM |
| OUTP, OUTN | differential output, 2 pF a side |
| VCM | output common-mode reference, 1.8 V |
| IREF | 10 uA reference current into the pin, which must comply down to 1.85 V. It is not part of the VDD current in the results |
| MODE | 1 selects the fast mode, 0, an open pin or an absent VDDD the slow mode |

## 2. Results

The figures below are the worst over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C), ss_hot_bcs (3.0 V, 85 C, low-resistance passives) and ff_cold (3.6 V, -40 C). They come from the sign-off run extracted-core (`make layout`, then `signoff run signoff/lardiff.toml` and `signoff run signoff/core.toml`), whose full tables are in doc/results/signoff-extracted-core.md. The view column says which netlists each figure was simulated on. Every row of the whole circuit was simulated with the core extracted from its layout and the bias block and feedback network as schematics, since only the core is drawn. The sign-off tool reports such rows as met on the schematic, because not every block has a layout. The 10 uA into IREF is not part of any supply current below, and would add about 18 % to the slow-mode figure.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| gain_typ | 1.96 to 2.04 V/V | 1.997 | tt slow | extracted core | met |
| gain | 1.94 to 2.06 V/V | 1.996 | ss_hot_bcs slow | extracted core | met |
| core_gain | 1.94 to 2.06 V/V | 1.9959 | ss_hot_bcs slow | extracted core | met, open in the tool (bias and fbnet not drawn) |
| bw_fast | at least 10 MHz | 20.0 | ss_hot | extracted core | met |
| bw_slow | at least 1 MHz | 3.18 | ss_hot | extracted core | met |
| hd3_fast | at most -60 dBc | -95.2 | ss_hot | extracted core | met |
| hd3_slow | at most -60 dBc | -85.0 | ss_hot | extracted core | met |
| voc2f_fast | at most 1 mV | 0.477 | ss_hot_bcs | extracted core | met |
| voc2f_slow | at most 1 mV | 0.460 | ss_hot_bcs | extracted core | met |
| voc_dc | at most 10 mV, 20 samples | 6.70 | ss_cold slow, sample 16 | extracted core | met |
| mc_yield | at least 0.95 | 1.00 (20 of 20) | ss_cold slow | extracted core | met |
| pm_dm_fast | at least 55 deg | 76.7 | ss_hot_bcs | extracted core | met |
| pm_dm_slow | at least 55 deg | 63.9 | ff_cold | extracted core | met |
| pm_cm_fast | at least 50 deg | 66.8 | ss_hot_bcs | extracted core | met |
| pm_cm_slow | at least 50 deg | 59.3 | ss_hot_bcs | extracted core | met |
| pm_cm1_fast | at least 50 deg | 94.0 | ss_hot_bcs | extracted core | met |
| pm_cm1_slow | at least 50 deg | 86.1 | ss_hot_bcs | extracted core | met |
| pm_cm_mismatch (project) | at least 50 deg, 20 samples | 57.7 | ss_hot_bcs slow, sample 11 | extracted core | met |
| startup_fast | at most 50 us | 0.33 | ss_hot | extracted core | met |
| startup_slow | at most 50 us | 0.29 | ss_cold | extracted core | met |
| startup_logic_off | at most 150 uA | 55.2 | tt, VDDD at 0 | extracted core | met |
| mode_toggle (project) | at most 10 us | 1.22 | ss_hot, from fast | extracted core | met |
| idd_fast | at most 1200 uA | 461 | tt | extracted core | met |
| idd_slow | at most 150 uA | 55.2 | tt | extracted core | met |
| idd_slow_low (stretch) | at most 60 uA | 55.2 | tt | extracted core | met |
| model_bw_fast, model_bw_slow | at most 10 % | not measured | | | open, the model is not built |
| sfdr_model (stretch) | at least 70 dB | not measured | | | the model is not built |

The drawn core measures 21921 um2 and carries 1624 fF of extracted wiring. It is DRC clean in the kit's deck and in the project's own scripts for LU.b and the wide-line spacing rules. Its LVS cannot be run by the sign-off tool, which refuses the kit's isolbox in a schematic. The project's own extraction, matched to the schematic by the tool's pex check, stands in (signoff/pending, core:lvs:core).

Every row that is not met yet, and every part of the specification that is not built yet, is listed in signoff/pending, which CI prints. The review repairs and the slow-mode attempts are recorded in doc/notes/repairs.md, and the crossings of the rated ranges, run once outside CI, in doc/results/crossings.md.

## 3. Sign-off

The project needs the sign-off command `signoff`, installed on the machine. It judges the whole circuit with signoff/lardiff.toml against the locked limits in signoff/lardiff.limits.toml, and the drawn core with signoff/core.toml against signoff/core.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The layout flow also needs Magic and a Python with the klayout module (PYTHON_EXE, /opt/eda/bin/python3 by default).

## 4. Use

The make targets are listed below.

| Command | What it does |
|---|---|
| `make tran MODE=fast CORNER=ss VDD=3.0 TEMP=-40` | tone bench at one condition: gain, HD3 and the Voc tones at f and 2f |
| `make mc MODE=slow VDD=3.0` | pass count of 20 fixed-seed mismatch samples at slow process and -40 C |
| `make headroom MODE=fast CORNER=ss_hot` | least Vds - Vdsat of the core's saturated devices at both ends of the swing |
| `make layout` | draws build/gds/core.gds and extracts build/extracted/core_own.spice |
| `make rules` | the own LU.b and wide-line spacing scripts on the drawn core |
| `make picture` | doc/core-layout.png from the drawn core |
| `make check` | tests, layout, own rules and both sign-off configurations, the project's test command |

CI runs .ci/run, which installs the Python packages (numpy, spicelib, pytest) and the Debian packages it uses, checks for the tools above, prints signoff/pending and runs `make check`. A whole run took 719 s in a clean clone on this machine (8 cores, run extracted-core).

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the five blocks, the core and the top cell |
| benches/ | the sign-off benches (tone, ac, stb, dc, idle, startup, toggle), plain ngspice decks, and the crossings configuration |
| benches/blocks/ | block benches (bias_check, dda_open, dda_loop, headroom), run at one corner or crossing by `benches/blocks/run BENCH CORNER [mode=0] [seed=N]` |
| layout/ | klayout.db scripts that draw the core from the kit's PCells, the own extraction, the own rule scripts and the picture script |
| lardiff/ | Python harmonic measurement, mismatch pass figure and pass count |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table, design notes, sign-off results and the core's layout picture |
