| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC open-loop gain, 20 pF, extracted core | at least 85 | 91.429 | dB | fast vcm=0.15 | 91.429 | 100.28 | met on the schematic |
| Broken row | at least 1 | 2 |
