# musbiquad datasheet

musbiquad is a second-order anti-alias filter for the 3.3 V ADC of a microcontroller on SKY130. It is a 1 MHz Butterworth low-pass with unity passband gain on `lp` and a band-pass on `bp`, and it drives the 2 pF sampling capacitor of the ADC directly. The filter is a balanced current-mode Kerwin-Huelsman-Newcomb loop of two lossless current-mirror integrators with grounded MIM capacitors. A 5-bit code sets the integrators' bias current and so trims f0 against process, supply and temperature. `en` powers the filter down between conversions and wakes it within 5 us.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| in | input | vcm ± 0.5 V | signal, a gate only |
| vcm | input | 1.65 to 2.0 V | common mode, gates only |
| iref | input | 5 uA | reference current, sunk from the pin at all times |
| en | input | 0 / vdd | 1 = active, 0 = powered down |
| code4..code0 | input | 0 / vdd | tuning code, 0 to 31, mid code 16 |
| lp | output | vcm ± 0.5 V | low-pass output, 2 pF load |
| bp | output | vcm ± 0.5 V | band-pass output, 2 pF load |

en and code4..code0 drive NMOS switches whose sources sit near 1 V and an inverter on vdd, so they must be driven from logic on the same vdd rather than from a lower core supply. The levels below are from the pins bench (`benches/tb_pins.sp`, bias_dac alone with its outputs held at their levels in the filter, `signoff sim signoff/musbiquad.toml pins`, schematic) at tt / ss_cold / ff_hot. iref keeps sinking its 5 uA through the reference diode while the filter is powered down, which the supply figures leave out. No pin has ESD protection: a pin that reaches a pad needs the pad's own protection.

| Pin behaviour | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| en level that switches the filter on (pd crosses vdd/2) | 1.52 | 1.37 | 1.68 | V |
| code bit level for half its current | 2.12 | 2.34 | 1.91 | V |
| code bit level for 99 % of its current | 2.31 | 2.50 | 2.13 | V |
| iref pin voltage, powered down, 5 uA | 2.14 | 1.71 | 2.56 | V |
| bias_dac's own current, powered down, less iref | 0.39 | 0.31 | 1.36 | nA |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, vdd | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 85 | C |
| Common mode, vcm | 1.65 | 1.8 | 2.0 | V |
| Input swing about vcm | | | ±0.5 | V |
| Source resistance at in and en | | 1 | | kOhm |
| Capacitance held on lp and bp | 0.1 | 2 | 10 | pF |
| Dc load current that lp or bp sources, within 5 mV | | | 36 | uA |
| Dc load current that lp or bp sinks, within 5 mV | | | 100 | uA |
| Reference current into iref | | 5 | | uA |

The output stage's loops keep at least 45 deg of phase margin with 0.1 pF and with 10 pF held on the pin (ivloop). The dc load limits are the lowest over out at vcm and vcm ± 0.5 V and the three corners (output_stage_drive bench, whose sweep ends at 100 uA), so 100 kOhm to either rail is within them. The vcm range is where THD at 100 kHz and 1 Vpp stays within -40 dBc at all three corners (`make vcm-range`, `doc/vcm_range.md`). Below 1.65 V the input tails and the output follower run out of headroom at ss_cold first.

## Electrical characteristics

Corners are tt (3.3 V, 27 C, typical passives), ss_cold (ss, 3.0 V, -40 C, resistors and capacitors high) and ff_hot (ff, 3.6 V, 85 C, resistors and capacitors low). Min, typ and max are the lowest figure, the tt figure and the highest figure over the three corners. The Source column says what was simulated: "extracted" means the core (integrators, MIM capacitors and summer) from its Magic extraction and vi_stage, bias_dac and iv_output from their schematics with estimated wire loads, and "model" means the Verilog-A model. The Run column names the command: CI is `signoff run signoff/musbiquad.toml` as `.ci/run` runs it, and the make targets run `signoff sim` on the same netlists. Input through 1 kOhm, 2 pF on lp and bp, vcm = 1.8 V, en high, unless stated.

