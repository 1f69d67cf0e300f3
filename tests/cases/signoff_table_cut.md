| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain at 10 Hz from the loop-gain probe, unity feedback, 10 pF load | at least 70 | 90.224 | dB | ss_2v7_125 | 90.224 | 91.201 | met on the schematic |
| frequency where the loop gain crosses 0 dB, 10 pF load | at least 3 | 3.2706 | MHz | ss_2v7_125 | 3.2706 | 4.338 | met on the schematic |
| loop-gain phase above -180 degrees at its single 0 dB crossover, unwrapped from 10 Hz, 10 pF load | at least 55 | 77.262 | deg | tt | 77.262 | 79.09 | met on the schematic |
