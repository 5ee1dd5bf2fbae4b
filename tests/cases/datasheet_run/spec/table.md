| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cut-off at every corner | at least 6, at most 16 | 9.1 | Hz | ss_1v08_0c | 9.1 | 11.6 | met on the schematic |
| Transconductor gm departure over 50 mV | at most 10 | 12 | % | ss_1v08_0c | 8 | 12 | missed on the schematic |
| Offset sigma, 30 samples | at most 5 | 1.4 | mV | tt, sigma of 30 samples | 1.4 | 1.4 | met on the schematic |
| Output noise 0.1 to 10 Hz, switch closed | at most 60 | 21.2 | uV | tt | 21.2 | 21.2 | met on the schematic |
| On-resistance of S1 | at most 1000 | 376 | kOhm | ss_1v08_0c | 7.6 | 376 | met |
| Phase margin of B2, every sample | at least 60 | 66 | deg | ss_1v08_0c sample 2 | 66 | 75 | met on the schematic |
| The model's cut-off against the transistors' | at most 10 | 1.8 | % | tt | 1.8 | 1.8 | met on the schematic |
| Model: cut-off at 0.01% duty | at least 7.5, at most 12.5 | 10 | mHz | tt | 10 | 10 | met on the schematic (stretch) |
| Model: dynamic range | at least 60 |  | dB |  |  |  | not measured (stretch) |
| Generator bench: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
