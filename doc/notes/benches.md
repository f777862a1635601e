# Benches and flow

## 1. Shared harness

Every bench of the whole circuit includes benches/harness.spice, which holds the supplies, the references, the MODE driver, the input drive and the 2 pF loads. A deck includes it above its own .param lines, so that the deck's values and then the corner's override the harness's defaults. The parameters below select what a bench needs.

| Parameter | Default | Use |
|---|---|---|
| amp, f0 | 0, 100 kHz | tone of each input, peak a side |
| acin | 0 | differential AC drive |
| vicm | VCM | input common mode |
| vstart, ramp | 1, 10 us | vstart=0 ramps the supplies and MODE from zero |
| toggle, ttoggle | 0, 1 s | toggle=1 flips MODE at ttoggle |
| iref_ua | 10 | current into IREF, in uA, for runs at the ends of its +-5 % tolerance |

With vddd = 0 the powered driver gives way to what is left of an unpowered one, described in section 3. For vddd above 0 the harness gives the same elements in the same order as before, and the tone bench at tt gave identical saved waves and figures in both modes with the old and the new harness (runs of `signoff sim signoff/lardiff.toml tone --corner tt --at mode=M`, on the trees of commits 3c53bbf and c386a51).

The top cell lardiff instantiates lardiff_loops, which holds the blocks and their wiring with each loop brought out on pins of its own. The stability bench and the model bench open the loops there, so they simulate the top cell's wiring and no copy of it. Moving the benches onto the harness and the loop cell left every figure at tt in fast mode unchanged, in single-bench runs against the sign-off run extracted-core.

## 2. Problems met

Each item gives the run that showed the problem, its cause and the fix.

1. In the first whole-circuit run with the harness (development run on the working tree of commit 9e6f7fb), the operating point of mismatch sample 7 at ss_cold in slow mode failed to converge in the dc bench. The supplies and MODE were given only by their ramp waves, and the operating point took another path than with plain DC sources. The sources now carry their DC value beside the wave, which an operating point uses while a transient starts from the wave. The 40 samples at ss_cold then converged in a dc-bench run of the fixed harness, with the same worst DC Voc error (6.6955 mV).
2. In the next run (commit d2937f4) two fault builds failed together. The kit's PCell library writes a fixed file name in the temporary folder and deletes it, so the project copies that the fault checks build at once removed each other's file. The layout targets of the Makefile now give each project copy a temporary folder of its own.
3. The first CI run in a clean clone (commit 30da988) failed the toggle bench at ff, -40 C in fast mode with a time step too small at the MODE edge, which the same commit had passed in the working tree. Magic lists the extracted capacitors in an order that changes from run to run, and the order moved ngspice's time steps. The own extraction now sorts its capacitors, so every extraction of one layout is the same file, and the toggle bench tightens the current tolerance tenfold, with which both orders passed with the same figures. Run model-fit-2 (commit c63d946) and the clean-clone CI runs after it passed.
4. In the first run of the transient gate stress bench (development run at ff_cold in slow mode, on the working tree of commit 3c53bbf) the post script was killed for want of memory after 5 minutes. spicelib reads a binary raw file's whole data block again for each trace that is asked for singly and keeps each copy, which for 3739 vectors of 1820 points came to far more than the machine's 23 GB. The script now reads every trace in one pass, and takes 1 s.
5. The same run showed the drain of xspbn (bncas) at 1.99 V 20 us after the ramp, against 0.72 V at the slow mode's operating point, because it is held only by subthreshold currents. A transient alone would have missed the operating point's 2.88 V gate-to-drain voltage of xspbn. The bench now writes the operating point of each mode beside the transient, and the post script takes the largest gate voltage over all three.
6. In the first start-up runs with VDDD at 0 (tt, slow mode, 50 fF from VDD to MODE, on the working tree of commit 3c53bbf) the run without the pull-down never ended. ngspice stalled at 9.62 us, where MODE passed 78.2 mV, which is 3 n Vt of reverse bias on the NMOS drain's junction. Trials with copies of the kit's darea model stalled only while both its breakdown parameters and its transit time were in, and the junction as drawn ran in 6 s with 30 fF, where MODE stays under 78 mV. The coupling is now 30 fF, which leaves MODE at most 50 mV with or without the pull-down.
7. A 100-sample run of the stability bench at ss_hot_bcs (seeds 70001 to 70100, outside CI, on the tree of commit ad05d71) gave one slow-mode sample at 41.0 deg of output CM margin, 17 deg under the samples' mean, and the first sign-off run of that tree gave 49.4 deg in sample 15. Rerun alone, such a sample read anything from 41 to 56 deg as vntol, gmin or the shunt changed, while its operating point moved by under 1 mV. In every such run ngspice had found no operating point by gmin or source stepping and had taken it from its 10 us transient, and the transient response of a step on VCM gave the same damping (8 to 10 % overshoot) for the outliers as for the rest. Each AC run of the bench solves its own operating point, so the 10 us transient left each one at a slightly different unsettled point. Two changes mend it. The bias block no longer leaves a node floating in slow mode (bias note, section 8), and the sign-off options ask for a 2 ms transient where stepping fails (`optran 1 1 1 1u 2m 0` in [spice] init, and in the model bench's own decks). The 20 sign-off samples at ss_hot_bcs then all converged by stepping, with margins of 58.4 to 62.4 deg in slow mode and 63.8 to 71.2 deg in fast mode (runs on the tree of commit 872fa3f).

