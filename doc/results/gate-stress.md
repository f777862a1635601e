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

The runs in sections 2 to 5 were made with the earlier form of the bench, which solved the operating point of the given mode only, on the schematic netlists (commit 9e6f7fb).

## 2. Runs

The runs used the configuration listed in Input common-mode range, section 2 (saved as ratings.toml), which adds the gate stress bench and the corner ff_hot_3v6 (ff, 3.6 V, 85 C, bcs passives). The commands below were run from the project's root, on the tree of commit 9e6f7fb.

| Runs | Command |
|---|---|
| tt and ff_cold, both supplies | `signoff sim ratings.toml gatestress --schematic --corner tt,ff_cold --at mode=0,1 --at vdd=3.6,3.0 --out build/ratings/gates -j 2` |
| Hot corners at 3.6 V | `signoff sim ratings.toml gatestress --schematic --corner ff_hot_3v6,ss_hot --at mode=0,1 --at vdd=3.6 --out build/ratings/gates_hot -j 2` |
| ss_cold at 3.6 V | `signoff sim ratings.toml gatestress --schematic --corner ss_cold --at mode=0,1 --at vdd=3.6 --out build/ratings/gates_sscold -j 1` |

## 3. Results

At 3.0 V no gate exceeds the rating, and the largest gate voltage is the supply itself. At 3.6 V 11 devices exceed it in fast mode and 12 in slow mode, 13 at ss_cold. The figures of every run are given in the table below. The last column names the device with the largest gate voltage under the rating.

| Corner | VDD (V) | Mode | gate_over_count | gate_max_v (V) | gate_max_below_v (V) | Device under the rating |
|---|---|---|---|---|---|---|
| tt | 3.0 | slow | 0 | 3.000 | 3.000 | xsnbp0, gate to bulk |
| tt | 3.0 | fast | 0 | 3.000 | 3.000 | xsnbp0, gate to bulk |
| ff_cold | 3.0 | slow | 0 | 3.000 | 3.000 | xsnbp0, gate to bulk |
| ff_cold | 3.0 | fast | 0 | 3.000 | 3.000 | xsnbp0, gate to bulk |
| tt | 3.6 | slow | 12 | 3.600 | 3.212 | xspbn, gate to drain |
| tt | 3.6 | fast | 11 | 3.600 | 2.705 | xplsn1, gate to drain |
| ff_cold | 3.6 | slow | 12 | 3.600 | 2.877 | xspbn, gate to drain |
| ff_cold | 3.6 | fast | 11 | 3.600 | 2.723 | xplsn1, gate to drain |
| ff_hot_3v6 | 3.6 | slow | 12 | 3.600 | 2.689 | xcm1.xm2a, gate to bulk |
| ff_hot_3v6 | 3.6 | fast | 11 | 3.600 | 2.803 | xplsn1, gate to drain |
| ss_hot | 3.6 | slow | 12 | 3.600 | 2.487 | xcm1.xm2a, gate to bulk |
| ss_hot | 3.6 | fast | 11 | 3.600 | 2.689 | xplsn1, gate to drain |
| ss_cold | 3.6 | slow | 13 | 3.600 | 2.363 | xcm1.xm2a, gate to bulk |
| ss_cold | 3.6 | fast | 11 | 3.600 | 2.608 | xplsn1, gate to drain |

## 4. Devices over the rating

Every device over the rating is in the bias block (instance xdut.xloops.xbias in the benches), and no device of the OTA, either CMFB or the feedback network comes within 0.5 V of it. The devices are given in the table below with their largest gate voltage over the five corners at 3.6 V, in each mode. Pairs are written gs, gd and gb for gate to source, drain and bulk, and a value under 3.3 V is given in parentheses.

| Device | Function | Slow mode | Fast mode |
|---|---|---|---|
| xpinv1 | first inverter, PMOS | 3.600 V, gd | 3.594 to 3.598 V, gs gd gb |
| xninv1 | first inverter, NMOS | 3.600 V, gs gd gb | 3.594 to 3.598 V, gd |
| xpinv2 | second inverter, PMOS | 3.600 V, gs gd gb | 3.600 V, gd |
| xninv2 | second inverter, NMOS | 3.600 V, gd | 3.600 V, gs gd gb |
| xpinv3 | third inverter, PMOS | 3.600 V, gd | 3.600 V, gs gd gb |
| xninv3 | third inverter, NMOS | 3.600 V, gs gd gb | 3.600 V, gd |
| xnlsn | level-shifter NMOS | 3.600 V, gd | (1.08 to 1.32 V, the MODE level) |
| xsnbns | VBNS pull-down | 3.600 V, gs gd gb | (0.84 to 0.99 V) |
| xsnbp | VBP master switch | (1.13 to 1.31 V) | 3.600 V, gb |
| xsnbp0 | VBP always-on switch, gate on VDD | 3.600 V, gb | 3.600 V, gb |
| xspbn | VBN master switch | 3.595 V, gd, at ss_cold only (1.22 to 3.21 V elsewhere) | 3.600 V, gb |
| xspbn0 | VBN always-on switch, gate on VSS | 3.600 V, gb | 3.600 V, gb |
| xspbns | VBNS feed switch | 3.600 V, gd | 3.600 V, gb |
| xsfast | VREF1 fast-segment switch | 3.600 V, gb | (0.44 to 0.54 V) |

Note that xsnbp0 and xspbn0, the switches of the always-on half segments, hold 3.6 V between gate and bulk in both modes, since their gates are tied to the opposite rail from their bulk. The comment in the bias cell does not list them. In slow mode the drain of xspbn (node bncas) is held only by subthreshold currents, so its gate-to-drain voltage depends on temperature and process and reaches 3.595 V at ss_cold. The gate-to-drain stress of xspbns in slow mode comes from VBNS, which xsnbns pulls to VSS while the gate of xspbns is at VDD.

## 5. Largest gate voltage under the rating

Of the devices that stay under the rating at every corner, the largest gate voltage is 2.803 V, gate to drain of the level-shifter loads xplsn1 and xplsn2 at ff_hot_3v6 in fast mode, followed by 2.689 V gate to bulk of the CMFB1 reference devices xm2a and xm2b (VREF1 against VSS) at ff_hot_3v6 in slow mode. The largest value under the rating in any run, 3.212 V for xspbn at tt in slow mode, belongs to a device that exceeds it at ss_cold.
