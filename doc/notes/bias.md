# Bias cell (bias)

## 1. Design

The cell `cells/bias.spice` takes the 10 uA reference on IREF into a stack of
sixteen diode-connected NMOS segments (w=1.5u l=6u, 0.625 uA each) with a
diode-connected cascode on top. Every NMOS output is a cascoded copy of one or
more segments, so its segment sits at the same drain voltage as the reference
and the ratios hold over the whole supply range. Three PMOS masters are fed from
this mirror. The first (1.25 uA, node pgate) serves the always-on half segment
of the VBN master. The second (2.5 uA in its diodes, node pgsw) serves the
VBN master's switched group. Its feed of five segments is switched off in
slow mode, and one pgate segment from VDD beside its diodes then holds pgsw
at VDD in triode, so the group is off and pgsw is held by a device rather
than by a subthreshold current. In fast mode that segment's 0.625 uA is a
fixed share of the feed, which the fifth feed segment makes up. A standby
feed of 1/50 segment (12.5 nA) keeps the node under the feed's switch
defined while it is off. The third (1.25 uA, node pgfix) serves VBNF, VBNS,
VBNC and the MODE comparator's tail in ctrl, which keeps the
mode-independent currents clear of the switching disturbance. A replica
stack of one PMOS segment and one cascode finger sets the PMOS cascode gate
(vcasp).

The VBN and VBP masters are diode-connected units (w=8u l=1u) fed by one
always-on half segment plus seven and a half segments that are added in fast
mode, so the ratio is exactly 16. In the VBP master a switch sits between the
switched segments and their cascode, the always-on half segment has a
matching switch tied on from NRAIL, and both groups share one IREF cascode, so
the node under it always carries current. In the VBN master the switched group
turns off at its gates, because the pgsw master's feed is switched on the NMOS
side, and both groups share one cascode, so the node under it carries the
always-on half segment's current in slow mode. That half segment is drawn
0.65 um wide, not 0.7 um, because the narrow segment carries more current
per width.
VBNF is a 4u/10u diode fed by eight PMOS segments at 0.25 uA. VREF1 is VDD minus
the drop of an rppd resistor (768 sq, about 200 kohm) minus the Vsg of a
diode-connected PMOS replica (w=6u l=0.5u, bulk on its source), with a cascoded
2 uA sink. In fast mode a switched 0.5 uA sink on the same cascode adds to the
replica's current, which lowers VREF1 by about 0.11 V. The resistor length (`rlen`) and the replica
size (`repw`, `repl`) are parameters at the top of the subcircuit.

Every mode switch is an NMOS driven by the control block (doc/notes/ctrl.md)
between VSS and the rail NRAIL, 6/7 of VDD. Where a switch would meet a node
that rises to VDD while it is off, an NMOS cascode on NRAIL stands between
them, so no gate sees more than the rail.

## 2. Ports

The subcircuit line is `.subckt bias VDD VSS IREF PGFIX PVTOP NRAIL MODE_NF
MODE_NS VBN VBNC VBP VBNF VBNS VREF1`, and the ports are listed below.

| Port  | Direction | Function |
|-------|-----------|----------|
| VDD   | supply    | 3.0 V to 3.6 V |
| VSS   | supply    | ground |
| IREF  | input     | 10 uA sunk into the cell, pin at 1.46 V to 1.85 V |
| PGFIX, PVTOP | output | PMOS bias lines for ctrl |
| NRAIL | input     | 6/7 VDD rail from ctrl, gate of the always-on switch and of the cascodes |
| MODE_NF, MODE_NS | input | switch lines from ctrl, high in fast and in slow mode |
| VBN   | output    | gate of an NMOS unit (w=8u l=1u) at 5 uA fast, 0.31 uA slow |
| VBNC  | output    | cascode gate of the NMOS units |
| VBP   | output    | gate of a PMOS unit (w=8u l=1u) at 5 uA fast, 0.31 uA slow |
| VBNF  | output    | gate of an NMOS unit (w=4u l=10u) at 2 uA in both modes |
| VBNS  | output    | as VBNF in fast mode, VSS in slow mode |
| VREF1 | output    | VDD minus resistor drop minus PMOS Vsg, gate load only |

The external IREF source must comply down to 1.85 V above VSS (ss, -40 C).

## 3. Static performance

The testbench is `benches/blocks/bias_check.sp`, which instantiates the bias
and ctrl cells. It is run by `benches/blocks/run bias_check CORNER [mode=0]`,
which writes the corner header as `corner.spice` with any `.param` overrides
and links the `cells` folder. MODE starts in the other mode, steps at 5 us
through 100 ohm with 1 ns edges, and every static figure is a transient average
over 15 us to 20 us. The unit currents below are the drain currents of the
master diodes inside the cell, and IDD is that of both cells, without IREF and
the replica loads. The runs were made on the tree of commit 598d403. NRAIL
in this bench is still within 30 mV of its settled level 10 us after the
MODE step, because the rail's resistors and capacitors settle with a time
constant of about 4 us.

