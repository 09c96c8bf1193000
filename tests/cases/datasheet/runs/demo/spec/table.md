| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 4 GHz | at least 10 | 12.25 | dB | ss_hot | 12.25 | 17.75 | met on the schematic |
| Noise figure, 3.1 to 5 GHz | at most 5 | 5.25 | dB | ff_cold | 3.5 | 5.25 | missed on the schematic |
| Supply power at typical | at most 24 | 20.5 | mW | tt | 20.5 | 20.5 | met on the schematic |
| Gain at 4 GHz, 3 mismatch samples | at least 10 | 14.75 | dB | tt sample 2 | 14.75 | 15.75 | met on the schematic |
| nf_stretch | at most 4 | 5.25 | dB | ff_cold | 3.5 | 5.25 | missed on the schematic (stretch) |
