<!-- written by make adc-capacitance (python3 -m musbiquad.record adc-capacitance) from signoff sim of the adc bench; do not edit -->

# ADC window against sampling capacitance

The adc bench (`benches/adc.sp`) with the sampling capacitor set by its `cadc` parameter, run by `signoff sim signoff/musbiquad.toml adc --corner tt,ss_cold,ff_hot --at cadc=1e-12,2e-12,5e-12,8e-12 --samples 0`, with the core simulated from its extraction and the other blocks from their schematics. The window runs from the switch closing until the capacitor, reset to 0 V, stays within 1 LSB of 12 bits of lp's undisturbed level, with lp at vcm + 0.5 V / vcm - 0.5 V. The switch is 500 Ohm.

| Capacitance, pF | Window at tt, ns | Window at ss_cold, ns | Window at ff_hot, ns | Overshoot, mV (tt / ss_cold / ff_hot) |
|---|---|---|---|---|
| 1 | 103 / 163 | 81 / 80 | 193 / 352 | 34 / 35 / 29 |
| 2 | 106 / 184 | 147 / 83 | 193 / 428 | 45 / 44 / 43 |
| 5 | 406 / 250 | 406 / 362 | 374 / 398 | 57 / 55 / 57 |
| 8 | 526 / 494 | 520 / 495 | 538 / 514 | 57 / 56 / 59 |
