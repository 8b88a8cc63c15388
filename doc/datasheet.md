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
| bias_dac's own current, powered down, less iref | 0.37 | 0.29 | 1.34 | nA |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, vdd | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 85 | C |
| Common mode, vcm | 1.65 | 1.8 | 2.0 | V |
| Input swing about vcm | | | ±0.5 | V |
| Source resistance at in and en | | 1 | | kOhm |
| Load on lp and bp | | 2 | | pF |
| Reference current into iref | | 5 | | uA |

The vcm range is where THD at 100 kHz and 1 Vpp stays within -40 dBc at all three corners (`make vcm-range`, `doc/vcm_range.md`). Below 1.65 V the input tails and the output follower run out of headroom at ss_cold first.

## Electrical characteristics

Corners are tt (3.3 V, 27 C, typical passives), ss_cold (ss, 3.0 V, -40 C, resistors and capacitors high) and ff_hot (ff, 3.6 V, 85 C, resistors and capacitors low). Min, typ and max are the lowest figure, the tt figure and the highest figure over the three corners. The Source column says what was simulated: "extracted" means the core (integrators, MIM capacitors and summer) from its Magic extraction and vi_stage, bias_dac and iv_output from their schematics with estimated wire loads, and "model" means the Verilog-A model. The Run column names the command: CI is `signoff run signoff/musbiquad.toml` as `.ci/run` runs it, and the make targets run `signoff sim` on the same netlists. Input through 1 kOhm, 2 pF on lp and bp, vcm = 1.8 V, en high, unless stated.

| Parameter | Conditions | Min | Typ | Max | Unit | Run | Source |
|---|---|---|---|---|---|---|---|
| lp f0, untrimmed | code 16 | 0.939 | 0.944 | 0.998 | MHz | CI, ac | extracted |
| lp f0, trimmed | code that trim picks | 0.999 | 1.008 | 1.008 | MHz | CI, trim | extracted |
| lp Q | code 16 | 0.697 | 0.716 | 0.727 | | CI, ac | extracted |
| lp Q over the trim range | codes with f0 from 0.7 to 1.3 MHz | 0.662 | | 0.743 | | CI, trim | extracted |
| Passband gain | 10 kHz, code 16 | -0.03 | 0.08 | 0.09 | dB | CI, ac | extracted |
| bp centre | magnitude peak, code 16 | 0.954 | 0.962 | 1.021 | MHz | make datasheet, ac | extracted |
| lp dc level less vcm | code 16 | -2.0 | 1.4 | 5.9 | mV | CI, ac | extracted |
| THD | 100 kHz, 1 Vpp, code 16 | -51.1 | -50.6 | -48.7 | dBc | CI, thd | extracted |
| THD | 100 kHz, 1 Vpp, trimmed code | -52.6 | -51.9 | -48.7 | dBc | CI, trim | extracted |
| Output noise, 1 kHz to 2 MHz | code 16, estimate from .noise | 746 | 809 | 877 | uV rms | CI, noise | extracted |
| Output noise density | 100 kHz, code 16 | 753 | 840 | 926 | nV/rtHz | make model-records | extracted |
| Dynamic range, 1 Vpp over noise | code 16 | 52.1 | 52.8 | 53.5 | dB | CI, noise | extracted |
| Dynamic range | trimmed code | 52.1 | 52.3 | 53.1 | dB | CI, trim | extracted |
| Wake-up to 10 mV of final | in = vcm + 0.5 V, from power-down | 2.75 | 3.14 | 3.66 | us | CI, wake | extracted |
| Wake-up to 10 mV of final | in = vcm - 0.5 V, from power-down | 2.63 | 2.96 | 3.53 | us | CI, wake | extracted |
| Overshoot | 50 mV input step | 2.6 | 3.4 | 4.2 | % | CI, step | extracted |
| Supply rejection, vdd to lp | lowest of 1 kHz, 100 kHz, 1 MHz | 28.0 | 32.5 | 32.5 | dB | CI, psrr | extracted |
| Supply current, active | tt, trimmed code (19), less iref | | 273.6 | | uA | CI, supply | extracted |
| Supply current, active | code 0 to 31, less iref | 103 | | 387 | uA | make datasheet, trim | extracted |
| Supply current, powered down | tt, 85 C | | 2.63 | | nA | CI, supply | extracted |
| ADC sampling window to 1 LSB (12 bit) | lp at vcm + 0.5 V | 191 | 191 | 211 | ns | CI, adc | extracted |
| ADC sampling window to 1 LSB (12 bit) | lp at vcm - 0.5 V | 160 | 167 | 169 | ns | CI, adc | extracted |
| lp overshoot during the ADC recovery | either input extreme | 242 | 263 | 277 | mV | CI, adc | extracted |
| Output stage phase margin | 2 pF through 500 Ohm or 100 fF, lowest of three output levels | 48.3 | 50.5 | 51.1 | deg | CI, ivloop | schematic |
| Model lp f0 against transistors | codes 8, 16 and 31, worst | 1.02 | 2.43 | 2.43 | % | make model-records, model | model and extracted |

