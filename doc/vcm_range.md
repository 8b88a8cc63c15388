<!-- written by make vcm-range (python3 -m musbiquad.record vcm) from signoff sim of the thd bench; do not edit -->

# THD over vcm

THD of lp at 100 kHz and 1 Vpp at code 16, in dBc, with the core simulated from its extraction and the other blocks from their schematics.

| vcm | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.5 | -39.8 | -15.3 | -46.1 |
| 1.6 | -46.1 | -38.7 | -49.3 |
| 1.65 | -48.0 | -42.7 | -50.1 |
| 1.7 | -49.4 | -45.6 | -50.6 |
| 1.8 | -50.8 | -48.9 | -51.2 |
| 1.9 | -51.5 | -49.0 | -51.5 |
| 2 | -51.6 | -43.3 | -51.6 |
| 2.1 | -51.3 | -29.4 | -51.6 |

THD is at most -40 dBc at all three corners for vcm from 1.65 V to 2 V.
