# musbiquad

musbiquad is a tunable second-order anti-alias filter for the 3.3 V analog domain of a microcontroller on SKY130. It is a 1 MHz Butterworth low-pass with unity passband gain and a band-pass output on a second pin, and it drives the 2 pF sampling capacitor of the ADC directly. An `en` pin powers it down between ADC bursts and wakes it within 5 us. A 5-bit code trims f0 against process, supply and temperature.

The filter is a current-mode Kerwin-Huelsman-Newcomb loop of two lossless integrators, each built from complementary current mirrors with a grounded capacitor (Current-Mode KHN-Equivalent Biquad Filter using Current-Mirror, Mathematical Analysis, equations (2) to (4), (13) and (14)). Two such loops are driven in antiphase, and lp and bp are taken as their differences, so even-order distortion and the class-A bias cancel at the outputs.

```
             +i                 half a                    lp_a, bp_a
 in  --> vi_stage ----> sum x1a > int1 > int2 x2a ------+
 vcm -->  (R_S)   ----> sum x1b > int1 > int2 x2b ------+--> summer: a - b --> iv_output --> lp
             -i                 half b                  |                     iv_output --> bp
                                                   lp_b, bp_b
 iref, en, code[4:0] --> bias_dac --> I_B(code) to the four integrators, fixed biases, pd/pdb
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| in | input | vcm ± 0.5 V | signal, a gate only |
| vcm | input | 1.8 V | common mode, gates only |
| iref | input | 5 uA | reference current, sunk from the pin at all times |
| en | input | 0 / vdd | 1 = active, 0 = powered down |
| code4..code0 | input | 0 / vdd | tuning code, mid code 16 = 10000 |
| lp, bp | output | vcm ± 0.5 V | low-pass and band-pass, 2 pF load each, high-impedance when powered down |

## Results

Every figure below comes from `signoff run signoff/musbiquad.toml`, run whole by `.ci/run` on a clean clone, simulated on the schematic (every block on transistors, estimated wire loads; no block is drawn yet). Each bench drives `in` through 1 kOhm and loads lp and bp with 2 pF. Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, res and cap high), ff_hot (ff, 3.6 V, 85 C, res and cap low).

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Low-pass f0 at code 16, untrimmed | 0.7 to 1.3 MHz | 0.940 | 1.006 | 0.938 | ac |
| Low-pass f0 after trim | 0.95 to 1.05 MHz | 1.009 (code 19) | 1.005 (code 16) | 1.007 (code 19) | trim |
| Low-pass Q at code 16 | 0.601 to 0.813 | 0.703 | 0.692 | 0.704 | ac |
| Q of each half alone, code 16 (a / b) | 0.601 to 0.813 | 0.671 / 0.705 | 0.651 / 0.683 | 0.688 / 0.722 | halves |
| Q over the codes that trim can use | 0.601 to 0.813 | 0.690 to 0.712 | 0.679 to 0.707 | 0.683 to 0.721 | trim |
| Passband gain at 10 kHz | ±1 dB | 0.21 | 0.20 | 0.10 | ac |
| THD, 100 kHz, 1 Vpp, code 16 | ≤ -40 dBc | -47.8 | -43.3 | -50.7 | thd |
| THD at the trimmed code | ≤ -40 dBc | -47.9 | -43.3 | -51.2 | trim |
| Dynamic range, 1 kHz to 2 MHz (estimate from .noise) | ≥ 50 dB | 51.6 | 51.0 | 52.4 | noise |
| Wake-up to 10 mV, input at vcm + 0.5 V | ≤ 5 us | 2.70 | 3.06 | 2.41 | wake |
| Overshoot, 50 mV step | ≤ 10 % | 3.6 | 3.0 | 3.9 | step |
| Output stage phase margin, lowest of three levels | ≥ 45 deg | 70.1 | 71.4 | 58.4 | ivloop |
| Input stage current per volt against 1/(R_S + 2/gm) | ±5 % | -1.4 | -2.7 | -0.3 | vi |
| Input stage gm·R_S | ≥ 10 | 24.2 | 33.3 | 18.3 | vi |
| Input stage THD, 100 kHz, 1 Vpp | ≤ -55 dBc | -62.5 | -61.5 | -59.8 | vi |
| Input stage lowest Vds over vcm ± 0.5 V | ≥ 0.15 V | 0.60 | 0.27 | 0.92 | vi |
| Supply current, active, code 16 | ≤ 300 uA | 270.1 | | | supply |
| Supply current, powered down, 85 C | ≤ 100 nA | 2.1 | | | supply |
| lp dc level less vcm | ±50 mV | -12.1 | 12.5 | -27.6 | ac |

Over 10 mismatch samples at tt (fixed seeds), Q at code 16 spans 0.666 to 0.745 and f0 spans 0.887 to 0.980 MHz. The stretch rows are missed: THD reaches -43.3 dBc at ss_cold against -50 dBc, and wake-up takes 3.06 us at ss_cold against 2 us. The planted fault `int2_cap_as_c1` (half a's int2 capacitor built from c1's four units) is caught by the half-a Q row, at 0.894 to 0.949 over the three corners. The Verilog-A model, the drawn core, the other planted faults and the datasheet are not built yet; `signoff/pending` lists them, and the row that compares the model with the transistors stands there unmeasured.

`make crossings` runs every bench at four pairings that the sign-off corners leave out: ss at -40 C and 3.0 V with typical and with low passives, and ff at 85 C with typical passives at 3.0 V and with high passives at 3.6 V. Every row is met at all four; the results are in `doc/crossings.txt`, schematic, from its last run. The tightest figures are f0 at code 16 with cold MOS and low passives (1.283 MHz against 1.3 MHz), f0 at code 31 with hot MOS and high passives (0.960 MHz, enough for trim to reach 0.95 MHz), and the dynamic range there (50.6 dB). This run is not part of CI.

## Tools

The project needs ngspice-45, Magic (the core's layout is drawn from `layout/core.tcl` with the kit's device generators), the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off command, which also runs the DRC, LVS and extraction of the drawn core. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## Set-up

Run the whole filter at the typical corner (the ac bench, with f0, Q, gain and dc level):

    make ac

Pass the tests (the measurement package's pytest cases, then `signoff run` on every configuration in `signoff/`):

    make test

`make BENCH CORNER=ss_cold` runs any bench (ac, halves, trim, thd, noise, wake, supply, step, psrr, ivloop, bias_dac, output_stage, vi) at one corner. `make layout` draws the core into `build/layout/core.mag`, and every bench and `make test` draw it first. Two records are made outside CI: `make crossings` runs `signoff run` on `crossings/musbiquad.toml`, which adds the four crossings to the sign-off corners, and writes `doc/crossings.md`; `make vcm-range` sweeps THD over vcm at the three corners and writes `doc/vcm_range.md`. `make layout-png` redraws `doc/core_layout.png`. CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a file: vi_stage, bias_dac (typed out by `bias_dac.py`), core (the four integrators with their capacitors and the summer), iv_output, and the top `musbiquad.sp` |
| `layout/` | `core.tcl`, the Magic script that draws the core, and `png.py`, which draws its picture |
| `benches/` | ngspice decks: the sign-off benches, `fixture.inc` shared by the whole-filter benches, and block testbenches `tb_*.sp` |
| `musbiquad/` | measurement package: raw-file reader, fits and figures, bench post-processing, the trim search, the records of the crossing and vcm runs |
| `signoff/` | sign-off configurations (the whole filter, and the drawn core alone), the locked limits and the pending list |
| `crossings/` | the crossing configuration, run by `make crossings` only |
| `tests/` | pytest cases of the measurement package; `tests/cases/` holds inputs the project writes; `tests/faults/` holds the planted faults, patches that signoff applies to a copy |
| `doc/` | design review table, design notes, the layout picture, and the records written by `make crossings` and `make vcm-range` |
