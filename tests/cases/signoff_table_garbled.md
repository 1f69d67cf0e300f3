| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain at 10 Hz from the loop-gain probe, unity feedback, 10 pF load | at least 70 | 90.224 | dB | ss_2v7_125 | 90.224 | 91.201 | met on the schematic |
| frequency where the loop gain crosses 0 dB, 10 pF load | at least 3 | 3.2706 | MHz | ss_2v7_125 | 3.2706 | 4.338 | met on the schematic |
| loop-gain phase above -180 degrees at its single 0 dB crossover, unwrapped from 10 Hz, 10 pF load | at least 55 | 77,262 | deg | tt | 77.262 | 79.09 | met on the schematic |
| all current drawn from VDD, bias and start-up included, output at vcm | at most 250 | 74.139 | uA | ss_2v7_125 | 70.086 | 74.139 | met on the schematic |
| rejection of a VDD ripple at 10 kHz, unity-gain follower | at least 55 | 96.322 | dB | ss_2v7_125 | 96.322 | 98.982 | met on the schematic |
| rejection of a VSS ripple at 10 kHz, unity-gain follower | at least 55 | 50.703 | dB | ss_2v7_125 | 50.703 | 53.228 | missed on the schematic (stretch) |
| input offset of the unity-gain follower without mismatch, at every corner | at least -0.5, at most 0.5 | 0.025489 | mV | ss_2v7_125 | -0.0021933 | 0.025489 | met on the schematic (stretch) |