| Corner | Mode | VBN unit (uA) | VBP unit (uA) | VBNF unit (uA) | VREF1 (V) | NRAIL (V) | IDD (uA) |
|---|---|---|---|---|---|---|---|
| tt | slow | 0.3166 | 0.3133 | 2.014 | 2.229 | 2.778 | 9.31 |
| tt | fast | 5.023 | 4.999 | 2.014 | 2.116 | 2.819 | 24.87 |
| ss_cold | slow | 0.3253 | 0.3108 | 2.011 | 1.766 | 2.522 | 9.14 |
| ss_cold | fast | 5.037 | 4.994 | 2.011 | 1.646 | 2.551 | 24.70 |
| ss_hot | slow | 0.3075 | 0.3166 | 2.012 | 1.892 | 2.530 | 9.20 |
| ss_hot | fast | 5.007 | 5.005 | 2.012 | 1.765 | 2.561 | 24.76 |
| ff_cold | slow | 0.3302 | 0.3089 | 2.018 | 2.568 | 3.023 | 9.46 |
| ff_cold | fast | 5.048 | 4.992 | 2.018 | 2.468 | 3.079 | 25.03 |
| ss_cold_3v6 | slow | 0.3254 | 0.3109 | 2.015 | 2.366 | 2.999 | 9.23 |
| ss_cold_3v6 | fast | 5.039 | 4.995 | 2.015 | 2.246 | 3.054 | 24.78 |
| ff_hot_3v0 | slow | 0.3107 | 0.3154 | 2.014 | 2.091 | 2.544 | 9.45 |
| ff_hot_3v0 | fast | 5.013 | 5.003 | 2.014 | 1.985 | 2.570 | 25.01 |

The same bench loads each output with a replica of its consumer (a cascoded
unit from VBN and VBNC, a unit from VBNF to 1.5 V, a unit from VBP to
VDD - 1.5 V). Every replica current is within 1 % of its master at every
corner and crossing above, and within 1.9 % of it.

## 4. Level shifter

The MODE level shifter, its pull-down and the switch drivers are in the
control block, whose note gives their trip points.

## 5. Mode switching

The bench measures, after the MODE step, the time until each replica current
stays within 1 % of its final value and the skew between the half-way
crossings of the VBN and VBP replica currents (positive when VBN is later).
The last column gives the drop of the VBP switch. The times include the MODE
comparator's delay of about 100 ns. The runs are those of section 3.

| Corner | Step | VBN settle (ns) | VBP settle (ns) | Skew (ns) | VBP switch drop (mV) |
|---|---|---|---|---|---|
| tt | fast to slow | 270 | 223 | 6.5 | 6.9 |
| tt | slow to fast | 158 | 159 | 25.1 | 6.1 |
| ss_cold | fast to slow | 282 | 219 | 5.5 | 8.2 |
| ss_cold | slow to fast | 160 | 159 | 25.7 | 6.9 |
| ss_hot | fast to slow | 273 | 230 | 7.0 | 12.8 |
| ss_hot | slow to fast | 166 | 168 | 25.3 | 10.7 |
| ff_cold | fast to slow | 263 | 213 | 6.1 | 3.7 |
| ff_cold | slow to fast | 150 | 151 | 24.8 | 3.4 |
| ss_cold_3v6 | fast to slow | 284 | 224 | 5.9 | 4.9 |
| ss_cold_3v6 | slow to fast | 165 | 163 | 26.4 | 4.4 |
| ff_hot_3v0 | fast to slow | 256 | 220 | 7.1 | 8.8 |
| ff_hot_3v0 | slow to fast | 150 | 156 | 23.6 | 7.7 |

At the slow-to-fast step the VBN replica follows VBP by 24 to 26 ns, since
the pgsw group starts from pgsw at VDD, and neither overshoots. At the
fast-to-slow step the group turns off within 0.3 us, against 0.6 to 0.8 us
while pgsw fell only to its standby current, because the pgate segment pulls
pgsw to VDD once the feed is off.

## 6. Mismatch

Twenty runs with `tt_mm.spice` and `.option seed=1` to `seed=20` gave the
spread below. The replica figures include the mismatch of the replica itself.

| Figure             | Slow mean | Slow sigma | Fast mean | Fast sigma |
|--------------------|-----------|------------|-----------|------------|
| VBN unit (uA)      | 0.6220    | 1.7 %      | 4.986     | 1.2 %      |
| VBP unit (uA)      | 0.6270    | 1.7 %      | 5.002     | 0.7 %      |
| VBNF unit (uA)     | 2.023     | 1.8 %      | 2.023     | 1.8 %      |
| VBN replica (uA)   | 0.703     | 9.4 %      | 5.388     | 5.2 %      |
| VBP replica (uA)   | 0.644     | 4.8 %      | 5.070     | 2.4 %      |
| VREF1 (V)          | 2.230     | 5.8 mV     | 2.230     | 5.8 mV     |
| IDD (uA)           | 9.64      | 0.6 %      | 19.66     | 0.6 %      |

