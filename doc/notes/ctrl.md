# Control block (ctrl)

## 1. Design

The cell cells/ctrl.spice reads MODE and drives every mode switch of the IP. Each switch is an NMOS whose gate swings between VSS and the rail NRAIL, which is 6/7 of VDD, so that, while IREF flows, no gate of the IP is more than 3.09 V from another terminal of its device at 3.6 V. The SG13G2 Process Specification (sections 2.4 to 2.6) rates the hv gate at 3.3 V for NMOS lengths of at least 0.6 um and PMOS lengths of at least 0.5 um, and every device of the IP keeps those lengths.

NRAIL is the tap of seven equal rhigh segments (0.94 Mohm each, 0.5 uA at 3.3 V), one above the rail and six below, with 4.5 pF of cap_cmim from VDD to NRAIL and 0.7 pF from NRAIL to VSS in the same ratio. The rail is a ratio of matched parts, so process, temperature, IREF and mismatch move it by a few mV only, and the capacitors hold the ratio during a supply ramp of any speed. They also supply the charge that the drivers take at a MODE edge. At 3.0 V the drive is 2.57 V, more than the 2.47 V that the former clamp gave at its low corner.

MODE is compared with mref = 0.44 VDDD, the tap of a 2.2 Mohm rhigh divider that takes 0.55 uA from VDDD. The comparator is a PMOS pair on a 0.5 uA tail from two pgfix segments, with its wells on the tail node, so no gate comes more than about 1.6 V from its bulk. The MODE side is three units against one, and the NMOS loads are a diode on each side with a cross-coupled device of 1.5 times its size. The part reads fast once the reference side carries 1.5 times the MODE side's current and slow again once it carries less than 1/1.5 of it, so both trips lie above mref, by about n Vt ln 3, one above and one under that by n Vt ln 1.5. With MODE and VDDD both at 0 the pair's currents are a factor 3 apart and only the slow state exists.

Ten copies of the reference side's diode (xnlsi) sink lsn against one pvtop segment (0.625 uA) through an NMOS cascode on NRAIL. The diode carries at least 40 % of the tail whenever the fast state holds, so the stage switches only when the pair flips. The load flows in fast mode only. In slow mode a 60 nA sink from VBNF sets the cascode's current, so lsn sits a defined Vgs under NRAIL. Three inverters on NRAIL, with their PMOS devices in wells on NRAIL, make lsb, MODE_NS and MODE_NF. The first drives only the second's gates, and its PMOS is long (l = 8 um), because lsn rises only to 0.6 to 0.9 V under NRAIL and the PMOS then conducts. It passes up to about 150 nA in slow mode, which lowers NRAIL by 30 to 150 mV (section 3). A 0.25 uA pull-down on a VBNF gate holds MODE low when its driver is unpowered or absent, and the part then starts and stays in slow mode.

| Line | High in | Drives |
|---|---|---|
| MODE_NF | fast mode | the VBP master's switched segments, the feed of the VBN master's switched group (pgsw), the VBNS feed, the fast-mode VREF1 sink |
| MODE_NS | slow mode | the VBNS pull-down, the hold of the VBNS feed's midpoint |

The ports are listed in the table below.

| Port | Function |
|---|---|
| VDD, VSS | 3.0 to 3.6 V analog supply and ground |
| VDDD | core logic supply, 1.08 to 1.32 V, loaded by the 2.2 Mohm reference divider (0.55 uA at 1.2 V) |
| MODE | 1.2 V CMOS input, 1 selects the fast mode |
| PGFIX, PVTOP | PMOS bias lines from the bias block, for the comparator's tail and the output stage's load |
| VBNF | NMOS bias line, gate of the MODE pull-down and of the lsn sink |
| NRAIL | 6/7 VDD rail, also the gate of the always-on switch and of the cascodes in the bias block |
| MODE_NF, MODE_NS | switch lines, VSS to NRAIL |

## 2. Switches of the bias block

Every mode switch of the bias block is an NMOS on a node that never rises above NRAIL less a threshold, or sits under an NMOS cascode on NRAIL that holds such a node off it.

