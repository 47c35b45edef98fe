| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OIP3, two tones 6 MHz apart at 700 MHz, maximum gain | at least 16 |  | dBm |  |  |  | not measured |