The fast-to-slow ratio of the VBN master was 8.02 (sigma 0.14, range 7.67 to
8.18) and that of the VBP master 7.98 (sigma 0.13, range 7.72 to 8.25). The
skew stayed between 1.53 ns and 1.69 ns at the slow-to-fast step and between
-0.35 ns and -0.20 ns at the fast-to-slow step.

## 7. Limits and open items

- The VBN unit length (l=1u) makes consumer currents depend strongly on their
  drain voltage, so every consumer of VBN is cascoded from VBNC.
- VBNF moves by up to 16 % for about 100 ns in this bench at the slow-to-fast
  step, whose VBNF node carries only the bench's replica. The cause is the
  gate charge of the VBNS feed segments, which kicks pgfix as they leave
  triode. The committed design before the control block gave the same figure
  in this bench. In the whole circuit VBNF also carries the DDA tails.
- The operating point of this bench is found by gmin stepping at every
  corner, and the logs were checked for each result here.

## 8. Design history

The following failures were met while the cell was built, in the order found.

| Failure | Cause | Fix |
|---------|-------|-----|
| Replica currents alternated between 2.9 uA and 8.1 uA from one time point to the next, and the averages were 2 % high | Trapezoidal integration ringing on the mirror nodes | Gear integration in the bench |
| Masters 2.3 % to 2.7 % above 5 uA | hv NMOS at l=6u still gains current with drain voltage (0.75 V at the diode, 2.4 V at the outputs) | Cascoded NMOS mirror with the cascode diode stacked on the reference |
| Replica current spikes of 16 times (VBP) and 5.6 times (VBN) at slow-to-fast | The switch sat at the output, so the off group's drain node was pulled to a rail and dumped its charge into VBP or VBN | Switch moved between segments and cascode, PMOS cascodes added to the VBN path |
| VBNF 2.7 % low | 3.2 to 1 width ratio against narrow PMOS segments | Separate fixed master of five 0.25 uA segments, VBNF made of eight |
| VBN overshoot of 30 % with a 70 ns tail, and VBNF moving by up to 17 % | Switched PMOS segments change their gate charge as they enter and leave triode, and they shared pgate with VBNF | VBNF on its own master, VBN master raised to 2.5 uA, PMOS segments reduced to w=1.4u l=2.1u |
| VBNF still moved by up to 14 % | The level shifter load shared pgfix, and its drain swings rail to rail | Load moved to the vcasp replica stack, VBNF deviation now 4 % at most |
| VBN master 0.5 % low | A simple diode set vcasp, so the output segments ran at 0.3 V to 0.45 V of Vsd against 0.9 V at the master | vcasp from a segment plus cascode replica stack |
| VBN switched several ns after VBP | mode_hb was made from mode_h, whose falling edge is slow because lsn rises on 1.25 uA | Three-inverter chain, skew now below 2 ns |
| Compensation capacitors (6 fF from mode_h to pgate, from mode_hb to nref) made the VBN step late | The coupled charge arrives at the edge, the triode charge some ns later | Not used |
| VREF1 sink carried 2.11 uA to 2.16 uA | Width ratio 3.2 to 1 against narrow NMOS segments | Sink drawn 4.5u wide instead of 4.8u |
| The switch gates and the inverters held the full supply across their oxide at 3.6 V (the review of the drawn core, D1) | Rail-to-rail drivers | The shifter and drivers moved to ctrl on a clamped rail, and every switch became an NMOS, under an NMOS cascode where its far node rises to VDD |
| The slow-to-fast MODE step moved Voc by 0.53 V at tt | The VBN master's switched group was first switched under its cascode, and its drains, pulled to VDD in slow mode, dumped their charge into VBN | The group takes its gates from its own master pgsw, whose feed is switched |
| No operating point in slow mode converged by gmin or source stepping, and the stability bench's output CM margin of some mismatch samples read 41 to 49 deg | The first fast-mode VREF1 sink hung from rmid under an NMOS cascode on NRAIL, and in slow mode the off branches left several nodes held only by leakage (the VBP cascode's source, the pgsw master, the VBN group's drains) | The VREF1 sink switches onto the main sink's cascode source, the VBP groups share one cascode, and the pgsw master keeps a 12.5 nA standby feed |
| Gmin stepping failed in slow mode in most mismatch samples of the whole circuit, and in 4 of 80 samples of the DC bench source stepping failed too | pgsw sat on the 12.5 nA standby feed, a subthreshold node that drives the group into VBN and the core's loads | A pgate segment from VDD holds pgsw at VDD in slow mode, a fifth feed segment makes up its share in fast mode, and both VBN groups share one cascode. Every DC operating point of 360 samples then converged by gmin stepping (the benches note, section 2) |

## 9. Verification status

The bench was run with ngspice-45, one thread per run, at four corners of
the limits file and at two crossing cases in both modes, on the tree of commit
598d403. The mismatch table of section 6 was made on the
previous design, before the control block, and is kept as it was measured.
Noise, supply rejection, mismatch away from tt and extracted layout parasitics
were not run on this cell.
