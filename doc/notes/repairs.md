# Review repairs and the slow mode

## 1. Design changes

The repairs below answer the review of the first cut. Each figure names the command that produced it, run on the schematic netlists of commit 4a9c883 unless stated otherwise.

| Finding | Change | Cells |
|---|---|---|
| F1 | The second-stage loads xm8 and xm9 are cascoded (xm8c, xm9c on the new VBNC line) and the VBN master is a cascoded unit, so each load sits at its master's Vds and carries half the tail. The sinks on each output set the correction current: xm10/xm11 (three VBNF units, 6 uA a side) in both modes, and xm12/xm13 (five units of the new switched VBNS line, 10 uA a side) in fast mode only | ota, bias |
| F2 | The block benches set their defaults above the corner header, so the runner's overrides win, and every block bench echoes its resolved mode and supply | benches/blocks |
| F3 | A 50 kohm rppd segment (xrfast) in the VREF1 replica is shorted by a PMOS switch in slow mode, which lowers VREF1 by about 0.1 V in fast mode only | bias |
| F4 | xnpd sinks 0.25 uA from MODE on a VBNF gate. The start-up bench models an unpowered MODE driver with VDDD at 0, and settles only on Voc, Vod and the selected mode's supply current | bias, startup bench |
| Minor | Width comments give the total width. xncvc is removed, so the vcasp feed segment no longer loses its Vds at ss, -40 C, 3.0 V. The Cs capacitors have their top plate on the summing node. The stb bench names each voltage run's plot when it is made | bias, dda, fbnet, stb bench |
| R9 | The toggle bench switches MODE in the middle of the tone and reports the recovery time, a project row at every corner in both directions | toggle bench |

The VBNS master has its own PMOS feed and diode, so the fast-mode sinks switch without disturbing VBNF, which also sets the DDA tails. In slow mode its feed is switched off and VBNS is pulled to VSS.

## 2. Correction current

The headroom block bench also prints, with both inputs at the common mode, the correction current of one side (icorr_ua) and the surplus of one output load over half the tail (surplus_ua). The table gives its figures for the final sizes. The mismatch row comes from `benches/blocks/run headroom ss_hot_bcs mode=M seed=N` for N from 1 to 20.

| Quantity | Slow mode | Fast mode |
|---|---|---|
| Load surplus over half the tail, tt | 0.16 uA | 1.8 uA |
| Correction current a side, tt | 6.2 uA | 18.0 uA |
| Correction current a side, nine corners and crossings | 5.8 to 6.9 uA | 17.0 to 19.4 uA |
| Correction current a side, 20 samples at ss_hot_bcs | 5.2 to 6.7 uA | 10.9 to 26.7 uA |

The fast-mode spread comes from the single-unit VBN and VBP masters, whose ratio error reaches the correction current multiplied by 32. The fast-mode sinks are sized to keep every sample near 10 uA or above. In the first cut the correction current ran at 8 to 31 uA a side over the corners, as channel-length modulation left it.

## 3. Slow-mode current, attempts

The supply current of attempt 1 was taken from an operating point of the whole circuit at tt, and that of attempt 2 from the idle bench in the sign-off run repairs. The output CM margin of both came from `signoff sim signoff/lardiff.toml stb --corner ss_hot_bcs --at mode=0 --samples 20`. The first cut's figures are those of its sign-off run and of the review. The limit of the stretch row idd_slow_low is 60 uA at tt.

| Attempt | Change | Slow-mode idd, tt | pm_cm, slow, 20 samples at ss_hot_bcs | Verdict |
|---|---|---|---|---|
| First cut | none | 83.8 uA | 54.2 to 61.8 deg | over the stretch limit |
| 1 | Cascoded loads, slow-mode unit halved (0.31 uA master segments), 4 uA sinks | 51.1 uA | 51.2 to 58.6 deg | margin too thin (2 % over the 50 deg limit) |
| 2 | As 1 with 6 uA sinks from three VBNF units | 55.2 uA | 57.5 to 61.2 deg | kept |

The halved slow-mode unit uses half-width segments (xnbp0, xpbn0, and xnbp8, xpbn8 in the fast-mode group). Their widths were trimmed to 0.78u and 0.65u with the bias_check block bench, because the narrow devices did not carry half the current of a full segment (0.300 and 0.337 uA at 0.75u and 0.70u). The bias_check bench gives 0.317 uA (VBN) and 0.318 uA (VBP) in slow mode and 5.01 and 5.04 uA in fast mode at tt.

## 4. Design problems met

The problems below were found while the repairs were made. Each was found with the bench named and fixed as stated.

| Problem | Cause | Fix |
|---|---|---|
| With loads at exactly half the tail and 4 uA sinks, one fast-mode sample at ss_hot_bcs lost its correction current and Voc moved by 868 mV (opdev operating point over 20 samples) | The first cut's 13 to 17 % load surplus had hidden a 3 % sigma mismatch between the VBN and VBP masters, which is 4.7 uA at 160 uA | Switched VBNS sinks of 10 uA a side in fast mode |
| The output CM margin in slow mode fell to 51.2 deg in one sample at ss_hot_bcs (attempt 1) | At 4 uA the correction devices' gm sets a non-dominant pole too close to the 0.8 MHz crossover | 6 uA sinks (attempt 2) |
| startup_fast and startup_slow gave no value at ff_cold | A junction diode in the bench's model of the unpowered MODE driver stopped the operating point at -40 C | The driver's leakage is a 1 Gohm resistor to its dead supply |

## 5. Saturation margins

The headroom block bench (`benches/blocks/run headroom CORNER mode=M`) prints the least Vds - Vdsat of the core's saturated devices with one output at 2.2 V and the other at 1.4 V, in both polarities. The lower halves of the DDA's series tails are left out because each stack works as one long device. The figures below are for the final sizes (attempt 2). The name in parentheses is the device with the least margin at that condition.

| Corner | Slow mode | Fast mode |
|---|---|---|
| tt | 299 mV (xm8, xm9) | 152 mV (xm8, xm9) |
| ss_cold | 170 mV (xm7) | 158 mV (xm8) |
| ss_hot | 112 mV (xm6, xm7) | 148 mV (xa1 of the DDA) |
| ss_hot_bcs | 190 mV (xm7) | 159 mV (xm5) |
| ff_cold | 280 mV (xm9) | 149 mV (xm8) |
| ff, 85 C, 3.0 V, bcs | 191 mV (xm6) | 150 mV (xm9) |
| fs, 85 C, 3.0 V, bcs | 168 mV (xa1) | 152 mV (xm8) |
| sf, -40 C, 3.6 V, wcs | 290 mV (xm9) | 156 mV (xm8) |
| ss, -40 C, 3.6 V, wcs | 294 mV (xm9) | 159 mV (xm8) |

The second-stage tail xm5, which had 58 mV in the first cut at ss, 85 C, bcs in fast mode, now has 159 mV there.
