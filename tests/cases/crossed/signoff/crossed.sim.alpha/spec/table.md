| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain at 4 MHz | at least 25 | 24.9 | dB | cold | 24.9 | 26.1 | not met on the schematic |
| idd of the LNA \| active | at most 7 | 6.42 | mA | hot | 6.11 | 6.42 | met on the schematic |
