# Design notes

Each entry is a failure met while the filter was built, with its cause and the fix. Figures come from `signoff sim signoff/musbiquad.toml` runs of the bench that each entry names, at tt unless stated. Entries marked (extracted) were run with the core simulated from its Magic extraction and the other blocks from their schematics. All others were run on the schematic.

## Core

**int1 damping.** With the -Io2 copy into x1 equal to the int1 diode, the closed core (integrators and summer, ideal drive) gave Q = 0.746 at tt against 0.707. The PMOS mirrors that carry Io2 to x2 and the feedback currents add a little phase lag inside the loop, which raises Q. The -Io2 copy was widened from 5.5 to 5.7 um, which adds 4 % damping to int1 and gives Q = 0.714 in the core and 0.707 in the whole filter. Q then stays within 0.70 to 0.72 over the codes that trim can use.

**Output copies of half b.** A PMOS cascode biased like the feedback cascodes holds its inner node at vdd - Vsg, which is 1.65 V at ss_cold, below the 1.8 V at which the output stage holds its summing node. The PMOS output copies of half b are therefore not cascoded. Their Vds error shows as an lp offset of -25 mV at ff_hot and as a small gain error.

**Top-code reach at the hot, high-capacitance crossing.** The first `make crossings` run (ff, 3.6 V, 85 C, res and cap high) gave f0 = 0.696 MHz at code 16 against 0.7 MHz, and 0.911 MHz at code 31 against the 0.95 MHz that trim must reach. The integrator diodes (5.5/6) sit in strong inversion, so f0 goes as I_B^0.45, not as I_B^0.6 as the plan assumed. With N0 = 2 the top code raises f0 by 1.31, not 1.44, while the four crossings spread f0 at code 16 over 0.696 to 1.212 MHz. Three attempts were made. Each ran trim, noise and ac at the two crossings with res and cap at their ends:

1. The MIM unit went from 22.5 to 22 um, which raises f0 by 4 %. Code 31 reached 0.948 MHz, still short. At ss, -40 C with low passives, trim then picks code 9, where the signal-to-bias ratio is 0.51, and THD at that code fell to -39.4 dBc.
2. I_B was raised 1.25 times (I_B(16) = 10.2 uA), with the MIM unit at 23.1 um. f0 was met (0.735 MHz at code 16 and 0.957 MHz at code 31 at the hot crossing, 1.284 MHz at code 16 at the cold one), and THD at the trimmed code was -42.9 dBc. The dynamic range at the hot crossing fell to 49.8 dB against 50 dB, because more gm in the core gives more noise current for the same signal current.
3. A .noise breakdown at the hot crossing (per device, 1 kHz to 2 MHz) put 643 of the 1079 uV total in bias_dac. The largest parts were the I_B sinks into x2 (264 to 277 uV each), the I_T removal sinks (230 to 241 uV) and the input tails (220 to 231 uV). They feed the core directly, and no loop removes their noise. Their units were made longer: the I_B sinks from 4/2 to 2/4, the I_B sources from 3/1.5 to 2/3 and the I_T units from 2/2 to 1/6. The dynamic range rose to 51.0 dB, but THD at the trimmed code fell back to -41.4 dBc. At ss, -40 C and in = vcm - 0.5 V, taila sits at 0.40 V, which takes a long unit near its knee. The tails went back to 2/2 units on a diode and feed of their own, and the I_T removal kept its long units. Every row of every crossing was then met (the crossing run of that time, on the schematic). The tightest are f0 at code 16 at the cold crossing (1.283 MHz), code 31 at the hot one (0.960 MHz) and the dynamic range at the hot one (50.6 dB).

**Offset of the PMOS mirrors.** The first review's ten mismatch samples put lp -138 to +181 mV from vcm at tt. An offset budget by device (the change in lp for a 1-sigma shift of each device's threshold, from `signoff sim ... ac` with one device's mismatch at a time) put most of it in the core's 20/2 PMOS mirrors, which carry Io2 and the feedback currents and meet at the sum nodes 1:1. They went to 8/8 (64 um2, the same gate area in a longer device), which cut their share and their flicker noise. Over 10 samples at tt lp then spanned -67 to +115 mV (sigma about 44 mV). Of what is left, about 31 mV comes from bias_dac's copies into the sum nodes, 18.5 mV from the input stage's PMOS copies and 8 mV from the output mirrors.

**Drawn core, f0 low after extraction (extracted).** The extracted core runs about 12 % below the schematic in f0: with 19 um MIM units, `signoff sim signoff/musbiquad.toml ac --corner tt` gives 1.063 MHz with `--schematic` and 0.930 MHz on the extraction. Magic reads the MIM about 5 % high, and the extraction adds 345 fF to each C1 node (x1a, x1b) and 500 fF to each C2 node (x2a, x2b), most of it the top-plate routes over the array. The 21 um units of the schematic were taken to 19 um, and the -Io2 copy from 6.2 to 6.5 um to bring Q back to 0.70. With the core extracted, the same bench gives f0 = 0.930 / 0.987 / 0.915 MHz and Q = 0.704 / 0.687 / 0.716 at tt / ss_cold / ff_hot.

**Estimated wire loads and LVS.** The schematic carried capacitors for the estimated wiring of the core's nodes. LVS compares the schematic with the layout and refused the ideal capacitors, which have no drawn device. They left the core's schematic once it was drawn, since the extraction carries the real wiring.

**Fault patch on the drawn core.** With the core simulated from its extraction, the int2 capacitor fault changed only the schematic, so LVS failed and the faulty design was never simulated. The patch now also rewires the layout script, so that half a's int2 capacitor is built from four units in both views.

**Cascodes at ss_cold (extracted).** The cascode bench (`benches/tb_cascode.sp`) prints vcp, its sink and the drain of every cascoded copy against its diode. At ss_cold vcp sits at 0.11 V and bias_dac's 2 uA sink for it carries 1.13 uA, and pf1a sits 293 mV above y1a (73 mV at tt, 51 mV at ff_hot). The sink is not the cause. The 8/8 pmos diode needs 1.88 V and the 5.5/6 nmos diode 1.31 V at 10 uA there, 3.18 V together against vdd = 3.0 V, so y sits below x and a copy's drain cannot reach its diode's voltage whatever the cascode bias. A sink of its own in weak inversion (nine 4/1 units on a 2 uA diode) took vcp to 0.04 V and 1.37 uA and pf1a to 253 mV, but its current read 20 % high at ff_hot and moved pf2a from -37 to -146 mV there, so it was not kept. Q (0.697) and the passband gain (0.09 dB) at ss_cold stay within their rows. The mirrors were redrawn at lower overdrive for the headroom fault at ss, 85 C, 3.0 V (below), which brought the largest drain error to 36 / 88 / 45 mV.

**Headroom at ss, 85 C, 3.0 V (extracted).** Slow transistors hot at the low supply had never been run, and at that crossing with high passives trim found no code near 1 MHz: f0 rose from 0.747 MHz at code 16 to 0.915 MHz at code 30 and stopped, and Q fell from 0.684 to 0.557 at code 31 (`signoff sim crossings/musbiquad.toml trim --corner ss_hot_low_supply`). At code 31 int1's 8/8 PMOS diode needed 2.24 V and its 5.5/6 NMOS diode 1.55 V. vcp sat at its floor of 0.24 V, so the PMOS copy's drain sat at 1.62 V, 0.86 V from its diode, and the NMOS copy's cascode was left with 30 mV. Both copies lost their diodes' currents and the integrators turned lossy. The fix is lower overdrive in the mirrors, since f0 follows the NMOS diode's gm and only the PMOS mirror's own pole follows its size. Five attempts, each with the trim bench at that crossing on the extracted core:

1. PMOS mirrors and their cascode replica at w/l 4 (24/6 and 4.8/6): code 28 gave 0.994 MHz and Q 0.676, with Q flat over the codes. The dynamic range at that code was 49.99 dB against 50 dB, because the PMOS mirror's thermal noise rises with its gm. A .noise split of the unmended core there at code 28 had put 472 uV of the core's 825 uV in the NMOS mirrors' flicker noise.
2. The NMOS mirrors at twice the gate area and the same w/l (7.7/8.4, the -Io2 copy 9.1/8.4, the replica 1.89/8.4), with the MIM unit at 17.9 um for the added gate capacitance: code 27 gave 1.000 MHz, Q 0.698 and 50.36 dB. Supply rejection at 1 kHz fell from 42.8 to 37.8 dB at tt (schematic core), where 32/8 PMOS mirrors gave the same 37.7 dB.
3. The PMOS mirrors at w/l 2.67 (16/6, replica 3.2/6): code 26 gave 0.996 MHz, Q 0.689 and 50.72 dB, and supply rejection at 1 kHz 39.1 dB (schematic core, tt).
4. The third with the MIM unit back at 18.5 um: code 30 gave 1.006 MHz, Q 0.679 and 50.50 dB. f0 at code 16 had risen at every corner, most at the cold ones, where the copies had been out of place too (1.111 MHz at ss_cold against 1.047). At ss, -40 C with low passives f0 at code 16 was 1.319 MHz against the 1.3 MHz row, trim picked code 8 with THD at -38.5 dBc against -40 dBc, and the firmware trim with 8 pF stopped with "the reading falls from code 3 to 5" (`make firmware-constants`), because at code 3 the held level compresses.
5. (kept) The third with 18.9 um units, which puts f0 at code 16 back where it was before the redraw: at ss, 85 C, 3.0 V code 31 gives 0.989 MHz, Q 0.674 and 50.52 dB, and at ss, -40 C with low passives trim picks code 9 with THD at -40.8 dBc. The PMOS diode needs 1.67 V at code 30 at the hot crossing.

