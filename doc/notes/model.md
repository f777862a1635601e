# Behavioural model

## 1. Model

model/lardiff_ota.va is a Verilog-A model of the core (OTA, first-stage CMFB and DDA) between the summing nodes and the outputs. It is compiled by OpenVAF (`make model`) and holds only continuous-time operators. The differential path is

    Vod(s) = A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) (Vid - c3 Vod^3)

behind an output resistance rout a side and a differential output capacitance cout. Each summing node carries a capacitance cin to ground and a reverse capacitance cr from the outputs. The output common mode Voc = VCM + Verr is held by an integrator on the DDA's control current, with the unity-gain frequency fcm of the transistors' output common-mode loop,

    dVerr/dt = -2 pi fcm Icms / G,
    Icms = G Verr (1 - a2 Vod^2 - a4 Vod^4 - a6 Vod^6) + b2 Vod^2 + b4 Vod^4 + b6 Vod^6,

which is the series of equation (5) of Zhang and Hurst, "Effect of Nonlinearity in the CMFB Circuit that Uses the Differential-Difference Amplifier", section II.B, with the pure even terms b2 to b6 beside it. The model has one parameter set for each mode, fitted at each corner.

## 2. Fit

The command bench model (lardiff/modelbench.py) runs at each corner and mode of the sign-off. It simulates the top cell's own wiring (lardiff_loops) with the corner's netlists, so the core is the extracted one, and fits the parameters in the table below.

| Parameter | Run | Fit |
|---|---|---|
| A0, fp1 | double injection at the core's outputs, both runs | A0 from 1/A at 1 kHz, fp1 from the gain-bandwidth product a decade below the crossover |
| fz, fp2 | same | least squares within a factor 3 of the frequency where \|A\| = 3, the differential loop's crossover; a second pole that this band does not show is left out |
| rout, cout | same | the output impedance at that frequency as R in parallel with C |
| cin, cr | same | the summing-node admittance and its reverse part at that frequency |
| c3 | DC sweep of one input in closed loop | cubic of Vid against Vod over the rated swing |
| fcm | voltage injection at the DDA's sense gates | unity-gain frequency of the output common-mode loop |
| G, a2 to a6, b2 to b6 | open DDA sweep (benches/blocks/ddasweep.sp), schematic | lardiff/ddafit.py over \|Vod\| up to 0.8 V |

The voltage and current runs of the double injection are two excitations of the core's output port, so the core's gain A and output impedance Z follow from vo = A vi - Z io at each frequency, and its input admittance Y and reverse admittance Yr from ii = Y vi + Yr vo. The model's gain is the Norton form A (1 + jw rout cout), since the model puts rout and cout behind its own voltage.

The DDA is swept as a schematic, because the extracted core's internal nodes have no names. The extraction holds capacitance only, so the DC sweep of the extracted DDA would be the same.

The model then runs in the same top cell with the core replaced by the model and the bias block left empty, since the model takes no bias. The bench prints the closed-loop bandwidths of both and their difference bw_err_pct, the model's own differential phase margin pm_dm_deg beside the transistors' pm_dm_transistors_deg, and the model's HD2, HD3, SFDR and Voc tone at 2f from a 200-period tone at 1.6 Vpp differential and 100 kHz.

## 3. Limits of the model

The cubic c3 is referred to the input and taken as independent of frequency. With it, the model's HD3 at 100 kHz was -116.8 dBc at tt in fast mode against the transistors' -117.0 dBc, but -98.5 dBc at ss_hot in slow mode against -85.0 dBc, both in the sign-off run model-fit-2 (section 4, item 5). The transistors' HD3 is the binding figure, and the model's SFDR is a stretch figure.

The model's Voc tone at 2f comes from the DDA's static polynomial only. It was 0.042 mV at tt in fast mode against the transistors' 0.378 mV in run model-fit-2, because most of the transistors' tone is carried by the capacitance of the DDA's isolated wells on its moving source nodes (DDA note, section 6), which a static sweep does not see.

## 4. Design problems met

Each item gives the run that showed the problem, its cause and the fix. The runs are single-corner development runs of the model bench, from a private configuration that added the bench to the whole-circuit configuration, on the working tree of commit 9e6f7fb before the model was committed.

1. A two-pole fit to the ratio of the core's output and input voltages in the voltage-injection run failed at tt in fast mode, with a phase lag of 80.8 deg at the crossover. That ratio also holds the output impedance's response to the injected voltage, so it is not the core's gain. The gain is now taken from both injection runs together (section 2).
2. A two-pole fit to the loop gain divided by the feedback factor, with an ideal model output, gave the transistors' phase margin but a closed-loop bandwidth 7.3 % low at tt in fast mode (24.0 against 25.9 MHz). The transistors' output impedance, about 860 ohm with 0.66 pF at the crossover, passes the input network's feedthrough that an ideal output shorts. The model now carries rout, cout, the nulling resistor's zero and the reverse capacitance, and the error fell to 1.0 %.
3. The zero and second pole, first solved exactly at the crossover, needed an unstable second pole at ss_hot in slow mode, where the output resistance of 6.8 kohm with the load forms the second pole and the Norton gain shows almost none. They are now a least-squares fit over the band around the crossover, with the second pole left out where the band does not show one.
4. The first slow-mode run at ss_hot printed a closed-loop bandwidth of 20.2 MHz, a fast-mode figure. The bench's own decks include the harness after the corner header, and the harness's default mode won. The corner's .param lines are now repeated below the harness, and the bench fails if the header sets no mode.
5. With the cubic placed behind the dominant pole, as in an output stage, the model's HD3 was -78.6 dBc at tt in fast mode against -117.0 dBc, and -39.8 dBc at ss_hot in slow mode against -85.0 dBc. Referred to the input, it gave -116.8 and -98.5 dBc, which is kept.
6. The 200-period tone took 147 s with the bias block's transistors in the run. A largest step of 100 ns cut this to 38 s but left spurs of -82 dBc near 10 MHz and a numerical HD3 of -87 dBc. The bias block is now left empty in the model run, and the tone runs in 3 s with 20 ns steps.

## 5. Planted fault miller_half

The fault miller_half types the side of the OTA's Miller capacitors at half, 12.9 um for 25.8 um, in the schematic and in the layout script, so each capacitor has a quarter of its capacitance. Its first entry is caught by pm_dm_fast on the transistors (35.5 deg at ss_hot_bcs in run model-fit-2) and its second by the project row model_pm_dm_fast, the differential phase margin of the model fitted from the faulty extracted core (33.5 deg at ff_cold in the same run).

A capacitance at half was tried first, with the stability bench on the schematic core in fast mode, in a copy of the tree of commit 9e6f7fb. With one capacitor at half area the differential margin was 69.6 deg at ss_hot_bcs, and with both at half area it was 58.1 deg at ss_hot_bcs and 59.0 deg at ff_cold, so neither falls under the 55 deg limit and neither slip is caught by a row. With the side at half the margin was 38.0 deg at ss_hot_bcs and 39.7 deg at tt.
