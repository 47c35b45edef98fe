| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Each of the four gain steps at 500 and 900 MHz, one path, transistors | at least 5.4, at most 6.6 | 5.91 | dB | ss_cold | 5.91 | 6.05 | met on the schematic |
