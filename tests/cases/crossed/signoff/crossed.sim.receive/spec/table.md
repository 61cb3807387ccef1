| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain at 4 MHz | at least 22.8 | 23.552 | dB | cold | 23.552 | 26.094 | met |