The redraw costs other figures. Against the last CI run and `make crossings` run before it (tt / ss_cold / ff_hot, then the crossings, from `make crossings` on the kept design): f0 at code 16 is 0.985 / 1.079 / 0.961 MHz against 0.980 / 1.047 / 0.962, and 1.283 MHz against 1.236 at ss, -40 C with low passives. Trim picks code 13 at ss_cold against 14, and THD at the trimmed code there is -48.1 dBc against -48.9 (-45.9 against -47.2 dBc at ss, -40 C with typical passives). Q at code 16 is 0.693 / 0.682 / 0.714 against 0.711 / 0.691 / 0.733. Wake-up with the input at vcm + 0.5 V is 3.80 / 4.05 / 3.54 us against 3.66 / 3.94 / 3.40 us. Supply rejection is 33.3 / 29.6 / 37.9 dB against 36.7 / 32.2 / 33.8 dB, and that row stays in `signoff/pending`. The gate capacitance of the larger NMOS mirrors takes C2 over C1 from the extraction (core.toml, with the core powered down) to 1.813 at ff_hot against its own 1.8 row (1.866 before), and the drawn core grows from 54,540 to 62,096 um2. With the ADC's kick at vcm + 0.5 V at ff, 85 C, 3.0 V, the whole filter now recovers in 123.5 ns against 157.5 ns (125.5 ns for the output stage alone with the core's lp output on inn), where the model stays at 156.5 ns because its class-AB current is at its floor, so model_adc_window_high misses there (+26.8 % against 25 %) and stands in `signoff/pending`. In the output stage bench, whose dc sweeps run through the core at rest, every sweep point fell back to gmin stepping at ff and ss, 85 C, 3.0 V, and those runs passed the 30 min time-out (on the 8/8 mirrors the sweeps fell back as often but finished in time). The bench now carries 1 TOhm from every node to ground, which removes the fallback and leaves the printed figures as they were. In return the cascode row, which stood in `signoff/pending` at 293 mV, is met at 36 / 88 / 45 mV, the dynamic range at the trimmed code at ff, 85 C, 3.6 V with high passives is 50.17 dB against 49.95 dB and leaves `signoff/pending`, and the offset over the 10 mismatch samples at tt spans -41.3 to 52.6 mV against -71.1 to 79.5 mV (over 30 samples the sigma is 41.9 mV against 49.2 mV, with -85.8 and 93.3 mV at the ends). At ff, -40 C, 3.6 V with low passives, which no configuration runs, f0 at code 16 stays at 1.352 MHz (1.351 before, ac bench with `--corner ff_hot --at temp=-40`), trim picks code 7 as before, and wake-up there with the input at vcm + 0.5 V takes 6.62 us against 6.23 us (wake bench with `--at code=7`).

**Supply rejection.** The supply rejection bench (vdd with en tied to it, to lp) gave 27 dB at first. Three attempts were recorded with `signoff sim signoff/musbiquad.toml psrr` on the schematic. The core's PMOS output copies went from 20/2 to 8/8, which raised it to 40.9 / 37.1 / 34.8 dB at tt / ss_cold / ff_hot. A 1 pF decoupling capacitor on the bias lines gained nothing, nor did 16/16 output copies for lp and bp. On the extracted core with the input pair's well junctions, which couple vdd into the source nodes, the last `make crossings` run gives 32.5 / 30.2 / 28.0 dB, lowest at 1 MHz. The remaining paths are at high frequency, where the two halves' supply paths no longer cancel, and the row stands in `signoff/pending`.

## Input stage

**Copy error of plain mirrors.** Plain 40/4 PMOS copies were off by +1.0 to +2.5 % from their diodes because of the 0.5 to 1.3 V step in Vds. Longer devices did not help. The copies are cascoded from tailb, which sits within 15 mV of vcm - Vgs over the input range, so no bias branch is needed.

**Headroom at ss_cold.** A wider input pair lowers Vgs and raises the tails, which squeezed the pair to 0.12 V of Vds at ss_cold (W/L 200). The pair is 60/2, which leaves 0.26 V.

**Phase lag of the folding mirrors.** The first cut used 60/6 PMOS diodes and copies (360 um2 each, for flicker noise). Their gate capacitance put a pole near 12 MHz, and the stage lagged 8.5 deg at 1 MHz. Together with the output stage this made the low-pass response too far from second order for f0 and Q to be fitted. The mirrors are now 30/3 (3.2 deg at 1 MHz).

**Well junctions of the input pair (extracted).** The pair's bodies sit on their sources, so each device has its own p-well in one deep n-well tied to vdd. The p-well junctions (250 um2 and 64 um each) load taila and tailb with about 71 fF at 2.4 V of reverse bias, and the deep n-well junction (1000 um2, 130 um) sits between vss and vdd. With the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` and `_ps2dn` subcircuits from `libs.tech/combined`, the whole filter's operating point at tt put lp at 1.076 V, the ac fit missed by 3.2 %, and the halves gave Q = 0.900 and 0.868. Those subcircuits carry rs = 900e-12 ohm, which the area divides into a few pico-ohms. A lone junction at 0.9 V against 3.3 V then draws 2.4 pA from its cathode and none from its anode: the solver has lost the current balance at the anode node, so the lossless loop's operating point can land anywhere that residual allows. Because the error sits in the matrix itself, solver options such as nodesets or gmin stepping do not reach it. `ip/vi_stage.sp` now holds the kit's cards without rs, as in the kit's own `pw2dn_noresistor`. lp then sits within 6 mV of vcm at every corner, and the halves' Q is 0.651 to 0.722.

A first version of these cards took cj from the kit's corner parameters. Each reference to them draws a random number, which reshuffled every mismatch sample of the filter (lp offset in sample 1 went from 60 to -128 mV). The cards therefore use the typical cj at every corner. The kit's corners move cj by ±21 %, which moves half a's Q by less than 0.003.

The junctions couple vdd into the source nodes as a common-mode current, which the balanced core cancels only as well as its halves match. Supply rejection at 1 MHz and ss_cold fell from 33.4 to 31.0 dB.

**Halves under the well junctions (extracted).** With the input pair's well junctions and the wider tails, the halves bench missed its second-order fit by 3.5 % at ss_cold and read half a's f0 11 % above half b's. The bench drove in alone, so only taila moved, and its capacitance gave half a's input current a lead that half b's lacked. The bench now drives in and vcm in antiphase with half the amplitude each. Both source nodes then move, each half sees the same lead, and the fit holds at every corner and crossing (f0 ratio of the halves 1.04 to 1.05).

## Bias and tuning DAC

**Copies from wide devices.** Single wide copy devices have a higher threshold than the W = 1 reference units, and the I_T and output-stage copies came out at half their targets. Every precise copy is now built from reference units.

**Impact ionization at ff_hot.** I_B(16) read 13 % high at 3.6 V and 85 C because DAC units left at full Vds gain about 23 nA each from impact ionization. The DAC segments and the fixed feeds are cascoded.

**Offset over mismatch (extracted).** Over 10 mismatch samples at tt, lp sat -56 to +60 mV from vcm (sigma 38 mV). `benches/tb_bias_dac.sp` prints the split between the a and b copy of each bias pair, and 100 nA injected into one node moves lp by 9.8 mV at x1a, 12.0 mV at x2a and -9.0 mV at taila. Over the same samples, bias_dac put 31 mV rms on lp: ibx1 17, tails 20, ibx2 15 and itx1 9 mV. The copies were given a longer L for a lower gm/id and more gate area. The I_B sources went from 2/3 to 2.5/6, the I_B sinks from 2/4 to 2/8 and the I_T removal units from 1/6 to 2/12, which halved each of their splits. The width of the I_B sources keeps them saturated at code 31 at ss, -40 C. Larger tails (4/4, 6/6 and 4/2) halved their split too, but their higher output resistance lowered lp gain by 0.1 to 0.2 dB and f0 by 0.4 to 0.5 %, so that trim picked code 20 at tt and the supply current rose from 287.6 to 296.2 uA. The tails therefore stay at 2/2. The bias_dac share fell to about 21 mV rms and wake-up at ss_cold rose by about 0.1 us. Sample 1 of the ac bench still carries about +100 mV from outside bias_dac.

**Wake of the cascode bias.** On wake, the PMOS cascode line overshot to about vdd - Vth and waited for the slow I_T line, so the block took 0.66 us to settle at ss_cold. Smaller cascodes and a pcas sink copied from the ncas stack bring it to 0.40 us.

**Wake-up at low codes (extracted).** At fast and typical transistors cold, f0 at each code is highest, so trim picks the low codes, and there the filter woke too slowly. With the trim bench waking the filter at the code it picks (`signoff sim crossings/musbiquad.toml trim`), wake-up with the input at vcm + 0.5 V took 6.62 us at ff, -40 C, 3.6 V (code 7), 6.91 us at ff, -40 C, 3.0 V (code 8) and 5.42 us at tt, -40 C, 3.0 V (code 10), against 5 us. Powered down, the capacitor nodes sit at vss, and after the en edge they charge with currents that scale with the code. int2 of the half whose input is low charges with no more than its final current, about I_B/2: at code 7 x2b rose at about 0.3 V/us and reached its 1.03 V only near 6.5 us, and lp sat at vdd until it had. The fix is a precharge in bias_dac: a follower on each capacitor node pulls it up from vss to the level of an integrator diode at a small current, set by a stack of one reference unit into a replica of the followers on a diode, and leaves the rest to the loop. The attempts ran the wake deck and the thd deck at ff, -40 C, 3.6 V, code 7, with the precharge added to bias_dac (6.69 / 6.13 us and -42.30 dBc unmended, with in at vcm + 0.5 V / vcm - 0.5 V):

1. Stack diode 1/1.1, the level of the 7.7/8.4 integrator diode near 0.25 uA: 3.97 / 3.24 us, -42.33 dBc, lp's final levels unchanged.
2. Stack diode 1/3, near 0.6 uA: 3.58 / 2.82 us, -42.46 dBc, lp's final levels 2 mV closer to vcm.
3. Stack diode 1/8, near 1.7 uA: 2.67 / 2.17 us, but the followers conduct at the lower int2 node at the input's extremes, lp's final levels moved 18 and 20 mV toward vcm, and THD fell to -40.0 dBc.
4. The first with 4/1 followers: 3.60 / 2.85 us.
5. Stack diode 2.5/8.4, the integrator diode at 0.7 uA: 3.52 / 2.73 us, -42.49 dBc, 2 mV.
6. (kept) Stack diode 3.5/8.4, the integrator diode at 0.5 uA: 3.66 / 2.91 us, -42.43 dBc, 1 mV. l = 8.4 makes the level follow the integrator diodes over process and temperature.

