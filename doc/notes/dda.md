# DDA output common-mode loop

## 1. Circuit

The dda cell senses the output common mode Voc against VCM with two source-degenerated NMOS pairs and corrects it by adding current into each output. Pair A compares OUTP with VCM and pair B compares OUTN with VCM. The two sources of each pair are joined by a 300 kohm rppd resistor and each source has its own 2 uA tail mirrored from VBNF, so the cell draws 8 uA of tail current in both modes. Every input device sits in its own isolated p-well with its bulk on its source, which removes the body-effect Vod^2 term of finding R4 in the design review table.

The drains of the two output-side devices sum into node DO and those of the two VCM-side devices into node DR. A PMOS mirror with 50 kohm rppd source degeneration has its diode on DO and its output on DR, so DR is a high-gain node and the static Voc error reduces to the DDA's own input offset. DR drives two short PMOS correction devices, one from VDD into each output. Voc above VCM makes DR rise and the correction current fall. Two 0.8 pF cap_cmim capacitors from OUTP and OUTN to DR compensate the loop, and the differential signal cancels on DR. Each capacitor reaches its output through a 76 kohm rppd nulling resistor. While the resistor exceeds 1/gm of the correction devices, which holds down to about 1 uA a side, the capacitors' zero lies in the left half-plane and leads the crossover instead of lagging it.

The linear range is V_lin = 4 I / Gm, where I is one tail current and Gm is the DR current per volt of Verr = Voc - VCM. It equals I (R + 2/gm), with I R = 0.6 V typical and 2/gm of the input device adding 0.1 to 0.3 V. The DDA runs at this one current in both modes, so that V_lin and the offset do not move with MODE.

## 2. Ports

The cell is `.subckt dda VDD VSS OUTP OUTN SENP SENN VCM VBNF` with the ports below.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V, also the n-well of every isolated p-well |
| VSS | supply | ground, substrate of the isolated p-wells and resistors |
| OUTP, OUTN | output | receive the correction current and carry the Miller capacitors |
| SENP, SENN | input | sense gates, tied to OUTP and OUTN in the top cell and opened by the stability bench |
| VCM | input | common-mode reference, gates only |
| VBNF | input | gate of a diode-connected sg13_hv_nmos w=4u l=10u unit carrying 2 uA, made by the bias block |

## 3. Devices

The sizes and their reasons are given in the following table.

