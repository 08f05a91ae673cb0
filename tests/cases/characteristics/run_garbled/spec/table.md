| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Current into the rail | at least 13 | 31.5 | uA | ss_cold | 31.5 | 41.5 | met on the schematic |
| Current into the rail, worst first | at least 13 | 20 | uA | ss_cold | 20 | 24 | met on the schematic |
| Ripple, worst last | at most 15 | 4 | mV | ff_hot | 1 | 4 | met on the schematic |
| Ripple, worst first | at most 15 | 6 | mV | ff_hot | 2 | 6 | met on the schematic |
| Model against transistors | at most 5 |  | % |  |  |  | not measured |
| Threshold, both limits | at least 1.07, at most 1.13 | 1.075 | V | ss_cold sample 2 | 1.075 | 1.12 | met on the schematic |
| Efficiency [stretch], with # in its text | at least 18 | 40 | % | tt vhold=1.1 | 40 | 44 | met on the schematic (stretch) |
