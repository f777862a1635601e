.. ======================================================================
.. design_review.rst  Design review findings and their cover
.. ======================================================================

==============================
lardiff design review findings
==============================

1. Plan review
==============

The plan was reviewed before design work by reviewers who had not written it
and who worked from the requirements and the plan alone. They worked each case
by hand and ran no simulation. The table below gives every finding that held,
with its fix and the row, test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Lead capacitors sized for a flat feedback factor made the signal gain
       droop, putting the fast-mode -3 dB point at 4 to 8 MHz.
     - serious
     - Rin Cs = Rf Cf for a flat signal gain, Cs at least 8 times the summing
       node capacitance, and the series load of Cf counted per output.
     - rows bw_fast, bw_slow, gain
   * - R2
     - A DDA tail current switched with MODE against a fixed degeneration
       broke either the slow-mode linear range or the fast-mode offset.
     - serious
     - The DDA runs at one current in both modes, with V_lin near 0.6 V.
       Only the OTA and the fixed correction load switch.
     - rows voc_dc, voc2f_slow
   * - R3
     - Correction devices copied from the long DDA load put the CM loop's
       second pole near its crossover, for 29 to 46 degrees of margin.
     - serious
     - Short correction devices sized for their current and one CM
       crossover near 1 MHz set by about 1 pF of Miller capacitance a side.
     - rows pm_cm_fast, pm_cm_slow
   * - R4
     - Body effect in the degenerated pairs with grounded bulks gave a 1.3 to
       1.9 mV Voc tone at 2f with perfect matching.
     - serious
     - Each DDA input device sits in its own isolated p-well with its bulk
       on its source.
     - rows voc2f_fast, voc2f_slow
   * - R5
     - DDA devices near weak inversion at ss, -40 C gave a DC Voc sigma of
       about 3.8 mV, so one of 20 samples could exceed 10 mV.
     - serious
     - Degenerated load mirror, 2x2 composite tails and a budget taken at
       ss, -40 C in slow mode.
     - row voc_dc
   * - R6
     - A fixed VREF1 let the second-stage pair leave saturation at the top of
       the swing at fast process and 85 C.
     - serious
     - VREF1 from a replica (VDD less a resistor drop less a pair Vsg), and
       the pair's n-well on its tail node.
     - rows hd3_fast, hd3_slow at every corner
   * - R7
     - A model without the summing node capacitance predicted a closed-loop
       bandwidth 14 % high.
     - serious
     - The model carries the summing node input capacitance, fitted from the
       same block runs.
     - rows model_bw_fast, model_bw_slow (model not built yet, listed)
   * - R8
     - A latching level shifter without VDDD powered up in either mode, and
       no row would have seen a wrong mode.
     - serious
     - A non-latching, current-limited shifter that defaults to slow mode,
       and a start-up row on the settled current with VDDD at 0.
     - row startup_logic_off
   * - R9
     - MODE toggled during a tone can move Voc by up to about 1 V through the
       skew between the PMOS tail and NMOS load mirrors.
     - other
     - A bench that toggles MODE during the tone and records the recovery
       time as a project row.
     - not built yet, listed
   * - R10
     - The locked rows imply about 220 runs, 65 minutes on one core.
     - other
     - The dc bench takes an operating point, cmfb_sign is caught by
       startup_slow and the tone bench analyses three periods.
     - CI wall time in the README

2. Second review
================

A second reading of the plan and the specification found the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Rows binding on extracted transistors (bandwidth, HD3, the 2f tone,
       phase margin) are held in a configuration of kind models, which judges
       schematics. Layout capacitance at the DDA output node could take a
       52 degree CM margin to 47 with CI still printing 52.
     - serious
     - A configuration of kind analog for the drawn core, running the ac,
       tone and stb rows on the extracted core with schematic bias and
       feedback network, against the same limits. The stb bench already
       wires the blocks separately so that the extracted cells can stand in.
     - every row of signoff/lardiff.toml, run on the extracted core with
       schematic bias and feedback network, and signoff/core.toml for the
       drawn core (run extracted-core)

3. Review of the first cut
==========================

