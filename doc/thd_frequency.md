<!-- written by make thd-frequency (python3 -m musbiquad.record thd-frequency) from signoff sim of the thd bench; do not edit -->

# THD against frequency

THD of lp in dBc at code 16 with a 1 Vpp tone on in, with the fixture's 2 pF on lp and bp, from the thd bench (`benches/thd.sp`) with its tone set by the `ftone` parameter, run by `signoff sim signoff/musbiquad.toml thd --corner tt,ss_cold,ff_hot --at ftone=100e3,200e3,500e3,1e6 --at vcm=1.8 --samples 0`. The core is simulated from its extraction and the other blocks from their schematics. Each run settles for five periods and takes the FFT over the next five, at 2000 steps a period.

| Tone, kHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 | -51.9 | -50.3 | -53.2 |
| 200 | -48.5 | -47.8 | -48.9 |
| 500 | -39.9 | -40.1 | -40.3 |
| 1000 | -26.5 | -26.5 | -29.5 |
