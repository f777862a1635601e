# Gate voltage stress at 3.6 V

## 1. Bench

The kit rates the gate voltage of its hv devices at 3.3 V, while the analog rail of lardiff reaches 3.6 V. A gate that swings from rail to rail, or sits at one rail while another terminal of its device sits at the other, is then 0.3 V over the rating. The gate stress bench lists every such device, at both modes' operating points and over the supply ramp and both MODE edges.

The deck benches/gatestress.sp drives the pins from benches/harness.spice as every other bench does and writes every node voltage of three analyses into one raw file. Its sequence is given in the table below. The mode named by the row (mode) is the given mode, so a run at mode = 0 starts slow, goes fast at 20 us and returns to slow at 35 us, and a run at mode = 1 does the reverse.

| Part | Record | What is driven |
|---|---|---|
| op1 | operating point | every source at its DC value, MODE in the given mode |
| op2 | operating point | as op1 with MODE in the other mode |
| 0 to 10 us | transient | VDD, VDDD and MODE ramp from 0 to the corner's values |
| 10 to 20 us | transient | settling in the given mode |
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

The 1 mV band keeps a gate held at exactly 3.3 V from being counted over the rating by the solver's last microvolts. The project row gate_over holds gate_over_count at 0 at ff_cold in both modes. `make gatestress CORNER=ff MODE=slow` runs the bench at one corner and prints the head of each device table.

## 2. Runs

The runs below were made with the transient bench on the extracted core, on the tree of commit ccb7737 unless stated otherwise. The corners ss_cold_3v6, sf_cold_3v6 and ff_hot_3v6 are those of the crossings configuration (benches/crossings.toml), and ff_hot_3v6 has the resistor at its high corner, where the clamped rail of the control block is highest.

| Runs | Command |
|---|---|
| ss and ff, -40 C, 3.6 V | `signoff sim benches/crossings.toml gatestress --corner ss_cold_3v6,ff_hot_3v6 --at mode=0,1` |
| sf, -40 C, 3.6 V, VDDD 1.08 V | `signoff sim benches/crossings.toml gatestress --corner sf_cold_3v6 --at mode=0,1 --at vddd=1.08` |
| tt, ss_hot and ff_cold at 3.6 V | `signoff sim signoff/lardiff.toml gatestress --corner ss_hot,ff_cold,tt --at mode=0,1 --at vdd=3.6` |

## 3. Results

No device of the IP comes more than 3.3 V from another terminal in any run, over both operating points, the supply ramp and both MODE edges. The figures of every run are given in the table below. The given mode is the one the record starts in.

| Corner | VDD (V) | VDDD (V) | Given mode | gate_over_count | gate_max_v (V) | Device and pair at the largest, where |
|---|---|---|---|---|---|---|
| ff_cold | 3.6 | 1.32 | slow | 0 | 2.749 | xplsn1, gd, at the MODE edge |
| ff_cold | 3.6 | 1.32 | fast | 0 | 2.749 | xplsn1, gd, at the MODE edge |
| tt | 3.6 | 1.2 | slow | 0 | 2.871 | |
| tt | 3.6 | 1.2 | fast | 0 | 2.899 | |
| ss_hot | 3.6 | 1.08 | slow | 0 | 3.125 | the NMOS switches, gb, at the MODE edge |
| ss_hot | 3.6 | 1.08 | fast | 0 | 3.130 | |
| ss_cold_3v6 | 3.6 | 1.08 | slow | 0 | 3.062 | |
| ss_cold_3v6 | 3.6 | 1.08 | fast | 0 | 3.073 | |
| sf_cold_3v6 | 3.6 | 1.08 | slow | 0 | 3.062 | |
| sf_cold_3v6 | 3.6 | 1.08 | fast | 0 | 3.040 | |
| ff_hot_3v6 | 3.6 | 1.32 | slow | 0 | 3.147 | |
| ff_hot_3v6 | 3.6 | 1.32 | fast | 0 | 3.198 | xni2 gd and xpi2, at the MODE edge at 35 us |

The largest figure, 3.198 V, is met at a MODE edge at ff, 85 C, 3.6 V with the resistor at its high corner, where the clamped rail NRAIL stands at 3.09 V. The switch lines then swing about 0.1 V past NRAIL and below VSS for under a nanosecond. At the operating points the largest gate voltage is the rail itself, 3.09 V there and 2.48 V at ff_cold.

## 4. Before the control block

With the level shifter and its inverters in the bias block on the full supply, the same bench at ff_cold counted 14 devices over the rating in both modes, all in the bias block, with 3.639 V at a MODE edge (runs on the tree of commit c3f32da). The devices were the six inverter devices, the shifter's input, the mode switches xsnbns, xspbns, xsfast, xsnbp and xspbn, and the always-on switches xsnbp0 and xspbn0. The control block moved the shifter and the drivers onto the clamped rail, every mode switch became an NMOS, and the always-on switch takes its gate from the rail.

## 5. Planted fault

The fault rail_gate puts the PMOS of the driver of MODE_NS on VDD instead of NRAIL. In the fault check of the sign-off run review-repairs (ff_cold) the row gate_over then counts 3 devices over the rating, with up to 3.792 V, in both given modes, since each record passes through slow mode.