The first cut was read cell by cell and bench by bench, and short runs of one
bench or one block were made at single corners, at the crossings of the rated
ranges and over a larger mismatch set. The table below gives each finding, its
fix and the row, test or run that covers it. The figures of the fixes are in
the repairs note and in the sign-off table of run repairs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The l=1u output loads carried 13 to 17 % over half the tail, so the
       correction current (8 to 31 uA a side) followed the single-unit bias
       masters, and the output CM margin spanned 54 to 62 deg over 20
       samples at ss, 85 C, bcs.
     - serious
     - Cascoded output loads at exactly half the tail, a cascoded VBN
       master, and sinks that set the correction current (6 uA a side from
       VBNF in both modes, 10 uA more from the switched VBNS line in fast
       mode).
     - project row pm_cm_mismatch (20 samples at ss_hot_bcs, both modes)
   * - F2
     - benches/blocks/run put the corner header before the deck's own
       parameters, so its overrides never reached the DDA benches.
     - moderate
     - Defaults above the header, resolved parameters echoed by every block
       bench.
     - tests/test_blocks.py (one bench in both modes gives different figures)
   * - F3
     - The second-stage tail kept only 58 mV over its Vdsat at ss, 85 C, bcs
       in fast mode at 3.0 V.
     - serious
     - VREF1 lowered by about 0.1 V in fast mode only, by a switched rppd
       segment in its replica.
     - headroom block bench at every corner and crossing (least margin
       112 mV)
   * - F4
     - startup_logic_off never simulated an absent VDDD, and start-up settled
       on Voc alone.
     - serious
     - A 0.25 uA pull-down on MODE inside the bias cell. The start-up bench
       holds MODE by its pin capacitance and leakage when VDDD is 0, and
       settles on Voc, Vod and the selected mode's supply current.
     - rows startup_fast, startup_slow, startup_logic_off
   * - F5
     - The DDA's 2f tone grew with the size of its isolated wells (0.43 to
       0.65 mV at ss, 85 C for 14 to 18 um boxes).
     - serious
     - Four identical, equally oriented wells of 13.34 by 12.65 um, the
       smallest the rules allow, with interleaved degeneration resistors,
       common-centroid tails and an interleaved load mirror.
     - rows voc2f_fast and voc2f_slow on the extracted core
   * - R9
     - No row covered a MODE toggle during the tone.
     - moderate
     - The toggle bench records the recovery time in both directions.
     - project row mode_toggle at every corner

4. Review of the drawn core
===========================

The drawn and extracted core was read cell by cell, with single-corner runs
of the gate-stress bench, the slow-mode tone at three frequencies and the
extraction against Magic's own output. The table below gives each finding,
its fix and the row, test or run that covers it. The figures of the fixes
are in the notes of the control block, the model and the layout, and in the
sign-off tables of the run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Twelve bias devices held the full 3.6 V across their gate oxide, and
       five NMOS devices of the shifter and inverters were shorter than the
       rating's 0.6 um.
     - serious
     - A control block drives every mode switch between VSS and a rail
       clamped from IREF through an rppd resistor (2.76 V typical, 2.47 to
       3.07 V over the corners). Every mode switch is an NMOS, under an
       NMOS cascode on the rail where its far node rises to VDD. The
       always-on switch takes its gate from the rail, and every hv device
       keeps the rating's lengths.
     - project row gate_over (ff_cold, both modes, transient over the ramp
       and both MODE edges), fault rail_gate, crossing runs in the gate
       stress results
   * - D2
     - The weak-inversion input pair sets the slow mode's HD3, -62.1 dBc at
       200 kHz at ss_hot, and a gain of 4 makes it worse.
     - serious
     - open, taken with the gain of 1, 2 or 4
     - open
   * - D3
     - The model's HD3 and Voc at 2f missed the transistors' by 13.5 dB and
       a factor of 9.
     - moderate
     - The input pair's tanh ahead of the dominant pole, the second stage's
       cubic in its own current and swing, and a charge term on the DDA's
       control current fitted from the extracted core.
     - project rows model_hd3_err_slow, model_voc2f_err_slow (every
       corner), model_hd3_err_fast, model_voc2f_err_fast (ss_hot)
   * - D4
     - The power-up row without VDDD held MODE through 1 Gohm, so a missing
       pull-down passed.
     - serious
     - The start-up bench drives MODE from the unpowered driver's drain
       junctions with 30 fF from VDD. Those junctions to VDDD at 0 V hold
       MODE under 0.1 V by themselves, so the pull-down shows only with the
       pin open, which a new row runs with a 1 Gohm leak from VDD.
     - row startup_logic_off, project row mode_open, fault no_pulldown
       (caught by mode_open; startup_logic_off cannot see it)
   * - D5
     - The core's sinks and first-stage loads were not mirrored, SENN and
       SUMP coupled 6 and 12 fF more than their partners to DR and VBN, and
       the extraction dropped 62.5 fF of coupling on floating resistor
       bodies.
     - moderate
     - Every row mirrored about its axis with palindromic tracks and
       shields, and the extraction folds each resistor body onto its ends.
     - make symmetry in make check (40 pairs, fails beyond 10 % and 1 fF)

5. Review of the gain and control plan
======================================

The plan for the gain of 1, 2 or 4 and the control block was reviewed by
hand. The control block is built. The gain is not, so these findings stay
open for that work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Summing-node switches on rails a threshold from the supplies do not
       conduct at 3.0 V, ss, -40 C.
     - serious
     - The rail is clamped from IREF through an rppd resistor, 2.89 V at
       3.0 V at ss_cold. The switches themselves are open.
     - open, taken with the gain
   * - P2
     - The feedback switch carries the whole feedback current and adds
       distortion and gain error.
     - serious
     - open, taken with the gain
     - open
   * - P3
     - A gain of 1 leaves about 52 deg of differential margin.
     - serious
     - open, taken with the gain
     - open
   * - P4
     - A gain of 4 fails -60 dBc at 200 kHz in slow mode without more
       first-stage linearity.
     - serious
     - open, taken with the gain
     - open