| Parameter | Conditions | Min | Typ | Max | Unit | Run | Source |
|---|---|---|---|---|---|---|---|
| lp f0, untrimmed | code 16 | 0.961 | 0.985 | 1.079 | MHz | CI, ac | extracted |
| lp f0, trimmed | code that trim picks | 0.992 | 1.009 | 1.009 | MHz | CI, trim | extracted |
| lp f0, firmware trim | code that the firmware procedure picks | 0.984 | 1.009 | 1.009 | MHz | CI, firmware_trim | extracted |
| lp f0, firmware trim | the same with an 8 pF ADC, tt only | | 0.960 | | MHz | CI, firmware_trim | extracted |
| lp Q | code 16 | 0.682 | 0.693 | 0.714 | | CI, ac | extracted |
| lp Q over the trim range | codes with f0 from 0.7 to 1.3 MHz | 0.674 | | 0.719 | | CI, trim | extracted |
| lp excess delay | fitted with f0 and Q, code 16 | 56 | 68 | 77 | ns | CI, ac | extracted |
| Passband gain | 10 kHz, code 16 | 0.08 | 0.16 | 0.22 | dB | CI, ac | extracted |
| bp centre | magnitude peak, code 16 | 0.970 | 0.995 | 1.091 | MHz | CI, ac | extracted |
| lp dc level less vcm | code 16 | 4.1 | 10.4 | 17.7 | mV | CI, ac | extracted |
| THD | 100 kHz, 1 Vpp, code 16 | -51.5 | -50.5 | -49.5 | dBc | CI, thd | extracted |
| THD | 100 kHz, 1 Vpp, trimmed code | -52.4 | -51.0 | -48.1 | dBc | CI, trim | extracted |
| Output noise, 1 kHz to 2 MHz | code 16, estimate from .noise | 760 | 813 | 882 | uV rms | make model-records | extracted |
| Output noise density | 100 kHz, code 16 | 738 | 807 | 874 | nV/rtHz | make model-records | extracted |
| Dynamic range, 1 Vpp over noise | code 16 | 52.1 | 52.8 | 53.4 | dB | CI, noise | extracted |
| Dynamic range | trimmed code | 52.6 | 52.6 | 53.1 | dB | CI, trim | extracted |
| Wake-up to 10 mV of final | in = vcm + 0.5 V, from power-down, code 16 | 2.37 | 2.44 | 2.74 | us | CI, wake | extracted |
| Wake-up to 10 mV of final | in = vcm - 0.5 V, from power-down, code 16 | 2.38 | 2.46 | 2.46 | us | CI, wake | extracted |
| Wake-up to 10 mV of final | in = vcm + 0.5 V, from power-down, trimmed code | 2.40 | 2.40 | 2.70 | us | CI, trim | extracted |
| Wake-up to 10 mV of final | in = vcm - 0.5 V, from power-down, trimmed code | 2.32 | 2.43 | 2.54 | us | CI, trim | extracted |
| Overshoot | 50 mV input step | 2.9 | 3.4 | 4.3 | % | CI, step | extracted |
| Supply rejection, vdd to lp | lowest of 1 kHz, 100 kHz, 1 MHz | 29.6 | 33.3 | 37.9 | dB | CI, psrr | extracted |
| Supply current, active | tt, trimmed code (17), less iref | | 260.7 | | uA | CI, supply | extracted |
| Supply current, active | code 0 to 31, less iref | 109 | | 391 | uA | make datasheet, trim | extracted |
| Supply current, powered down | tt, 85 C | | 2.69 | | nA | CI, supply | extracted |
| ADC sampling window to 1 LSB (12 bit) | 2 pF, lp at vcm + 0.5 V, no other capacitance on lp | 106 | 106 | 193 | ns | CI, adc | extracted |
| ADC sampling window to 1 LSB (12 bit) | 2 pF, lp at vcm - 0.5 V, no other capacitance on lp | 83 | 184 | 428 | ns | CI, adc | extracted |
| ADC sampling window to 1 LSB (12 bit) | 8 pF, worse input extreme, no other capacitance on lp | 520 | 526 | 538 | ns | CI, adc | extracted |
| lp overshoot during the ADC recovery | 2 pF, either input extreme | 43 | 45 | 45 | mV | CI, adc | extracted |
| Output stage phase margin | 10 pF held, lowest of both loops and three output levels | 45.3 | 64.1 | 67.5 | deg | CI, ivloop | schematic |
| Output stage phase margin | ADC's 2 pF through 500 Ohm, 0.1 pF held | 48.9 | 66.9 | 69.8 | deg | CI, ivloop | schematic |
| Output stage phase margin | 0.1 pF held alone | 68.3 | 71.6 | 71.6 | deg | CI, ivloop | schematic |
| Output stage THD, 1 Vpp at the pin at 1 MHz | 2 pF / 8 pF held | -26.3 / -17.4 | -23.1 / -15.2 | -20.5 / -13.6 | dBc | CI, output_stage_drive | schematic |
| Model lp f0 against transistors | codes 8, 16 and 31, worst | 0.69 | 0.89 | 0.89 | % | CI, model | model and extracted |