| Switch | Path | How it is kept within the rating |
|---|---|---|
| xsnbp, xsnbp0 | VBP master, between the NMOS segments and their shared cascode | nodes under the IREF cascode, below 1 V. The always-on switch has its gate on NRAIL, the switched one's high level, so both drop the same |
| xsnps | feed of the pgsw master, which sets the VBN master's switched group | below the IREF cascode. With the feed off, a pgate segment holds pgsw at VDD and the group is off (bias note, section 1) |
| xsnbnf under xncbns | VBNS feed | while it is off the PMOS segments pull bnsfeed to VDD, and the cascode on NRAIL holds it off the switch. A PMOS on NRAIL holds the midpoint at NRAIL, so the cascode is firmly off |
| xsnbns | VBNS pull-down to VSS | VBNS stays under 1 V |
| xsnvf | fast-mode sink, 0.5 uA more through the VREF1 replica, about 0.11 V lower VREF1 | on the source of the main sink's IREF cascode, below 1 V |

## 3. Rail

NRAIL at the settled operating point is given below, from the trip bench before its ramp (slow mode, 20 mismatch samples a corner, run trip-record) and from the gate stress bench's operating points at 3.6 V (runs gate-record). In fast mode lsn is low and the first inverter's PMOS is off, so NRAIL is 6/7 VDD within 1 mV. In slow mode that PMOS passes up to about 150 nA into the rail's 0.8 to 0.9 Mohm, which takes 30 to 150 mV off it, the most at sf, -40 C, 3.6 V. At 3.0 V it stayed at 2.51 V or more at the sign-off corners, against 2.57 V in fast mode.

| Corner | VDD (V) | 6/7 VDD (V) | NRAIL, slow mode, 20 samples (V) |
|---|---|---|---|
| tt | 3.3 | 2.829 | 2.770 to 2.781 |
| ss_cold | 3.0 | 2.571 | 2.508 to 2.520 |
| ss_hot | 3.0 | 2.571 | 2.522 to 2.531 |
| ss_hot_bcs | 3.0 | 2.571 | 2.540 to 2.548 |
| ff_cold | 3.6 | 3.086 | 3.017 to 3.030 |
| ff_hot_3v6 (crossing) | 3.6 | 3.086 | 3.010 to 3.023 |
| ss_cold_3v6 (crossing) | 3.6 | 3.086 | 2.979 to 2.995 |
| sf_cold_3v6 (crossing) | 3.6 | 3.086 | 2.933 to 2.951 |

The rail takes no current from IREF, so IREF's tolerance does not move it: at ss_cold the trip bench gave NRAIL 2.5140 and 2.5129 V with IREF at 9.5 and 10.5 uA (run trip-record), the 1.1 mV through the lsn sink's share of the first inverter's current, which is the drive of every mode switch at 3.0 V, -40 C with IREF at the bottom of its tolerance. The former clamp, IREF times an rppd resistor, was 2.47 to 3.09 V over the resistor's corners and temperature with a mismatch sigma of 52 to 61 mV, and moved with IREF.

The capacitors make the rail follow 6/7 of VDD on a ramp of any speed, so no cascode on NRAIL sees VDD across its gate while the rail lags. The core itself is not protected that way: with VDD ramped to 3.6 V in 2 us at ff_cold in fast mode, two CMFB1 sense devices, whose drains are on VDD, reached 3.43 V gate to drain while X1 was still low, and the outputs rose with VDD (runs gate-record, in Control block and operating point, runs outside CI, section 3). The shortest rated VDD rise time is therefore 5 us, which the rows gate_over and gate_over_mismatch hold.

## 4. MODE input levels

A trip point is the MODE level at which MODE_NF crosses half of NRAIL while MODE ramps from 0 to VDDD over 100 us and back (benches/trip.sp, the control and bias blocks alone, since NRAIL, the switch lines and every load on them are in those blocks). The bench prints both trips as fractions of VDDD, the hysteresis in mV and NRAIL's dip during the ramp. The figures below are the least and greatest over 20 mismatch samples at each corner, at both ends of the VDDD range, from `signoff sim benches/crossings.toml trip --corner C --at mode=0 --at vddd=1.08,1.32` (run trip-record, 400 runs). A second set of 20 samples with the seed base 5 at the five sign-off corners gave 0.497 to 0.573 of VDDD for the rising trip and 0.456 to 0.508 for the falling one.

