# Design notes

Each entry is a failure met while the filter was built, with its cause and the fix. Figures are from simulations of the schematic at tt unless stated.

## Core

**int1 damping.** With the -Io2 copy into x1 equal to the int1 diode, the closed core (integrators and summer, ideal drive) gave Q = 0.746 at tt against 0.707. The PMOS mirrors that carry Io2 to x2 and the feedback currents add a little phase lag inside the loop, which raises Q. The -Io2 copy was widened from 5.5 to 5.7 um, which adds 4 % damping to int1 and gives Q = 0.714 in the core and 0.707 in the whole filter. Q then stays within 0.70 to 0.72 over the codes that trim can use.

**Output copies of half b.** A PMOS cascode biased like the feedback cascodes holds its inner node at vdd - Vsg, which is 1.65 V at ss_cold, below the 1.8 V at which the output stage holds its summing node. The PMOS output copies of half b are therefore not cascoded. Their Vds error shows as an lp offset of -25 mV at ff_hot and as a small gain error.

**Top-code reach at the hot, high-capacitance crossing.** The first `make crossings` run (ff, 3.6 V, 85 C, res and cap high) gave f0 = 0.696 MHz at code 16 against 0.7 MHz, and 0.911 MHz at code 31 against the 0.95 MHz that trim must reach. The integrator diodes (5.5/6) sit in strong inversion, so f0 goes as I_B^0.45, not as I_B^0.6 as the plan assumed. With N0 = 2 the top code raises f0 by 1.31, not 1.44, while the four crossings spread f0 at code 16 over 0.696 to 1.212 MHz. Three attempts were made. Each ran trim, noise and ac at the two crossings with res and cap at their ends:

1. The MIM unit went from 22.5 to 22 um, which raises f0 by 4 %. Code 31 reached 0.948 MHz, still short. At ss, -40 C with low passives, trim then picks code 9, where the signal-to-bias ratio is 0.51, and THD at that code fell to -39.4 dBc.
2. I_B was raised 1.25 times (I_B(16) = 10.2 uA), with the MIM unit at 23.1 um. f0 was met (0.735 MHz at code 16 and 0.957 MHz at code 31 at the hot crossing, 1.284 MHz at code 16 at the cold one), and THD at the trimmed code was -42.9 dBc. The dynamic range at the hot crossing fell to 49.8 dB against 50 dB, because more gm in the core gives more noise current for the same signal current.
3. A .noise breakdown at the hot crossing (per device, 1 kHz to 2 MHz) put 643 of the 1079 uV total in bias_dac. The largest parts were the I_B sinks into x2 (264 to 277 uV each), the I_T removal sinks (230 to 241 uV) and the input tails (220 to 231 uV). They feed the core directly, and no loop removes their noise. Their units were made longer: the I_B sinks from 4/2 to 2/4, the I_B sources from 3/1.5 to 2/3 and the I_T units from 2/2 to 1/6. The dynamic range rose to 51.0 dB, but THD at the trimmed code fell back to -41.4 dBc. At ss, -40 C and in = vcm - 0.5 V, taila sits at 0.40 V, which takes a long unit near its knee. The tails went back to 2/2 units on a diode and feed of their own, and the I_T removal kept its long units. Every row of every crossing is now met (`doc/crossings.txt`). The tightest are f0 at code 16 at the cold crossing (1.283 MHz), code 31 at the hot one (0.960 MHz) and the dynamic range at the hot one (50.6 dB).

## Input stage

**Copy error of plain mirrors.** Plain 40/4 PMOS copies were off by +1.0 to +2.5 % from their diodes because of the 0.5 to 1.3 V step in Vds. Longer devices did not help. The copies are cascoded from tailb, which sits within 15 mV of vcm - Vgs over the input range, so no bias branch is needed.

**Headroom at ss_cold.** A wider input pair lowers Vgs and raises the tails, which squeezed the pair to 0.12 V of Vds at ss_cold (W/L 200). The pair is 60/2, which leaves 0.26 V.

**Phase lag of the folding mirrors.** The first cut used 60/6 PMOS diodes and copies (360 um2 each, for flicker noise). Their gate capacitance put a pole near 12 MHz, and the stage lagged 8.5 deg at 1 MHz. Together with the output stage this made the low-pass response too far from second order for f0 and Q to be fitted. The mirrors are now 30/3 (3.2 deg at 1 MHz).

