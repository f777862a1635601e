# Gate voltage stress at 3.6 V

## 1. Bench

The kit rates the gate voltage of its hv devices at 3.3 V, while the analog rail of lardiff reaches 3.6 V. A gate that swings from rail to rail, or sits at one rail while another terminal of its device sits at the other, is then 0.3 V over the rating. The gate stress bench lists every such device, at both modes' operating points and over the supply ramp and both MODE edges.

The deck benches/gatestress.sp drives the pins from benches/harness.spice as every other bench does and writes every node voltage of three analyses into one raw file. Its sequence is given in the table below. The mode named by the row (mode) is the given mode, so a run at mode = 0 starts slow, goes fast at 20 us and returns to slow at 35 us, and a run at mode = 1 does the reverse.

| Part | Record | What is driven |
|---|---|---|
| op1 | operating point | every source at its DC value, MODE in the given mode |
| op2 | operating point | as op1 with MODE in the other mode |
| 0 to ramp | transient | VDD, VDDD and MODE ramp from 0 to the corner's values in the time ramp (10 us unless the row gives it, 5 us in the rows) |
| ramp to 20 us | transient | settling in the given mode |
| 20 us | transient | MODE steps to the other mode with a 1 ns edge behind the harness's 100 ohm |
| 35 us | transient | MODE steps back to the given mode with a 1 ns edge |
| 50 us | transient | end of the record |

The operating points are part of the record because some bias nodes of the slow mode are held only by subthreshold currents and drift for far longer than the transient. In the run at ff_cold starting in slow mode, the drain of xspbn (node bncas) stood at 1.99 V at 19.9 us, 10 us after the ramp, against 0.72 V at the slow mode's operating point, and that operating point sets the device's largest gate-to-drain voltage in slow mode (2.88 V). After the ramp only xsnbp and xspbn still drifted, by 8.6 and 0.7 mV of their largest gate voltage between the first 5 us and the next 5 us, and after either MODE edge no device's largest gate voltage rose by as much as 1 nV after the first 5 us.

The transient keeps the solver's own time points, 0.03 to 0.2 ns apart just after each MODE edge and at most 50 ns apart elsewhere, so a peak at an edge is taken at the solver's resolution. The record holds every node, the model's inner nodes of each MOS device included (3122 of 3739 vectors), because ngspice can save all nodes only together with them or without every name that holds a #, which would drop the inner nets of the extracted core. At ff_cold a record is 42 to 43 MB (1386 and 1419 time points) and a run takes about 21 s, of which the post script takes 1 s.

The figures above come from the two runs at ff_cold on the tree of commit c3f32da, `make gatestress CORNER=ff MODE=slow` and `signoff sim signoff/lardiff.toml gatestress --corner ff_cold --at mode=1`.

The post script, `python3 -m lardiff.gatestress`, reads the simulated deck and the cell netlists that it includes (run.sp and cells.spice), so the device list is taken from the netlists that were simulated and never typed. It reads the extracted core's netlist as written by Magic, with its numbered devices and its inner nets such as a_5068_18564#, so the bench runs without --schematic. It flattens the hierarchy, finds every instance of the kit's MOS devices (446 with the extracted core) and takes the largest of |Vgs|, |Vgd| and |Vgb| over the whole record from the voltages at each device's own terminals. It prints one line for every device, largest first, with the terminal pairs within 1 mV of its largest and where the largest was first reached within 1 mV (a time in us, or op1 or op2), and then the figures below. A net of a device that is missing from the record, a raw file without exactly one transient and the two operating points that the bench asks for (--points 2), and a garbled raw file or netlist each stop the script with an error.

The figures are given in the table below.

| Figure | Meaning |
|---|---|
| gate_over_count | devices whose largest gate voltage exceeds 3.3 V by more than 1 mV |
| gate_max_v | largest gate voltage of any device, in V |
| gate_max_below_v | largest gate voltage that stays more than 1 mV under 3.3 V, in V |
| gate_device_count | MOS devices found in the netlists |

The deck itself prints NRAIL at the given mode's operating point (nrail_v) and the outputs' highest level from the start of the ramp to the first MODE edge (out_peak_v).

The 1 mV band keeps a gate held at exactly 3.3 V from being counted over the rating by the solver's last microvolts. The project row gate_over holds gate_over_count at 0 at ff_cold in both modes, and gate_over_mismatch over 20 mismatch samples at ss_hot with VDD at 3.6 V and IREF at 10.5 uA, both with a 5 us ramp, the shortest rated rise time. The deck tightens the charge tolerance to 0.1 fC, because the MODE comparator's flip stopped the run on a time step too small at the slow-to-fast edge at ff_cold. `make gatestress CORNER=ff MODE=slow` runs the bench at one corner and prints the head of each device table.

## 2. Runs

The runs below are those of run gate-record (Control block and operating point, runs outside CI, section 1), repeated on the tree of commit b1e3de6, with the control block's rail at 6/7 of VDD and the DDA's nulling resistors, and the rows of the sign-off run cm-nulling. The gate voltages and NRAIL are those of the first runs on the tree of commit 598d403 to 1 mV, and the outputs' peaks lie up to 0.15 V lower. The corners ss_cold_3v6, sf_cold_3v6 and ff_hot_3v6 are those of the crossings configuration, and ff_hot_3v6 has the resistors at their high corner.

