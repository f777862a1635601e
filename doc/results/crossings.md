# Crossings of the rated ranges, run repairs-crossings

## 1. Runs

The crossings of the specification's ranges were run once outside CI after the review repairs, on the schematic netlists of commit 5843cf9 (with the tone bench's input common mode made a parameter, vicm). Whole-circuit benches ran through benches/crossings.toml, which adds the crossing corners to the sign-off configuration, and block benches through benches/blocks/run, which holds the same corners. The commands are listed below.

| Bench | Command |
|---|---|
| tone | `signoff sim benches/crossings.toml tone --corner C --at mode=M [--at vicm=V]` |
| stb | `signoff sim benches/crossings.toml stb --corner fs_hot --at mode=M` (20 samples, as the row pm_cm_mismatch sets) |
| toggle, startup | `signoff sim benches/crossings.toml BENCH --corner C --at mode=M` |
| headroom, bias_check, dda_loop | `benches/blocks/run BENCH C mode=M` |

The crossing corners are given in the table below.

| Corner | Process | VDD | Temperature | Passives | VDDD |
|---|---|---|---|---|---|
| ff_hot_3v0 | ff | 3.0 V | 85 C | bcs | 1.08 V |
| fs_hot | fs | 3.0 V | 85 C | bcs | 1.08 V |
| sf_cold_3v6 | sf | 3.6 V | -40 C | wcs | 1.32 V |
| ss_cold_3v6 | ss | 3.6 V | -40 C | wcs | 1.08 V |

The slow and hot case with bcs passives, which the first cut's review ran as a crossing, is now the sign-off corner ss_hot_bcs.

## 2. Results

Every figure met its limit, so no case became a row or a listed miss. The tone bench gave the figures below, slow mode first in each cell.

| Corner | Gain | HD3 (dBc) | Voc at 2f (mV) |
|---|---|---|---|
| ff_hot_3v0 | 1.9957, 1.9973 | -87.8, -103.0 | 0.382, 0.395 |
| fs_hot | 1.9957, 1.9973 | -87.6, -102.4 | 0.386, 0.403 |
| sf_cold_3v6 | 1.9969, 1.9977 | -89.4, -125.8 | 0.263, 0.258 |
| ss_cold_3v6 | 1.9968, 1.9977 | -89.0, -125.5 | 0.266, 0.261 |

The phase margins at fs_hot over 20 mismatch samples are given below.

| Loop | Slow mode (deg) | Fast mode (deg) |
|---|---|---|
| Differential | 65.3 to 68.7 | 77.2 to 78.1 |
| Output common mode | 57.6 to 61.3 | 62.6 to 71.0 |
| First-stage common mode | 86.7 to 89.8 | 97.9 to 99.0 |

The block benches, the toggle bench and the start-up bench gave the figures below, slow mode first in each cell. The level shifter set mode_h to the full supply in fast mode at every crossing, including ss_cold_3v6 with MODE at 1.08 V.

| Corner | DDA loop pm_cm (deg) | DDA loop voc_err (mV) | Toggle recovery (us) | Start-up settling (us) |
|---|---|---|---|---|
| ff_hot_3v0 | 56.6, 68.7 | 1.08, 0.66 | 0.77, 1.23 | 0.19, 0.17 |
| fs_hot | 55.9, 68.2 | 0.98, 0.59 | 0.79, 1.58 | 0.20, 0.17 |
| sf_cold_3v6 | 68.1, 77.0 | 0.83, 0.60 | 0.80, 1.10 | 0.28, 0.31 |
| ss_cold_3v6 | 67.5, 76.6 | 0.77, 0.54 | 0.82, 1.12 | 0.27, 0.30 |

The dda_loop bench drives the DDA from a stand-in output stage, so its margins are those of the DDA alone. The least saturation margins of the core at the crossings are in the repairs note, section 5 (148 mV or more).

## 3. Input common mode

The tone bench was run with the input common mode at 1.2, 1.5, 2.1 and 2.4 V at tt, ss_hot and ff_hot_3v0, in both modes. The gain stayed within 1.9955 to 1.9978, HD3 at or below -83.3 dBc (ss_hot, slow mode, 1.2 V) and the 2f tone at or below 0.400 mV. The datasheet's rating of the input common mode still needs its own bench (pending item input_cm_rating).