**Well junctions of the input pair.** The pair's bodies sit on their sources, so each device has its own p-well in one deep n-well tied to vdd. The p-well junctions (250 um2 and 64 um each) load taila and tailb with about 71 fF at 2.4 V of reverse bias, and the deep n-well junction (1000 um2, 130 um) sits between vss and vdd. With the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` and `_ps2dn` subcircuits from `libs.tech/combined`, the whole filter's operating point at tt put lp at 1.076 V, the ac fit missed by 3.2 %, and the halves gave Q = 0.900 and 0.868. Those subcircuits carry rs = 900e-12 ohm, which the area divides into a few pico-ohms. A lone junction at 0.9 V against 3.3 V then draws 2.4 pA from its cathode and none from its anode: the solver has lost the current balance at the anode node, so the lossless loop's operating point can land anywhere that residual allows. Because the error sits in the matrix itself, solver options such as nodesets or gmin stepping do not reach it. `ip/vi_stage.sp` now holds the kit's cards without rs, as in the kit's own `pw2dn_noresistor`. lp then sits within 6 mV of vcm at every corner, and the halves' Q is 0.651 to 0.722.

A first version of these cards took cj from the kit's corner parameters. Each reference to them draws a random number, which reshuffled every mismatch sample of the filter (lp offset in sample 1 went from 60 to -128 mV). The cards therefore use the typical cj at every corner. The kit's corners move cj by ±21 %, which moves half a's Q by less than 0.003.

The junctions couple vdd into the source nodes as a common-mode current, which the balanced core cancels only as well as its halves match. Supply rejection at 1 MHz and ss_cold fell from 33.4 to 31.0 dB.

## Bias and tuning DAC

**Copies from wide devices.** Single wide copy devices have a higher threshold than the W = 1 reference units, and the I_T and output-stage copies came out at half their targets. Every precise copy is now built from reference units.

**Impact ionization at ff_hot.** I_B(16) read 13 % high at 3.6 V and 85 C because DAC units left at full Vds gain about 23 nA each from impact ionization. The DAC segments and the fixed feeds are cascoded.

**Wake of the cascode bias.** On wake, the PMOS cascode line overshot to about vdd - Vth and waited for the slow I_T line, so the block took 0.66 us to settle at ss_cold. Smaller cascodes and a pcas sink copied from the ncas stack bring it to 0.40 us.

**Model bin limit.** A bias device at L = 24 um failed to load, because the kit's bins end at L = 20 um. Long bias devices are series stacks.

## Output stage

**Starved follower.** In the first cut the follower carried 2.4 uA at out = vcm + 0.5 V, and the loop had 38 deg of margin there. The follower source went to 10 uA, and later to 18 uA.

**Bandwidth.** The first output stage had 4.5 MHz of closed-loop bandwidth and lagged about 17 deg at 1 MHz. A smaller Miller capacitor, a faster second stage and a stronger follower bring the lag to 11.5 deg, with at least 56 deg of phase margin at every corner and level. Pushing the crossover to 13 to 18 MHz made the loop oscillate, because the follower pole (about 25 MHz), the gate node and R_O with the inn capacitance (10.7 MHz) all sit there. A capacitor across R_O gained little margin and was not kept. The remaining lag is carried as excess delay in the f0 and Q fit.

## Benches and measurement

**Second-order fit and excess phase.** The whole filter's lp response carries about 40 ns of excess delay from the input and output stages. A plain second-order fit missed by 29 to 41 %. The fit now has a delay term that stands for the parasitic poles far above f0. It still refuses a pole near f0, a band-pass, an inverted response and a delay above 200 ns. The first bound of 50 ns was too tight at code 0, where the fitted delay is 67 ns.

**Band-pass phase at low frequency.** The band-pass output has a finite dc gain (about -35 dB) because the integrators' Q is finite, so its phase starts near 0 deg, not +90 deg. The band-pass centre is now taken where the phase falls through 0 deg after its maximum lead.

**Noise sweep end.** A sweep of 20 points a decade to 2 MHz ended at 1.995 MHz, short of the band, and the integration refused it. The sweep ends at 2.3 MHz.

**Saved vectors.** `.save v(lp)` left `v(vcm)` unsaved, so the dc check after `.op` failed in the step and thd benches. Both save `v(vcm)` too.

**Trim file names.** `write ac_$code.raw` made ngspice read a variable named `code.raw`. The raw files are named `ac_raw_N`.

**Binned models at the crossings.** The first crossing header read the kit's binned corner library (`libs.tech/ngspice`). That library has no bin for the output follower's single 200 um finger, and the deck did not load. The crossing header now reads the continuous models (`libs.tech/combined`), as signoff's own corner header does.

**Fault patch context.** After the MIM unit was resized, the int2 capacitor fault's patch no longer applied, and `signoff run` failed the faults check with a rejected hunk. The patch was rewritten against the resized netlist. A change to the capacitor lines must carry the patch with it.
