<!-- written by make mismatch (python3 -m musbiquad.record mismatch) from signoff sim of the ac bench; do not edit -->

# Untrimmed offset and gain over mismatch

The ac bench at code 16 (untrimmed) at tt, over 30 mismatch samples with fixed seeds, with the core simulated from its extraction and the other blocks from their schematics.

| Figure | Unit | Mean | Sigma | Lowest | Highest |
|---|---|---|---|---|---|
| lp dc level less vcm | mV | -0.05115 | 47.6 | -94.25 | 90.57 |
| passband gain at 10 kHz | dB | 0.1169 | 0.0877 | -0.09251 | 0.2799 |
| low-pass f0 | MHz | 0.9665 | 0.0158 | 0.9243 | 0.9908 |
| low-pass Q |  | 0.7058 | 0.0154 | 0.6656 | 0.7345 |