6. Review of the control block
==============================

The control block, the reworked bias block, the transient gate stress bench,
the model and the mirrored core were reviewed after they were signed off,
with single-corner runs at corners and seeds that the sign-off does not use.
The table below gives each finding, its fix and the row or run that covers
it. The figures are in the notes of the control block, the bias block, the
benches and the model, and in the records of the control block's runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The clamped rail, IREF times an rppd resistor, spread from 2.93 to
       3.16 V over 20 samples at 3.6 V, 85 C with the resistor high, and
       the switch lines reached 3.24 to 3.33 V at a MODE edge. IREF's
       tolerance moved the clamp too.
     - serious
     - NRAIL is 6/7 of VDD from seven matched rhigh segments, so neither
       the resistor's corner, temperature, IREF nor mismatch moves it by
       more than a few mV. IREF is rated at 10 uA +-5 %. The largest gate
       voltage at 3.6 V is 3.11 V, and the drive at 3.0 V is 2.51 to
       2.57 V with IREF anywhere in its tolerance.
     - project rows gate_over (ff_cold) and gate_over_mismatch (20 samples,
       ss_hot at 3.6 V, IREF 10.5 uA), fault rail_gate, run gate-record
       (a second seed set and the 3.6 V crossings), run iref-record
   * - E2
     - A 100 ns ramp to 3.6 V put 12 devices at 3.60 V for 170 ns, and
       the outputs rose to 3.5 V. No rise time was rated.
     - serious
     - The rail's capacitors are in its resistors' ratio, so it follows
       VDD on any ramp. The core's CMFB1 sense devices still reach 3.43 V
       on ramps of 2 us or less in fast mode, so the shortest rated rise
       time is 5 us, and the datasheet gives the outputs' peak.
     - project rows gate_over and gate_over_mismatch at a 5 us ramp, run
       gate-record (1 to 10 us at ff_cold)
   * - E3
     - MODE tripped at 0.53 to 0.74 V over the corners with 5 mV of
       hysteresis, above 0.65 VDDD at ss, -40 C, and a slow edge pulled
       NRAIL down by 1.03 V.
     - serious
     - A PMOS-pair comparator with cross-coupled loads compares MODE with
       0.44 VDDD. The trips lie between 0.456 and 0.573 of VDDD over
       every corner, crossing and sample run, with 31 to 93 mV of
       hysteresis, and the rail dips by at most 72 mV.
     - project rows mode_trip_rise, mode_trip_fall and nrail_dip (20
       samples at ss_cold and ff_cold), run trip-record (500 runs over the
       crossings, both ends of VDDD and a second seed set)
   * - E4
     - The model's charge term was fitted from tones at 50 and 200 kHz,
       two of the three tones on which its Voc error is judged.
     - moderate
     - The charge is fitted from tones at 30 and 300 kHz, and no other
       parameter is taken at a judged tone.
     - project rows model_voc2f_err_slow and model_voc2f_err_fast, run
       model-oos, a test that fails if the fit's tones meet a judged one
   * - E5
     - At ss, -40 C in slow mode gmin and source stepping failed and the
       operating point came from a 2 ms transient, and one sample of other
       seeds found none at all, with the clamped rail down.
     - serious
     - The rail is a resistive ratio, so no state with it down exists.
       The VBN master's switched group, held on a 12.5 nA standby in slow
       mode, is held off by a pgate segment instead, and the MODE
       comparator's output node has a 60 nA sink. Every bench converges by
       stepping, and the sign-off asks for no transient fallback.
     - the sign-off run's logs, run op-record (360 DC operating points by
       gmin stepping over two seed sets)
   * - E6
     - The output CM margin falls to 44.3 deg in one of 40 samples at
       ss, 85 C, bcs in fast mode, where mismatch removes most of the
       correction current.
     - serious
     - open, taken with the output common-mode loop's correction current
     - open

7. Later findings
=================

The cases below were found after the review of the control block.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At 2.4 V input common mode, IREF 9.5 uA, ss_hot_bcs, the slow-mode
       output CM margin was 49.1 deg.
     - moderate
     - 76 kohm nulling resistors in series with the DDA's Miller capacitors.
     - project row pm_cm_edge
   * - L2
     - With IREF absent and VDD above 3.3 V, first-stage CMFB devices and
       two bias cascodes hold nearly the whole supply across their gates.
     - moderate
     - The datasheet requires IREF whenever VDD exceeds 3.3 V.
     - datasheet, sections 3 and 9
