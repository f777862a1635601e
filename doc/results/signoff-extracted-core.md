<!-- Generated: copies of build/signoff/lardiff/spec/table.md and build/signoff/core/spec/table.md written by 'signoff run signoff/lardiff.toml' and 'signoff run signoff/core.toml' (run extracted-core, at commit ee3d23e after make layout). Regenerate with those commands. -->

# Sign-off tables, run extracted-core

## 1. Whole circuit

The table below was written by the sign-off run named extracted-core (`signoff run signoff/lardiff.toml` after `make layout`, on the tree of commit ee3d23e). Every bench simulated the core from its extraction (layout/extract.py, 1624 fF of wiring) with the schematic bias block and feedback network, at the corners tt, ss_cold, ss_hot, ss_hot_bcs and ff_cold, mismatch with 20 fixed seeds. The status column reads 'met on the schematic' because the bias block and the feedback network have no layout. The verdict was SIGNOFF OPEN, with only the two model rows open.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential gain at 100 kHz and 1.6 Vpp out, typical corner | at least 1.96, at most 2.04 | 1.9965 | V/V | tt mode=0 | 1.9965 | 1.9976 | met on the schematic |
| Differential gain at 100 kHz and 1.6 Vpp out | at least 1.94, at most 2.06 | 1.9959 | V/V | ss_hot_bcs mode=0 | 1.9959 | 1.9977 | met on the schematic |
| Closed-loop -3 dB bandwidth, fast mode | at least 10 | 19.993 | MHz | ss_hot mode=1 | 19.993 | 33.993 | met on the schematic |
| Closed-loop -3 dB bandwidth, slow mode | at least 1 | 3.1828 | MHz | ss_hot mode=0 | 3.1828 | 6.5122 | met on the schematic |
| HD3 at 1.6 Vpp differential and 100 kHz, fast mode | at most -60 | -95.22 | dBc | ss_hot mode=1 | -128.3 | -95.22 | met on the schematic |
| HD3 at 1.6 Vpp differential and 100 kHz, slow mode | at most -60 | -85.041 | dBc | ss_hot mode=0 | -94.289 | -85.041 | met on the schematic |
| Voc tone at 2f, peak, fast mode | at most 1 | 0.47702 | mV | ss_hot_bcs mode=1 | 0.34312 | 0.47702 | met on the schematic |
| Voc tone at 2f, peak, slow mode | at most 1 | 0.46014 | mV | ss_hot_bcs mode=0 | 0.34452 | 0.46014 | met on the schematic |
| DC \|Voc - VCM\| in every mismatch sample | at most 10 | 6.6955 | mV | ss_cold mode=0 sample 16 | 0.0041314 | 6.6955 | met on the schematic |
| Share of 20 samples with HD3 <= -60 dBc, Voc 2f <= 1 mV and Voc f <= 3 mV | at least 0.95 | 1 |  | ss_cold mode=0, mean of 20 samples | 1 | 1 | met on the schematic |
| Phase margin, differential loop, fast mode | at least 55 | 76.672 | deg | ss_hot_bcs mode=1 | 76.672 | 84.935 | met on the schematic |
| Phase margin, differential loop, slow mode | at least 55 | 63.866 | deg | ff_cold mode=0 | 63.866 | 67.685 | met on the schematic |
| Phase margin, output common-mode loop, fast mode | at least 50 | 66.795 | deg | ss_hot_bcs mode=1 | 66.795 | 74.109 | met on the schematic |
| Phase margin, output common-mode loop, slow mode | at least 50 | 59.267 | deg | ss_hot_bcs mode=0 | 59.267 | 66.155 | met on the schematic |
| Phase margin, first-stage common-mode loop, fast mode | at least 50 | 93.977 | deg | ss_hot_bcs mode=1 | 93.977 | 99.044 | met on the schematic |
| Phase margin, first-stage common-mode loop, slow mode | at least 50 | 86.086 | deg | ss_hot_bcs mode=0 | 86.086 | 90.941 | met on the schematic |
| Time from the supply ramp's end until \|Voc - VCM\| stays under 10 mV, fast mode | at most 50 | 0.32578 | us | ss_hot mode=1 | 0.18528 | 0.32578 | met on the schematic |
| Time from the supply ramp's end until \|Voc - VCM\| stays under 10 mV, slow mode | at most 50 | 0.29 | us | ss_cold mode=0 | 0.17357 | 0.29 | met on the schematic |
| VDD current after power-up with VDDD absent | at most 150 | 55.156 | uA | tt mode=0 vddd=0 | 55.156 | 55.156 | met on the schematic |
| VDD supply current, fast mode, typical corner | at most 1200 | 460.99 | uA | tt mode=1 | 460.99 | 460.99 | met on the schematic |
| VDD supply current, slow mode, typical corner | at most 150 | 55.156 | uA | tt mode=0 | 55.156 | 55.156 | met on the schematic |
| VDD supply current, slow mode, typical corner (stretch) | at most 60 | 55.156 | uA | tt mode=0 | 55.156 | 55.156 | met on the schematic (stretch) |
| Model closed-loop bandwidth against the transistors', fast mode | at most 10 |  | % |  |  |  | not measured |
| Model closed-loop bandwidth against the transistors', slow mode | at most 10 |  | % |  |  |  | not measured |
| SFDR of the model at 1.6 Vpp and 100 kHz (stretch) | at least 70 |  | dB |  |  |  | not measured (stretch) |
| Output common-mode phase margin, every one of 20 mismatch samples | at least 50 | 57.735 | deg | ss_hot_bcs mode=0 sample 11 | 57.735 | 70.219 | met on the schematic |
| Voc within 10 mV of VCM and Vod within 1 % of the steady tone after MODE toggles from the given mode | at most 10 | 1.22 | us | ss_hot mode=1 | 0.72 | 1.22 | met on the schematic |

## 2. Drawn core

The table below was written by `signoff run signoff/core.toml` in the same run. DRC found no violation, pex passed on the project's own extraction, and LVS stands open on the sign-off tool's isolbox defect (signoff/pending). The verdict was SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop gain at 1.6 Vpp differential, 100 kHz, extracted core | at least 1.94, at most 2.06 | 1.9959 | V/V | ss_hot_bcs mode=0 | 1.9959 | 1.9977 | met on the schematic |