| Runs | Command |
|---|---|
| ff_cold over the rise time | `signoff sim signoff/lardiff.toml gatestress --corner ff_cold --at mode=0,1 --at ramp=1u,2u,3u,5u,10u --samples 0` |
| 3.6 V crossings | `signoff sim benches/crossings.toml gatestress --corner tt,ss_hot,ss_cold_3v6,sf_cold_3v6,ff_hot_3v6 --at mode=0,1 --at vdd=3.6 --at ramp=5u --samples 0` |
| mismatch, second seed set | `signoff sim signoff/lardiff.toml gatestress --corner ss_hot --at mode=0 --at vdd=3.6 --at iref_ua=10.5 --at ramp=5u --samples 20 --seed 5` |

## 3. Results

With a ramp of 3 us or longer no device of the IP comes more than 3.3 V from another terminal in any run, over both operating points, the supply ramp and both MODE edges. The figures at 3.6 V with the rated 5 us ramp are given in the table below. The given mode is the one the record starts in.

| Corner | VDDD (V) | Given mode | gate_over_count | gate_max_v (V) | nrail_v (V) | out_peak_v (V) |
|---|---|---|---|---|---|---|
| ff_cold | 1.32 | slow | 0 | 3.100 | 3.024 | 2.39 |
| ff_cold | 1.32 | fast | 0 | 3.102 | 3.086 | 2.26 |
| tt | 1.2 | slow | 0 | 3.099 | 3.020 | 2.46 |
| tt | 1.2 | fast | 0 | 3.103 | 3.086 | 2.28 |
| ss_hot | 1.08 | slow | 0 | 3.098 | 3.016 | 2.52 |
| ss_hot | 1.08 | fast | 0 | 3.104 | 3.086 | 2.30 |
| ss_cold_3v6 | 1.08 | slow | 0 | 3.086 | 2.987 | 2.47 |
| ss_cold_3v6 | 1.08 | fast | 0 | 3.097 | 3.086 | 2.32 |
| sf_cold_3v6 | 1.32 | slow | 0 | 3.086 | 2.942 | 2.45 |
| sf_cold_3v6 | 1.32 | fast | 0 | 3.096 | 3.086 | 2.30 |
| ff_hot_3v6 | 1.32 | slow | 0 | 3.094 | 3.016 | 2.55 |
| ff_hot_3v6 | 1.32 | fast | 0 | 3.100 | 3.086 | 2.35 |

The largest gate voltage is the rail itself, plus at most 18 mV of overshoot of the switch lines at a MODE edge. In slow mode NRAIL is 60 to 150 mV under 6/7 of VDD at 3.6 V, because the first inverter of the control block conducts there (control note, section 3). Over mismatch the 20 samples of the row gate_over_mismatch gave 0 devices over the rating, 3.100 to 3.109 V, NRAIL at 3.082 to 3.089 V in fast mode and the outputs' peak at 2.25 to 2.45 V, and the 20 of the second seed set, from slow mode, 0 devices over the rating, 3.095 to 3.102 V, NRAIL at 3.013 to 3.020 V and the outputs' peak at 2.51 to 2.57 V.

The runs at ff_cold over the rise time are given below.

| Rise time | Slow mode: over the rating, gate_max_v, out_peak_v | Fast mode: the same |
|---|---|---|
| 1 us | 0, 3.100 V, 2.94 V | 2, 3.427 V, 3.27 V |
| 2 us | 0, 3.100 V, 2.59 V | 2, 3.428 V, 2.38 V |
| 3 us | 0, 3.100 V, 2.34 V | 0, 3.102 V, 2.31 V |
| 5 us | 0, 3.100 V, 2.39 V | 0, 3.102 V, 2.26 V |
| 10 us | 0, 3.100 V, 2.32 V | 0, 3.100 V, 2.18 V |

On ramps of 1 and 2 us in fast mode the two CMFB1 sense devices whose drains are on VDD hold VDD across gate and drain while X1 is still low, up to 3.43 V. The rail itself follows 6/7 of VDD on every ramp, because its capacitors are in its resistors' ratio, so no cascode on NRAIL is among them. The shortest rated rise time is 5 us.

## 4. Before the ratio rail

With the rail clamped from IREF through an rppd resistor (2.48 V at ff_cold, 3.09 V at ff, 85 C, 3.6 V with the resistor high), the same bench gave 2.749 to 3.198 V at nominal over the corners and crossings above with a 10 us ramp (runs on the tree of commit ccb7737), the largest at a MODE edge at ff_hot_3v6, where the switch lines swung about 0.1 V past the rail. Over mismatch at 3.6 V, 85 C, resistors high, the review of the control block found 3.06 to 3.33 V, and with a 100 ns ramp 12 devices at 3.60 V, the cascodes on the rail among them while the rail lagged VDD.

With the level shifter and its inverters in the bias block on the full supply, before the control block, the bench at ff_cold counted 14 devices over the rating in both modes, with 3.639 V at a MODE edge (runs on the tree of commit c3f32da).

## 5. Planted fault

The fault rail_gate puts the PMOS of the driver of MODE_NS on VDD instead of NRAIL. In the fault check of the sign-off run cm-nulling (ff_cold) the row gate_over then counts 5 devices over the rating in both given modes, with up to 3.606 V: the two devices of the faulty driver at the operating points and the next inverter and the VBNS pull-down at the MODE edges, whose gates MODE_NS now carries to VDD.
