<!-- written by make mismatch (python3 -m musbiquad.record mismatch) from signoff sim of the ac bench; do not edit -->

# Untrimmed offset and gain over mismatch

The ac bench at code 16 (untrimmed) at tt, over 30 mismatch samples with fixed seeds, with the core simulated from its extraction and the other blocks from their schematics.

| Figure | Unit | Mean | Sigma | Lowest | Highest |
|---|---|---|---|---|---|
| lp dc level less vcm | mV | 26.41 | 42.5 | -59.63 | 107.8 |
| passband gain at 10 kHz | dB | 0.1551 | 0.0864 | 0.001797 | 0.3255 |
| low-pass f0 | MHz | 0.985 | 0.0148 | 0.9429 | 1.005 |
| low-pass Q |  | 0.6933 | 0.0133 | 0.6696 | 0.7252 |