| Devices | Size | Reason |
|---|---|---|
| Input pairs xa1, xa2, xb1, xb2 | sg13_hv_nmos w=10u l=8u, each in an isolbox w=14u l=14u | 80 um2 gives about 0.8 mV offset sigma per device. The 8 um channel keeps the drain-voltage swing of the output-side devices from adding a Vod^2 term |
| Degeneration xra, xrb | rppd w=0.5u l=584u (300 kohm typical) | I R = 0.6 V. The 292 um2 area gives about 0.1 % ratio sigma, well inside the 0.4 % that the tone at f allows |
| Tails (4) | 2x2 series-parallel composites of the VBNF unit | same current density as VBNF, so 2 uA each, with half the unit's offset. At ss, -40 C the tail needs 0.3 V and its drain sits at 0.61 V or more |
| Load mirror xld, xlr | sg13_hv_pmos w=10u l=2u ng=4 on rppd w=1u l=190u (50 kohm) | 0.2 V of matched degeneration against PMOS threshold mismatch. W/L = 5 (four 2.5 um fingers, since the kit's w is the total width) keeps DO high enough for the output-side input devices at 2.2 V out |
| Correction xcp, xcn | sg13_hv_pmos w=5u l=0.5u ng=8 | gm/Id of 8 to 10 at 5 uA puts the output pole well above the crossover. In the whole circuit with the inputs at VCM they carry the 6 uA a side that the slow-mode sinks set and 17 to 19 uA in fast mode. The feedback network's DC current takes 2.7 uA of that at a 2.4 V input common mode and adds as much at 1.2 V |
| Miller xcmp, xcmn | cap_cmim w=23u l=23u (0.79 pF typical), top plate on DR | crossover near 1 MHz with Gm of 9 to 11 uS |
| Nulling xrzp, xrzn | rppd w=0.5u l=150u (76 kohm typical, 69 kohm at bcs and 85 C), between each bottom plate (ZP, ZN) and its output | exceeds 1/gm of the correction devices down to about 1 uA a side at ss_hot_bcs (14.6 uS at 1.0 uA) |

## 4. Measured performance

Both testbenches run at one corner with `benches/blocks/run BENCH CORNER [mode=1] [seed=N]`. The open DDA is measured with testbench benches/blocks/dda_open.sp. OUTP and OUTN are driven by sources around 1.8 V, DR is held at the voltage that makes the correction devices carry the closed-loop demand, and the DR current is read. The closed loop is measured with benches/blocks/dda_loop.sp, in which each output carries a bench current sink (5 uA in slow mode, 15 uA in fast mode) in parallel with 2 Mohm and 4 pF. An equal and opposite pair of bench transconductors servoes Vod to a 0.8 V peak, 100 kHz sine without injecting any common-mode current. The tones come from a coherent DFT of the two periods after the first, and halving the time step changed voc_2f_mv by less than 0.01 %.

The CM loop gain is taken from the closed-loop response H = Voc/VCM as T = H/(1 - H). Because VCM and Voc reach DR through the same pairs, this is the loop gain broken at the DDA's sense input. It was checked once against a direct break (1 GH inductors and AC injection at the gates of the output-side input devices, in a modified copy of the cell outside the project) at tt, ss, 85 C and ff, -40 C in both modes. The phase margins agreed within 0.8 degrees and the crossovers within 0.5 %.

The figures below are nominal, without mismatch. The closed-loop columns (voc_err to the crossover) come from dda_loop.sp on the tree of commit b1e3de6, with the nulling resistors. The open DDA holds DR, so its columns do not depend on them. Column di_vod is the DR current change from Vod = 0 to Vod = 0.8 V at Verr = 0 (the pure Vod^2 term), and di_vod_20 is the same at Verr = 20 mV. The offset is the systematic input offset of the open DDA with DR at its closed-loop value. Voc at f is below 1 nV at every corner without mismatch.

| Corner | Mode | gm (uS) | V_lin (V) | di_vod (nA) | di_vod_20 (nA) | Offset (mV) | voc_err (mV) | voc_2f (mV) | pm_cm (deg) | Crossover (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | slow | 9.85 | 0.812 | -0.75 | -8.33 | 0.88 | 0.88 | 0.31 | 81.5 | 0.93 |
| tt, 3.3 V, 27 C | fast | 9.86 | 0.812 | -0.82 | -8.40 | 0.58 | 0.58 | 0.31 | 93.5 | 0.99 |
| ss_cold, 3.0 V, -40 C, wcs | slow | 9.44 | 0.847 | -2.32 | -8.10 | 0.95 | 0.96 | 0.31 | 88.3 | 0.84 |
| ss_cold, 3.0 V, -40 C, wcs | fast | 9.44 | 0.847 | -2.38 | -8.17 | 0.69 | 0.69 | 0.32 | 98.5 | 0.88 |
| ss_hot, 3.0 V, 85 C, wcs | slow | 8.79 | 0.910 | -2.10 | -7.83 | 1.11 | 1.12 | 0.36 | 83.0 | 0.76 |
| ss_hot, 3.0 V, 85 C, wcs | fast | 8.79 | 0.910 | -2.18 | -7.91 | 0.72 | 0.72 | 0.38 | 94.5 | 0.81 |
| ff_cold, 3.6 V, -40 C, bcs | slow | 11.12 | 0.719 | -0.22 | -11.04 | 0.73 | 0.73 | 0.28 | 79.9 | 1.15 |
| ff_cold, 3.6 V, -40 C, bcs | fast | 11.12 | 0.719 | -0.29 | -11.12 | 0.50 | 0.50 | 0.28 | 92.2 | 1.24 |

Further dda_loop.sp runs on the same tree cover the edges of the demand and the CM crossing at ss, 85 C with bcs passives. At ss, 85 C with bcs passives the phase margin is 73.3 degrees at a 1.00 MHz crossover in slow mode and 86.9 degrees in fast mode. With a 4 uA or 25 uA sink (`demand=4u`, `demand=25u`, slow mode) at ss_cold, ss_hot and ff_cold the margin stays between 77.1 and 101.8 degrees and voc_2f between 0.28 and 0.40 mV. With a 1 uA sink it is 70.1, 62.8 and 60.2 degrees at those corners.

## 5. Mismatch

Twenty mismatch samples (seeds 1 to 20) of dda_loop.sp were run at ss, -40 C, 3.0 V with wcs passives, in both modes, on the tree of commit b1e3de6. The spread is given below.

| Mode | DC Voc mean (mV) | DC Voc sigma (mV) | Largest abs(Voc - VCM) (mV) | voc_f, largest (mV) | voc_f, 19th of 20 (mV) | voc_2f, largest (mV) | pm_cm (deg) |
|---|---|---|---|---|---|---|---|
| slow | 0.21 | 2.38 | 5.71 | 0.58 | 0.54 | 0.32 | 88.2 to 88.5 |
| fast | -0.06 | 2.39 | 5.98 | 0.58 | 0.54 | 0.33 | 98.4 to 98.6 |

The limits are 10 mV DC in every sample, 3 mV at f in 19 of 20 samples and 1 mV at 2f. The DC sigma of 2.4 mV meets the 2.5 mV budget, but it was not split into its input-pair, mirror and tail parts.

## 6. Design problems met

1. The first sizing (input devices l=4u, load mirror W/L = 0.4 to 5, R = 350 kohm) gave a systematic offset of 2.1 to 2.6 mV and a Vod^2 term of -15 nA at ss, 85 C. At 2.2 V out DO sat at 1.65 V, and the output-side input device was left with 0.19 V of Vds, so its drain-voltage swing added a large Vod^2 term. The input devices were lengthened to 8 um, the load mirror was widened to W/L = 5 in four 2.5 um fingers (DO 1.78 V, leaving 0.39 V of Vds) and R was reduced to 300 kohm to hold V_lin under 0.91 V. The offset fell to 1.1 mV and the Vod^2 term to -2.1 nA.
2. The remaining 2f tone (0.34 to 0.44 mV) is in quadrature with Vod^2, so it is carried by capacitance. It comes from the 96 fF junction of each isolated p-well on the moving source nodes. A 3 um well brings it to 0.1 mV, but the well must hold the input device, and halving the device area only reached 0.29 mV while doubling the pair's offset variance. The 80 um2 devices were kept because the tone is inside the 0.5 mV budget.
3. The systematic offset follows the voltage difference between DR and DO, at about 2.6 mV/V, through the mirror's and input devices' output conductance. It is largest in slow mode, where the correction devices' Vsg is smallest, and reaches 1.12 mV at ss, 85 C against the 1 mV systematic target.
4. With the inputs at the 2.4 V edge of their common-mode range the feedback network carries about 2.7 uA of DC into each output, which the correction devices then no longer supply. At ss_hot_bcs in slow mode with IREF at 9.5 uA they were left 2.5 uA a side, and the output CM margin of the whole circuit was 49.1 deg (extracted core, 2 pF a side). Their transconductance sets both the loop's output pole and the right-half-plane zero of the Miller capacitors, so the margin followed their current and reached 50 deg at 2.8 uA. Correction devices two to eight times wider recovered only 4 to 8 deg, because at these currents they are close to weak inversion already. A 76 kohm rppd resistor in series with each capacitor makes the zero a lead while the resistor exceeds 1/gm, which moves the 50 deg point down to 1.2 uA and gives 62.2 deg at the same condition. With the bottom plates off the outputs, a 2 fF difference in the OTA's output tracks' coupling to VSS came above the symmetry check's limit (the note Layout of the drawn core, section 11.5).

## 7. Taylor-series fit

`make ddasweep` sweeps the open DDA (benches/blocks/ddasweep.sp) over Vod from -1.2 to 1.2 V at Verr = -40, -20, 0, 20 and 40 mV, with DR held at its closed-loop value, and fits the DR current with lardiff/ddafit.py as

    I = I0 + G Verr (1 - a2 Vod^2 - a4 Vod^4 - a6 Vod^6) + b2 Vod^2 + b4 Vod^4 + b6 Vod^6,

the series of equation (5) of Zhang and Hurst, "Effect of Nonlinearity in the CMFB Circuit that Uses the Differential-Difference Amplifier", section II.B, with the pure even terms b2 to b6 at Verr = 0 beside it. The fit takes |Vod| up to 0.8 V, the rated swing. Beside it the paper's equations (6b) and (6c) give a4 and a6 for the overdrive that (6a) assigns to the fitted a2. The table below gives the fits of single runs of the bench on the tree of commit 9e6f7fb. `make datasheet` for run model-fit-2 gave the same tt figures.

| Figure | tt, slow | ss_hot_bcs, slow | tt, fast |
|---|---|---|---|
| G (uS) | 9.854 | 10.128 | 9.856 |
| a2 (1/V^2) | 0.0517 | 0.0657 | 0.0517 |
| a4 (1/V^4), fitted and from the series | 0.0110, 0.00074 | 0.0138, 0.0012 | 0.0110, 0.00074 |
| a6 (1/V^6), fitted and from the series | 0.0036, 0.000018 | 0.0061, 0.000037 | 0.0036, 0.000018 |
| Overdrive from a2 (V) | 1.35 | 1.20 | 1.35 |
| b2 (nA/V^2) | -1.33 | -2.13 | -1.43 |
| Residual, rms and largest (nA) | 0.016, 0.034 | 0.030, 0.087 | 0.016, 0.034 |

G agrees with dda_open's gm within 0.03 %. The degenerated pairs keep their Gm flat longer than a square-law pair with the same a2 and then lose it faster, so the fitted a4 and a6 exceed the series by about 15 and 200 times. The pure Vod^2 term is about 1 % of G a2 per 10 mV of Verr. Over the full 1.2 V sweep at ss_hot_bcs the Verr = 0 current falls steeply beyond 1.0 V of Vod (-7.1 nA at 1.2 V) and the fit degrades (residual 3.9 nA, a4 negative), which is why the fit stops at the rated swing.

## 8. Verification status

Both testbenches were run at the four corners in both modes, the CM loop gain was cross-checked against a direct break, and the mismatch runs above were made. The closed-loop runs were repeated with the nulling resistors, the direct break was not. The following were not run: mismatch at corners other than ss, -40 C, a CM step or start-up transient, noise, the corner crossings other than ss, 85 C with bcs passives, and the cell inside the real OTA. The systematic offset of item 3 in section 6 is still above its 1 mV target, and the split of the DC Voc sigma by contributor is open.
