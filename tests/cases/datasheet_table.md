| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential gain | at least 1.94, at most 2.06 | 2.052 | V/V | ff_hot mode=1 | 1.95 | 2.052 | met on the schematic |
| Closed-loop bandwidth, fast mode | at least 10 | 12.5 | MHz | ss_cold mode=1 | 12.5 | 34 | met on the schematic |
| Closed-loop bandwidth, slow mode | at least 1 | 2.5 | MHz | ss_cold mode=0 | 2.5 | 6.5 | met on the schematic |
| HD3, fast mode | at most -60 | -72.25 | dBc | ss_cold mode=1 | -95 | -72.25 | met on the schematic |
| HD3, slow mode | at most -60 | -65.5 | dBc | ss_cold mode=0 | -85 | -65.5 | met on the schematic |
| DC \|Voc - VCM\| in every sample | at most 10 | 8.25 | mV | ss_cold mode=1 sample 3 | 0.2 | 8.25 | met on the schematic |
| Share of passing samples | at least 0.95 | 0.75 |  | ss_cold mode=0, mean of 4 samples | 0.75 | 0.75 | not met on the schematic |
| Supply current, slow mode | at most 150 | 55.5 | uA | tt mode=0 | 55.5 | 55.5 | met on the schematic |
| SFDR of the model | at least 70 |  | dB |  |  |  | not measured (stretch) |
| Recovery after MODE toggles | at most 10 | 0.97 | us | tt mode=1 | 0.85 | 0.97 | met on the schematic |
