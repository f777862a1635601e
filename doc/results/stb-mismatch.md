# Stability under mismatch, 100 samples at ss_hot_bcs

## 1. Run

The stability bench was run once outside CI with 100 mismatch samples in each mode at ss_hot_bcs (ss, 3.0 V, 85 C, bcs passives), where the output common-mode loop has its least margin. The seeds differ from the sign-off's, whose 20 samples hold the row pm_cm_mismatch. The run was made on the extracted core, on the tree of commit ccb7737, with the command below.

| Command |
|---|
| `signoff sim signoff/lardiff.toml stb --corner ss_hot_bcs --at mode=0,1 --samples 100 --seed 7` |

## 2. Spread

Every sample meets every margin limit. The spread of each margin over the 100 samples is given in the table below, in degrees.

| Mode | Output CM, mean | sigma | least | Differential, least | First-stage CM, least |
|---|---|---|---|---|---|
| slow | 59.28 | 1.37 | 54.13 (sample 70020) | 62.85 | 81.56 |
| fast | 67.10 | 2.83 | 59.55 (sample 70100) | 75.43 | 91.89 |

The nominal margins of the same run are 59.44 deg in slow mode and 67.55 deg in fast mode. In three slow-mode samples the operating point was found by ngspice's transient fallback rather than by stepping, and their margins (57.6 to 58.6 deg) lie within the spread of the rest.

## 3. Worst sample

The worst sample, 70020 in slow mode, has the least correction current. Its slow-mode VBN master carries 0.2939 uA against 0.3292 uA in the VBP master, a ratio of 0.893 where a typical sample (70050) gives 0.972. The second-stage loads then carry less than half the tail, and the correction devices, which make up the difference, run at 0.733 V of Vsg against 0.795 V. Their lower transconductance moves the output CM loop's second pole towards its crossover. A 10 mV step on VCM in the transient, which does not depend on the AC linearisation, gave 12.4 % of overshoot in that sample against 7.3 % in the typical one, so the lower margin is physical. In slow mode both masters take their current from a single half segment (w=0.6u and 0.78u), whose mismatch sets the ratio.

## 4. Earlier outliers

A first run of this kind on the tree of commit ad05d71 gave 41.0 deg in one slow-mode sample. That sample had taken its operating point from ngspice's 10 us transient fallback, which left the stability bench's AC runs on slightly different points, and its transient step response showed the same damping as the other samples. The cause and the fix are in the bench notes, section 2, item 7. The review of the drawn core reported one fast-mode sample at 54.5 deg on the design before the control block. Its seed and run are not kept, so whether it shared that cause was not checked. No fast-mode sample of the present run comes under 59.5 deg.
