| Conversion gain at 4 MHz | at least 25 | 24.9 | dB | cold | 24.9 | 26.1 | not met |