Supply rejection is the worst figure of the part: every corner misses the project's own 40 dB row (ff_hot gives the 28.0 dB minimum), and the row stands in `signoff/pending`. The specification's active supply limit of 300 uA holds at typical at the code that trim picks. The supply current rises by about 9 uA a code, and codes 23 and up (22 and up at ff_hot) draw more than 300 uA.

## Tuning and trim

![f0 and supply current over code](tuning.png)

f0 rises monotonically with the code, from 0.33 to 1.20 MHz at tt (0.34 to 1.27 MHz at ss_cold, 0.36 to 1.21 MHz at ff_hot), because bias_dac sets the integrators' current in proportion to code + 2. Over the codes that trim can pick, f0 follows a power of about 0.45 of code + 2 (the model bench's alpha at the three corners). The supply current follows the code linearly. The curves are from `make datasheet` (trim bench, `build/datasheet/trim/spec/trim/CORNER/tuning_curve.csv`).

Trim picks the code whose f0 lies nearest 1 MHz. The trim bench does this by sweeping all 32 codes, fitting f0 at each, and checking that f0 rises with every code. Firmware carries it out with a test tone, because it cannot measure f0 directly:

1. Drive `in` with a 1 MHz tone of at least 0.2 Vpp about vcm (for example a timer output through an RC network), and set en high.
2. Set a code and wait 10 us for the bias and the loop to settle.
3. Convert `lp` once with the sampling window ending at the tone's positive peak. Open the window at least 1.8 us before that instant (the sampling window below), and leave at least 4 us between conversions.
4. `lp` lags the tone by exactly 90 deg when f0 equals the tone, so lp sits at vcm at the tone's peak. A reading above vcm means f0 is above 1 MHz, and a reading below vcm means it is below.
5. Search the codes by halving (five steps), because the sign changes once over the codes. Of the two codes on either side of the change, keep the one whose reading lies nearer vcm.

The phase test and the fitted f0 pick the same code unless f0 lies almost midway between two codes, where they can differ by one code (about 2 % of f0). The firmware procedure was not simulated. Trim must be repeated when temperature or supply has moved, since f0 at one code differs by up to 6 % between the corners.

| Corner | Code that trim picks | Trimmed f0, MHz | Run |
|---|---|---|---|
| tt | 19 | 1.008 | CI, trim |
| ss_cold | 16 | 0.999 | CI, trim |
| ff_hot | 19 | 1.003 | CI, trim |
| ss, -40 C, 3.0 V, typical passives | 13 | 1.008 | make crossings |
| ss, -40 C, 3.0 V, passives low | 10 | 0.998 | make crossings |
| ff, 85 C, 3.0 V, typical passives | 29 | 0.996 | make crossings |
| ff, 85 C, 3.6 V, passives high | 31 | 1.005 | make crossings |

## Untrimmed offset and gain over mismatch

Over 30 mismatch samples at tt, with fixed seeds, at code 16 (`make mismatch`, `doc/mismatch.md`, extracted):

| Figure | Mean | Sigma | Lowest | Highest | Unit |
|---|---|---|---|---|---|
| lp dc level less vcm | -6.8 | 52.4 | -95.4 | 99.5 | mV |
| Passband gain at 10 kHz | 0.11 | 0.093 | -0.07 | 0.29 | dB |
| lp f0 | 0.943 | 0.0145 | 0.907 | 0.970 | MHz |
| lp Q | 0.714 | 0.016 | 0.673 | 0.742 | |

The offset is the class-A currents' mismatch reaching lp through R_O, so it is large against the 0.8 mV LSB of a 12-bit ADC and should be calibrated out by the firmware (convert lp with in held at vcm). The passband gain error at the three corners without mismatch is -0.03, 0.08 and 0.09 dB (CI, ac).

