# Input common-mode range

## 1. Rating

The inputs reach the OTA through the feedback network, so the summing nodes sit at (2 Vin,cm + 1.8 V)/3 and the input common mode moves the first-stage input pair only a third as far as the pins move. The input common mode is rated from the tone bench run at the edges of the range at every sign-off corner, in both modes.

The rated range is given in the table below.

| Parameter | Min | Max | Unit | Conditions |
|---|---|---|---|---|
| Input common-mode voltage, Vin,cm | 1.2 | 2.4 | V | VCM = 1.8 V, 1.6 Vpp differential out at 100 kHz, VDD 3.0 to 3.6 V, -40 to 85 C, both modes |

Within this range every tone figure meets the specification's limits (gain 1.94 to 2.06, HD3 at most -60 dBc, Voc at 2f at most 1 mV peak) with wide margin. The first figure to fail, at 0.35 V, lies 0.85 V below the lower edge. Above the range, 2.8 V still held at the four corners tried, and the input pins then reach VDD at their peaks on a 3.0 V supply.

## 2. Runs

The tone bench (benches/tone.sp, with its pins driven from benches/harness.spice) was run unchanged, with the input common mode set by its parameter vicm through `--at vicm=V`. Every run simulated the extracted core with the schematic bias block and feedback network, on the tree of commit 9e6f7fb. The tone's figures were measured by the tone bench's own post script. No mismatch samples were run at the edges.

The runs used a configuration kept outside signoff/ (saved as ratings.toml). It adds the tone bench under its own name, the gate stress bench and two corners, and its text is given below.

```toml
include = "signoff/lardiff.toml"
name    = "lardiff-ratings"

[[bench]]
name = "tonecm"
deck = "benches/tone.sp"
post = "python3 -m lardiff.tone $SIGNOFF_DIR/tone.raw --f0 100e3 --periods 3"

[[bench]]
name = "gatestress"
deck = "benches/gatestress.sp"
post = "python3 -m lardiff.gatestress $SIGNOFF_DIR/gatestress.raw $SIGNOFF_DIR/run.sp"

# Fast and hot at the high supply, for the gate stress runs
[[corner]]
name    = "ff_hot_3v6"
process = "ff"
vdd     = 3.6
temp    = 85
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"
params  = { vddd = 1.32 }

# Fast and hot at the low supply, as in the crossings
[[corner]]
name    = "ff_hot_3v0"
process = "ff"
vdd     = 3.0
temp    = 85
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"
params  = { vddd = 1.08 }
```

The commands below were run from the project's root.

| Runs | Command |
|---|---|
| Rated edges | `signoff sim ratings.toml tonecm --corner tt,ss_cold,ss_hot,ss_hot_bcs,ff_cold --at mode=0,1 --at vicm=1.2,2.4 --out build/ratings/edges -j 2` |
| Widened, slow corners | `signoff sim ratings.toml tonecm --corner ss_hot,ss_cold --at mode=0,1 --at vicm=0.6,0.8,1.0,2.6,2.8 --out build/ratings/wide -j 2` |
| Widened, lower end | `signoff sim ratings.toml tonecm --corner ss_hot,ss_cold --at mode=0,1 --at vicm=0.2,0.4 --out build/ratings/wide2 -j 2` |
| Widened, further corners | `signoff sim ratings.toml tonecm --corner ss_hot_bcs,ff_hot_3v0 --at mode=0,1 --at vicm=0.2,0.4,2.6,2.8 --out build/ratings/wide3 -j 2` |
| Failure point | `signoff sim ratings.toml tonecm --corner ss_cold,ss_hot --at mode=1 --at vicm=0.25,0.3,0.35 --out build/ratings/low -j 2` |
| Operating point at the failure | `signoff sim ratings.toml gatestress --schematic --corner ss_cold --at mode=1 --at vicm=0.2,0.35,0.4,1.2 --out build/ratings/lowop -j 2` |

## 3. Results at the rated edges

