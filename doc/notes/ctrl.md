# Control block (ctrl)

## 1. Design

The cell cells/ctrl.spice level-shifts MODE and drives every mode switch of the IP. Each switch is an NMOS whose gate swings between VSS and a clamped rail, NRAIL, so that no gate of the IP is ever more than the clamp voltage from another terminal of its device. The SG13G2 Process Specification (sections 2.4 to 2.6) rates the hv gate at 3.3 V for NMOS lengths of at least 0.6 um and PMOS lengths of at least 0.5 um, and every device of the IP keeps those lengths.

Five pgfix segments (1.25 uA) feed a 2.25 Mohm rppd resistor to VSS, and their node nrref is therefore min(VDD, Ic Rc). Below the clamp the segments run in triode, and nrref follows VDD within 0.1 to 0.3 V. NRAIL follows nrref through a long PMOS in triode, which carries no DC current, and an NMOS follower from VDD with its gate on nrref catches NRAIL should a load pull it more than a threshold down. 1 pF of cap_cmim on NRAIL supplies the drivers' switching charge. The clamp is set by IREF and an rppd resistor, not by a threshold, so it follows only the resistor's sheet resistance and temperature coefficient.

MODE drives an NMOS input (w=4u, l=0.6u) against a load of two pvtop segments (1.25 uA while MODE is high). An NMOS cascode on NRAIL stands between the load and the input, because with MODE low the load pulls its own drain to VDD. The input's drain, lsn, then rises to about 0.7 V under NRAIL. The first inverter's PMOS is long (w=0.5u, l=8u), so it passes 2 to 9 nA at that level. The stage has one state for each level of MODE and no loop, so it does not latch. A 0.25 uA pull-down on a VBNF gate holds MODE low when its driver is unpowered or absent, and the part then starts and stays in slow mode. Two inverters on NRAIL, with their PMOS devices in wells on NRAIL, give the two switch lines.

| Line | High in | Drives |
|---|---|---|
| MODE_NF | fast mode | the VBP master's switched segments, the feed of the VBN master's switched group (pgsw), the VBNS feed, the fast-mode VREF1 sink |
| MODE_NS | slow mode | the VBNS pull-down |

The ports are listed in the table below.

| Port | Function |
|---|---|
| VDD, VSS | 3.0 to 3.6 V analog supply and ground |
| VDDD | core logic supply, not connected inside |
| MODE | 1.2 V logic input, 1 selects the fast mode |
| PGFIX, PVTOP | PMOS bias lines from the bias block, for the rail and the shifter's load |
| VBNF | NMOS bias line, gate of the MODE pull-down |
| NRAIL | clamped rail, also the gate of the always-on switch and of the cascodes in the bias block |
| MODE_NF, MODE_NS | switch lines, VSS to NRAIL |

## 2. Switches of the bias block

Every mode switch of the bias block is an NMOS on a node that never rises above NRAIL less a threshold, or sits under an NMOS cascode on NRAIL that holds such a node off it.

| Switch | Path | How it is kept within the rating |
|---|---|---|
| xsnbp, xsnbp0 | VBP master, between the NMOS segments and their shared cascode | nodes under the IREF cascode, below 1 V. The always-on switch has its gate on NRAIL, the switched one's high level, so both drop the same |
| xsnps | feed of the pgsw master, which sets the VBN master's switched group | below the IREF cascode. With the feed off, a 12.5 nA standby holds pgsw near the group's threshold and the group carries 23 nA |
| xsnbnf under xncbns | VBNS feed | while it is off the PMOS segments pull bnsfeed to VDD, and the cascode on NRAIL holds it off the switch. A PMOS on NRAIL holds the midpoint at NRAIL, so the cascode is firmly off |
| xsnbns | VBNS pull-down to VSS | VBNS stays under 1 V |
| xsnvf | fast-mode sink, 0.5 uA more through the VREF1 replica, about 0.11 V lower VREF1 | on the source of the main sink's IREF cascode, below 1 V |

The VBN master's half segment has its own master (pgate, two diode segments, 1.25 uA instead of the four that also fed the switched group), so the VBN master costs 1.25 uA less in slow mode and 2.5 uA more in fast mode than before.

## 3. Clamp

The rail at the operating point is given below for the schematic of the whole circuit in slow mode. The resistor's corners (bcs and wcs) move the clamp by 10 %, and its temperature coefficient by about 1 % over the rated range.

| Corner | NRAIL at 3.0 V (V) | at 3.3 V (V) | at 3.6 V (V) |
|---|---|---|---|
| tt | 2.750 | 2.764 | 2.771 |
| ss_cold (wcs) | 2.882 | 2.982 | 2.995 |
| ss_hot (wcs, 85 C) | 2.866 | 3.045 | 3.063 |
| ss_hot_bcs | 2.517 | 2.524 | 2.530 |
| ff_cold (bcs) | 2.469 | 2.475 | 2.481 |

