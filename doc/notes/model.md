# Behavioural model

## 1. Model

model/lardiff_ota.va is a Verilog-A model of the core (OTA, first-stage CMFB and DDA) between the summing nodes and the outputs. It is compiled by OpenVAF (`make model`) and holds only continuous-time operators. The differential path is two stages, as in the OTA:

    Vx1(s) = A0 / (1 + s/wp1) (vs tanh(Vid/vs) - e2/a1),
    Vod(s) = (1 + s/wz) / (1 + s/wp2) Vx1(s),
    e2 = r30 i^3 + r21 i^2 Vo + r12 i Vo^2 + r03 Vo^3,   i = (Vod - Vo)/rout + cmil dVo/dt,

where Vo is the differential output and i the current that the second stage delivers into the load and the Miller capacitors. The output is Vod - e2 behind an output resistance rout a side and a differential capacitance cout. Each summing node carries a capacitance cin to ground and a reverse capacitance cr from the outputs.

The input pair's tanh acts on the OTA's own input, whose swing grows with the tone's frequency as the loop gain falls, so the model's HD3 grows with frequency as the transistors' does. e2 is the error at the second stage's input. Above the dominant pole it reaches the output unscaled, and through the first stage's output conductance it also acts as e2/a1 at the input, at every frequency.

The output common mode Voc = VCM + Verr is held by an integrator on the DDA's control current, with a second pole,

    Verr(s) = -2 pi fcm / (s (1 + s/wpcm)) Icms / G,
    Icms = G Verr (1 - a2 Vod^2 - a4 Vod^4 - a6 Vod^6) + b2 Vod^2 + b4 Vod^4 + b6 Vod^6 + d/dt (q2 Vod^2 + q4 Vod^4),

which is the series of equation (5) of Zhang and Hurst, "Effect of Nonlinearity in the CMFB Circuit that Uses the Differential-Difference Amplifier", section II.B, with the pure even terms b2 to b6 beside it and the charge of the DDA's moving wells, sources and gates in q2 and q4. The model has one parameter set for each mode, fitted at each corner.

## 2. Fit

The command bench model (lardiff/modelbench.py) runs at each corner and mode of the sign-off. It simulates the top cell's own wiring (lardiff_loops) with the corner's netlists, so the core is the extracted one, and fits the parameters in the table below.

| Parameter | Run | Fit |
|---|---|---|
| A0, fp1 | double injection at the core's outputs, both runs | A0 from 1/A at 1 kHz, fp1 from the gain-bandwidth product a decade below the crossover |
| fz, fp2 | same | least squares within a factor 3 of the frequency where \|A\| = 3, the differential loop's crossover; a second pole that this band does not show is left out |
| rout, cout | same | the output impedance at that frequency as R in parallel with C |
| cin, cr | same | the summing-node admittance and its reverse part at that frequency |
| vs | open input pair (benches/blocks/pairsweep.sp), DC sweep of its differential input, schematic | slope gm and cubic k3 of a polynomial of degree 7 over +-40 mV, vs = 1/sqrt(3 k3) |
| r30, r21, r12, r03 | same deck, second stage over +-40 mV of input and +-0.8 V of output swing | the stage's input as a full cubic of its output current and swing, terms of degree 3 |
| a1 | same sweep, first stage's output current | gm over the first stage's output conductance |
| cmil | none | gm/(2 pi A0 fp1), the compensation capacitance of the gain-bandwidth product |
| fcm, fpcm | voltage injection at the DDA sense gates | integrator and pole with the crossover and phase margin of the output common-mode loop |
| G, a2 to a6, b2 to b6 | open DDA sweep (benches/blocks/ddasweep.sp), schematic | lardiff/ddafit.py over \|Vod\| up to 0.8 V |
| q2, q4 | sense gates of the extracted core driven apart by 0.8 V peak at 30 and 300 kHz, with the outputs quiet and the common-mode loop closed | Voc at 2f and 4f referred to a control current as -G Voc (1 + T)/T with the measured loop gain T; q4 from the 4f currents, q2 from what the 2f currents leave |

The voltage and current runs of the double injection are two excitations of the core's output port, so the core's gain A and output impedance Z follow from vo = A vi - Z io at each frequency, and its input admittance Y and reverse admittance Yr from ii = Y vi + Yr vo. The model's gain is the Norton form A (1 + jw rout cout), since the model puts rout and cout behind its own voltage.

