<!-- written by make thd-frequency (python3 -m musbiquad.record thd-frequency) from signoff sim of the thd bench; do not edit -->

# THD against frequency

THD of lp in dBc at code 16 with a 1 Vpp tone on in, with the fixture's 2 pF on lp and bp, from the thd bench (`benches/thd.sp`) with its tone set by the `ftone` parameter, run by `signoff sim signoff/musbiquad.toml thd --corner tt,ss_cold,ff_hot --at ftone=100e3,200e3,500e3,1e6 --at vcm=1.8 --samples 0`. The core is simulated from its extraction and the other blocks from their schematics. Each run settles for five periods and takes the FFT over the next five, at 2000 steps a period.

| Tone, kHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 | -50.6 | -49.5 | -51.5 |
| 200 | -45.9 | -45.8 | -46.0 |
| 500 | -36.2 | -36.4 | -36.0 |
| 1000 | -30.0 | -26.2 | -30.5 |