Supply rejection is the worst figure of the part: every corner misses the project's own 40 dB row (ss_cold gives the 29.6 dB minimum), and the row stands in `signoff/pending`. The specification's active supply limit of 300 uA holds at typical at the code that trim picks. The supply current rises by about 9 uA a code, and codes 22 and up (23 and up at ss_cold, 21 and up at ff_hot) draw more than 300 uA (make datasheet, trim).

## Tuning and trim

![f0 and supply current over code](tuning.png)

f0 rises monotonically with the code, from 0.34 to 1.29 MHz at tt (0.38 to 1.41 MHz at ss_cold, 0.36 to 1.25 MHz at ff_hot), because bias_dac sets the integrators' current in proportion to code + 2. Over the codes that trim can pick, f0 follows a power of about 0.45 of code + 2 (the model bench's alpha at the three corners). The supply current follows the code linearly. The curves are from `make datasheet` (trim bench, `build/datasheet/trim/spec/trim/CORNER/tuning_curve.csv`).

The trim bench picks the code whose f0 lies nearest 1 MHz by sweeping all 32 codes, fitting f0 at each, and checking that f0 rises with every code. Firmware trims f0 from the ADC's own conversions of `lp` and `in` with a test tone, because it cannot measure f0 directly. The tone is 2 MHz, an octave above f0, where the response's magnitude moves about twice as fast as f0, carries none of the input and output stages' excess delay (60 to 80 ns) and depends little on Q. The procedure below is simulated end to end by the `firmware_trim` bench (`python3 -m musbiquad.firmware_trim`, in CI at every corner with 2 pF and at tt with 8 pF), through the ADC's 500 Ohm switch and its capacitor, which is reset to 0 V before each conversion, with one fresh transient from power-down for each code it tries.

| Step | Setting |
|---|---|
| Tone on `in` | 2 MHz, 0.5 V amplitude about vcm, with its phase known to the firmware |
| Each code | write the code with en low, set en high, wait 5 us |
| lp conversions of the tone | 4, track time from the table below, sampling instants 1.625 us (3.25 tone periods) apart for a 0.5 us track time and 2.125 us (4.25 periods) for 0.75 us, so that they fall a quarter period apart on the tone |
| Held level | stop the tone at the first trough at least 1 us after the last sampling instant, wait 2 us, then convert `lp` once (track time from the table below) |
| in conversions | first code only, track time 0.25 us (in is driven through 1 kOhm with no kick of an output stage): 4 of the tone after the lp conversions, 1.625 us apart, then 1 at the held level after the held lp conversion |
| Conversions | 5 a code, 10 on the first code |
| Codes tried | 5, or 6 when the top code is reached |

A cosine of the tone's frequency and a mean are fitted to each set of four samples, which gives the amplitudes A_lp and A_in and the means of `lp` and `in`. The passband gain is G = (lp held - lp mean)/(in held - in mean), and the reading is R = (A_lp/A_in)/G, in which the ADC's reference and the tone's amplitude cancel. R rises with code, so the codes are searched by halving for the lowest code with R at or above the target. Of that code and the one below it, the one whose R lies nearer the target on a log scale is kept. The gain division is needed because at ff, 85 C and 3.0 V the passband gain and Q fall over the top codes and the undivided reading stops rising there. The tone is held at a trough because `lp` recovers from the ADC's kick faster at the low end. Trim must be repeated when temperature or supply has moved, since f0 at a fixed code falls as the temperature rises, and moves further over the temperature range than between the three corners: at code 16 it spans 0.961 to 1.079 MHz over the corners but 0.770 to 1.352 MHz over the crossings, and at tt it is 1.188 MHz at -40 C, 3.0 V against 0.985 MHz at 27 C, 3.3 V (`make crossings`, extracted).

