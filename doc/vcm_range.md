<!-- written by make vcm-range (python3 -m musbiquad.record vcm) from signoff sim of the thd bench; do not edit -->

# THD over vcm

THD of lp at 100 kHz and 1 Vpp at code 16, in dBc, with the core simulated from its extraction and the other blocks from their schematics.

| vcm | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.5 | -39.7 | -16.1 | -45.9 |
| 1.6 | -45.9 | -38.6 | -49.1 |
| 1.65 | -47.8 | -42.6 | -50.0 |
| 1.7 | -49.1 | -45.4 | -50.5 |
| 1.8 | -50.6 | -48.7 | -51.1 |
| 1.9 | -51.3 | -48.9 | -51.4 |
| 2 | -51.5 | -43.2 | -51.5 |
| 2.1 | -51.2 | -29.4 | -51.6 |

THD is at most -40 dBc at all three corners for vcm from 1.65 V to 2 V.
