| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 4 GHz with the stage drawn and extracted | at least 10 | 12.5 | dB | ss_hot | 12.5 | 18 | met |