The track time and the target depend on the ADC's sampling capacitance and are stated for 2 and 8 pF. The procedure refuses another capacitance. `make firmware-constants` derives both for each capacitance and writes them into `musbiquad/firmware_constants.csv`. The track time is the longest adc window at the three corners, measured with no other capacitance on lp, rounded up to the ADC's 0.25 us step. The target is the geometric middle of what the procedure reads at f0 = 1 MHz over the three corners and the eight crossings, leaving out runs whose reading rises more slowly than f0. The spread is the largest f0 error that the target implies over those runs.

| ADC capacitance | Longest window, three corners, no other capacitance on lp | Track time | Target | Spread | Runs left out |
|---|---|---|---|---|---|
| 2 pF | 428 ns | 0.5 us | 0.2244 | 3.3 % | none |
| 8 pF | 538 ns | 0.75 us | 0.2445 | 7.9 % | none |

With 8 pF the samples of `lp` read up to 17.8 % above the ac ratio at the -40 C crossings, because the pin lags the 2 MHz tone while the 8 pF capacitor is on it, and 4.8 % below it at ss, 85 C, 3.0 V, where the procedure ends at the top code. The target therefore spreads beyond the 5 % that trim must hold. At tt the procedure picks 0.960 MHz with 8 pF. The constants come from `make firmware-constants` on the pin driver at 5 uA.

| Corner | Code, trim bench | f0, MHz | Code, firmware | f0, MHz | Run |
|---|---|---|---|---|---|
| tt | 17 | 1.009 | 17 | 1.009 | CI, trim and firmware_trim |
| ss_cold | 13 | 0.992 | 13 | 0.992 | CI, trim and firmware_trim |
| ff_hot | 18 | 1.006 | 17 | 0.984 | CI, trim and firmware_trim |
| ss, -40 C, 3.0 V, typical passives | 11 | 1.010 | 11 | 1.010 | make crossings |
| ss, -40 C, 3.0 V, passives low | 9 | 1.017 | 8 | 0.971 | make crossings |
| ff, 85 C, 3.0 V, typical passives | 23 | 0.995 | 24 | 1.012 | make crossings |
| ff, 85 C, 3.6 V, passives high | 28 | 0.994 | 31 | 1.034 | make crossings |
| ss, 85 C, 3.0 V, passives high | 31 | 0.989 | 31 | 0.989 | make crossings |
| ff, -40 C, 3.6 V, passives low | 7 | 0.996 | 6 | 0.946 | make crossings |
| ff, -40 C, 3.0 V, passives low | 8 | 0.992 | 8 | 0.992 | make crossings |
| tt, -40 C, 3.0 V, typical passives | 10 | 0.983 | 10 | 0.983 | make crossings |

## Untrimmed offset and gain over mismatch

Over 30 mismatch samples at tt, with fixed seeds, at code 16 (`make mismatch`, `doc/mismatch.md`, extracted):

| Figure | Mean | Sigma | Lowest | Highest | Unit |
|---|---|---|---|---|---|
| lp dc level less vcm | 26.4 | 42.5 | -59.6 | 107.8 | mV |
| Passband gain at 10 kHz | 0.16 | 0.086 | 0.00 | 0.33 | dB |
| lp f0 | 0.985 | 0.0148 | 0.943 | 1.005 | MHz |
| lp Q | 0.693 | 0.013 | 0.670 | 0.725 | |

The offset is the class-A currents' mismatch reaching lp through R_O, so it is large against the 0.8 mV LSB of a 12-bit ADC and should be calibrated out by the firmware (convert lp with in held at vcm). The passband gain error at the three corners without mismatch is 0.16, 0.22 and 0.08 dB (CI, ac).

## Distortion over frequency