| Corner | VDDD (V) | Rising trip (VDDD) | Falling trip (VDDD) | Hysteresis (mV) | NRAIL dip (V) |
|---|---|---|---|---|---|
| tt | 1.08 | 0.528 to 0.553 | 0.470 to 0.495 | 44 to 74 | 0.045 to 0.048 |
| tt | 1.32 | 0.513 to 0.534 | 0.463 to 0.484 | 46 to 76 | 0.045 to 0.048 |
| ss_cold | 1.08 | 0.513 to 0.537 | 0.464 to 0.489 | 34 to 63 | 0.031 to 0.033 |
| ss_cold | 1.32 | 0.501 to 0.521 | 0.459 to 0.479 | 36 to 66 | 0.031 to 0.033 |
| ss_hot | 1.08 | 0.546 to 0.571 | 0.476 to 0.502 | 55 to 86 | 0.033 to 0.035 |
| ss_hot | 1.32 | 0.528 to 0.548 | 0.469 to 0.490 | 58 to 88 | 0.033 to 0.035 |
| ss_hot_bcs | 1.08 | 0.546 to 0.571 | 0.477 to 0.502 | 55 to 85 | 0.039 to 0.040 |
| ff_cold | 1.08 | 0.509 to 0.534 | 0.463 to 0.488 | 31 to 61 | 0.064 to 0.072 |
| ff_cold | 1.32 | 0.498 to 0.518 | 0.458 to 0.478 | 34 to 63 | 0.063 to 0.071 |
| ff_hot_3v0 | 1.08 | 0.541 to 0.566 | 0.475 to 0.501 | 51 to 81 | 0.046 to 0.049 |
| fs_hot | 1.08 | 0.544 to 0.569 | 0.476 to 0.502 | 53 to 83 | 0.043 to 0.045 |
| sf_cold_3v6 | 1.32 | 0.499 to 0.519 | 0.458 to 0.478 | 36 to 64 | 0.046 to 0.051 |
| ss_cold_3v6 | 1.08 | 0.513 to 0.537 | 0.464 to 0.489 | 34 to 63 | 0.044 to 0.048 |
| ff_hot_3v6 | 1.08 | 0.541 to 0.566 | 0.475 to 0.501 | 52 to 82 | 0.055 to 0.059 |

Every trip of both sample sets lies between 0.456 and 0.573 of VDDD, at least 0.077 of VDDD (83 mV at 1.08 V) inside the 0.35 to 0.65 window of a 1.2 V CMOS input. The sample sigma of a trip is 0.006 to 0.009 of VDDD, so the nearest edge is more than 9 sigma away. The trips follow n Vt, so they are highest at 85 C. The rail dips by at most 72 mV while MODE crawls through the trip points, against 1.03 V for the former threshold shifter at ss, -40 C.

## 5. Design problems met

