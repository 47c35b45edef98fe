| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Each of the four gain steps at 500 and 900 MHz, one path, transistors | at least 5.4, at most 6.6 | 6.011 | dB | tt | 6.011 | 6.113 | met on the schematic |
| Each gain step at 500 and 900 MHz across the mismatch run | at least 5.4, at most 6.6 | 5.962 | dB | tt | 5.962 | 6.139 | met on the schematic |
