| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power-down release until the output is within 0.5 dB of final, fixed code | at most 1 | 1.25 | us | ss_cold | 1.25 | 1.25 | missed on the schematic |