![THD of lp against the tone's frequency at the three corners](thd_frequency.png)

THD of lp with a 1 Vpp tone on in and 2 pF on lp and bp rises with the tone's frequency (`make thd-frequency`, `doc/thd_frequency.md`, thd bench, extracted core):

| Tone | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| 100 kHz | -50.5 | -49.5 | -51.5 | dBc |
| 200 kHz | -45.9 | -45.8 | -46.0 | dBc |
| 500 kHz | -36.2 | -36.4 | -36.0 | dBc |
| 1 MHz | -30.0 | -26.2 | -30.5 | dBc |

The specification states THD at 100 kHz only. Above it THD is set by the output stage's transimpedance loop, whose gate slews at 2.6 V/us where 1 Vpp at 1 MHz needs 3.14 V/us. The output stage alone with 1 Vpp at its pin at 1 MHz is at -23.1 / -20.5 / -26.3 dBc with 2 pF held and -15.2 / -17.4 / -13.6 dBc with 8 pF held (output_stage_drive bench), against the project's own -50 and -46 dBc rows, which stand in `signoff/pending`.

## Frequency response

![lp and bp magnitude and phase at code 16](bode.png)

The Bode plots are the ac bench at code 16 at the three corners (`make datasheet`, extracted). Above f0 the output stages add their own roll-off, so lp is at -29 to -33 dB at 5 MHz and at or below -44.8 dB from 10 MHz at every corner. bp shows a shoulder near 10 MHz from the output stage's closed loop, at -19.6 dB at 10 MHz at ss_cold.

## Wake-up

![lp after the en edge, both input extremes](wake.png)

en rises at 1 us from the powered-down state. Powered down, lp is high-impedance and sits at 0.0 to 0.9 V, where its leakage leaves it, and the integrators' capacitor nodes sit at vss. On the edge, followers in bias_dac pull each capacitor node up to about where an integrator diode carries 0.5 uA, a tenth of the lowest bias that trim picks, so that the loop starts near its operating point even at the low codes that trim picks when cold. With either input the output first runs to vdd for about 0.3 us as the output stage wakes ahead of the core, and with the input at vcm + 0.5 V it overshoots again as the core's current starts (to 3.4 V at ff_hot). At code 16 it settles within 10 mV in 2.37 to 2.74 us over both input extremes (`make datasheet`, wake bench, extracted), and at the code that trim picks in 2.32 to 2.70 us (CI, trim). Over the crossings the longest is 3.62 us, at ff, -40 C, 3.6 V with low passives, where trim picks code 7 (`make crossings`). With the input at vcm + 0.5 V the whole filter can settle well after its core alone (3.01 against 2.19 us at ss, -40 C, 3.0 V with low passives, `make crossings`), because the core's overshoot drives lp into vdd and the output stage's loop must recover from it.

## Noise

![output noise density at lp](noise.png)

The output noise density at lp at code 16 is shown for the transistors (.noise of the whole filter, from the model bench) and the model, at the three corners (`make model-records`, `doc/model_records.md`). Below about 50 kHz 1/f noise dominates. From 100 kHz to f0 the density is nearly flat at about 807 nV/rtHz (tt), and above f0 it falls to about 100 nV/rtHz at 10 MHz. ngspice has no noise in transient, so every noise figure is an estimate from .noise.

## Driving an ADC

lp and bp drive the ADC's sampling capacitor directly. Each output stage closes its transimpedance loop through a small replica follower, so lp's level is set without the pin's load. The pin is driven by a PMOS follower on the replica's gate at six times its size and current, and a local shunt loop holds that follower's current at 3 uA whatever the pin's load draws: the follower's drain current, through a cascode, is compared with a fixed sink, and the difference moves an NMOS shunt on the pin and, through a floating class-AB control, a PMOS pull-up. Both follow the load smoothly in either direction, with no device switched on or off, so lp stays at the loop's level for any load within the driver's limits. When the ADC's switch connects a discharged capacitor, lp collapses by charge sharing within a nanosecond, and the pull-up, turned on early by a small capacitor from the pin, recharges it with milliamperes. The loop sees the kick only through the follower's capacitance to its gate, so it does not wind up.

The ADC bench connects a capacitor (2 pF unless its `cadc` parameter is set), reset to 0 V before each sample, to lp through a 500 Ohm switch, and takes two samples 2 us apart with the input held at vcm ± 0.5 V (`benches/adc.sp`). The bench takes the fixture's 2 pF off lp, so the ADC's capacitor is the only capacitance on lp and every window in this section holds only for that load. Capacitance held on lp beside the ADC's own lengthens the window: with 2 pF also held, the window fails the 250 ns row and can exceed the 0.5 us track time. The project's benches do not run that load, so no figure is given for it. The window is the time from the switch closing until the capacitor stays within 1 LSB (vdd/4096) of lp's undisturbed level. The bench runs at a 0.5 ns maximum step and repeats the first sample of each side at 0.25 ns. The window and the overshoot move by at most 0.32 and 0.15 % between the two.

| Figure | Input | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Window to 1 LSB of 12 bits, no other capacitance on lp | vcm + 0.5 V | 106 | 147 | 193 | ns |
| Window to 1 LSB of 12 bits, no other capacitance on lp | vcm - 0.5 V | 184 | 83 | 428 | ns |
| Peak of lp above its level during the recovery | either | 45 | 44 | 43 | mV |

With lp at vcm - 0.5 V at ff_hot the window is 428 ns, which misses the project's own 250 ns row and stands in `signoff/pending`. The pin is back within a few millivolts in about 50 ns, and the rest is a tail from the capacitor that sets the shunt loop's dominant pole at drive, which takes charge while the kick cuts the follower off and gives it back with its own time constant. An ADC with 2 pF that samples lp, with no other capacitance on lp, must therefore hold its sampling window open for 0.5 us, as the firmware trim does. The figures are from `make adc-capacitance` (adc bench, extracted core). The stage alone keeps at least 45 deg of phase margin with 0.1 pF and with 10 pF held on the pin and with the ADC behind its switch (`ivloop`).

![lp and the sampling capacitor after the switch closes, both input extremes](adc.png)

The window grows with the ADC's sampling capacitance. The table is from `make adc-capacitance` (`doc/adc_capacitance.md`, adc bench, extracted core), with lp at vcm + 0.5 V / vcm - 0.5 V and no other capacitance on lp.

| Capacitance | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| 1 pF | 103 / 163 | 81 / 80 | 193 / 352 | ns |
| 2 pF | 106 / 184 | 147 / 83 | 193 / 428 | ns |
| 5 pF | 406 / 250 | 406 / 362 | 374 / 398 | ns |
| 8 pF | 526 / 494 | 520 / 495 | 538 / 514 | ns |

With 8 pF, as a common microcontroller ADC samples, lp needs up to 538 ns, which misses the project's own 250 ns row at 8 pF at every corner. The firmware trim states its track time per capacitance (0.5 us for 2 pF, 0.75 us for 8 pF) in `musbiquad/firmware_constants.csv`. The overshoot stays between 29 and 59 mV from 1 to 8 pF.

![ADC window against the sampling capacitance at the three corners, both input extremes](adc_capacitance.png)

## Verilog-A model

`model/musbiquad.va` is a behavioural model of the whole filter for OpenVAF, with the pins of `ip/musbiquad.sp`. It is compiled by `make model` into `build/model/musbiquad.osdi` and loaded by ngspice through `[spice] osdi`. It is continuous in time and contains:

- the KHN state equations, tau1 dy2/dt = k_core u - y2 - y1 and tau2 dy1/dt = y2, so that w0 = 1/sqrt(tau1 tau2) and Q = sqrt(tau1/tau2);
- the code, read smoothly from code4..code0, which divides both time constants by ((code + 2)/18)^alpha;
- the input stage as gm_in (vd + a2 vd² + a3 vd³);
- the excess delay of the input stage with the core, t_core at code 16, as a first-order all-pass ahead of the loop that scales with the loop's time constants;
- the output stage's loop as r_out with a zero tau_out_zero and a pole pair (loop_a1, loop_a2) from the target to the replica level, slewing at slew_rate, with an offset vos;
- the pin driver outside that loop, which drives the pin towards the replica level through an impedance (r_dc + r_follow s tau_shunt)/(1 + s tau_shunt) with the pin's own capacitance c_pin, as a class-AB pair delivers i_class sinh(drive/i_class) (i_class set at each output level), between the pull-up's limit i_pull (1 - exp(-(vdd - pull_headroom - v)/pull_knee)) and the shunt's k_sink d²/(1 + d/v_sink_sat) with d = v - v_sink;
- the ADC's kick on the loop, a share kick_share of the pin's step coupled onto the loop's gate through the pin follower;
- a vdd term on lp per volt of vdd away from vdd_ref, a lead-lag (1 + tau_zero s)/(1 + tau_pole s) ahead of a biquadratic (b0 + b1 s + b2 s²)/(1 + a1 s + a2 s²);
- input-referred white and 1/f noise (vn_white, vn_flicker) and a white floor at lp (vn_out);
- wake-up as a smooth bias state b with time constant tau_wake, driven by en, which wakes the output stage, and a smooth turn-on of the loop core_delay after the en edge, with the pin open (1 GOhm to v_off, the stage's own powered-down level) while powered down;
- the supply current, active and powered down, and a resistor on iref.

The model bench (`python3 -m musbiquad.model`, in CI at every corner) derives every parameter afresh from block runs at code 16. tau1, tau2 and t_core come from a fit to the closed core (integrators with the summer, with bias_dac) driven through vi_stage at in, and alpha from the same run at code 24. gm_in and its polynomial come from a dc sweep of vi_stage with its outputs held where the core holds them, and k_core is the closed core's dc gain over gm_in. The core is driven at in rather than by a test current because vi_stage's outputs carry a common-mode share that the core's unequal halves turn into lp, which lowers f0 by 1.5 to 3 %. The output stage is run with bias_dac and with its input loaded by the closed core's measured lp output admittance: r_out, vos, tau_out_zero and the pole pair are fitted from 0.1 to 2 MHz after the follower's pole with 2 pF is taken out, the pin's impedance is fitted from 1 kHz to 0.5 MHz with the 2 pF load and c_pin (from the powered-down pin) taken out, slew_rate is lp's steepest slope for a step of input current, and the limits come from sweeps with lp forced. kick_share is the gate's fall over the pin's in the first 20 ns of the stage's own kick runs, and i_class at each level is bisected until the model's window on the stage alone is within 5 % of the stage's own. The vdd term is fitted from 1 kHz to 2 MHz, with its poles kept below 20 MHz, to the closed core's supply current through the stage's transimpedance, and the stage's own supply response is a current g_supply + s c_supply per volt of vdd into the pin, fitted from 0.3 to 2 MHz. The noise terms are fitted to the whole filter's .noise. tau_wake is set so that the model wakes, with the input at vcm, as late as the output stage alone at rest, and core_delay so that the model's core current settles, summed over the two input extremes, as late as the closed core's in its own wake-up runs. The bench then runs the whole filter's adc, psrr and wake benches on the transistors and on the model and compares their ADC windows, their supply rejection at 1 MHz and their wake-up times.

| Figure at code 16 | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| lp f0, model, MHz | 0.980 | 1.072 | 0.958 | model |
| lp f0, transistors, MHz | 0.985 | 1.079 | 0.961 | extracted |
| f0 error, codes 8 / 16 / 31, % | 0.12 / 0.49 / 0.89 | 0.61 / 0.67 / 0.69 | 0.11 / 0.33 / 0.77 | model and extracted |
| Q, model / transistors | 0.699 / 0.693 | 0.688 / 0.681 | 0.723 / 0.715 | model and extracted |
| Passband gain, model / transistors, dB | 0.04 / 0.08 | 0.08 / 0.14 | -0.04 / 0.01 | model and extracted |
| ADC window at vcm + 0.5 V, model / transistors, ns | 128 / 106 | 145 / 147 | 200 / 193 | model and extracted |
| ADC window at vcm - 0.5 V, model / transistors, ns | 185 / 184 | 82 / 83 | 421 / 428 | model and extracted |
| Supply rejection at 1 MHz, model / transistors, dB | 33.28 / 33.29 | 29.79 / 29.62 | 37.85 / 37.88 | model and extracted |
| THD, 100 kHz, 1 Vpp, model, dBc | -54.6 | -50.0 | -56.9 | model |
| Dynamic range, model, dB | 52.7 | 52.0 | 53.3 | model |
| Wake-up, in = vcm + 0.5 V, model / transistors, us | 2.52 / 2.44 | 2.47 / 2.37 | 2.43 / 2.74 | model and extracted |
| Wake-up, in = vcm - 0.5 V, model / transistors, us | 2.53 / 2.46 | 2.46 / 2.40 | 2.44 / 2.38 | model and extracted |

These are from `make model-records` (the model bench at the three corners, on the pin driver at 5 uA). The specification's 3 % on f0 is met at every corner and code checked, with 0.89 % at code 31 at tt the worst. The model's ADC windows, supply rejection and wake-up meet their own rows (within 25 %, 3 dB and 25 %). At tt the output stage alone recovers from the kick at vcm + 0.5 V in 108 ns, faster than the model can at the lowest class-AB current that it simulates cleanly (1.5 uA), so the model's window there is 20 % long. At ff, 85 C, 3.0 V the same floor makes it 27 % long, beyond its own 25 % row (`make crossings`). The model's only nonlinearity is the input stage's, so its THD is lower than the transistors', which include the core's own distortion. With the input at vcm + 0.5 V its wake-up is within -11.3 to +3.9 % of the whole filter's at the three corners, but 23.3 to 25.3 % short at the -40 C crossings with fast transistors or low passives, where the whole filter's lp runs into vdd for a while as the core's current overshoots (`make crossings`). The model's does not, and at ss, -40 C, 3.0 V with low passives it misses its own 25 % row, which stands in `signoff/pending`. `doc/model_records.md` holds THD over amplitude (0.2 to 1.4 Vpp) and frequency (10 to 500 kHz) and the noise density from the model, from the same run.

## Area

| Block | Area, um² | How obtained |
|---|---|---|
| core (integrators, 24 MIM units, summer) | 62,096 | drawn, from `signoff run signoff/core.toml` |
| vi_stage, bias_dac, two iv_output | about 19,000 | estimate, four times the sum of gate, resistor and capacitor areas in the schematics (4,810 um²) |
| Whole filter | about 81,000 | sum |

Area is reported without a limit.

## What is not covered

- vi_stage, bias_dac and the two iv_output stages are not drawn. They are simulated from their schematics with estimated wire loads, and their area is an estimate.
- Supply rejection misses the project's own 40 dB row at every corner and is pending.
- The output stage alone misses its own 1 MHz distortion rows (-20.5 dBc against -50 dBc with 2 pF held, -13.6 dBc against -46 dBc with 8 pF), and both are pending.
- The ADC window with lp at vcm - 0.5 V misses the project's own 250 ns row at ff_hot (428 ns), and the window with 8 pF misses it at every corner (520 to 538 ns). Both are pending. The window also misses its 110 ns stretch row, and wake-up its 2 us stretch row.
- The pin sources at least 36 uA and sinks at least 100 uA within 5 mV of its unloaded level (output_stage_drive bench, the lowest over out at vcm and vcm ± 0.5 V and the three corners). A larger dc load was not characterised.
- With 8 pF the firmware trim's target spreads by 7.9 % over the corners and crossings, and CI checks it at tt only.
- At ss, 85 C, 3.0 V with high passives trim needs the top code (31, 0.989 MHz, `make crossings`), so that crossing leaves no code to spare.
- At ff, -40 C with low passives f0 at code 16 exceeds the 1.3 MHz row (1.352 MHz at 3.6 V, 1.311 MHz at 3.0 V; three attempts with a bias reference that rises with temperature met it but lowered the dynamic range at the trimmed code at ff, 85 C, 3.6 V below 50 dB, `doc/design-notes.md`), the firmware trim picks 0.946 MHz at 3.6 V, and with 10 pF held the pin driver's shunt loop keeps 27.6 to 42.9 deg against 45 deg at the three -40 C crossings with fast and typical transistors (`make crossings`). All stand in `signoff/pending`.
- At ff, 85 C, 3.0 V the model's ADC window at vcm + 0.5 V is 27 % longer than the whole filter's, against the model's own 25 % row (`make crossings`), and it stands in `signoff/pending`.
- The plots and the records named in this datasheet come from this design, with the core's 16/6 PMOS mirrors and 18.9 um MIM units and bias_dac's wake-up precharge: the signoff sim, record and `doc/figures.py` commands of `make datasheet` and `make vcm-range` were run from a script, some at other -j settings, which change no figure.
- Q over the supply range at a fixed temperature was not run.
- The model's THD covers the input stage only, and with the input at vcm + 0.5 V its wake-up is up to 25.3 % short of the transistors' at the crossings.
- Noise is an estimate from .noise.
