| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC open-loop gain, 20 pF, extracted core | at least 85 | 91.429 | dB | fast vcm=0.15 | 91.429 | 100.28 | met on the schematic |
| Unity-gain bandwidth, 20 pF, extracted core | at least 60 | 72.443 | kHz | slow vcm=0.35 | 72.443 | 261.16 | met on the schematic |
| Phase margin as a follower, 10 pF and 30 pF | at least 55 | 101.49 | deg | fast cload=30p vcm=0.15 | 101.49 | 104.68 | met on the schematic |
| Power with the test path off | at most 8 | 6.2596 | uW | tt | 6.2596 | 6.2596 | met on the schematic |
