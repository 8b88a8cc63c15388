<!-- written by make mismatch (python3 -m musbiquad.record mismatch) from signoff sim of the ac bench; do not edit -->

# Untrimmed offset and gain over mismatch

The ac bench at code 16 (untrimmed) at tt, over 30 mismatch samples with fixed seeds, with the core simulated from its extraction and the other blocks from their schematics.

| Figure | Unit | Mean | Sigma | Lowest | Highest |
|---|---|---|---|---|---|
| lp dc level less vcm | mV | 3.381 | 41.9 | -85.8 | 93.28 |
| passband gain at 10 kHz | dB | 0.1515 | 0.102 | -0.05419 | 0.3479 |
| low-pass f0 | MHz | 0.9837 | 0.0143 | 0.9542 | 1.005 |
| low-pass Q |  | 0.6925 | 0.0136 | 0.6665 | 0.7167 |
