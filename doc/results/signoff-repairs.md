<!-- Generated: copy of build/signoff/lardiff/spec/table.md written by 'signoff run signoff/lardiff.toml' (run repairs, schematic netlists, at commit 4a9c883). Regenerate with that command. -->

# Sign-off table, run repairs

The table below was written by the sign-off run named repairs (`signoff run signoff/lardiff.toml` on the tree of commit 4a9c883, every transistor row on the schematic netlists, wire loads kept only between the core, the bias block and the feedback network, at the corners tt, ss_cold, ss_hot, ss_hot_bcs and ff_cold, mismatch with 20 fixed seeds). Its verdict was SIGNOFF OPEN, with only the two model rows open.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential gain at 100 kHz and 1.6 Vpp out, typical corner | at least 1.96, at most 2.04 | 1.9963 | V/V | tt mode=0 | 1.9963 | 1.9975 | met on the schematic |
| Differential gain at 100 kHz and 1.6 Vpp out | at least 1.94, at most 2.06 | 1.9956 | V/V | ss_hot_bcs mode=0 | 1.9956 | 1.9976 | met on the schematic |
| Closed-loop -3 dB bandwidth, fast mode | at least 10 | 19.846 | MHz | ss_hot mode=1 | 19.846 | 33.762 | met on the schematic |
| Closed-loop -3 dB bandwidth, slow mode | at least 1 | 3.1723 | MHz | ss_hot mode=0 | 3.1723 | 6.5524 | met on the schematic |
| HD3 at 1.6 Vpp differential and 100 kHz, fast mode | at most -60 | -95.091 | dBc | ss_hot mode=1 | -127.92 | -95.091 | met on the schematic |
| HD3 at 1.6 Vpp differential and 100 kHz, slow mode | at most -60 | -85.217 | dBc | ss_hot mode=0 | -95.061 | -85.217 | met on the schematic |
| Voc tone at 2f, peak, fast mode | at most 1 | 0.40368 | mV | ss_hot_bcs mode=1 | 0.28121 | 0.40368 | met on the schematic |
| Voc tone at 2f, peak, slow mode | at most 1 | 0.38728 | mV | ss_hot_bcs mode=0 | 0.28373 | 0.38728 | met on the schematic |
| DC \|Voc - VCM\| in every mismatch sample | at most 10 | 6.4332 | mV | ss_cold mode=0 sample 8 | 0.00017398 | 6.4332 | met on the schematic |
| Share of 20 samples with HD3 <= -60 dBc, Voc 2f <= 1 mV and Voc f <= 3 mV | at least 0.95 | 1 |  | ss_cold mode=0, mean of 20 samples | 1 | 1 | met on the schematic |
| Phase margin, differential loop, fast mode | at least 55 | 77.655 | deg | ss_hot_bcs mode=1 | 77.655 | 85.549 | met on the schematic |
| Phase margin, differential loop, slow mode | at least 55 | 65.337 | deg | ff_cold mode=0 | 65.337 | 68.909 | met on the schematic |
| Phase margin, output common-mode loop, fast mode | at least 50 | 67.564 | deg | ss_hot_bcs mode=1 | 67.564 | 74.864 | met on the schematic |
| Phase margin, output common-mode loop, slow mode | at least 50 | 59 | deg | ss_hot_bcs mode=0 | 59 | 65.946 | met on the schematic |
| Phase margin, first-stage common-mode loop, fast mode | at least 50 | 98.709 | deg | ss_hot_bcs mode=1 | 98.709 | 103.1 | met on the schematic |
| Phase margin, first-stage common-mode loop, slow mode | at least 50 | 88.098 | deg | ss_hot_bcs mode=0 | 88.098 | 92.357 | met on the schematic |
| Time from the supply ramp's end until \|Voc - VCM\| stays under 10 mV, fast mode | at most 50 | 0.30466 | us | ss_hot mode=1 | 0.16327 | 0.30466 | met on the schematic |
| Time from the supply ramp's end until \|Voc - VCM\| stays under 10 mV, slow mode | at most 50 | 0.28841 | us | ss_cold mode=0 | 0.027735 | 0.28841 | met on the schematic |
| VDD current after power-up with VDDD absent | at most 150 | 55.157 | uA | tt mode=0 vddd=0 | 55.157 | 55.157 | met on the schematic |
| VDD supply current, fast mode, typical corner | at most 1200 | 460.99 | uA | tt mode=1 | 460.99 | 460.99 | met on the schematic |
| VDD supply current, slow mode, typical corner | at most 150 | 55.157 | uA | tt mode=0 | 55.157 | 55.157 | met on the schematic |
| VDD supply current, slow mode, typical corner (stretch) | at most 60 | 55.157 | uA | tt mode=0 | 55.157 | 55.157 | met on the schematic (stretch) |
| Model closed-loop bandwidth against the transistors', fast mode | at most 10 |  | % |  |  |  | not measured |
| Model closed-loop bandwidth against the transistors', slow mode | at most 10 |  | % |  |  |  | not measured |
| SFDR of the model at 1.6 Vpp and 100 kHz (stretch) | at least 70 |  | dB |  |  |  | not measured (stretch) |
| Output common-mode phase margin, every one of 20 mismatch samples | at least 50 | 57.55 | deg | ss_hot_bcs mode=0 sample 15 | 57.55 | 71.019 | met on the schematic |
| Voc within 10 mV of VCM and Vod within 1 % of the steady tone after MODE toggles from the given mode | at most 10 | 1.64 | us | ss_hot_bcs mode=1 | 0.67 | 1.64 | met on the schematic |
