# demo (made up for the datasheet tests)

## 2 Results

The table below is made up.

| Row | Limit | Extracted, worst corner | With gate resistance (rg bench) | Bench | Met |
|-----|-------|-------------------------|---------------------------------|-------|-----|
| Gain at 4 GHz | at least 10 dB | 12.25 dB, ss_hot | 12.0 dB, ss_hot | sp | yes |
| NF | at most 5 dB | 5.25 dB, ff_cold | | sp | no |

Drawing the stage cost 0.5 dB of gain at ss_hot (made up).

## 3 Other

Not quoted.