The pair sweep simulates the whole circuit to its operating point with the schematic core, because the extracted core's inner nodes have no names. The extraction holds capacitance only, so the operating point is the same. The circuit's levels (bias lines, VREF1 and X1, summing nodes, outputs and the DDA's DR) are handed to open copies of the schematic OTA and DDA (benches/blocks/pairsweep_copies.cir), whose ports are held there and swept. The DDA is swept as a schematic for the same reason. Its charge is taken from the extracted core instead, because the layout's capacitance on the DDA's moving nodes adds a fifth to it (section 4, item 11). The open schematic DDA under the same two tones (benches/blocks/ddatone.sp, DR held as in ddasweep.sp) is printed beside it as q2_open_fc and q4_open_fc.

No parameter is fitted at a frequency on which the model is judged. The sense-gate tones of 30 and 300 kHz and their products at 2f and 4f (60 and 120 kHz, 600 kHz and 1.2 MHz) are none of the judged tones of 50, 100 and 200 kHz nor their 2f, and a test holds them there. The charge was fitted at 50 and 200 kHz until run model-oos, so that the Voc tone at 2f was partly judged on its own fit. The other parameters come from the AC runs, which are small-signal and span 1 kHz to 1 GHz, and from DC sweeps. Of these only fp1 is read at one frequency, a tenth of the crossover, which in run model-oos fell at 215 kHz at ss_hot in slow mode and at 262 to 433 kHz at the other slow-mode points. The gain-bandwidth product there was that at half and twice the frequency within 0.01 % at every slow-mode point and within 0.3 % in fast mode, so fp1 does not depend on where it is read.

The 4f product of the 300 kHz tone is 22 to 61 uV of Voc at the ten points of run model-oos, against 0.01 to 0.06 uV at 5f. At ss_hot in slow mode, where it is least, a development run of that tone on the run's deck with 1000 points a period in place of 200 moved it by 0.8 % and q4 by 0.7 %, and a reltol of 1e-6 in place of the sign-off's 1e-4 moved them by 0.15 % more. q2 moved by 0.05 % or less.

The model then runs in the same top cell with the core replaced by the model and the bias block left empty, since the model takes no bias. The bench prints the closed-loop bandwidths of both and their difference bw_err_pct, the model's own differential phase margin pm_dm_deg beside the transistors' pm_dm_transistors_deg, and the model's HD2, HD3, SFDR and Voc tone at 2f from a 200-period tone at 1.6 Vpp differential and 100 kHz. Model and transistors are both run at 50, 100 and 200 kHz at 1.6 Vpp differential, each tone settled for one period and analysed over two, with 200 points a period on the transistors and 1000 on the model. The bench prints each tone's HD3 and Voc at 2f for both, their largest absolute HD3 difference hd3_err_db and the largest Voc difference relative to the transistors' voc2f_err_pct. The DC sweep of one input in closed loop runs on both, and its cubic is printed as c3_transistors and c3_model.

Each point of the bench took 56 to 145 s in run model-oos, three points at once on the machine's eight cores, which other workers shared. The cold corners in slow mode took longest, and the two sense-gate tones took 12 to 28 s of each point.

## 3. Limits of the model

Run model-oos is the model bench at all ten corner and mode points on commit 695f4d0, the first with the DDA's charge fitted at 30 and 300 kHz, run as `signoff sim signoff/lardiff.toml model --corner tt,ss_cold,ss_hot,ss_hot_bcs,ff_cold --at mode=0,1 -j 3 --out build/model-oos`. Its fitted parameters and figures are in doc/results/model-bench-model-oos.md, and its errors in the table below, each the largest over the three tones.

| Corner | hd3_err_db, slow | voc2f_err_pct, slow | hd3_err_db, fast | voc2f_err_pct, fast |
|---|---|---|---|---|
| tt | 0.74 | 7.3 | 1.87 | 0.5 |
| ss_cold | 0.46 | 3.9 | 1.76 | 4.0 |
| ss_hot | 1.49 | 5.1 | 1.96 | 6.0 |
| ss_hot_bcs | 1.35 | 9.4 | 2.04 | 2.6 |
| ff_cold | 0.69 | 9.1 | 1.67 | 2.7 |

At ss_hot in slow mode, where the specification's HD3 binds, the model gives -94.4, -84.6 and -61.8 dBc at 50, 100 and 200 kHz against the transistors' -92.9, -84.8 and -62.0 dBc, and a Voc tone at 2f of 0.305, 0.563 and 1.103 mV against 0.290, 0.536 and 1.110 mV. In fast mode the model's HD3 at 200 kHz is 1.7 to 2.0 dB under the transistors' at every corner, and its Voc tone is up to 6.0 % low, except at ff_cold, where it is up to 2.7 % high, and at tt, where it is within 0.5 %. In slow mode its Voc tone is up to 9.4 % high, except at ss_hot at 200 kHz, where it is 0.7 % low.

Against run review-repairs, the last with the charge fitted at 50 and 200 kHz, on the same circuit, q2 rose by 0.3 to 0.5 % and q4 fell by 1.0 to 4.3 %. voc2f_err_pct moved by 0.31 points or less at every point, the most at ss_cold in slow mode (3.60 to 3.91 %), so the charge fitted off the judged tones gives the same Voc tone. hd3_err_db moved by 0.02 dB or less, except in fast mode at tt (1.96 to 1.87 dB) and ff_cold (2.11 to 1.67 dB).

There the HD3 of both is -114 to -130 dBc, near the numerical floor of the model's tones. At ff_cold in fast mode the model gave -130.0, -127.2 and -128.9 dBc at 50, 100 and 200 kHz, and in a development run of the same model deck with a reltol of 1e-7 in place of the bench's 1e-6, -133.3, -126.9 and -124.5 dBc. With the charge of run review-repairs it gave -130.0, -130.8 and -125.8 dBc, and -133.4, -134.0 and -130.5 dBc at 1e-7. A reltol of 1e-8 stopped on too small a time step. At tt in fast mode 1e-7 moved the model's HD3 by up to 0.8 dB, and at ss_hot, where the fast-mode rows are held, by 0.17 dB or less (0.06 dB at 200 kHz, where the error is largest). hd3_err_db in fast mode at tt and ff_cold is therefore a figure of the solver more than of the model.

The model leaves out what follows.

1. The core's own even-order current at the outputs. In a development run of the pair deck with the rated tone on the copies' outputs (ss_hot, slow mode), the open copies of the OTA and DDA took -3.95 nA in phase and 2.27 fC of charge at 2f. Through the transistors' common-mode output impedance of 1.36 kohm at 100 kHz this is about 6 uV of Voc, against a tone of 0.43 mV.
2. The common-mode output impedance. The model's outputs carry Verr behind rout, so its common-mode output impedance is rout/2 at every frequency (3.5 kohm at ss_hot in slow mode in run model-oos). An AC run of a common-mode current into the outputs on the decks of run m2 gave the transistors' 1.4 kohm at 100 kHz, rising to 9.6 kohm at 1 MHz. A common-mode current from outside the core is therefore not corrected by the model's loop as by the transistors'.
3. Dynamics of the second stage beyond its Miller current. e2 is fitted from DC, and the current i holds the model's load and Miller currents only.
4. The DC transfer of the second stage. e2/a1 sets the model's DC cubic, which was within 25 % of the transistors' in run model-oos (1.68e-5 against 1.34e-5 V/V^3 at ff_cold in slow mode, the largest difference).
5. Mismatch. The model is symmetric, so it has no Voc tone at f and no HD2.
6. Other gains. The model is fitted at the gain of 2, with the rated swing of 0.8 V peak differential and +-40 mV at each stage's input.

## 4. Design problems met

Each item gives the run that showed the problem, its cause and the fix. The runs of items 1 to 6 are single-corner development runs of the model bench, from a private configuration that added the bench to the whole-circuit configuration, on the working tree of commit 9e6f7fb before the model was committed. Those of items 7 to 11 are single-corner development runs of `signoff sim` on the working trees between commit 3c53bbf and commit d404146, named by their output folders m1 to m5.

1. A two-pole fit to the ratio of the core's output and input voltages in the voltage-injection run failed at tt in fast mode, with a phase lag of 80.8 deg at the crossover. That ratio also holds the output impedance's response to the injected voltage, so it is not the core's gain. The gain is now taken from both injection runs together (section 2).
2. A two-pole fit to the loop gain divided by the feedback factor, with an ideal model output, gave the transistors' phase margin but a closed-loop bandwidth 7.3 % low at tt in fast mode (24.0 against 25.9 MHz). The transistors' output impedance, about 860 ohm with 0.66 pF at the crossover, passes the input network's feedthrough that an ideal output shorts. The model now carries rout, cout, the nulling resistor's zero and the reverse capacitance, and the error fell to 1.0 %.
3. The zero and second pole, first solved exactly at the crossover, needed an unstable second pole at ss_hot in slow mode, where the output resistance of 6.8 kohm with the load forms the second pole and the Norton gain shows almost none. They are now a least-squares fit over the band around the crossover, with the second pole left out where the band does not show one.
4. The first slow-mode run at ss_hot printed a closed-loop bandwidth of 20.2 MHz, a fast-mode figure. The bench's own decks include the harness after the corner header, and the harness's default mode won. The corner's .param lines are now repeated below the harness, and the bench fails if the header sets no mode.
5. With the cubic placed behind the dominant pole, as in an output stage, the model's HD3 was -78.6 dBc at tt in fast mode against -117.0 dBc, and -39.8 dBc at ss_hot in slow mode against -85.0 dBc. Referred to the input, it gave -116.8 and -98.5 dBc, which the model kept until item 7.
6. The 200-period tone took 147 s with the bias block's transistors in the run. A largest step of 100 ns cut this to 38 s but left spurs of -82 dBc near 10 MHz and a numerical HD3 of -87 dBc. The bias block is now left empty in the model run, and the tone runs in 3 s with 20 ns steps.
7. The first model of the distortion physics (run m1, ss_hot, slow mode) took the input pair's tanh from its open sweep, the DDA's charge from the open schematic DDA, and kept the closed-loop DC sweep's cubic at the input. It gave -100.4, -82.0 and -63.6 dBc at 50, 100 and 200 kHz against the transistors' -92.9, -85.0 and -62.1 dBc, an error of 7.5 dB, and a Voc error of 32.2 %. The schematic circuit was then run with behavioural transconductors in place of the input pair, the second stage or both, in a copy outside the project. With a linear pair HD3 was -90.5, -84.9 and -76.4 dBc, with a linear second stage -101.2, -82.7 and -64.4 dBc, and with both linear -124.7, -117.9 and -111.4 dBc. The second stage sets the 50 kHz figure and cancels part of the pair's at 100 kHz, and the DC cubic, a flat -98.5 dBc at the input, stands for neither. The DC cubic is now only a check (section 2), and the second stage has a fit of its own.
8. The second stage was first fitted as a cubic of its current alone, from a sweep with the outputs at rest. Alone in the model it gave -96.9, -91.5 and -74.4 dBc against -90.5, -84.9 and -76.4 dBc for the linear-pair copy. In the schematic tone at 50 kHz its input X1P - X1N carried 284 uV at 3f, against 148 uV from its current alone and 301 uV from its current and the output swing together, since the swing moves its devices' drains. The stage is now fitted over both (run m2, ss_hot, slow mode: 0.84 dB).
9. That sweep of 2501 points beside the whole closed circuit took 3 min 21 s, because every return of the nested sweep fell back to gmin stepping. The circuit now only lends its levels to the copies, which are swept alone in 1.7 s.
10. The model's tones at 200 points a period had a numerical floor. A linear model on the decks of run m1 gave -105.4, -111.2 and -110.4 dBc at 50, 100 and 200 kHz, and -193.0, -182.9 and -175.9 dBc at 1000 points, so the model's short tones now run at 1000 points. The model then gave -108.9, -102.9 and -96.8 dBc in fast mode at ss_hot (run m3f) against the transistors' -96.8, -95.2 and -92.0 dBc. The second stage's input error also draws current from the first stage's output conductance, so it acts as e2/a1 at the input at every frequency, and in fast mode this path is larger than the direct one up to a few hundred kHz. With it (run m4f) the model gave -96.9, -96.1 and -93.9 dBc, and its DC cubic was 2.89e-5 against the transistors' 3.12e-5 V/V^3.
11. The Voc tone at 2f was 32 % low at ss_hot in slow mode (run m2). The model's one-pole common-mode loop passed 0.85 of a control current at 400 kHz, where the transistors' loop, with its 62 deg margin, passes 1.01. The integrator now has the second pole of the measured margin, which left 18.7 % (run m4s). The schematic circuit gave 0.217, 0.373 and 0.805 mV against the extracted core's 0.245, 0.432 and 0.893 mV, and the open schematic DDA 6.92 fC/V^2 of q2 against 8.15 fC/V^2 from the extracted core's sense gates. The charge is now taken from the extracted core, and the error was 3.8 % (run m5s).

## 5. Planted fault miller_half

The fault miller_half types the side of the OTA's Miller capacitors at half, 12.9 um for 25.8 um, in the schematic and in the layout script, so each capacitor has a quarter of its capacitance. Its first entry is caught by pm_dm_fast on the transistors (35.5 deg at ss_hot_bcs in run model-fit-2) and its second by the project row model_pm_dm_fast, the differential phase margin of the model fitted from the faulty extracted core (33.5 deg at ff_cold in the same run).

A capacitance at half was tried first, with the stability bench on the schematic core in fast mode, in a copy of the tree of commit 9e6f7fb. With one capacitor at half area the differential margin was 69.6 deg at ss_hot_bcs, and with both at half area it was 58.1 deg at ss_hot_bcs and 59.0 deg at ff_cold, so neither falls under the 55 deg limit and neither slip is caught by a row. With the side at half the margin was 38.0 deg at ss_hot_bcs and 39.7 deg at tt.