## Frequency response

![lp and bp magnitude and phase at code 16](bode.png)

The Bode plots are the ac bench at code 16 at the three corners (`make datasheet`, extracted). Above about 10 MHz the output stage's closed loop peaks (near 25 MHz), which shows on bp at ss_cold as a bump to -11 dB. The low-pass stopband stays below -40 dB there.

## Wake-up

![lp after the en edge, both input extremes](wake.png)

en rises at 1 us from the powered-down state. Powered down, lp floats at 2.4 to 2.6 V. The output then swings through its final level as the bias and the loop start, and settles within 10 mV in 2.6 to 3.7 us (`make datasheet`, wake bench, extracted).

## Noise

![output noise density at lp](noise.png)

The output noise density at lp at code 16 is shown for the transistors (.noise of the whole filter, from the model bench) and the model, at the three corners (`make model-records`, `doc/model_records.md`). Below about 50 kHz 1/f noise dominates. From 100 kHz to f0 the density is nearly flat at about 840 nV/rtHz (tt), and above f0 it falls to a floor near 115 nV/rtHz at 10 MHz. ngspice has no noise in transient, so every noise figure is an estimate from .noise.

## Driving an ADC

lp and bp drive the ADC's sampling capacitor directly. Each output stage closes its transimpedance loop through a small replica follower, and the output follower that drives the pin sits outside the loop at the replica's current density, so lp follows the replica's level without carrying R_O's current. When the ADC's switch connects a discharged capacitor, lp collapses by charge sharing within a nanosecond. A comparator on the output follower's current then switches on a PMOS pull-up, which recharges the capacitor in about 40 ns, and the follower takes over once it conducts again. The loop sees the kick only through the follower's capacitance to its gate, so it does not wind up.

The ADC bench connects a 2 pF capacitor, reset to 0 V before each sample, to lp through a 500 Ohm switch, and takes four samples 4 us apart with the input held at vcm ± 0.5 V (`benches/adc.sp`). The window is the time from the switch closing until the capacitor stays within 1 LSB (vdd/4096) of lp's undisturbed level.

| Figure | Input | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Window to 1 LSB of 12 bits | vcm + 0.5 V | 191 | 211 | 204 | ns |
| Window to 1 LSB of 12 bits | vcm - 0.5 V | 167 | 160 | 169 | ns |
| Peak of lp above its level during the recovery | either | 263 | 242 | 277 | mV |

An ADC that samples lp must hold its sampling window open for at least 250 ns. lp overshoots by up to 280 mV during the recovery. The capacitor follows the overshoot and has settled again by the end of the window. The figures are from `make datasheet` (adc bench, extracted core). The stage alone keeps at least 48 deg of phase margin with the capacitor on its output and without it (`ivloop`).

![lp and the sampling capacitor after the switch closes, both input extremes](adc.png)

## Verilog-A model

`model/musbiquad.va` is a behavioural model of the whole filter for OpenVAF, with the pins of `ip/musbiquad.sp`. It is compiled by `make model` into `build/model/musbiquad.osdi` and loaded by ngspice through `[spice] osdi`. It is continuous in time and contains:

- the KHN state equations, tau1 dy2/dt = k_core u - y2 - y1 and tau2 dy1/dt = y2, so that w0 = 1/sqrt(tau1 tau2) and Q = sqrt(tau1/tau2);
- the code, read smoothly from code4..code0, which divides both time constants by ((code + 2)/18)^alpha;
- the input stage as gm_in (vd + a2 vd² + a3 vd³), with one pole tau_in;
- the core's excess delay t_core as a first-order all-pass ahead of the loop;
- the output stage's loop as r_out with a zero tau_out_zero and a pole pair (loop_a1, loop_a2) from the target to the replica level, slewing at slew_rate, with an offset vos;
- the output follower outside that loop, which drives the pin through r_o between two limits: the switched pull-up, i_source below vdd less source_headroom with a knee source_knee, and the square-law current k_sink (v - v_sink)² that the follower sinks;
- the ADC's kick on the loop, a share kick_share of the pin's step coupled onto the loop through the follower's gate;
- a vdd term on lp per volt of vdd away from vdd_ref, a lead-lag (1 + tau_zero s)/(1 + tau_pole s) ahead of a biquadratic (b0 + b1 s + b2 s²)/(1 + a1 s + a2 s²);
- input-referred white and 1/f noise (vn_white, vn_flicker) and a white floor at lp (vn_out);
- wake-up as a smooth bias state b with time constant tau_wake, driven by en, which gates the loop, and an open pin (1 GOhm) while powered down;
- the supply current, active and powered down, and a resistor on iref.

