| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Net charge per cycle, \|mean over whole cycles\|, output at 0.85 V | at most 4 | 2.8594 | fC | ss_hot | 1.747 | 2.8594 | met |
| Net charge per cycle at 1.62 V in each mismatch sample | at most 4 | 3.7633 | fC | tt vdd=1.62 sample 2 | 1.2314 | 3.7633 | met |
| Replica amplifier phase margin with its real load | at least 55 | 68.042 | deg | tt | 68.042 | 69.08 | met |
| Supply rejection of the pump current at 1 MHz | at least 30 | 29.42 | dB | ss_hot | 29.42 | 30.69 | missed |
| Verilog-A model against the transistors: mismatch-versus-output curve, largest difference | at most 0.5 | 0.0211 | pp | ss_hot | 0.0123 | 0.0211 | met |
| Stretch: reference spur, an estimate by the model | at most -70 |  | dBc |  |  |  | not measured (stretch) |
| Stretch: worst departure of charge per cycle from its best straight line | at most 1 | 1.7931 | fC | tt | 1.4984 | 1.7931 | missed (stretch) |
