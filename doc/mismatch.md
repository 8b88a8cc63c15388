<!-- written by make mismatch (python3 -m musbiquad.record mismatch) from signoff sim of the ac bench; do not edit -->

# Untrimmed offset and gain over mismatch

The ac bench at code 16 (untrimmed) at tt, over 30 mismatch samples with fixed seeds, with the core simulated from its extraction and the other blocks from their schematics.

| Figure | Unit | Mean | Sigma | Lowest | Highest |
|---|---|---|---|---|---|
| lp dc level less vcm | mV | -6.834 | 52.4 | -95.43 | 99.54 |
| passband gain at 10 kHz | dB | 0.1098 | 0.0933 | -0.06888 | 0.288 |
| low-pass f0 | MHz | 0.9432 | 0.0145 | 0.9068 | 0.9704 |
| low-pass Q |  | 0.7138 | 0.0156 | 0.6727 | 0.7423 |
