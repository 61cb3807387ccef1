
Figures of the run of commit abc1234 on 2026-12-20, as in the datasheet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Conversion gain at 4 MHz, differential, extracted core | at least 22 dB | 26.49 dB | ss_cold | met |
| I output offset before trim, 3 sigma, LO stopped, extracted core | -12 to 12 mV | 4.49 mV | ss_cold, 3sigma of 30 samples | met |
| IIP3, two tones 500 kHz apart near 4 MHz, model | at least -15 dBm | none |  | not measured (stretch) |
| Supply power with LO running | at most 21 mW | 16.56 mW | tt | met |
| Load of each LO pin | at most 200 fF | 205 fF | ss_cold | not met |