| Problem | Cause | Fix |
|---|---|---|
| The operating point at tt in slow mode settled with the PMOS-gate drivers part way and 273 uA of supply current | The first design drove PMOS switches from a second rail, PRAIL = max(VSS, VDD - Ic Rc), through a cross-coupled stage whose crossover current lifted the 2.3 Mohm rail | The PMOS switches and PRAIL were dropped. Every mode switch is an NMOS on NRAIL |
| With the VBN master's switched group switched under its cascode, the MODE toggle at tt moved Voc by 0.53 V at the slow-to-fast step | In slow mode the group's drains were pulled to VDD, and at the step that charge went into VBN | The group takes its gates from its own master, pgsw, whose feed is switched |
| The clamp, IREF times an rppd resistor, reached 3.09 V at 3.6 V, 85 C with the resistor high, with a mismatch sigma of 52 to 61 mV, and the switch lines went 0.08 V over it at a MODE edge. Samples of other seeds reached 3.31 and 3.33 V | The clamp followed the resistor's corner and temperature, IREF and the mismatch of the mirrors that fed it | NRAIL is a 6/7 ratio of VDD from matched segments. It is 3.086 V at 3.6 V at every corner in fast mode, the largest gate voltage at 3.6 V is 3.11 V, and IREF no longer moves it |
| A 100 ns ramp to 3.6 V put 12 devices at 3.60 V for 170 ns | The clamp's 1.25 uA could not charge the rail as fast as VDD rose, so the cascodes on NRAIL held VDD across their gates | The rail's capacitors are in the resistors' ratio, so it follows 6/7 of VDD on any ramp. The core's own devices still limit the rise time to 5 us (section 3) |
| MODE tripped at 0.53 to 0.74 V over the corners with 5 mV of hysteresis, above 0.65 VDDD at ss, -40 C, and a slow edge pulled NRAIL from 2.99 to 1.96 V | An NMOS threshold set the trip, and the drivers sat in their crossover while MODE crawled through it | A PMOS-pair comparator against 0.44 VDDD with cross-coupled loads (section 4) |
| The first comparator's output stage, ten times the diode against 1.25 uA, pulled NRAIL down by 0.88 V on a slow edge | The stage followed the diode's current through the hysteresis band, so lsn crawled through the first inverter's threshold | One load segment and enough copies of the diode that the stage switches only when the pair flips |
| An output device of l = 0.6 um at the diode's W/L sank only 0.6 uA at ss, 85 C, and NRAIL dipped by 0.22 V | The short channel's higher threshold took its share in weak inversion | The output device is ten copies of the diode, at its length |
| NRAIL dipped by 0.34 V at every MODE edge | MODE_NF, with the switch lines on it, rose over 100 ns through the second inverter's threshold, and the drivers' crossover drew the charge | The first inverter drives only the second. The rail then dipped 0.12 V with 1.5 and 0.2 pF, and 4.5 and 0.7 pF hold it to 72 mV |
| In one of 20 samples at ss, -40 C, and at the slow-to-fast edge at ff, -40 C in the whole circuit, ngspice stopped with a time step too small at the comparator's flip | The flip moves nodes of a few fF quickly, which the default 10 fC charge tolerance does not follow | The trip, toggle and gate stress benches tighten the charge tolerance to 0.1 fC |
| A keeper from NRAIL onto lsn, at 0.5 uA or at a few nA, made the operating point fall back to the transient in fast mode in 3 of 20 mismatch samples at ss, -40 C, and at 0.5 uA it held lsn in the middle of its fall for 100 ns | The keeper's loop through the first inverter | The keeper is gone. A 60 nA sink defines lsn in slow mode, and the first inverter's PMOS is long |
| With the first inverter's PMOS at l = 40 um each MODE edge drew 0.2 pC from NRAIL, and lsb rose to 3.24 V, over NRAIL, at the fast-to-slow edge | The 20 um2 gate's channel charge, and its coupling from lsn | l = 8 um, with a wide cascode to keep lsn high |

The figures of this section come from development runs of the trip and DC benches on the working trees between commits a9f1170 and 598d403. The gate voltages of the former clamp are those of the review of the control block.

## 6. Mode switching

The MODE toggle recovers in 0.61 to 1.38 us at the five corners (row mode_toggle, limit 10 us, run cm-nulling). Its largest Voc excursion is 237 to 312 mV at the slow-to-fast step and 78 to 117 mV at the fast-to-slow step, against 108 to 153 and 81 to 107 mV in run review-repairs, because VBN now follows VBP by about 25 ns instead of 7 to 11 ns. A closer match of the two masters' delays is left open. In the bias block bench the VBN replica follows VBP by 24 to 26 ns at the slow-to-fast step, against 9 to 13 ns before, because the pgsw group now turns on from pgsw at VDD rather than from its standby current, and both settle within 1 % in 150 to 170 ns of the MODE step, of which about 100 ns is the comparator's delay (Bias cell, section 5).
