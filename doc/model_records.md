<!-- written by make model-records (python3 -m musbiquad.model_records) from the model bench's cards; do not edit -->

# Model records

These records come from the Verilog-A model (`model/musbiquad.va`) at code 16, with the parameters that the model bench derived at each corner from block runs of the extracted core and the schematic's other blocks. The model's only nonlinearity is the input stage's static polynomial, so its THD leaves out the core's own distortion and reads lower than the thd bench on the transistors. Figures above the specification's -40 dBc are in bold.

## THD over amplitude, 100 kHz

| Input, Vpp | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.2 | -68.7 | -64.0 | -71.8 |
| 0.4 | -62.7 | -58.0 | -65.7 |
| 0.6 | -59.2 | -54.5 | -62.0 |
| 0.8 | -56.6 | -52.0 | -59.2 |
| 1 | -54.6 | -50.0 | -56.9 |
| 1.2 | -53.0 | -48.4 | -55.0 |
| 1.4 | -51.6 | -47.1 | -53.3 |

## THD over frequency, 1 Vpp

| Tone, kHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 | -54.6 | -50.0 | -57.0 |
| 20 | -54.6 | -50.0 | -57.0 |
| 50 | -54.6 | -50.0 | -57.0 |
| 100 | -54.6 | -50.0 | -56.9 |
| 200 | -54.3 | -50.1 | -56.8 |
| 500 | -45.8 | -45.7 | -47.4 |

## Output noise density

Density at lp in nV/rtHz, the model against the whole filter's .noise (transistors) at code 16, and the noise integrated from 1 kHz to 2 MHz in uV rms.

| Frequency | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| 1 kHz | 3682 | 3461 | 4369 | 4087 | 3174 | 2991 |
| 10 kHz | 1348 | 1395 | 1553 | 1608 | 1186 | 1227 |
| 100 kHz | 802 | 807 | 863 | 874 | 735 | 738 |
| 1 MHz | 522 | 525 | 576 | 574 | 495 | 498 |
| 10 MHz | 65 | 100 | 80 | 120 | 54 | 84 |
| 1 kHz to 2 MHz, uV | 818 | 813 | 887 | 882 | 765 | 760 |

## Misses

No recorded point exceeds -40 dBc.