Every run at the edges met every limit. The figures are given in the table below. The Voc tone at f is listed for completeness, since its 3 mV limit belongs to the mismatch row.

| Corner | Mode | Vin,cm (V) | Gain | HD3 (dBc) | Voc at 2f (mV) | Voc at f (mV) |
|---|---|---|---|---|---|---|
| tt | fast | 1.2 | 1.9976 | -118.0 | 0.379 | 0.075 |
| tt | fast | 2.4 | 1.9975 | -115.8 | 0.377 | 0.075 |
| tt | slow | 1.2 | 1.9966 | -86.5 | 0.377 | 0.074 |
| tt | slow | 2.4 | 1.9964 | -89.2 | 0.381 | 0.075 |
| ss_cold | fast | 1.2 | 1.9976 | -101.2 | 0.377 | 0.075 |
| ss_cold | fast | 2.4 | 1.9973 | -96.1 | 0.372 | 0.075 |
| ss_cold | slow | 1.2 | 1.9970 | -88.4 | 0.365 | 0.074 |
| ss_cold | slow | 2.4 | 1.9966 | -92.9 | 0.364 | 0.075 |
| ss_hot | fast | 1.2 | 1.9978 | -96.9 | 0.457 | 0.085 |
| ss_hot | fast | 2.4 | 1.9974 | -92.9 | 0.446 | 0.085 |
| ss_hot | slow | 1.2 | 1.9967 | -83.2 | 0.434 | 0.083 |
| ss_hot | slow | 2.4 | 1.9965 | -87.0 | 0.435 | 0.085 |
| ss_hot_bcs | fast | 1.2 | 1.9974 | -104.0 | 0.483 | 0.078 |
| ss_hot_bcs | fast | 2.4 | 1.9971 | -100.8 | 0.472 | 0.078 |
| ss_hot_bcs | slow | 1.2 | 1.9960 | -85.9 | 0.462 | 0.077 |
| ss_hot_bcs | slow | 2.4 | 1.9957 | -87.5 | 0.463 | 0.078 |
| ff_cold | fast | 1.2 | 1.9973 | -129.0 | 0.343 | 0.066 |
| ff_cold | fast | 2.4 | 1.9972 | -127.5 | 0.343 | 0.066 |
| ff_cold | slow | 1.2 | 1.9963 | -93.2 | 0.344 | 0.066 |
| ff_cold | slow | 2.4 | 1.9961 | -95.2 | 0.347 | 0.066 |

The worst figures at the edges are HD3 of -83.2 dBc (ss_hot, slow mode, 1.2 V), a Voc tone at 2f of 0.483 mV (ss_hot_bcs, fast mode, 1.2 V) and a gain of 1.9957 (ss_hot_bcs, slow mode, 2.4 V).

## 4. Margin

The range was widened at ss_hot, where HD3 is least, at ss_cold, where the devices have the highest thresholds, at ss_hot_bcs, where the 2f tone is largest, and at the crossing ff_hot_3v0. The runs at 0.6, 0.8, 1.0 and 2.6 V at ss_hot and ss_cold all held, with HD3 at or below -79.6 dBc, the 2f tone at or below 0.497 mV and the gain between 1.9954 and 1.9979 over every widened run that held. The outer runs that held are given in the table below.

