| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quiescent RF supply current per path at maximum gain | at most 45 | 22.31 | mA | ss_cold | 22.31 | 22.31 | met on the schematic |