8. The operating point of the slow mode failed gmin stepping in most mismatch samples and fell back to the transient in 4 of 80 samples of the DC bench (development runs on the working trees between commits a9f1170 and 39b8eb2). An ideal source on pgsw, the gate line of the VBN master's switched group, let gmin stepping converge, and so did a resistor from VDD to it, while ten times the standby current did not. pgsw sat on its 12.5 nA standby feed in slow mode. A pgate segment from VDD now holds it at VDD in triode (bias note, section 1). A segment from pgfix there failed gmin and source stepping in the model bench's level deck at ff, -40 C in fast mode, and one of 62 nA failed in slow mode in 32 of 40 DC samples at tt and ff_cold, so both were dropped. A keeper on the MODE comparator's output node made 3 of 20 fast-mode samples at ss_cold fall back as well (control note, section 5).
9. The trip, toggle and gate stress benches stopped on a time step too small at the MODE comparator's flip in one of 20 samples at ss, -40 C and at the slow-to-fast edge at ff, -40 C. The flip moves nodes of a few fF quickly, which the default 10 fC charge tolerance does not follow, and those three decks set chgtol=1e-16. At tt in fast mode the toggle bench took 7 % longer with it and gave the same recovery, 1.11 us (development runs on the tree of commit 39b8eb2).

## 3. Power-up with VDDD at 0

The locked row startup_logic_off runs the start-up bench at tt in slow mode with vddd = 0. MODE is then driven by a model of an unpowered 1.2 V output stage, whose elements are given in the table below. Nothing in it holds MODE resistively. Only ngspice's gmin across each junction and the 1 Tohm shunt of the sign-off options remain, which discharge the pin with a time constant of the order of a second.

| Element | Value | Reason |
|---|---|---|
| NMOS drain junction, VSS to the driver output | dantenna, w = 2 um, l = 0.4 um | drain of a small output stage's NMOS, with the diffusion length of a contacted drain |
| PMOS drain junction, driver output to VDDD | dpantenna, w = 3 um, l = 0.4 um | the PMOS at 1.5 times the NMOS width, its n-well on VDDD |
| Driver output to MODE | 100 ohm | as for the powered driver |
| MODE to VSS | 2 pF | the pin, as in every bench |
| VDD to MODE | 30 fF | a few hundred micrometres of wire beside the supply rail, and under the limit of item 6 |

The start-up bench now also prints MODE's largest value (mode_peak_mv) and its mean from 100 to 110 us (mode_mv). The row was run with the cell as it is and with a copy of the bias cell without the pull-down xnpd (kept outside the project), on the tree of commit c386a51, with `signoff sim CONFIG startup --corner tt --at mode=0 --at vddd=0`. A third run, with the pull-down removed and a scratch copy of the harness with 1 pF from VDD, far more than any wire gives, shows what a kick past the level shifter's trip does. The results are given in the table below.

| Case | idd_ua (uA) | mode_peak_mv (mV) | mode_mv (mV) |
|---|---|---|---|
| pull-down present | 55.156 | 14.9 | 0.0 |
| pull-down removed | 55.156 | 49.7 | 49.7 |
| pull-down removed, 1 pF from VDD | 55.88 | 770 | 575 |

The row therefore cannot fail when the pull-down is missing. A DC sweep of MODE at tt puts the level shifter's trip at 0.645 V, where the VDD current steps from 56.6 uA to 461 uA. To kick the 2 pF pin to it, the coupling from VDD would have to be 0.49 pF. Beyond that, the unpowered driver's own PMOS drain junction to VDDD, at 0 V, conducts 11 nA at 0.645 V and 2.2 nA at 0.6 V (dpantenna at tt), so once the ramp has ended it pulls MODE under the trip within about 5 us and to 0.6 V within about 25 us, whatever the kick was. The decay is logarithmic and leaves about 0.57 V at 100 us, as the 1 pF run shows. The row averages the current from 100 to 110 us, 90 us after the ramp, and the shifter does not latch, so it always reads the slow-mode current. The pull-down matters where nothing else ties MODE to a rail at 0 V, such as an open pin or a VDDD left floating, and neither is modelled by this row.

## 4. Operating point

Every bench finds its operating point by gmin or source stepping, so the sign-off options ask for no transient fallback, and the model bench's own decks neither. In the sign-off run cm-nulling every operating point of every bench, corner, mode and sample was found directly or, 906 of them, by gmin stepping, and none by source stepping or from a transient. The DC bench at the sign-off's seeds and at the seed base 3 found every one of 360 operating points by gmin stepping (Control block and operating point, runs outside CI, section 5). Without the 1 Tohm shunt of the sign-off options, 2 of the 80 slow-mode samples of the DC bench fell back to the transient, so the shunt stays.

## 5. MODE trip bench

benches/trip.sp holds the control and bias blocks with the harness's supplies and MODE driver and the top cell's wire loads on the bias lines, and ramps MODE from 0 to VDDD over 100 us and back after 10 us of settling. A trip is the MODE level at which MODE_NF crosses half of NRAIL, and the bench prints both as fractions of VDDD (rise_frac, fall_frac), the hysteresis (hyst_mv), NRAIL before the ramp (nrail_v), its least value during the ramp (nrail_least_v) and its largest fall (nrail_dip_v). A part that never trips has no crossing, and the failed measure voids the run. The core is left out because nothing in it loads NRAIL or the switch lines, which keeps a run at about 6 s, against 36 s with the whole circuit. The project rows mode_trip_rise, mode_trip_fall and nrail_dip hold the figures over 20 samples at ss_cold and ff_cold, the two ends of the VDDD range.