The highest clamp is at the resistor's high corner and 85 C. At ss_hot and 3.6 V, 20 mismatch samples gave a mean of 3.070 V with a sigma of 59 mV and a largest sample of 3.178 V, so the mean plus three sigma is 3.246 V, under the 3.3 V rating. The mismatch comes mostly from the two nref segments that feed pgfix and from the pgfix segments themselves, about 1.8 % of the current. At 3.0 V the drive is 0.1 V under the rail at the resistor's high corner, 0.25 V at typical and 0.5 V at its low corner. With 2.5 V of gate drive every switch is far into conduction.

The table comes from a private operating-point deck run with `signoff sim` on the tree of commit ccb7737. The mismatch figures were run on the tree of commit 57f1732, whose rail generator is the same, before NRAIL was taken from it through the triode PMOS, which moves it by a few mV.

## 4. Level shifter

The trip point is the MODE voltage at which MODE_NF crosses half of NRAIL in a rising DC sweep, from `benches/blocks/run bias_check CORNER mode=M` on the tree of commit ccb7737 (the two figures of a corner come from the runs that start in either mode). MODE at 1.08 V, the lowest high level, gives the fast mode at ss, -40 C and 3.6 V, where the trip point is highest, with 0.35 V of margin over 0.729 V.

| Corner | Trip (V) |
|---|---|
| tt | 0.629 to 0.631 |
| ss_cold | 0.719 to 0.735 |
| ss_hot | 0.641 to 0.651 |
| ff_cold | 0.611 to 0.617 |
| ss_cold_3v6 | 0.719 to 0.729 |
| ff_hot_3v0 | 0.533 to 0.547 |

## 5. Design problems met

| Problem | Cause | Fix |
|---|---|---|
| The operating point at tt in slow mode settled with the PMOS-gate drivers part way and 273 uA of supply current, and the transient stayed there for 30 us | The first design drove PMOS switches from a second rail, PRAIL = max(VSS, VDD - Ic Rc), through a cross-coupled stage whose pull-downs ended on that rail. Its crossover current lifted the 2.3 Mohm rail, and the lifted rail, through the pull-downs' body effect, weakened them further | Pull-downs to VSS through a PMOS clamp on PRAIL |
| The low output of that stage then floated down to VSS at the operating point, which would put VDD across the driven PMOS gates, and a keeper onto PRAIL brought the lock-up back at ff_cold, 3.0 V | A clamp that only stops conducting leaves the node to leakage | The PMOS switches and PRAIL were dropped. Every mode switch is an NMOS on NRAIL |
| With the VBN master's switched group switched under its cascode, the MODE toggle at tt moved Voc by 0.53 V at the slow-to-fast step, against 68 mV before | In slow mode the group's PMOS segments pulled their drains to VDD, and at the step that charge went into VBN | The group takes its gates from its own master, pgsw, whose feed is switched on the NMOS side. No node of the group is pulled to a rail |
| In 58 of 160 mismatch samples of the DC bench, all in fast mode, the operating point failed gmin and source stepping | The drivers ran from nrref itself, and under the diagonal gmin of the stepping their outputs loaded the 1.25 uA rail until it collapsed. With the drivers on VDD, or the rail from an ideal source, the stepping converged | NRAIL follows nrref through a triode PMOS, with an NMOS follower from VDD that catches it. Every one of 80 samples at tt and ss_cold then converged by stepping |
| In 14 of 20 mismatch samples at ss_cold in slow mode the operating point failed gmin and source stepping, and ngspice took it from a transient | A weak PMOS keeper lifted lsn to NRAIL once the first inverter's output was low, and that loop defeated the stepping | The keeper is gone, and the first inverter's PMOS is long enough to pass under 10 nA with lsn a threshold under NRAIL. All 20 samples then converged by stepping |

## 6. Mode switching

The VBN master's switched group turns on and off at its gates. At the fast-to-slow step its current falls as pgsw rises on the diodes' own decaying current towards the 12.5 nA standby, so in the bias block bench the VBN replica settles within 1 % in 0.6 to 0.8 us, against 0.09 to 0.10 us for VBP. At the slow-to-fast step it follows VBP by 7 to 11 ns. In the whole circuit the MODE toggle recovers within 0.50 to 1.06 us at the five corners (row mode_toggle of the sign-off run review-repairs), and the toggle bench's largest Voc excursion is 108 to 153 mV at the slow-to-fast step and 81 to 107 mV at the fast-to-slow step. The committed design before the control block gave 47 to 120 mV and 129 to 198 mV, with a recovery of at most 1.22 us.
