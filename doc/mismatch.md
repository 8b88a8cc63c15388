<!-- written by make mismatch (python3 -m musbiquad.record mismatch) from signoff sim of the ac bench; do not edit -->

# Untrimmed offset and gain over mismatch

The ac bench at code 16 (untrimmed) at tt, over 30 mismatch samples with fixed seeds, with the core simulated from its extraction and the other blocks from their schematics.

| Figure | Unit | Mean | Sigma | Lowest | Highest |
|---|---|---|---|---|---|
| lp dc level less vcm | mV | 2.812 | 49.2 | -73 | 89.93 |
| passband gain at 10 kHz | dB | 0.1554 | 0.0881 | -0.04224 | 0.304 |
| low-pass f0 | MHz | 0.9779 | 0.0157 | 0.9374 | 1.002 |
| low-pass Q |  | 0.7114 | 0.0151 | 0.6673 | 0.7378 |