The model bench (`python3 -m musbiquad.model`, in CI at every corner) derives every parameter afresh from block runs at code 16. tau1, tau2, k_core and t_core come from a fit to the closed core (integrators with the summer, with bias_dac and vi_stage at rest) driven by a test current, and alpha from the same core at code 24. gm_in and its polynomial come from a dc sweep of vi_stage with its outputs held where the core holds them, and tau_in from its phase at 1 MHz. The output stage is run with bias_dac and with its input loaded by the closed core's measured lp output admittance: r_out, vos, tau_out_zero and the pole pair are fitted from 0.1 to 2 MHz after the follower's pole with 2 pF is taken out, r_o is lp's resistance at 100 kHz, slew_rate is lp's steepest slope for a step of input current, and the limits come from sweeps with lp forced. kick_share is set so that the model's two ADC windows on the stage alone add up to the stage's own. The vdd term is fitted from 1 kHz to 2 MHz, with its poles kept below 20 MHz, to the closed core's supply current through the stage's transimpedance plus the stage's own supply response. The noise terms are fitted to the whole filter's .noise, and tau_wake is set so that the model wakes, with the input at vcm, as late as the later of the core's current and the output stage. The bench then runs the whole filter's adc and psrr benches on the transistors and on the model and compares their ADC windows and their supply rejection at 1 MHz.

| Figure at code 16 | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| lp f0, model, MHz | 0.952 | 1.007 | 0.945 | model |
| lp f0, transistors, MHz | 0.945 | 0.999 | 0.939 | extracted |
| f0 error, codes 8 / 16 / 31, % | 2.43 / 0.74 / 1.34 | 1.24 / 0.79 / 2.02 | 0.35 / 0.73 / 1.02 | model and extracted |
| Q, model / transistors | 0.717 / 0.713 | 0.699 / 0.696 | 0.732 / 0.729 | model and extracted |
| Passband gain, model / transistors, dB | -0.15 / -0.13 | -0.17 / -0.16 | -0.21 / -0.20 | model and extracted |
| THD, 100 kHz, 1 Vpp, model, dBc | -54.7 | -50.0 | -57.0 | model |
| Dynamic range, model, dB | 52.7 | 52.0 | 53.5 | model |
| Wake-up, in = vcm + 0.5 V, model, us | 2.67 | 2.96 | 1.90 | model |

These are from `make model-records` (the model bench at the three corners). The specification's 3 % on f0 is met at every corner and code checked, with 2.43 % at code 8 at tt the worst. The model's only nonlinearity is the input stage's, so its THD is lower than the transistors' (-50.6, -48.7 and -51.1 dBc), which include the core's own distortion. Its wake-up comes from the blocks alone and is 0.5 to 0.9 us shorter than the whole filter's. `doc/model_records.md` holds THD over amplitude (0.2 to 1.4 Vpp) and frequency (10 to 500 kHz) and the noise density from the model. No recorded point exceeds -40 dBc.

## Area

| Block | Area, um² | How obtained |
|---|---|---|
| core (integrators, 24 MIM units, summer) | 54,540 | drawn, from `signoff run signoff/core.toml` |
| vi_stage, bias_dac, two iv_output | about 19,000 | estimate, four times the sum of gate, resistor and capacitor areas in the schematics (4,770 um²) |
| Whole filter | about 74,000 | sum |

Area is reported without a limit.

## What is not covered

- vi_stage, bias_dac and the two iv_output stages are not drawn. They are simulated from their schematics with estimated wire loads, and their area is an estimate.
- Supply rejection misses the project's own 40 dB row at every corner (28.0 to 32.5 dB) and is pending.
- At the crossing of ff, 85 C, 3.6 V and high passives, the own dynamic range row at the trimmed code misses by 0.1 dB (49.9 dB at code 31, `doc/crossings.md`), and is pending.
- `make crossings` was last run before the model bench was added, so the model is checked at the three sign-off corners only.
- The firmware trim procedure above was not simulated. The trim bench picks the code from a fitted sweep.
- Q over the supply range at a fixed temperature was not run.
- The model's THD covers the input stage only, and its wake-up is shorter than the transistors'.
- Noise is an estimate from .noise.
