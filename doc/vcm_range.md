<!-- written by make vcm-range (python3 -m musbiquad.record vcm) from signoff sim of the thd bench; do not edit -->

# THD over vcm

THD of lp at 100 kHz and 1 Vpp at code 16, in dBc, with the core simulated from its extraction and the other blocks from their schematics.

| vcm | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.5 | -31.5 | -21.8 | -35.7 |
| 1.6 | -45.4 | -33.5 | -47.6 |
| 1.65 | -47.6 | -41.5 | -49.1 |
| 1.7 | -48.8 | -48.5 | -50.1 |
| 1.8 | -50.6 | -49.5 | -51.5 |
| 1.9 | -51.6 | -49.0 | -52.2 |
| 2 | -52.0 | -43.2 | -52.6 |
| 2.1 | -51.8 | -29.3 | -52.8 |

THD is at most -40 dBc at all three corners for vcm from 1.65 V to 2 V.
