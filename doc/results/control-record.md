# Control block and operating point, runs outside CI

## 1. Runs

The runs below were made once outside CI on the tree of commit 598d403, whose cells are those of the sign-off run control-repairs (commit 4cec654 changed comments only). The gate-record and iref-record runs were repeated on the tree of commit b1e3de6, which adds the DDA's nulling resistors, and sections 3 and 4 give those. Each is a `signoff sim` of the whole-circuit configuration or of the crossings configuration (benches/crossings.toml), which adds the crossing corners to it. A sample set of seed base 5 uses `--seed 5`, whose samples are numbered 50001 to 50020, beside the sign-off's own.

| Run | Command |
|---|---|
| trip-record | `signoff sim benches/crossings.toml trip --corner tt,ss_cold,ss_hot,ss_hot_bcs,ff_cold,ff_hot_3v0,fs_hot,sf_cold_3v6,ss_cold_3v6,ff_hot_3v6 --at mode=0 --at vddd=1.08,1.32` (20 samples each), the five sign-off corners again with `--seed 5`, and ss_cold and ff_cold with `--at iref_ua=9.5,10.5 --samples 0` |
| gate-record | `signoff sim signoff/lardiff.toml gatestress --corner ff_cold --at mode=0,1 --at ramp=1u,2u,3u,5u,10u --samples 0`, `signoff sim benches/crossings.toml gatestress --corner tt,ss_hot,ss_cold_3v6,sf_cold_3v6,ff_hot_3v6 --at mode=0,1 --at vdd=3.6 --at ramp=5u --samples 0`, and ss_hot at 3.6 V with IREF at 10.5 uA and a 5 us ramp from slow mode, 20 samples with `--seed 5`, repeated on the tree of commit b1e3de6 |
| iref-record | the ac, stb, idle and tone benches with `--at iref_ua=9.5,10.5 --samples 0` at the corners of the table in section 4, repeated on the tree of commit b1e3de6 |
| op-record | `signoff sim signoff/lardiff.toml dc --corner tt,ss_cold,ss_hot,ff_cold --at mode=0,1` (20 samples each), and the five sign-off corners with `--seed 3` |

## 2. MODE input

All 400 runs of trip-record's crossings and the 100 of its second seed set tripped, and every trip lies between 0.456 and 0.573 of VDDD, inside the 0.35 to 0.65 window of a 1.2 V CMOS input. The figures per corner are in the note Control block, section 4. At ss_cold and ff_cold IREF at 9.5 and 10.5 uA moved the trips by 0.002 of VDDD and NRAIL by 1.1 mV.

## 3. Gate voltages

No device came more than 3.3 V from another terminal in any run with a ramp of 3 us or longer. The runs at ff_cold over the supply's rise time are given below, with the outputs' highest level from the start of the ramp to the first MODE edge.

| Rise time | Slow mode: over the rating, largest gate voltage, outputs' peak | Fast mode: the same |
|---|---|---|
| 1 us | 0, 3.100 V, 2.94 V | 2, 3.427 V, 3.27 V |
| 2 us | 0, 3.100 V, 2.59 V | 2, 3.428 V, 2.38 V |
| 3 us | 0, 3.100 V, 2.34 V | 0, 3.102 V, 2.31 V |
| 5 us | 0, 3.100 V, 2.39 V | 0, 3.102 V, 2.26 V |
| 10 us | 0, 3.100 V, 2.32 V | 0, 3.100 V, 2.18 V |

The two devices over the rating at 1 and 2 us are the CMFB1 sense devices whose drains are on VDD, gate to drain while X1 is still low. The shortest rated rise time is 5 us.

At 3.6 V with a 5 us ramp, tt, ss_hot, ss_cold_3v6, sf_cold_3v6 and ff_hot_3v6 gave no device over the rating in either mode, a largest gate voltage of 3.086 to 3.104 V and the outputs' peak at 2.28 to 2.55 V. NRAIL at the given mode's operating point was 3.0856 V in fast mode at every corner and 2.942 to 3.020 V in slow mode. The 20 samples of the second seed set at ss_hot, 3.6 V, IREF 10.5 uA, from slow mode, gave none over the rating, 3.095 to 3.102 V, NRAIL 3.013 to 3.020 V and the outputs' peak at 2.51 to 2.57 V.

## 4. IREF tolerance

The rows most sensitive to IREF, at 9.5 and 10.5 uA, are given below, from the runs on the tree of commit b1e3de6, which carries the DDA's nulling resistors. Every figure meets its limit. The output CM margin at the edges of the input common-mode range with IREF at both ends is in the record Input common-mode range, section 5.

| Figure | Corner | Slow mode, 9.5 / 10.5 uA | Fast mode, 9.5 / 10.5 uA | Limit |
|---|---|---|---|---|
| Closed-loop bandwidth (MHz) | ss_hot | 2.82 / 3.06 | 18.4 / 19.3 | 1, 10 |
| Differential phase margin (deg) | ss_hot_bcs | 67.5 / 67.8 | 79.7 / 80.6 | 55 |
| Differential phase margin (deg) | ff_cold | 66.4 / 66.9 | 83.1 / 84.2 | 55 |
| Output CM phase margin (deg) | ss_hot_bcs | 74.3 / 75.4 | 85.1 / 86.3 | 50 |
| First-stage CM phase margin (deg) | ss_hot_bcs | 85.5 / 85.5 | 94.2 / 94.3 | 50 |
| Supply current (uA) | tt | 52.3 / 57.6 | 442 / 488 | 150 (60 stretch), 1200 |
| HD3 at 100 kHz (dBc) | ss_hot | -82.1 / -88.0 | -96.1 / -90.9 | -60 |
| Voc at 2f (mV) | ss_hot | 0.555 / 0.492 | 0.571 / 0.516 | 1 |

## 5. Operating point

Every one of the 160 runs of the DC bench at the sign-off's seeds and the 200 of the seed base 3 found its operating point by gmin stepping, at every corner in both modes, with the largest DC |Voc - VCM| at 4.21 and 4.98 mV. Which benches of the sign-off run needed which method is given in the note Benches and flow, section 4.