| Corner | Mode | Vin,cm (V) | Gain | HD3 (dBc) | Voc at 2f (mV) | Voc at f (mV) |
|---|---|---|---|---|---|---|
| ss_cold | fast | 0.4 | 1.9977 | -108.5 | 0.382 | 0.075 |
| ss_cold | fast | 2.8 | 1.9966 | -91.4 | 0.370 | 0.075 |
| ss_cold | slow | 0.2 | 1.9969 | -82.0 | 0.370 | 0.074 |
| ss_cold | slow | 2.8 | 1.9963 | -94.9 | 0.366 | 0.077 |
| ss_hot | fast | 0.3 | 1.9979 | -104.9 | 0.472 | 0.085 |
| ss_hot | fast | 2.8 | 1.9969 | -89.3 | 0.443 | 0.085 |
| ss_hot | slow | 0.2 | 1.9965 | -79.6 | 0.440 | 0.083 |
| ss_hot | slow | 2.8 | 1.9961 | -88.6 | 0.449 | 0.092 |
| ss_hot_bcs | fast | 0.4 | 1.9975 | -107.5 | 0.496 | 0.078 |
| ss_hot_bcs | fast | 2.8 | 1.9968 | -98.5 | 0.469 | 0.078 |
| ss_hot_bcs | slow | 0.2 | 1.9959 | -83.8 | 0.469 | 0.077 |
| ss_hot_bcs | slow | 2.8 | 1.9954 | -88.1 | 0.497 | 0.095 |
| ff_hot_3v0 | fast | 0.2 | 1.9975 | -109.3 | 0.486 | 0.076 |
| ff_hot_3v0 | fast | 2.8 | 1.9969 | -99.3 | 0.460 | 0.076 |
| ff_hot_3v0 | slow | 0.2 | 1.9961 | -84.5 | 0.460 | 0.075 |
| ff_hot_3v0 | slow | 2.8 | 1.9955 | -88.5 | 0.475 | 0.086 |

Only the fast mode at slow process failed, and only at the lower end. The failing runs are given in the table below. At ss_cold the tone broke down between 0.40 and 0.35 V, where the gain, HD3 and both Voc tones missed their limits together.

| Corner | Mode | Vin,cm (V) | Gain | HD3 (dBc) | Voc at 2f (mV) | Voc at f (mV) |
|---|---|---|---|---|---|---|
| ss_cold | fast | 0.35 | 1.9321 | -43.5 | 19.458 | 6.990 |
| ss_cold | fast | 0.30 | 1.7241 | -25.2 | 1.522 | 0.064 |
| ss_cold | fast | 0.25 | 1.3555 | -16.9 | 1.582 | 0.051 |
| ss_cold | fast | 0.20 | 0.8812 | -10.4 | 1.448 | 0.034 |
| ss_hot | fast | 0.25 | 1.9018 | -49.3 | 3.368 | 1.525 |
| ss_hot | fast | 0.20 | 1.7566 | -26.7 | 3.333 | 0.092 |
| ss_hot_bcs | fast | 0.20 | 1.7524 | -26.7 | 2.699 | 0.088 |

The failure is the first-stage tail running out of headroom. The operating point at ss_cold in fast mode (gate stress bench, schematic netlists) is given in the table below. At 0.35 V the summing nodes sit at 0.834 V and the tail node at 50 mV, so the tail (60 uA in fast mode) has left saturation. The first-stage outputs then rise 0.37 V above VREF1 (1.658 V), which the first-stage CMFB can no longer hold.

| Vin,cm (V) | Summing node (V) | First-stage tail (V) | X1P (V) |
|---|---|---|---|
| 1.2 | 1.400 | 0.472 | 1.647 |
| 0.4 | 0.868 | 0.067 | 1.734 |
| 0.35 | 0.834 | 0.050 | 2.028 |
| 0.2 | 0.734 | 0.014 | 2.970 |

Above 2.8 V the runs were not extended, because an input pin then swings above VDD at the 3.0 V corners.

## 5. Output common-mode margin at the edges

With the input common mode away from VCM the feedback network carries (Vin,cm - VCM)/(Rin + Rf) of DC into each output, about 2.7 uA at either edge. At 2.4 V that current replaces part of the correction current, which sets the output CM loop's second pole, so the loop's margin is least there. The stability bench (benches/stb.sp) was run at every sign-off corner in both modes, at 1.2, 1.8 and 2.4 V and with IREF at both ends of its tolerance, each output loaded with exactly 2 pF (cload_pf = 2). Every run simulated the extracted core with the bias block, the control block and the feedback network as schematics, on the tree of commit b1e3de6, and every operating point converged by stepping. The command was run from the project's root.

