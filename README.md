# musbiquad

musbiquad is a tunable second-order anti-alias filter for the 3.3 V analog domain of a microcontroller on SKY130. It is a 1 MHz Butterworth low-pass with unity passband gain and a band-pass output on a second pin, and it drives the 2 pF sampling capacitor of the ADC directly. An `en` pin powers it down between ADC bursts and wakes it within 5 us. A 5-bit code trims f0 against process, supply and temperature.

The filter is a current-mode Kerwin-Huelsman-Newcomb loop of two lossless integrators, each built from complementary current mirrors with a grounded capacitor (Current-Mode KHN-Equivalent Biquad Filter using Current-Mirror, Mathematical Analysis, equations (2) to (4), (13) and (14)). Two such loops are driven in antiphase, and lp and bp are taken as their differences, so even-order distortion and the class-A bias cancel at the outputs.

```
             +i                 half a                    lp_a, bp_a
 in  --> vi_stage ----> sum x1a > int1 > int2 x2a ------+
 vcm -->  (R_S)   ----> sum x1b > int1 > int2 x2b ------+--> summer: a - b --> iv_output --> lp
             -i                 half b                  |                     iv_output --> bp
                                                   lp_b, bp_b
 iref, en, code[4:0] --> bias_dac --> I_B(code) to the four integrators, fixed biases, pd/pdb, wake-up precharge
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| in | input | vcm ± 0.5 V | signal, a gate only |
| vcm | input | 1.65 to 2.0 V, 1.8 V nominal | common mode, gates only |
| iref | input | 5 uA | reference current, sunk from the pin at all times |
| en | input | 0 / vdd | 1 = active, 0 = powered down |
| code4..code0 | input | 0 / vdd | tuning code, mid code 16 = 10000 |
| lp, bp | output | vcm ± 0.5 V | low-pass and band-pass, 2 pF load each, high-impedance when powered down |

## Results

Every figure below comes from `signoff run signoff/musbiquad.toml`, run whole by `.ci/run` on a clean clone. The core (the four integrators with their MIM capacitors and the summer) is simulated from its Magic extraction (capacitance), the other blocks (vi_stage, bias_dac, iv_output) from their schematics with estimated wire loads between blocks. Each bench drives `in` through 1 kOhm and loads lp and bp with 2 pF. The adc bench takes the 2 pF off lp and switches its sampling capacitor (`cadc`, 2 pF unless a row sets it) onto lp through 500 Ohm at a 0.5 ns maximum step, and checks that the window and the overshoot of its first sample move by under 2 % at half that step. Its windows therefore hold with no other capacitance on lp: capacitance held beside the ADC's lengthens them, and with 2 pF also held the window fails the 250 ns row and can exceed the firmware trim's 0.5 us track time (a load that the benches do not run). Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, res and cap high), ff_hot (ff, 3.6 V, 85 C, res and cap low).

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| Low-pass f0 at code 16, untrimmed | 0.7 to 1.3 MHz | 0.985 | 1.079 | 0.961 | ac | extracted core |
| Low-pass f0 after trim | 0.95 to 1.05 MHz | 1.009 | 0.992 | 1.006 | trim | extracted core |
| Low-pass Q at the trimmed code | 0.601 to 0.813 | 0.694 | 0.680 | 0.714 | trim | extracted core |
| Low-pass f0 at the code that the firmware procedure picks from ADC samples | 0.95 to 1.05 MHz | 1.009 | 0.992 | 0.984 | firmware_trim | extracted core |
| The same with an 8 pF ADC | 0.95 to 1.05 MHz | 0.960 | | | firmware_trim | extracted core |
| Change of the firmware's reading at half the tone transient's 10 ns step | ≤ 2 % | 0.06 | 0.01 | 0.36 | firmware_trim | extracted core |
| Supply current at the firmware procedure's code | ≤ 300 uA | 260.7 | | | firmware_trim | extracted core |
| Low-pass Q at code 16 | 0.601 to 0.813 | 0.693 | 0.682 | 0.714 | ac | extracted core |
| Q of each half alone, code 16 (a / b) | 0.601 to 0.813 | 0.666 / 0.688 | 0.656 / 0.676 | 0.686 / 0.708 | halves | extracted core |
| Q over the codes that trim can use | 0.601 to 0.813 | 0.689 to 0.695 | 0.674 to 0.684 | 0.711 to 0.719 | trim | extracted core |
| Passband gain at 10 kHz | ±1 dB | 0.16 | 0.22 | 0.08 | ac | extracted core |
| lp dc level less vcm | ±50 mV | 10.4 | 17.7 | 4.1 | ac | extracted core |
| THD, 100 kHz, 1 Vpp, code 16 | ≤ -40 dBc | -50.5 | -49.5 | -51.5 | thd | extracted core |
| THD at the trimmed code | ≤ -40 dBc | -51.0 | -48.1 | -52.4 | trim | extracted core |
| THD at vcm = 1.65 V / 2.0 V | ≤ -40 dBc |  | -41.5 / -43.3 |  | thd | extracted core |
| Dynamic range, 1 kHz to 2 MHz (estimate from .noise), code 16 | ≥ 50 dB | 52.8 | 52.1 | 53.4 | noise | extracted core |
| Dynamic range at the trimmed code | ≥ 50 dB | 52.6 | 52.7 | 53.1 | trim | extracted core |
| Wake-up to 10 mV from power-down, input at vcm + 0.5 V / vcm - 0.5 V, code 16 | ≤ 5 us | 2.44 / 2.46 | 2.37 / 2.40 | 2.74 / 2.38 | wake | extracted core |
| Wake-up as above at the trimmed code | ≤ 5 us | 2.40 / 2.43 | 2.54 / 2.54 | 2.70 / 2.32 | trim | extracted core |
| Overshoot, 50 mV step | ≤ 10 % | 3.4 | 2.9 | 4.3 | step | extracted core |
| Supply rejection, vdd to lp, lowest of 1 kHz, 100 kHz, 1 MHz | ≥ 40 dB | 33.3 | 29.6 | 37.9 | psrr | extracted core |
| Supply current, active, at the trimmed code | ≤ 300 uA | 260.7 |  |  | supply | extracted core |
| Supply current, powered down, 85 C | ≤ 100 nA | 2.69 |  |  | supply | extracted core |
| Output stage phase margin, lowest of both loops and three levels: 10 pF held / adc capacitor through its switch / 0.1 pF alone | ≥ 45 deg | 64.1 / 66.9 / 71.6 | 45.3 / 48.9 / 68.3 | 67.5 / 69.8 / 71.4 | ivloop | schematic |
| Output stage supply, one instance | ≤ 25 uA | 21.6 | 21.1 | 22.1 | output_stage | schematic |
| Output stage floor (follower gate at 0.1 V) | ≤ 1.2 V | 1.007 | 1.195 | 0.837 | output_stage | schematic |
| Output stage THD alone, 100 kHz | ≤ -55 dBc | -67.8 | -57.8 | -65.8 | output_stage | schematic |
| Output stage THD alone, 1 Vpp at the pin at 1 MHz, 2 pF / 8 pF held | ≤ -50 / -46 dBc | -23.1 / -15.2 | -20.5 / -17.4 | -26.3 / -13.6 | output_stage_drive | schematic |
| Pin with 100 kOhm to vss or vdd: peak to peak / shift from unloaded | ≤ 1 / 5 mV | 0 / 0.85 | 0 / 0.55 | 0 / 1.42 | output_stage | schematic |
| ADC window to 1 LSB of 12 bits, 2 pF reset to 0 V, no other capacitance on lp, lp at vcm + 0.5 V / vcm - 0.5 V | ≤ 250 ns | 106 / 184 | 147 / 83 | 193 / 428 | adc | extracted core |
| The same with 8 pF, no other capacitance on lp, worse of the two | ≤ 250 ns | 526 | 520 | 538 | adc | extracted core |
| lp overshoot while it recovers from the ADC's kick | ≤ 300 mV | 45 | 44 | 43 | adc | extracted core |
| Change of the window / overshoot when the adc bench's 0.5 ns step is halved | ≤ 2 % | 0.20 / 0.14 | 0.26 / 0.08 | 0.32 / 0.15 | adc | extracted core |
| Core cascodes, largest copy drain less its diode | ≤ 100 mV | 36 | 88 | 45 | cascode | extracted core |
| Input stage current per volt against 1/(R_S + 2/gm) | ±5 % | -1.4 | -2.7 | -0.3 | vi | schematic |
| Input stage gm·R_S | ≥ 10 | 24.2 | 33.3 | 18.3 | vi | schematic |
| Input stage THD, 100 kHz, 1 Vpp | ≤ -55 dBc | -62.5 | -61.5 | -59.8 | vi | schematic |
| Input stage lowest Vds over vcm ± 0.5 V | ≥ 0.15 V | 0.60 | 0.27 | 0.92 | vi | schematic |
| bias_dac I_B at code 16 | 9.7 to 10.7 uA | 10.16 | 10.08 | 10.22 | bias_dac | schematic |
| bias_dac smallest step over 32 codes | ≥ 100 nA | 558 | 554 | 559 | bias_dac | schematic |

Over 10 mismatch samples at tt (fixed seeds), on the extracted core: Q at code 16 spans 0.670 to 0.699, f0 spans 0.943 to 1.002 MHz, lp sits -59.6 to 79.0 mV from vcm (own row ±100 mV), and the supply current at each sample's trimmed code spans 251.9 to 264.0 uA. THD over 10 samples at ss_cold spans -50.1 to -46.9 dBc. Over 30 samples (`make mismatch`) lp sits -59.6 to 107.8 mV from vcm with a sigma of 42.5 mV: one sample in 30 lies beyond the ±100 mV that the 10-sample row holds, so that row's margin is thin. The stretch rows are missed: wake-up at every corner against 2 us, the ADC window at every corner against 110 ns, THD at 100 kHz at ss_cold against -50 dBc, offset against ±50 mV and dynamic range at the trimmed code at tt and ss_cold against 53 dB. Five rows stand in `signoff/pending` at the sign-off corners: supply rejection (40 dB), the output stage's own 1 MHz distortion with 2 pF and 8 pF held, the ADC window with lp at vcm - 0.5 V at ff_hot, and the window with 8 pF at every corner. The pin driver's attempts on the last four are in `doc/design-notes.md`.

The drawn core passes `signoff run signoff/core.toml` (kind analog): zero DRC errors, an LVS match, C2 over C1 of each half from the extraction within 1.8 to 2.05 at the three corners, and the planted layout fault `c2a_unit_on_x1a` (one of half a's C2 units wired to x1a) caught by that row. The planted circuit fault `int2_cap_as_c1` (half a's int2 capacitor built from c1's four units, in the schematic and the layout) is caught by the half-a Q row. `doc/core_layout.png` shows the core.

`make crossings` runs every row at the eight pairings that the sign-off corners leave out: ss at -40 C and 3.0 V with typical and with low passives, ff at 85 C with typical passives at 3.0 V and with high passives at 3.6 V, ss at 85 C and 3.0 V with high passives, ff at -40 C with low passives at 3.6 V and at 3.0 V, and tt at -40 C and 3.0 V. Its last run, of this design, is recorded in `doc/crossings.md`, with the same netlists as above (38 min on 8 cores). Apart from the five pending rows (supply rejection, the output stage's 1 MHz distortion, the ADC window with lp at vcm - 0.5 V, which also misses at both ff, 85 C crossings (306 and 440 ns) and at ss, 85 C (538 ns), and the window with 8 pF), the crossings miss these rows, each of which stands in `signoff/pending`: the model's ADC window at vcm + 0.5 V at ff, 85 C, 3.0 V (+26.8 % against 25 %); the model's wake-up at vcm + 0.5 V at ss, -40 C with low passives (-25.3 % against 25 %); f0 at code 16 at ff, -40 C (1.352 MHz at 3.6 V and 1.311 MHz at 3.0 V against 1.3 MHz); the firmware trim at ff, -40 C, 3.6 V (code 6, 0.946 MHz); and the pin driver's shunt loop with 10 pF held at the three -40 C crossings with fast and typical transistors (27.6 to 42.9 deg against 45 deg). Wake-up at the code that trim picks takes 2.23 to 3.62 us over the sign-off corners and crossings. At ss, 85 C, 3.0 V trim picks code 31 at 0.989 MHz with Q 0.674, and at ff, -40 C, 3.6 V code 7 at 0.996 MHz with Q 0.751, the two ends of the tuning range; at ss, -40 C with low passives it picks code 9 with THD at -40.9 dBc, and at ff, -40 C, 3.0 V code 8 with THD at -40.1 dBc. The model's f0 lies within 0.57 to 1.04 % over all eleven corners. `make vcm-range` records THD over vcm at the three corners in `doc/vcm_range.md`, which sets the stated vcm range of 1.65 to 2.0 V. Neither is part of CI.

The Verilog-A model (`model/musbiquad.va`) is compiled by OpenVAF and checked by the model bench at every corner in CI. The bench derives each parameter afresh from block runs at code 16 (tau1, tau2 and the core's gain from the closed core driven through vi_stage at in, the input polynomial from vi_stage, the transresistance, its poles, the pin driver's impedance, its class-AB limits and its recovery from the ADC's kick from iv_output, the supply term from the closed core and iv_output, the noise from the whole filter's .noise, wake-up from the core's and the output stage's own wake-up runs), runs the model, and compares its lp f0 with the whole filter's at codes 8, 16 and 31, and its ADC windows, supply rejection and wake-up with the whole filter's benches:

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| Model lp f0 against transistors, worst of codes 8, 16, 31 | ≤ 3 % | 0.89 | 0.69 | 0.77 | model | model and extracted core |
| Model passband gain, code 16 | ±1 dB | 0.04 | 0.08 | -0.04 | model | model |
| Model Q, code 16 | 0.601 to 0.813 | 0.699 | 0.688 | 0.723 | model | model |
| Model ADC window against transistors, lp at vcm + 0.5 V / vcm - 0.5 V | ±25 % | +20.3 / +0.4 | -1.5 / -1.0 | +3.6 / -1.6 | model | model and extracted core |
| Model supply rejection at 1 MHz less the transistors' | ±3 dB | -0.01 | +0.18 | -0.03 | model | model and extracted core |
| Model wake-up against transistors, in at vcm + 0.5 V / vcm - 0.5 V | ±25 % | +3.2 / +2.6 | +3.9 / +2.5 | -11.3 / +2.4 | model | model and extracted core |

The planted circuit fault `summer_ratio` (half a's -io1 copy 1.3 times too wide, in the schematic and the layout) is caught by the model's gain, which falls below the -1 dB row at the three corners because half a's dc gain falls to 1/1.3. The ADC bench (`benches/adc.sp`) measures the sampling window that lp needs to settle within 1 LSB of a 12-bit ADC, and the model bench compares the model's windows and its supply rejection at 1 MHz with the transistors'. `doc/datasheet.md` is the datasheet, with its plots, the trim procedure, the untrimmed offset and gain over 30 mismatch samples and the model's records.

## Tools

The project needs ngspice-45, Magic (the core's layout is drawn from `layout/core.tcl` with the kit's device generators), the SKY130 PDK under `$PDK_ROOT` (sky130A), OpenVAF (the model is compiled from `model/musbiquad.va` by `make model`), Python 3 with numpy, scipy and pytest (matplotlib for `make datasheet` only), and `signoff`, the project's sign-off command, which also runs the DRC, LVS and extraction of the drawn core. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## Set-up

Run the whole filter at the typical corner (the ac bench, with f0, Q, gain and dc level):

    make ac

Pass the tests (the measurement package's pytest cases, then `signoff run` on every configuration in `signoff/`):

    make test

`make BENCH CORNER=ss_cold` runs any bench (ac, halves, trim, firmware_trim, thd, noise, wake, adc, supply, step, psrr, ivloop, bias_dac, output_stage, output_stage_drive, vi, cascode) at one corner. The model bench runs with `signoff sim signoff/musbiquad.toml model --corner tt`, after `make layout model`. `make layout` draws the core into `build/layout/core.mag`, and every bench and `make test` draw it first. Two records are made outside CI: `make crossings` runs `signoff run` on `crossings/musbiquad.toml`, which adds the eight crossings to the sign-off corners, and writes `doc/crossings.md`; `make vcm-range` sweeps THD over vcm at the three corners and writes `doc/vcm_range.md`. `make layout-png` redraws `doc/core_layout.png`. `make firmware-constants` derives the firmware trim's track time and target ratio for each ADC capacitance that the procedure states (2 and 8 pF), since both follow the output stage: for each, it runs the adc bench at the three corners for the track time and then the firmware_trim bench at the corners and crossings for the target, and writes both into `musbiquad/firmware_constants.csv`, which the procedure reads. The datasheet's records are made outside CI too: `make model-records` runs the model bench at the three corners and records THD over amplitude and frequency and the noise spectrum from the model in `doc/model_records.md`; `make mismatch` runs the ac bench over 30 mismatch samples at tt into `doc/mismatch.md`; `make adc-capacitance` runs the adc bench at 1, 2, 5 and 8 pF at the three corners into `doc/adc_capacitance.md` and `.png`; `make thd-frequency` runs the thd bench at 100 kHz, 200 kHz, 500 kHz and 1 MHz at the three corners into `doc/thd_frequency.md` and `.png`; `make datasheet` runs these four, then the trim, ac, wake and adc benches at the three corners, and redraws the plots `doc/tuning.png`, `doc/bode.png`, `doc/wake.png` and `doc/noise.png` with `doc/figures.py`. CI runs `.ci/run`, which installs what it uses, compiles the model and calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a file: vi_stage, bias_dac (typed out by `bias_dac.py`), core (the four integrators with their capacitors and the summer), iv_output, and the top `musbiquad.sp` |
| `model/` | `musbiquad.va`, the Verilog-A model of the whole filter |
| `layout/` | `core.tcl`, the Magic script that draws the core, and `png.py`, which draws its picture |
| `benches/` | ngspice decks: the sign-off benches, `fixture.inc` shared by the whole-filter benches, block testbenches `tb_*.sp`, in `benches/model/` the decks of the model bench and the model records, and in `benches/firmware_trim/` the decks of the firmware trim bench |
| `musbiquad/` | measurement package: raw-file reader, fits and figures, bench post-processing, the trim search, the firmware trim procedure, the model bench and its records, the records of the crossing, vcm and mismatch runs |
| `signoff/` | sign-off configurations (the whole filter, and the drawn core alone), the locked limits and the pending list |
| `crossings/` | the crossing configuration, run by `make crossings` only |
| `tests/` | pytest cases of the measurement package; `tests/cases/` holds inputs the project writes; `tests/faults/` holds the planted faults, patches that signoff applies to a copy |
| `doc/` | datasheet, design review table, design notes, the plots and `figures.py` that draws them, the layout picture, and the records written by `make crossings`, `make vcm-range`, `make mismatch`, `make model-records`, `make adc-capacitance` and `make thd-frequency` |