At ff, -40 C, 3.0 V, code 8, the kept precharge's follower on the lower int2 node carries 21 nA with the input at vcm + 0.5 V and 25 nA at vcm - 0.5 V (operating points), and the others under 0.3 nA. A 2/1 follower replica, which halves that current, gave 3.46 against 3.26 us and THD -39.85 against -40.10 dBc there, and was not kept. With the kept precharge the trim bench gives wake-up at the picked code of 2.40 / 2.54 / 2.70 us at tt / ss_cold / ff_hot, 3.62 us at ff, -40 C, 3.6 V, 3.26 us at ff, -40 C, 3.0 V and 2.99 us at tt, -40 C, 3.0 V (2.43 / 2.54 / 2.32, 2.91, 2.92 and 2.62 us with the input at vcm - 0.5 V). The remaining pairings of process, supply and temperature, run once with `--at vdd` and `--at temp` (ss at -40 C and at 85 C with 3.6 V, tt at -40 C with 3.6 V and at 85 C with 3.0 and 3.6 V), give 2.30 to 3.09 us. Over eight mismatch samples (`--samples 8`) wake-up at the picked code spans 2.47 to 2.81 us at ss_cold (codes 12 to 15) and 3.02 to 3.96 us at ff, -40 C, 3.6 V (codes 7 and 8). The wake bench at code 16 gives 2.44 / 2.37 / 2.74 us against 3.80 / 4.05 / 3.54 us. The precharge costs the stack's 0.23 uA of supply current (260.7 against 260.5 uA at tt) and 0.05 nA powered down at tt, 85 C (2.69 against 2.64 nA), and moves lp's level at the input's extremes by 1 to 2 mV at the cold fast crossings. THD at the picked code there moves from -42.33 to -42.45 dBc at 3.6 V and from -39.95 to -40.10 dBc at 3.0 V. At codes 0 to 2, where I_B is 1.1 to 2.3 uA, the followers conduct at the operating point: f0 at code 0 is 0.345 against 0.319 MHz and Q 0.673 against 0.700 at tt (0.821 against 0.901 at ff, -40 C, 3.6 V), while from code 5 up f0 and Q move by under 0.2 % (trim bench). Those codes lie below the range that trim uses. At ss, -40 C, 3.0 V with low passives (wake bench, code 16) the precharge gives 3.01 us, the precharge of the int2 nodes alone 3.01 us, that of the int1 nodes alone 3.98 us and none 4.01 us: int1 charges from 2 I_B on its own, and int2 sets the time. The added devices draw random numbers ahead of the blocks listed after bias_dac, so the fixed-seed mismatch samples are a new draw: over 10 samples at tt lp sits -59.6 to 79.0 mV from vcm against -41.3 to 52.6 mV, and over 30 samples (`make mismatch`) the sigma is 42.5 against 41.9 mV, with one sample at 107.8 mV. The same 30 samples with the precharge held off (sug tied to vss, the devices still in the netlist) gave the same figures to the digit, so the followers add no offset at code 16. In `make crossings` (extracted core) wake-up at the picked code is 2.23 to 3.62 us over the eleven corners, and the model's wake-up at vcm + 0.5 V is 25.3 % short of the whole filter's at ss, -40 C, 3.0 V with low passives against its 25 % row (-19.8 % before). The whole filter there wakes in 3.01 against 4.01 us, while the model, which follows the closed core (2.19 us), gains as much, so the gap stays near 0.76 us and its share grows. The gap is the output stage's: at vcm + 0.5 V and 3.0 V, as the core's current overshoots (to 10.1 uA against its final 6.1 uA in the closed core's own wake run), lp sits at vdd from 1.8 to 2.6 us after the edge while the replica's level falls to 0.9 V and the transimpedance loop's input node to 0.27 V, and lp leaves vdd only once that node is back near vcm (wake deck with lpi, lpfb and lpdrive saved). The model's output loop follows its target within the rails and has no such state. No block run shows it, and the row stands in `signoff/pending`. The three cold crossings also show faults that the precharge does not touch, each the same on the filter before it (ivloop bench on the unmended commit): f0 at code 16 is 1.352 and 1.311 MHz at ff, -40 C with 3.6 and 3.0 V, the firmware trim picks code 6 at 0.946 MHz at ff, -40 C, 3.6 V, and with 10 pF held the pin driver's shunt loop keeps 42.9 / 27.6 / 36.5 deg at ff, -40 C, 3.6 V / ff, -40 C, 3.0 V / tt, -40 C, 3.0 V. With them in the firmware constants (`make firmware-constants`), the 2 pF target moves from 0.2211 to 0.2244 (spread 2.4 to 3.3 %) and the 8 pF target from 0.2405 to 0.2445 (6.9 to 7.9 %), because the procedure reads up to 0.2387 at 1 MHz at the cold crossings, and at tt it now picks code 17 at 1.009 MHz against code 16 at 0.985 MHz.

**f0 over temperature at a fixed reference (extracted, not repaired).** With I_B a fixed multiple of iref, f0 at code 16 rises as temperature falls, because the core diodes' gm at a fixed current does. The sign-off corners pair slow transistors with -40 C and fast ones with 85 C, where process and temperature pull against each other, so over the crossings f0 at code 16 spans 0.770 MHz (ss, 85 C, 3.0 V, high passives) to 1.352 MHz (ff, -40 C, 3.6 V, low passives) against 0.7 to 1.3 MHz (`make crossings`). A mend must lower f0 at code 16 with fast, cold transistors more than it lowers f0 at code 31 with slow, hot ones, where trim already needs the top code (0.989 MHz).

The attempts gave the DAC units their own reference diode, dgate (11 units), fed with N pgate reference units less Vgs/R of a wide NMOS diode (dn, two 8/8 units) with a res_high_po R in parallel, copied by dcopy. Vgs falls with temperature, so I_B rises with it, and I_B also rises with R, which offsets the capacitor corner that the corners pair with R. dgate starts from vdd on wake, so a pull-down (dwake, dwpull, with a cascode and a 0.1 pF gate capacitor on dwake) brings it down, and the core's cascode replicas (icasn, icasp) follow the new reference so that their drains stay within the cascode row. A PTAT feed (ΔVgs/R added) was rejected before any run: at ff, -40 C with low passives the resistor reads 86.1 against 100.5 kOhm at tt, which undoes most of the fall that temperature brings. The three recorded attempts differ in the share of the feed that R takes (ac and trim benches, extracted core; attempt 1 from `make crossings`, attempts 2 and 3 from `signoff sim crossings/musbiquad.toml ac` and `trim` at the named crossings):

| | feed units, R | f0(16) ff, -40 C, 3.6 V | f0(16) ff, -40 C, 3.0 V | f0(16) ss, 85 C, 3.0 V | trimmed f0 ss, 85 C, 3.0 V | DR trimmed, ff, 85 C, 3.6 V, high passives | psrr ff_hot / ff, -40 C, 3.6 V |
|---|---|---|---|---|---|---|---|
| kept circuit | none | 1.352 MHz | 1.311 MHz | 0.770 MHz | 0.989 MHz (code 31) | 50.17 dB | 37.9 / 37.0 dB |
| 1 | 21, 415 kOhm | 1.219 MHz | 1.174 MHz | 0.817 MHz | 1.003 MHz | 49.97 dB | 35.1 / 31.5 dB |
| 2 | 16, 24 segments twice as long | 1.274 MHz | 1.230 MHz | 0.794 MHz | 1.002 MHz (code 30) | 49.92 dB (code 26) | 35.1 / 31.5 dB |
| 3 | 18, 24 segments 1.43 times as long | 1.250 MHz | 1.206 MHz | 0.804 MHz | 1.001 MHz (code 29) | 49.91 dB (code 25) | 35.1 / 31.5 dB |

Each meets the untrimmed f0 row and keeps the trimmed f0 row at ss, 85 C, 3.0 V, but each loses the dynamic range row at ff, 85 C, 3.6 V with high passives, because the reference adds noise to I_B that the halves pass to lp (noise bench at code 23 in attempt 1: 1121.4 against 1095.8 uV rms for the kept circuit at code 28, where I_B is nearly the same). Before, every bias line came from one diode, so part of its noise cancelled at lp, as its supply ripple does. A smaller share of R (attempts 2 and 3) did not help: the trimmed code moved down and the range stayed under 50 dB. Three changes to attempt 1 aimed at that noise, with the noise bench at code 23 there, reached 50.01 to 50.03 dB: the cascode replicas fed from pgate and the i_t line again (50.02 dB, but their drains left the cascode row at three crossings), dn and dcopy of 16/16 units (50.01 dB), and twice the reference current (50.03 dB, for 7 uA more supply current). Supply rejection, already pending, fell at ff_hot and by 5.5 dB at ff, -40 C, 3.6 V in all three. Attempt 1 also cost 9 uA of supply current at tt (269.8 against 260.7 uA), 0.3 us of wake-up at the trimmed code at tt (2.73 against 2.40 us), and its added devices redrew the fixed-seed mismatch samples, over which lp sat -102.5 to 107.0 mV from vcm at tt against the ±100 mV row (`make crossings`).

On the way to attempt 1: dn of two 2/8 units, 20 feed units and R of 29 segments 40 um long gave 0.803 to 1.256 MHz over the eleven corners; dn of two 8/8 units, nearer weak inversion, kept I_B(16) at ss_cold and ff_hot within 3 % of tt; 21 feed units put the code that trim picks at ss, -40 C with low passives above 1 MHz, where THD at that code holds -40 dBc (-40.39 dBc at code 13, 1.007 MHz). For wake-up, a 0.5 pF MIM capacitor from pd to dgate cut supply rejection at 1 MHz to 12.5 dB at tt; the same from pgate kept it but left wake-up at 3.21 us; without the pull-down wake-up took 3.09 / 3.13 / 3.95 / 3.96 us at tt / ss_cold / ss, -40 C with low passives / ff, -40 C, 3.6 V. Without dwpull's cascode and capacitor the trapezoidal solver rang on dwake, a fast node held by its sink in triode, and carried it through dwpull onto dgate and the cascode bias: the closed core's lp current in the model bench's wake-up run alternated by 290 nA at every step against the 67 nA that it must settle within, and the model bench stopped at 7 of 11 corners.

The specification holds both rows at every corner. The filter is used at the code that trim picks, where the dynamic range is a figure of every conversion, while f0 at code 16 only bounds how far trim must reach, and the trim bench meets 1 MHz within 5 % at every crossing with the kept circuit (the firmware procedure picks 0.946 MHz at ff, -40 C, 3.6 V, pending with its own row). The kept circuit is therefore bias_dac with the fixed reference, and lp_f0_untrimmed stands in `signoff/pending` at the two ff, -40 C crossings with its figures, 1.352 and 1.311 MHz.

**Model bin limit.** A bias device at L = 24 um failed to load, because the kit's bins end at L = 20 um. Long bias devices are series stacks.

**Input tails at the bottom of the input range (extracted).** THD at ss_cold fell to -39.6 dBc at vcm = 1.7 V and -36.8 dBc at 1.65 V. Giving the output stage a supply below vss changed nothing, while ideal tail sinks gave -54.4 dBc at both levels. With in = vcm - 0.5 V, taila sits at 0.24 to 0.29 V there, and the 2/2 tail units left saturation. The units are now 8/2, with the tail diode to match. At ss_cold, `signoff sim signoff/musbiquad.toml thd --at vcm=...` then gives -42.7 dBc at 1.65 V and -45.5 dBc at 1.7 V, and -48.9 dBc at 1.8 V (from -43.3). Their higher output resistance lowered the passband gain from 0.22 to 0.08 dB and f0 by 0.7 %, so the MIM unit went from 19 to 18.5 um.

## Output stage

**Starved follower.** In the first cut the follower carried 2.4 uA at out = vcm + 0.5 V, and the loop had 38 deg of margin there. The follower source went to 10 uA, and later to 18 uA.

**Bandwidth.** The first output stage had 4.5 MHz of closed-loop bandwidth and lagged about 17 deg at 1 MHz. A smaller Miller capacitor, a faster second stage and a stronger follower bring the lag to 11.5 deg, with at least 56 deg of phase margin at every corner and level. Pushing the crossover to 13 to 18 MHz made the loop oscillate, because the follower pole (about 25 MHz), the gate node and R_O with the inn capacitance (10.7 MHz) all sit there. A capacitor across R_O gained little margin and was not kept. The remaining lag is carried as excess delay in the f0 and Q fit.

**Bottom of the swing at ss_cold (extracted).** With an 18 uA source the 200 um follower carried 23 uA at out = vcm - 0.5 V, and its gate reached 0.1 V at out = 1.20 V. THD of the whole filter at ss_cold was -23.5 dBc at vcm = 1.6 V. The source went to 10 uA and the follower to 300 um, which lowers that point to 1.17 V and the stage's supply from 26.8 to 19.7 uA. The weaker follower pole then left 5.2 dB of gain margin at ss_cold with the 70 kOhm Miller resistor, and the closed loop peaked by 2.7 dB. 60 kOhm restores 7.2 dB. The lag at 1 MHz rises from 11.5 to 14.9 deg, and the fitted f0 at code 16 falls by 1.6 %. At vcm = 1.6 V the filter's THD improves to -31.5 dBc, but the lowest vcm at which it stays within -40 dBc is still 1.71 V. Below that the input tails in bias_dac set the distortion: taila falls to 0.24 V at vcm = 1.65 V, and with ideal tail sinks in their place THD is -53.7 dBc there.

**Output stage lag and the second-order fit (extracted).** With the 10 uA follower, a 0.8 pF Miller capacitor gave the stage 14.9 deg of lag at 1 MHz. Its pole then bent the filter's magnitude near 2 f0 by more than the fit allows (3.0 % at code 21 at tt, 3.5 % for the halves at ss_cold), and trim failed at three of the seven corners of `make crossings`. At 0.65 pF the phase margin fell to 44.9 deg at ff_hot against 45 deg. At 0.72 pF the lag is 13.7 deg at tt, the margin 62.3 / 64.2 / 49.8 deg, and trim fits every code at all seven corners.

**Recovery from the ADC's charge (extracted).** The ADC bench resets a 2 pF capacitor to 0 V and connects it to lp through 500 Ohm. In the stage with the follower inside the loop, the 10 uA source had to recharge it, and R_O dragged inn down with lp, so the second stage pinned the follower's gate near vdd and lp overshot to about 3.05 V. lp came within 1 LSB of a 12-bit ADC 1.54 to 1.76 us after the switch closed (0.48 to 0.61 us at vcm - 0.5 V).

**Attempt 1, a pull-up on demand with the follower in the loop.** A current comparator on the follower's drain switched a PMOS pull-up on while the follower starved. The recharge took about 40 ns, but the window was still 230 to 340 ns over the corners. The kick couples through the follower's 300 fF into the gate, and through the Miller capacitor and its resistor into the first stage's output, so xcs turned off within 5 ns and the second stage's load wound the gate 0.2 V up. lp then overshot by that much and came back at the loop's own pace.

**Attempt 2, holding the ota during the kick.** A one-shot from lp's fall dumped the ota's tail current, opened the Miller resistor, or cut the second stage's load while the follower starved. One version latched, because a starved follower kept the tail dumped and the dumped ota kept the follower starved. In the others the first stage's output still fell 0.15 to 0.35 V through xcs's gate-drain capacitance before the hold engaged, and the window stayed near 300 ns.

**Attempt 3, a replica follower in the loop (kept).** A small replica follower, its current held at 0.5 uA by a flipped-follower loop, now drives R_O, and the output follower at the same current density drives lp outside the loop. The kick reaches the loop only through the output follower's capacitance to the gate, which a grounded 0.5 pF holds to about a seventh. A one-stage ota with a 30 kOhm zero in its gate capacitance replaced the two-stage one, because the 2 pF no longer sits in the loop. The window is 200 / 187 / 205 ns at vcm + 0.5 V and 178 / 171 / 181 ns at vcm - 0.5 V (tt / ss_cold / ff_hot, adc bench, extracted core, `make crossings`), and the stage draws 19.3 / 19.0 / 19.6 uA against 19.7 / 19.2 / 20.6 uA before. At ss, -40 C, 3.0 V with low passives the first version needed 340 ns and overshot by 324 mV: R_O draws 5.6 uA from the replica there at vcm + 0.5 V, and the 7 uA pull-up of the flipped follower left its sink cut off after the kick. 0.5 uA more pull-up, taken from the ota's tail, brings that crossing to 248 ns and 272 mV. The first version had a 60 ns tail of a few millivolts: the pull-up's gate node swung 3.3 V next to a pbias-biased load and moved pbias by 50 mV, which every PMOS source followed. An inverter on the comparator's output replaced that load. The costs: the stage alone lags 20.4 / 18.3 / 21.8 deg at 1 MHz against 13.6 / 12.0 / 12.5 deg before (its closed-loop bandwidth is 5.8 / 6.4 / 5.5 MHz against 9.2 / 13.8 / 8.1 MHz, and the whole filter's fitted excess delay rose from 46 / 38 / 51 ns to 74 / 63 / 81 ns), its phase margin moved from 62.3 / 64.2 / 49.8 to 53.0 / 50.7 / 53.8 deg, the output floor at ss_cold rose from 1.17 to 1.19 V against the 1.2 V row, the stage's own THD at ss_cold fell from -74.9 to -57.0 dBc against -55 dBc, lp's dc level sits 8 to 14 mV above vcm against -2 to 6 mV before (the replica's and the output follower's currents come from different mirrors), and lp overshoots by 236 to 258 mV while it recovers. A wider gate capacitor gave more margin but pushed the bandwidth low enough that the second-order fit missed at code 22.

**Wake-up stretch with the new stage.** The 2 us stretch was read from the wake bench at tt: lp follows the core's start-up, which takes it to vdd between 2 and 3 us before it settles at 3.2 us, and the output stage tracks within its own 200 ns. The stretch needs the core's capacitor nodes precharged, which is a change to the drawn core, so it stays unmet at 3.18 / 3.45 / 3.84 us (ff_hot / tt / ss_cold).

**Pin driver with a class-AB shunt loop (kept).** The pin follower (60/0.5 at 3 uA, six times the replica at six times its current) now has its drain current held constant by a local loop, so its vsg no longer follows the load. Its drain current, through a cascode whose gate is at vss, meets a 4 uA sink at drive. Any difference moves drive, which is the gate of a 36/0.5 NMOS shunt on the pin and, through a floating class-AB control (an NMOS and a PMOS between drive and pull, biased from two 0.5 uA diode stacks), the gate of a 60/0.5 PMOS pull-up. At rest the shunt carries 3 uA and the pull-up 6 uA, and both follow the load smoothly in either direction, with no device switched on or off. A 9.8 pF capacitor behind 20 kOhm at drive sets the loop's dominant pole, and 0.1 pF from the pin to pull lets the adc's kick turn the pull-up on before drive has moved. The transimpedance loop still closes through the replica, so the kick stays out of it. The stage draws 21.5 / 20.3 / 22.7 uA at tt / ss_cold / ff_hot (output_stage bench, now with the filter at rest around it), against 19.3 / 19.0 / 19.6 uA before, and the whole filter 260.0 uA at tt at the code that trim picks (17). The shunt loop keeps 46.4 deg or more with 10 pF held, 61.0 deg with the adc behind its switch and 90 deg with 0.1 pF, and the transimpedance loop 69.2 deg or more (ivloop, lowest over vcm and vcm +/- 0.5 V at the three corners).

**Transimpedance loop at 1 MHz.** With no load on the pin, the third-landing stage put -23.6 dBc on the replica for 1 Vpp at 1 MHz, because its 2.25 uA tail slewed the 0.75 pF gate at 3 V/us where the tone needs 3.14 V/us. Six uA of tail gave -54.5 dBc but cost 8 uA of supply. A strong-inversion pair (2/4) with a third of the gate capacitance gave -56.7 dBc at the same crossover and no extra current. That gate, however, let the pin follower's gate-bulk capacitance (about 140 fF while the kick cuts it off) move it by a third of the kick, and the adc window at tt went to 322 ns. With 0.85 pF on the gate, a 3/4 pair and a 3.25 uA tail, the stage's own THD at 100 kHz fell to -48.0 dBc at ss_cold against -55 dBc: the gate swings down to 0.2 V there, where the nmos mirror under it leaves saturation, and the lower loop gain of the strong-inversion pair no longer hides it. The kept stage has the original weak-inversion pair and 2.25 uA tail, with 0.65 pF plus 0.2 pF behind 90 kOhm on the gate (-57.5 dBc at ss_cold in a scratch run). Its gate slews at 2.6 V/us, so the transimpedance loop itself still limits the 1 MHz rows.

**Attempt 1, Miller capacitors from the shunt gates to the pin.** 0.29 pF from drive and from pull to the pin gave lp -25.8 dBc at 1 MHz with 2 pF held (scratch run at tt). A Miller capacitor on a node whose far side swings 1 Vpp draws 0.9 uA at 1 MHz, and in a follower that current comes out of the follower's own 2 uA. A grounded capacitor at drive draws little, because drive moves only about 100 mV over the load range.

**Attempt 2, the doublet at drive against the adc window.** The shunt loop has two poles that move with the load: drive, and the pin with its capacitance over the follower's gm (1.4 MHz with 10 pF). A grounded RC at drive keeps 45 deg with 10 pF only while its zero lies well below the loop's crossover (5 MHz), and the closed loop then keeps a slow pole at that zero. After a kick the charge left on the RC decays with its time constant: with 5 pF behind 20 kOhm the 2 pF window was 322 ns, with a tail of 3 mV at 200 ns while gate and drive had already settled. Shorter time constants (2.45 pF, or 10 kOhm) cut the tail but fell to 17 to 34 deg with 10 pF and rang longer, so the 8 pF window stayed at 390 to 800 ns over six variants at tt. A 60/0.5 pull-up with 0.1 pF to pull brings the 2 pF window to 84 ns at tt, because the pin is back within 40 mV before drive has moved. The 8 pF window is still set by the tail (about 600 ns at tt, scratch copy of the adc deck), and it misses its 250 ns row.

**Attempt 3, held-load distortion at 1 MHz.** With 8 pF held, the tone takes 25 uA peak, and the class-AB shunts need drive to swing about 100 mV. Through the RC at drive that costs the follower C·dV/dt, about 3 uA with 5 pF, so its current ran from 0.1 to 5.8 uA and lp was at -21.6 dBc (-40.4 dBc with 2 pF). A 1.6 pF RC gave -39.5 dBc with 8 pF but 32 deg with 10 pF held. The larger gate capacitance that the kick needs also slows the gate at 1 MHz. The kept stage gives -23.7 / -20.9 / -25.9 dBc with 2 pF and -13.3 / -18.2 / -11.3 dBc with 8 pF at tt / ss_cold / ff_hot, against -50 and -46 dBc, and both rows stay open. The replica alone is at -23.3 dBc at tt, so the slewing gate limits the 2 pF figure as much as the driver does. Halving the 0.5 ns step moved neither figure by 0.01 dB.

**Resistive loads and the follower's drain.** Without the cascode, 100 kOhm from the pin to vdd at out = vcm - 0.5 V shifted lp by 5.1 mV at ff_hot (4.0 mV at tt). drive rose by 137 mV to let the shunt sink 23 uA, and the follower's vsg rose with its drain voltage (drain-induced barrier lowering at L = 0.5) although the loop held its current within 1 %. With the cascode the worst shift is 0.61 mV and the pin is still (output_stage bench), and the pin holds within 5 mV of its unloaded level up to 100 uA either way at every level and corner. The cascode's 0.8 V at the follower's drain puts lp about 10 mV above the replica, and lp sits 13.0 mV above vcm at tt (ac bench) against 9.9 mV before.

**The adc window with lp at vcm - 0.5 V.** The kept stage gives 132 ns with lp at vcm + 0.5 V but 309 ns at vcm - 0.5 V (adc bench, tt), against 250 ns. The pin is back within 15 mV after 40 ns, and then the RC at drive leaves a tail of 1.5 mV at 130 ns that decays with its own 200 ns. 7.2 pF instead of 9.8 pF gave 272 ns but 44.6 deg with 10 pF held at ss_cold, and 30 kOhm instead of 20 kOhm gave 88 ns but 37 to 38 deg (scratch runs). Both would break the locked margin row, so the window row stays open. With an 8 pF sampling capacitor (a copy of the adc deck) the windows are 616 ns and 230 ns. A 0.5 ns maximum step moves the windows and the 36 mV overshoot by under 3 % against the bench's 5 ns. The filter's f0 at code 16 moves from 0.968 to 0.975 MHz, Q from 0.707 to 0.715, and wake-up at tt from 3.45 to 4.83 us, because the RC at drive charges with the core.

**Loop attempt 1, a strong-inversion pair on a lighter gate.** Every figure in the loop attempts comes from the stage on its schematic with the core extracted, in copies of the named deck. The pair went to 2/4, the nmos mirror under the gate to 8/2 so that it stays saturated at 0.2 V, and the gate to 0.22 pF plus 0.067 pF behind 256 kOhm, a third of its capacitance at the same crossover. The replica came to -48.8 dBc at 1 MHz and the pin to -31.7 dBc (output_stage, tt), the 100 kHz THD at ss_cold to -58.7 dBc against -57.5 dBc (output_stage, ss_cold), and the adc windows to 140 / 289 ns against 129 / 309 ns (adc, tt). The shunt loop with 10 pF held, however, fell from 46.4 to 43.5 deg (ivloop, ss_cold). The pin moves the gate through xfol's gate capacitance, and the lighter gate follows it further. An ideal 0.7 pF from the gate to ground brought the margin back to 48.1 deg (ivloop, ss_cold), so the gate's capacitance is part of the pin driver's margin. A higher crossover (0.13 pF plus 0.04 pF) gave -52.1 dBc on the replica (output_stage, tt) but 41.3 deg (ivloop, ss_cold). What is left on the replica is mostly the second harmonic (1.2 mV), with inn swinging 87 mV at 1 MHz. Not kept.

**Loop attempt 2, xfol's gate behind a resistor, bootstrapped to the replica.** xfol's gate was fed through a resistor from the loop's gate and held by a capacitor to the replica, which follows the signal, so that the capacitor draws no signal current yet grounds xfol's gate for the shunt loop. With 0.8 pF and 114 kOhm the margin with 10 pF held rose to 49.0 deg (ivloop, ss_cold) and the replica was at -48.4 dBc (output_stage, tt), but the adc windows went to 306 / 387 ns (adc, tt). With 15 kOhm the loop's gate bootstrapped the capacitor again, giving 44.0 deg. With 2 pF and 200 kOhm the margin was 49.0 deg and the replica -51.3 dBc, and both windows exceeded 390 ns. The kick pulls the replica down by 0.45 V within 1 ns through the capacitor, because the flipped follower sources only its 7.5 uA pull-up. inn then falls by 110 mV and disturbs the core, and the charge that leaked through the resistor meanwhile decays with its RC of 91 to 400 ns. Not kept.

**Loop attempt 3, a class-AB pull-up on the replica.** To hold the replica through the kick, the pull-up's gates were split from pbias through 590 kOhm and coupled from x through 0.3 pF, on top of attempt 2 with 2 pF and 200 kOhm. The replica still fell by 0.45 V in the first nanosecond, and the windows stayed above 390 ns (adc, tt). The coupling through the bootstrap capacitor is faster than any device in the follower. A grounded capacitor on the replica that holds it would need about 2 pF, whose 6 uA at 1 MHz the follower cannot supply. Not kept.

**Loop attempt 4, a two-stage ota with a class-AB second stage.** The first stage (2/4 pair, 2.25 uA) charges only a Miller capacitor, and the second stage drives the gate with pmos sources from the first stage's output and nmos sinks whose gate follows that output through 0.5 pF above about 0.3 MHz and sits at ibias through 1 MOhm. The output mirror branches (2.25 uA) go, which pays for most of the second stage. With no grounded capacitance and 1 uA in the second stage the margin with 10 pF held was 42.6 deg (ivloop, ss_cold). With 0.65 pF and 2 uA it rose to 44.6 deg, but the loop itself fell to 47.0 deg (ivloop, tt) and the replica to -40.8 dBc (output_stage, tt). The best case (0.8 pF on the gate, 3 uA in the second stage, 0.3 pF Miller capacitor with 68 kOhm) met every ivloop row at the three corners, lowest 45.6 deg with 10 pF held at ss_cold. It gave -42.6 / -41.0 / -43.9 dBc on the replica and -29.5 / -33.3 / -25.9 dBc on the pin at tt / ss_cold / ff_hot (output_stage), and -61.1 dBc at 100 kHz (output_stage, ss_cold). The adc window with lp at vcm + 0.5 V rose from 112.5 to 239 ns at ff_hot (adc), and wake-up took 5.02 us and 5.71 us at vcm - 0.5 V against 4.83 and 2.95 us (wake, tt). The first stage's swing during start-up pulls the sinks' gate down, and it recovers through 1 MOhm in about 1.5 us. With 200 kOhm wake-up took 3.74 / 3.37 us (wake, tt), but the sinks no longer followed at 1 MHz and the replica fell back to -33.7 dBc, the pin to -24.1 dBc (output_stage, tt). Not kept, so the stage keeps its one-stage ota. A faster loop needs the pin driver to keep 45 deg with 10 pF held at ss, -40 C with less capacitance on the gate.

The paragraphs below on the pin driver's second round name each run: scratch runs are copies of the adc, wake, output_stage or ivloop deck on the schematic stage with the extracted core, with one adc sample a side, and the kept figures come from `signoff sim` of the benches themselves.

**Attempt 4, the follower at 5 uA.** The follower went to 100/0.5 at 4.9 uA, still ten times the replica's density, and the nmos shunt's rest current to 1.3 uA (xdn1 22/0.5), so the pull-up kept its 6.2 uA and the stage its supply. With 20 kOhm and 6 pF at drive the shunt loop kept 49.0 deg with 10 pF held at tt, and with 30 kOhm 36.8 to 40.3 deg (ivloop copy, tt). The 2 pF window at vcm - 0.5 V fell to 129 ns and wake-up to 4.24 us, while the 8 pF window at vcm + 0.5 V stayed at 551 ns (scratch, tt). The margin was lost to a pole at pull, whose only conductance is xfp's 7.6 uS against about 0.25 pF. Not kept alone.

**Attempt 5, 2 uA into pull.** A second xsrc moved that pole up, but pull follows drive by the ratio gm_fn/gm_fp, 2.7 here, so the loop's crossover rose with it and the held margin was 47.1 deg at tt. The windows were 99.8 ns (2 pF, vcm - 0.5 V) and 510 ns (8 pF, vcm + 0.5 V), and wake-up 3.71 us (scratch, tt). Not kept.

**Attempt 6, a sink that follows the follower off.** An nmos cascode between drive and the sink, its gate at the follower's drain, was to stop the sink while the kick cuts the follower off. At vcm - 0.5 V its source left the sink 0.15 V against a 0.17 V saturation voltage at rest, and the follower's current fell from 4.9 to 3.8 uA (operating point, tt). It was dropped before any transient.

**Attempt 7, the class-ab split toward xfp.** With xdn1 27/0.5 and xdp1 1.05/0.5 the shunts rest at 0.6 and 5.5 uA, and the held margin was 59.2 deg at tt (ivloop copy). The 2 pF windows were 180 / 84 ns at vcm + 0.5 V / vcm - 0.5 V, the 8 pF windows 568 / 549 ns, wake-up 3.78 us and the stage's supply 21.47 uA (scratch, tt). The 8 pF tail has a different cause from the 2 pF one: pull lags drive after the kick, the pull-up stays on and lp overshoots by 84 to 89 mV, the follower then drives drive up by 130 mV, and the rc at drive takes 39 mV, which leaves lp 16 mV low 180 ns after the switch closes.

**Attempt 8, a copy of the pull-up's current into drive.** A 0.42/0.5 copy of the pull-up, its drain on drive, feeds the sink while the pull-up recharges the adc, so drive and the rc no longer run down while the follower is cut off. The 8 pF windows fell to 433 / 228 ns, but the copy is a conductance at drive that lowers the loop's dc gain, and 100 kOhm to vss shifted lp by 8.0 mV against 5 mV (output_stage copy, tt). Not kept.

**Attempt 9, the copy above a threshold.** The copy now feeds a 1 uA sink first and reaches drive through an nmos diode only beyond it, so it carries nothing into drive at rest. The windows were 106 / 91 ns with 2 pF and 506 / 497 ns with 8 pF, and wake-up 3.63 us (scratch, tt). The held margin was 40.3 deg at ss_cold, because there xfn carries 1.56 uA against xfp's 0.42 uA and pull moves 3.1 times as far as drive, against 1.9 at tt and 1.2 at ff_hot. Not kept as sized.

**Attempt 10, a weaker xfn.** xfn at 1/1 and xfp at 10/1 gave 61.9 deg at ss_cold. At vcm - 0.5 V and tt, however, xfn fell to 0.19 uA, pull followed drive by 0.12, the loop crossed at 1.4 MHz and the 2 pF window was 615 ns (scratch, tt). xfn 1.4/1 with xfp 5/1 gave 50.2 deg at ss_cold and 277 ns at tt.

**Attempt 11, a pull-up at l = 1.** At l = 0.5 the pull-up's current follows its drain, so the split between xfn and xfp, and the loop's gain with it, moved with the pin's level. A 120/1 pull-up held the split and gave 69.0 / 53.5 / 68.4 deg with 10 pF held at tt / ss_cold / ff_hot (ivloop). Its gate capacitance, however, made the 0.1 pF to pull less effective, the kick took lp lower, and the 2 pF windows were 154 / 294 / 268 ns at vcm + 0.5 V and 105 / 236 / 438 ns at vcm - 0.5 V (adc bench, three corners). Without the threshold copy wake-up was 4.26 against 3.73 us, and 3 pF at drive gave 458 to 527 ns with 8 pF but 38.8 to 43.5 deg at ss_cold (scratch). Not kept.

**Attempt 12, the stacks at their devices' densities.** The pmos stack at the pull-up's current density (xdp1 10/1, xdp2 1.7/1, xfp 6/1, with the l = 1 pull-up) kept xfp within 0.60 to 0.95 uA over the corners, but with 20 kOhm and 6 pF the held margin was 44.6 deg at ss_cold (ivloop copy). Not kept. A stronger copy (0.42/0.5 with a 0.5 uA threshold) conducted at rest and shifted lp by 12.4 mV with 100 kOhm.

**Pin driver at 5 uA (kept).** The kept driver is attempt 9 with xfn at 1.4/1: the follower and its cascode at 100/0.5 and 4.9 uA, seven sink units, 2 uA into pull, the shunts at 0.5 and 5.3 uA, and 20 kOhm with 6 pF at drive. The copy of the pull-up feeds drive once the pull-up carries more than about 20 uA at tt. The 1 MHz rows are limited by the shared gate as much as by the driver. With 2 pF the pin is within 0.4 dB of the replica at every corner, and with 8 pF it is 8.5 / 3.8 / 12.0 dB worse than the replica, against 9.5 / 2.9 / 13.4 dB before. The 8 pF windows are still set by the tail of attempt 7, now with a 120 ns rc, and the 2 pF window at vcm - 0.5 V at ff_hot, as in attempt 11, by the charge that the rc loses while the kick cuts the follower off. The current that the pin sources within 5 mV of its unloaded level falls from 100 uA to 56 / 85 / 36 uA, because the copy starts to feed drive there. The figures come from the output_stage, ivloop, adc (2 pF and `--at cadc=8e-12`) and wake benches at each corner.

| Figure, tt / ss_cold / ff_hot | Before | Kept |
|---|---|---|
| adc window, 2 pF, vcm + 0.5 V (ns) | 128.7 / 116.2 / 112.5 | 106.6 / 147.3 / 195.5 |
| adc window, 2 pF, vcm - 0.5 V (ns) | 308.8 / 76.3 / 486.8 | 183.8 / 83.8 / 426.3 |
| adc window, 8 pF, worse side (ns) | 611.6 / 634.5 / 602.3 | 522.8 / 518.0 / 536.3 |
| adc window, 8 pF, vcm - 0.5 V (ns) | 226.8 / 518.3 / 602.3 | 492.8 / 495.8 / 510.8 |
| adc overshoot (mV) | 36.3 / 35.6 / 33.7 | 45.0 / 44.1 / 43.0 |
| wake-up, vcm + 0.5 V (us) | 4.83 / 4.43 / 3.43 | 3.66 / 3.94 / 3.40 |
| wake-up, vcm - 0.5 V (us) | 2.95 / 3.34 / 2.97 | 2.95 / 3.34 / 2.63 |
| THD at 1 MHz, 8 pF held, pin / replica (dBc) | -13.3 / -18.2 / -11.3, replica -22.8 / -21.1 / -24.7 | -15.2 / -17.4 / -13.6, replica -23.7 / -21.2 / -25.6 |
| THD at 1 MHz, 2 pF held, pin (dBc) | -23.7 / -20.9 / -25.9 | -23.1 / -20.5 / -26.4 |
| THD at 100 kHz (dBc) | -64.2 / -57.5 / -63.2 | -67.9 / -58.1 / -65.9 |
| lowest phase margin, 10 pF held (deg) | 58.5 / 46.4 / 63.6 | 64.2 / 45.3 / 67.5 |
| lowest phase margin, adc behind its switch (deg) | 69.4 / 61.0 / 71.3 | 66.8 / 48.7 / 70.6 |
| shift with 100 kOhm (mV) | 0.39 / 0.25 / 0.61 | 0.85 / 0.54 / 1.42 |
| output floor (V) | 1.008 / 1.196 / 0.838 | 1.007 / 1.195 / 0.837 |
| stage supply (uA) | 21.46 / 20.29 / 22.65 | 21.57 / 21.06 / 22.11 |

**What the pin driver costs the whole filter.** On the pin driver at 5 uA, THD of lp at 100 kHz and 1 Vpp is -50.3 / -49.7 / -51.3 dBc at tt / ss_cold / ff_hot against -51.9 / -50.3 / -53.2 dBc on the third landing's stage, so the 50 dBc stretch row now misses at ss_cold. At 500 kHz it is -35.3 / -36.0 / -34.9 dBc against about -40 dBc, and at 1 MHz -29.6 / -26.9 / -30.0 dBc against -26.5 / -26.5 / -29.5 dBc (`make thd-frequency`, thd bench, extracted core). The locked -40 dBc row at 100 kHz keeps about 10 dB of margin. Over the three corners the adc window with lp at vcm + 0.5 V moved from 184 to 202 ns to 107 / 147 / 195 ns, and with lp at vcm - 0.5 V from 167 to 177 ns to 184 / 84 / 426 ns, which misses the 250 ns row at ff_hot. The overshoot fell from 244 to 310 mV to 43 to 45 mV (adc bench). Because the 2 pF window needs 0.5 us at ff_hot, the firmware trim now tracks for 0.5 us instead of 0.25 us, and its target for 2 pF moved from 0.2151 to 0.2214 (`make firmware-constants`).

**Dynamic range at the hot crossing.** On the pin driver at 5 uA the dynamic range at the trimmed code (28) at ff, 85 C, 3.6 V with high passives fell from 50.09 to 49.95 dB against the specification's 50 dB (`make crossings`). A .noise of the whole filter there, with every device's integrated share printed (a scratch copy of the trim bench's noise deck), gives 1124 uV rms from 1 kHz to 2 MHz: 957 uV from the core, 513 uV from bias_dac, 228 uV from vi_stage and 147 uV from the lp output stage, of which the pin follower gives 14 uV and each of the seven sink units 7.5 uV. The rise of 1.5 % in noise needs about 195 uV more in quadrature, which is more than the output stage's whole share, so it lies in how the core's and bias_dac's noise reaches lp and not in the driver's own devices. No attempt has been made yet, and the row stands in `signoff/pending`.

## Verilog-A model

The figures in this section come from `signoff sim signoff/musbiquad.toml model` runs: the model against the whole filter, with the core extracted and the other blocks on their schematics.

**Output stage as one pole.** The first model bench took the output stage's lag as one pole, from its phase at 1 MHz, and dropped the core's excess delay. Against the whole filter at the trimmed code, model f0 was 2.2 / 3.9 / 0.6 % off at tt / ss_cold / ff_hot. The core's fitted delay (about 23 ns) was then added to the input pole, which gave 1.1 / 2.8 / 0.7 %. A product of the block responses themselves came within 1 % of the transistors, so the error lay in the pole: the output stage loses more magnitude at 1 MHz than one pole with its phase would, and its response flattens near 10 MHz. Fitted as a pole and a zero from 0.1 to 2 MHz, the model came within 0.4 to 0.7 % at the trimmed code.

**Core delay as a pole.** With the core's delay as a pole, the model's response at code 31 missed the second-order fit by 3.3 %, because a pole also takes magnitude near 2 f0 where a delay takes none. The delay is now a first-order all-pass, and the model fits at every code. f0 agrees within 2.43 / 2.02 / 1.02 % over codes 8, 16 and 31.

**Model bench at the trimmed code.** The first model bench ran trim and compared at the code that it picked. With the summer-ratio fault, half a's dc gain falls to 1/1.3 and lp sits 200 to 350 mV below vcm over the codes, so trim stopped at the first code more than 250 mV away (code 21 at tt) and the bench gave no model figure. The parameters now come from code 16, and the model is checked at codes 8, 16 and 31, which span the codes that trim picks at the corners and crossings (10 to 31). This also drops the 32-code sweep from the bench.

**Transistor fit under the fault.** With the summer-ratio fault at ss_cold, the whole filter's response at code 16, the sum of two halves with different f0, missed the second-order fit by 3.2 %, and the bench stopped before it printed the model's figures. A code whose transistor response cannot be fitted now leaves f0_error_pct unprinted, so that its row fails, and the model's own figures are printed.

**Model wake-up.** tau_wake is set so that the model, with the input at vcm, wakes as late as the blocks (the closed core's lp current and the output stage with bias_dac, 2.3 to 2.5 us at tt). Before the output stage was rebuilt, the model gave 2.67 / 2.96 / 1.90 us with the input at vcm + 0.5 V against the wake bench's 3.14 / 3.66 / 2.75 us. The model's wake-up is an estimate and has no row.

**Output limits and the ADC kick.** The model's 50 Ohm outputs settled an ADC sample within a nanosecond against 1.7 us on the transistors. The first cut gave the outputs the stage's current limits and a slewing drive, with the stage's own pole closing the drive loop. At the operating point Newton stalled on the clipped pin current and the flat tanh, so a 1 kOhm follower resistance and small linear slopes beyond both limits were added, and the transient's operating point still needs gmin or source stepping.

**The rebuilt output stage in the model.** The rebuilt stage has two poles near 1 MHz, the loop's and the output follower's with the load, so the model fits a pole pair behind the follower's pole (misfit 0.12 to 0.15 %). The stage alone recovers from the ADC's kick as the whole filter does only when its input is loaded with the core's output: with the core's measured lp output admittance on inn it takes 189 / 163 ns against 191 / 167 ns in the whole filter at tt, and with a 150 fF estimate 364 / 317 ns. kick_share is bisected to within 5 % of the stage's windows, because at 2 % the bisection stalled near 3 %. Against the whole filter the model's ADC windows are within -8.3 to +13.3 % at the three corners (`make model-records`).

**Model supply term.** The model's vdd term on lp was first a biquadratic fitted from 1 kHz to 2 MHz to the blocks' supply response (the closed core's supply current through the output stage's transimpedance, plus the stage's own response). It missed by 20.8 % at ss_cold. With the output stage's shape divided out and the band narrowed, it still missed by 21 to 22.5 %, because near 1 MHz the response turns through more than 200 deg at ff_hot. Injecting the ripple into the model's own biquad missed by 4 to 29 % with unstable poles, because the closed core's supply response does not share the model's loop poles. The term is now a lead-lag ahead of the biquadratic, (1 + tau_zero s)/(1 + tau_pole s) (b0 + b1 s + b2 s²)/(1 + a1 s + a2 s²), a general third-order response fitted to the same block runs with every pole kept below 20 MHz, because the band says little about poles beyond it. Without that bound the tt fit put a pole in the right half plane at 28 MHz. The fit misses by 1.12 / 0.25 / 2.08 % at tt / ss_cold / ff_hot, and the model's rejection at 1 MHz is 34.16 / 31.06 / 27.91 dB against the whole filter's 34.23 / 31.10 / 27.93 dB on the final output stage (`make model-records`).

**Model wake-up with the rebuilt stage.** The model now wakes in 5.7 to 7.5 us with the input at vcm + 0.5 V, against about 3 us on the transistors, because its lp starts from the open pin and tau_wake is still set with the input at vcm. It has no row.

**Model wake-up at the input extremes.** The model's pin started from 0 V, where the powered-down pin floats at 2.67 to 3.16 V, and the loop's gain rose with the bias state itself, so the loop's error at vcm + 0.5 V decayed with tau_wake and took about four of them to reach 10 mV. The closed core's own runs at either extreme show it idle for about 1.6 us after the en edge and then settling within about 1.3 us (2.94 / 2.91 us at tt, lp current to within 10 mV of lp). The model now starts the pin at the output stage's own powered-down level (v_off). The bias and the output stage wake with tau_wake, set so that the model at vcm wakes as the stage does at rest (1.49 us at tt). The core turns on core_delay after the edge, set so that the model's core current, read from its internal node, settles as late as the closed core's, summed over both extremes. Against the wake bench the model is -13.3 / +0.5 % off at tt, -12.1 / +0.8 % at ss_cold and -16.5 / +0.1 % at ff_hot (vcm + 0.5 V / vcm - 0.5 V), and now has rows. The high side stays short because the whole filter's core current overshoots to about twice its final value and drives lp into vdd for 0.4 us, which the model's output stage does not. Letting the model's input into the loop 0.8 us ahead of its feedback gave its core current the same overshoot (11.7 against 10.9 uA at tt), but lp stayed below 2.9 V and both sides settled together, so it was not kept. The output stage alone wakes within 1.2 to 1.7 us at either end of its current span, before the core starts, so those runs are printed and bound nothing.

**Model f0 at the top code.** At ss, -40 C, 3.0 V with low passives the model's f0 was 3.45 % off at code 31 (1.90 and 2.02 % at codes 8 and 16), and the model sat above the transistors at every code and corner. The code law was not the cause: the closed core alone gave 1.6244 MHz at code 31 against the law's 1.6298 MHz. Nor was the output stage: the core with the real stage on its lp output gave 1.2372 MHz at the pin at code 16. The core driven by a test current on x1a and x1b gave 1.2424 MHz, the same core driven through vi_stage from in gave 1.2196 MHz, and the whole filter 1.2167 MHz. vi_stage's two outputs carry a common-mode share (about 0.1 pF from in, 11 % of the differential current at 1 MHz), which the core's unequal halves turn into lp, and the model took the differential current only. tau1, tau2, t_core and the core's gain now come from the core driven at in, with k_core taken as that drive's dc gain over gm_in, and tau_in is dropped because the fit holds the input stage's phase. The fitted excess delay fell with code (22.9, 16.5 and 11.3 ns at codes 8, 16 and 31), so t_core now scales with the core's time constants. The model's f0 is then within 1.01 % at that crossing and 1.58 / 0.36 / 0.59 % at tt / ss_cold / ff_hot over codes 8, 16 and 31.

**The class-AB pin driver in the model.** On the class-AB output stage the model bench stopped at its noise fit (52 % misfit at tt), because the model still carried the old open-loop follower (r_o read at 100 kHz) and the switched pull-up with its fixed limit. The model now drives each pin as the stage does. The pin's impedance is (r_dc + r_follow s tau_shunt)/(1 + s tau_shunt), fitted from 1 kHz to 0.5 MHz with the 2 pF load and the pin's own capacitance taken out, and c_pin comes from the powered-down pin (0.31 pF at every corner). The pull-up's limit keeps the form i_pull (1 - exp(-(vdd - headroom - v)/knee)), now at 7.9 to 11.8 mA. A square law did not fit the shunt's sink sweep, which turns linear at high overdrive, so the sink limit is k d²/(1 + d/v_sink_sat), which fits within 0.1 % at tt.

| Corner | r_dc | r_follow | tau_shunt | pin fit misfit | i_pull | kick_share |
|---|---|---|---|---|---|---|
| tt | 16.6 Ohm | 3.39 kOhm | 215 ns | 1.8 % | 9.69 mA | 0.065 |
| ss_cold | 9.0 Ohm | 2.01 kOhm | 242 ns | 3.1 % | 7.91 mA | 0.056 |
| ff_hot | 30.9 Ohm | 4.96 kOhm | 184 ns | 0.9 % | 11.76 mA | 0.076 |

**Lag in the pin's drive.** Above 0.5 MHz the pin's impedance keeps rising, and a fit with a zero (r_follow (1 + s tau) in the drive) held within 2 % up to 2 MHz. In the model that zero is a 13 to 17 ns lag on the drive, and the ADC's kick then rang with 255 mV of overshoot against 35 mV on the stage, and with the class-AB drive below it did not settle at all. The rise comes from the replica loop's gate, which moves with the pin, so the fit stops at 0.5 MHz and the gate's share of the kick is kick_share, now read in the stage's own kick runs as the gate's fall over the pin's in the first 20 ns.

**Recovery from the ADC's kick.** With a linear drive the model recovered through r_follow alone, and its windows ran from 200 to 630 ns whatever the follower's current, against 85 and 312 ns on the stage at tt. The drive now delivers i_class sinh(drive/i_class) within the pull-up's and the shunt's limits, as a class-AB pair does, and the shunt integrates the follower's share, which can fall by at most i_class and rises exponentially. One i_class gave the same window at both levels (109 and 103 ns at 3 uA, 277 and 270 ns at 10 uA), so i_class is set apart at the two levels of the kick runs, taken between them on a log scale by the replica level, and each is bisected to within 5 % of the stage's own window at its level. The model does not reproduce the stage's overshoot after the kick (0.9 against 34.7 mV at tt), only its window.

**Numerical hazards of the class-AB drive.** The first operating point failed with a singular matrix, because sinh overflowed on Newton's way to it, so its argument is clipped. Below about 1.5 uA of i_class lp jumped by 0.2 to 2.2 mV in the microsecond before the sample. ngspice accepts lp within 1e-3 of its voltage (2.3 mV), where the drive changes e-fold in r_follow times i_class (3.4 mV at 1 uA), and reltol = 1e-5 removed the jump. The drive over i_class is therefore a node of its own, and the bisection starts at 1.5 uA. With tau_wake and core_delay still at their defaults, the model's operating point at ff_hot sat 50 mV below its rest and drifted for a microsecond, so the recovery is now matched after the wake-up.

**The stage's own supply response.** The class-AB stage's own supply response rises with the pin's impedance and exceeds the core's above 0.5 MHz at ss_cold and ff_hot, and the sum of the two no longer fitted a third-order response (42.8 and 31.7 % misfit). The core's part alone fits within 0.4 to 2.7 %. The stage's part is a current (g_supply + s c_supply) per volt of vdd into the pin, fitted from 0.3 to 2 MHz to the stage's response over the pin's impedance (7.5 uS and 2.2 pF at tt, misfit 19 to 28 %). The model's rejection at 1 MHz is then within 0.19 dB of the whole filter's at the three corners.

**Time step of the kick runs.** The stage's kick runs in `benches/model/stage.sp` and the model's in `kick.sp` run at a 0.5 ns maximum step, as the adc bench does. At 0.25 ns the windows at tt move by 0.39 and 0.12 % on the stage and by 0.43 and 0.12 % on the model (vcm + 0.5 V and vcm - 0.5 V). The model's track phase is 2 us long, so that a window up to 1.5 us can be bisected, and the stage's is 1 us. The model bench ran the whole filter's adc bench with its half-step runs, 77 s of a 3 min run at tt. Those runs judge the adc row's step, so the model bench leaves them out, and a corner takes about 2 min on one thread: 70 s of block runs and calibration, then 38 s of adc bench and 19 s of wake bench on the transistors.

**Model wake-up on the class-AB stage.** The whole filter at vcm + 0.5 V now swings from rail to rail while it wakes at tt (lp 0.05, 2.85, 0.06, 3.30 and 0.05 V between 1.25 and 4.75 us) and settles after 4.88 us, where the closed core and the stage alone settle within 2.94 and 2.83 us. The model, calibrated on those block runs, wakes in 3.10 us, 36.6 % early, so model_wake_high fails at tt (-21.1 % at ss_cold and -17.4 % at ff_hot). The swing lies in the class-AB stage's wake-up inside the filter, which no block run shows.

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| model_f0 | 1.26 % | 0.67 % | 0.66 % |
| model_gain | -0.13 dB | -0.19 dB | -0.23 dB |
| model_q | 0.727 | 0.711 | 0.751 |
| model_adc_window_high | +9.5 % (92.3 / 84.2 ns) | +1.5 % (105.3 / 103.7 ns) | +1.2 % (188.3 / 186.0 ns) |
| model_adc_window_low | -3.8 % (303.3 / 315.3 ns) | -0.6 % (77.3 / 77.8 ns) | -3.9 % (466.4 / 485.3 ns) |
| model_psrr_1mhz | -0.07 dB | +0.18 dB | -0.18 dB |
| model_wake_high | -36.6 % | -21.1 % | -17.4 % |
| model_wake_low | +2.9 % | +1.8 % | -18.1 % |

**The pull-up's limit and the recovery on the 5 uA driver.** On the pin driver at 5 uA the model bench stopped at its pull-up fit, which missed by 11.4 % at tt and 13.4 % at ff_hot. The pull-up now delivers 0.72 mA with lp forced to 0 V and 0.37 mA at 3.0 V at tt, falling nearly linearly with the pin's voltage, so the form i_pull (1 - exp(-u/pull_knee)) had no slope to follow. A factor (1 + pull_slope u), with u the pin's distance below the pull-up's top, fits within 1.6 to 1.7 % at the three corners (pull_slope 0.21 to 0.27 per volt). The bench then stopped at tt on the recovery: the stage alone recovers at vcm + 0.5 V in 108 ns, and the model at its lowest class-AB current (1.5 uA, the floor below which lp jumps by millivolts, as noted above) in 127 ns. The calibration now takes the bracket's end in that case and prints which side did (`i_class_high_at_end`), and the whole filter's comparison judges the gap: model_adc_window_high is +19.2 % at tt, within its 25 %. Every model row is then met (model bench, tt / ss_cold / ff_hot): model_f0 1.54 / 0.64 / 0.45 %, model_adc_window_high +19.2 / +0.2 / +4.6 %, model_adc_window_low +1.2 / -2.7 / -1.5 %, model_psrr_1mhz -0.02 / +0.14 / +0.29 dB, model_wake_high -17.9 / -13.7 / -21.7 % and model_wake_low +2.0 / +2.0 / +1.5 %.

## Benches and measurement

**Firmware trim from lp's phase.** The first procedure took lp to lag a 1 MHz tone by 90 deg at f0 = 1 MHz. lp carries 38 to 51 ns of excess delay from vi_stage and iv_output (60 to 80 ns with the rebuilt output stage), so at tt it picked code 31 (1.20 MHz). A target corrected for the delay would still spread by ±2.4 deg over the corners and crossings, which is ±2.9 % of f0. The procedure now reads lp's amplitude against in's at 2 MHz from the ADC's samples. The samples read 0.6 to 5.4 % below the ac ratio, depending on corner, because lp lags while the ADC's capacitor is on it, and the target absorbs the middle of that spread.

**Firmware trim at ff, 85 C and 3.0 V.** There the ratio of lp to in at 2 MHz stopped rising over codes 29 to 31, because Q falls to 0.63 and the passband gain to 0.94, and the search took code 31 at 1.052 MHz. The reading is now divided by the passband gain from one more conversion with the tone held at a trough. A crest was tried first, but lp at vcm + 0.5 V recovered from the kick too slowly at ss, -40 C with low passives, and the held gain read 20 % high. With the rebuilt output stage the track time fell from 2.0 to 0.25 us, and the target, from `make firmware-constants` on the final stage, is 0.2151 with a spread of 3.4 % over six of the seven runs (the ff, 85 C, 3.0 V crossing is left out, where the reading moves 0.9 times as fast as f0).

**Second-order fit and excess phase.** The whole filter's lp response carries about 40 ns of excess delay from the input and output stages. A plain second-order fit missed by 29 to 41 %. The fit now has a delay term that stands for the parasitic poles far above f0. It still refuses a pole near f0, a band-pass, an inverted response and a delay above 200 ns. The first bound of 50 ns was too tight at code 0, where the fitted delay is 67 ns.

**Band-pass phase at low frequency.** The band-pass output has a finite dc gain (about -35 dB) because the integrators' Q is finite, so its phase starts near 0 deg, not +90 deg. The band-pass centre is now taken where the phase falls through 0 deg after its maximum lead.

**Noise sweep end.** A sweep of 20 points a decade to 2 MHz ended at 1.995 MHz, short of the band, and the integration refused it. The sweep ends at 2.3 MHz.

**Saved vectors.** `.save v(lp)` left `v(vcm)` unsaved, so the dc check after `.op` failed in the step and thd benches. Both save `v(vcm)` too.

**Operating-point check of trim under mismatch (extracted).** Trim refused every code whose lp sat more than 50 mV from vcm, to catch a wrong operating point of the lossless loop, which puts lp 0.7 V or more away. Over 10 mismatch samples at tt, the supply bench (which trims first) then failed in 5 samples, where lp sat 50 to 70 mV from vcm, smoothly over the codes. That is offset, not a wrong state. At 100 mV the check still failed one sample, whose offset grows with code to 101 mV at code 25. The check now sits at 250 mV, between mismatch offset and a wrong state. Offset keeps its own rows (50 mV nominal, 100 mV over mismatch at code 16).

**Unfitted lowest codes under mismatch (extracted).** In one of 10 mismatch samples at tt (`signoff sim ... supply --samples 10`), the response at code 0 fitted only with 244 ns of excess delay, Q = 0.33 and a gain of 0.49, and the fit refused it, so trim failed as a whole. At the lowest codes I_B is small against the fixed class-A currents, and mismatch there takes the response far from second order. Such codes never matter to trim, because f0 rises with code. Trim now leaves out unfitted codes only when they are the lowest codes and the first fitted code lies below 0.7 MHz, and fails otherwise.

**Trim file names.** `write ac_$code.raw` made ngspice read a variable named `code.raw`. The raw files are named `ac_raw_N`.

**Binned models at the crossings.** The first crossing header read the kit's binned corner library (`libs.tech/ngspice`). That library has no bin for the output follower's single 200 um finger, and the deck did not load. The crossings are now corners of their own in `crossings/musbiquad.toml`, which signoff runs with the same continuous models as the sign-off corners.

**Plot names in the model decks.** The model deck read its noise spectrum with `setplot noise1` and failed, because every `reset` shifts the plot numbers. It now uses `setplot previous` right after the noise analysis. The deck that sweeps the whole filter over codes first wrote `filter_ac_$code.raw`, which ngspice read as a variable named `code.raw`, the same trap as the trim files. The raw files are named `filter_ac_N` and `model_ac_N`.

**Fault patch context.** After the MIM unit was resized, the int2 capacitor fault's patch no longer applied, and `signoff run` failed the faults check with a rejected hunk. The patch was rewritten against the resized netlist. A change to the capacitor lines must carry the patch with it.

**Maximum step of the adc bench.** The adc bench ran its transients at a 5 ns maximum step and read the overshoot after the kick as 258 mV at ff_hot. The pull-up's edge lasts a few nanoseconds, and the step walked over it. With two samples a side at ff_hot (`signoff sim ... adc --corner ff_hot`, decks at fixed steps) the overshoot at vcm + 0.5 V / vcm - 0.5 V read 304.8 / 224.3 mV at 2 ns, 307.1 / 250.2 at 1 ns, 310.5 / 256.4 at 0.5 ns and 310.9 / 258.7 at 0.25 ns, while the windows stayed within 1.5 ns of 202 / 177 ns. From 1 ns to 0.5 ns the low side still moved by 2.4 %, and from 0.5 to 0.25 ns neither side moved by more than 0.9 %. The bench now runs at 0.5 ns and repeats the first sample of each side at 0.25 ns, and two rows hold the change of the window and of the overshoot within 2 %. The bench was shortened to stay near 50 s at one corner: lp is enabled for 1.1 us before the first sample, because it starts from its operating point and is flat from the first point, there are two samples a side 2 us apart, and the last track phase is cut at 1 us. At the converged step the overshoot is 310.5 mV at ff_hot against its 300 mV row.

| Corner | Step | Window, vcm + 0.5 V / vcm - 0.5 V, ns | Overshoot, vcm + 0.5 V / vcm - 0.5 V, mV |
|---|---|---|---|
| tt | 5 ns, old bench | 200.2 / 178.0 | 254.8 / 219.6 |
| tt | 0.5 ns | 195.5 / 174.7 | 285.7 / 248.8 |
| tt | 0.25 ns | 195.6 / 174.6 | 285.7 / 250.3 |
| ss_cold | 5 ns, old bench | 186.8 / 171.3 | 235.8 |
| ss_cold | 0.5 ns | 184.0 / 167.3 | 243.7 / 232.6 |
| ss_cold | 0.25 ns | 183.6 / 167.1 | 243.7 / 233.6 |
| ff_hot | 5 ns, old bench | 204.8 / 180.6 | 258.1 |
| ff_hot | 0.5 ns | 202.0 / 177.3 | 309.7 / 256.4 |
| ff_hot | 0.25 ns | 202.1 / 177.6 | 310.9 / 258.2 |

The figures at 0.5 and 0.25 ns are each side's first sample. The old bench printed one overshoot over both sides at ss_cold and ff_hot.

**Swept records and rows with their own settings.** `signoff sim ... thd --corner tt --at ftone=1e6` ran the thd bench three times, because the two vcm rows keep their own `at` and add a run each at every corner and tone. The THD record therefore sets `--at vcm=1.8` as well, which folds them into one run. Without `-j`, signoff sim ran those three runs at once. Every make target of the records passes `-j 2`.

**Capacitances in the records.** The first record code matched swept capacitances with numpy's `isclose` at its default absolute tolerance of 1e-8, so 1 pF and 8 pF counted as one level and the table repeated a row. Levels are now compared by relative tolerance alone, and a pytest case with a missing corner at one capacitance shows it.

**Firmware trim with an 8 pF ADC.** The procedure's track time and target were derived for 2 pF. With 8 pF behind the 500 Ohm switch the adc bench's window is 440 to 523 ns at the three corners (575 ns at ff, 85 C, 3.0 V), so the 0.25 us track time sampled lp before it had recovered from the kick. The constants are now stated per capacitance in `musbiquad/firmware_constants.csv`, which `make firmware-constants` writes, and the bench takes the capacitance as its `cadc` parameter. For 8 pF the track time is 0.75 us and the target 0.2054. The target spreads by 6.3 % over the six runs that follow f0, against 3.4 % for 2 pF, because at ff the samples of lp read 7 to 17 % below the ac ratio (ratio_error_pct of the firmware_trim bench at 8 pF), against 1 to 4 % at tt and ss. A longer track time does not help there. At ff, 85 C, 3.6 V with high passives, 1.5 us read -17.0 % where 0.75 us read -16.9 %, with the held gain within 0.1 % of the ac gain. Halving the tone's amplitude doubled the error to -33 %, so the error is a fixed 20 mV or so of lp's swing while the capacitor is on it, not a share of it. The open-loop follower cannot follow the 2 MHz tone into 8 pF there. At tt the procedure picks code 16 at 0.968 MHz (`signoff sim ... firmware_trim --corner tt --at cadc=8e-12`), within the 5 % of its own row. The target for 8 pF must be derived again with the pin's new driver.

**Time step of the firmware trim.** The firmware trim's tone transient runs at a 10 ns maximum step, which had never been checked against a shorter one although the adc's kick lasts a few nanoseconds. The bench now runs the picked code again at 5 ns and prints the reading's change, with an own row at 2 %. On the pin driver at 5 uA the reading moves by at most 0.59 % with 2 pF and 0.82 % with 8 pF over the three corners and the four crossings (`make firmware-constants`), so the 10 ns step stays. The reading is taken at the end of each track phase, after the kick has settled, so a coarser step serves it than the adc bench's overshoot needs.

**Output stage bench past the time-out.** In `.ci/run` on a clean clone, with the other benches running beside it, the output_stage deck at ss_cold had not finished after signoff's 30 minutes, and its seven rows gave no value (tt ended after 29.5 and ff_hot after 26 minutes). Alone at ss_cold it took 19.8 minutes, of which the six dc sweeps of the pin's load limits took about 11, each point an operating point of the whole filter at rest. Those sweeps and the 1 MHz runs now stand in their own deck, `benches/tb_iv_output_drive.sp` (bench output_stage_drive), which derives its input currents from the same transresistance, and the common netlist is in `benches/iv_output_fixture.inc`. At ss_cold, run alone beside each other (`signoff sim signoff/musbiquad.toml output_stage output_stage_drive --corner ss_cold`), output_stage ends after 5.8 and output_stage_drive after 14.7 minutes, and every printed figure is the same to the digit as from the one deck (supply 21.0592 uA, THD -57.824 dBc at 100 kHz and -20.4695 / -17.3864 dBc at 1 MHz, load limits 85 / 100 uA, shift 0.542 mV).