| Run | Command |
|---|---|
| cm-edges | `signoff sim signoff/lardiff.toml stb --corner tt,ss_cold,ss_hot,ss_hot_bcs,ff_cold --at mode=0,1 --at vicm=1.2,1.8,2.4 --at iref_ua=9.5,10.5 --at cload_pf=2 --samples 0 --out build/records/cm-edges -j 8` |

The output CM margins are given below in degrees.

| Corner | Mode | 1.2 V, 9.5 uA | 1.2 V, 10.5 uA | 1.8 V, 9.5 uA | 1.8 V, 10.5 uA | 2.4 V, 9.5 uA | 2.4 V, 10.5 uA |
|---|---|---|---|---|---|---|---|
| tt | slow | 84.51 | 85.32 | 79.92 | 81.10 | 71.30 | 73.62 |
| tt | fast | 92.12 | 93.13 | 90.77 | 91.90 | 89.08 | 90.40 |
| ss_cold | slow | 89.57 | 90.45 | 85.79 | 87.00 | 79.20 | 81.23 |
| ss_cold | fast | 97.04 | 98.01 | 95.98 | 97.05 | 94.69 | 95.90 |
| ss_hot | slow | 84.33 | 85.12 | 79.80 | 80.98 | 71.44 | 73.76 |
| ss_hot | fast | 92.42 | 93.42 | 91.16 | 92.27 | 89.58 | 90.87 |
| ss_hot_bcs | slow | 78.86 | 79.53 | 73.42 | 74.51 | 62.21 | 64.88 |
| ss_hot_bcs | fast | 86.09 | 87.10 | 84.45 | 85.60 | 82.34 | 83.71 |
| ff_cold | slow | 84.91 | 85.75 | 80.38 | 81.56 | 71.80 | 74.07 |
| ff_cold | fast | 91.77 | 92.80 | 90.36 | 91.52 | 88.59 | 89.93 |

The least margin is 62.21 deg at 2.4 V with IREF at 9.5 uA, ss_hot_bcs, slow mode, with the crossover at 0.733 MHz. The row pm_cm_edge holds that condition in both modes. Over the same 60 runs the differential margin was 64.54 deg or more and the first-stage CM margin 84.06 deg or more. The same condition at the five crossings of the crossings configuration (`signoff sim benches/crossings.toml stb --corner ff_hot_3v0,fs_hot,sf_cold_3v6,ss_cold_3v6,ff_hot_3v6 --at mode=0,1 --at vicm=2.4 --at iref_ua=9.5 --at cload_pf=2 --samples 0`, run cm-edges-crossings on the tree of commit 7152c57, whose cells and drawn core are those of commit b1e3de6) gave 62.71 deg or more, least at fs_hot in slow mode, every operating point by stepping.

The same condition was run once over 40 mismatch samples of other seeds than the sign-off's, as below. The specification holds no margin over mismatch at the edges, so these figures are a record, not a row.

| Run | Command |
|---|---|
| cm-edge-mismatch | `signoff sim signoff/lardiff.toml stb --corner ss_hot_bcs --at mode=0,1 --at vicm=2.4 --at iref_ua=9.5 --at cload_pf=2 --samples 40 --seed 3 --out build/records/cm-edge-mismatch -j 8` |

| Mode | Least output CM margin (deg) | Next least (deg) | Sigma of all 40 (deg) | Crossover of the least (MHz) | Crossovers of the rest (MHz) |
|---|---|---|---|---|---|
| slow | 48.28 (sample 30011) | 55.73 (sample 30020) | 4.45 | 0.580 | 0.659 to 0.804 |
| fast | 66.58 (sample 30030) | 71.78 (sample 30019) | 5.14 | 0.847 | 0.899 to 1.053 |

One slow-mode sample of 40 fell under 50 deg, with its crossover well below the others', which is the pattern of a sample whose mismatch removes most of the correction current (the review's finding E6, still open). The operating points of samples 30029 and 30033 in slow mode came from ngspice's transient fallback, since gmin and source stepping failed, so their margins (51.33 and 64.58 deg) are left out of the table above and may not be those of a settled operating point. The other 78 converged by stepping.
