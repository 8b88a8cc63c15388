Design review
=============

The plan was reviewed by reading, before any circuit was drawn, and each fault that could be shown with a worked case is kept here with its fix and the run that covers it. R1 to R9 come from the first round, R10 to R13 from a second reading of the plan and the specification, R14 from the first crossing run, R15 to R23 from a review of the first landing, which read its netlists and ran its benches, R24, R26 and R27 from a review of the second landing (its R25 and R28, supply rejection and the core's symmetry, are not repaired yet), and R29 to R35 from a review of the third landing, whose R34, the core's headroom, took its case from a later crossing run, as R36, the wake-up at low codes, and R37, f0 over temperature, did. Results are from ``signoff run signoff/musbiquad.toml`` as ``.ci/run`` runs it on a clean clone, or from ``signoff sim`` of the same benches where a row names it, at tt / ss_cold / ff_hot unless a row says otherwise, with the core (integrators, capacitors and summer) simulated from its Magic extraction and the other blocks from their schematics. Crossing results are from ``make crossings`` (``doc/crossings.md``), on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, latest result
   * - R1
     - A single-ended core at tt, code 16, 100 kHz and 1 Vpp: the mirror's square law gives HD2 = m/8, and the loop suppresses a distortion injected at Io1 only by about 0.28 at 200 kHz, so THD is about -36 dBc.
     - high
     - Balanced core: two KHN halves driven by +i and -i, lp and bp taken as their differences.
     - ``thd`` at every corner: -50.5 / -49.5 / -51.5 dBc. ``trim`` THD at the trimmed code: -51.0 / -48.1 / -52.4 dBc. Own rows ``half_a_q`` and ``half_b_q`` (``halves``): 0.666 / 0.656 / 0.686 and 0.688 / 0.676 / 0.708. The planted fault ``int2_cap_as_c1`` is caught by ``half_a_q``.
   * - R2
     - A single-ended degenerated NMOS with its body at vss: HD2 about -34 dBc at ss_cold and a gain error of -1.3 to -2 dB from the body factor.
     - high
     - Source-coupled pair with R_S between the sources, tails from bias_dac, bodies tied to sources.
     - ``thd`` and ``ac`` gain at every corner, passband gain 0.16 / 0.22 / 0.08 dB. Bench ``vi`` (the stage alone), own rows: THD -62.5 / -61.5 / -59.8 dBc against -55 dBc, gm R_S 24.2 / 33.3 / 18.3 against 10, current per volt -1.4 / -2.7 / -0.3 % from 1/(R_S + 2/gm) against ±5 %.
   * - R3
     - The input pair's drain taken straight to the sum node leaves saturation at in = vcm + 0.5 V and clips the positive half-wave.
     - high
     - Drains folded into PMOS diodes; PMOS copies (cascoded) deliver I_T ± i.
     - ``wake`` at every corner with the input at vcm + 0.5 V: 2.44 / 2.37 / 2.74 us. Own row ``vi_headroom``: lowest Vds of the pair, copies and cascodes over the input range 0.60 / 0.27 / 0.92 V against 0.15 V.
   * - R4
     - The vcm-side NMOS keeps (1.8 V - Vgs)/R_S, 7 to 10 uA, flowing in power-down.
     - high
     - Tails come from bias_dac and open in power-down; in and vcm drive gates only.
     - ``supply`` off current at tt and 85 C: 2.69 nA against 100 nA.
   * - R5
     - Uncascoded feedback copies at ff_hot see 1.71 V more Vds than their diodes, so the integrators are over-compensated and Q reaches 0.80 to 0.85.
     - high
     - Every feedback copy and its PMOS mirror is cascoded from replica biases so that its Vds follows its diode's. The cascode bench (``benches/tb_cascode.sp``) measures each copy's drain against its diode in the whole filter at rest. The core's mirrors run at lower overdrive since R34, which brought the worst drain from 293 to 88 mV at ss_cold.
     - ``ac`` Q at every corner: 0.693 / 0.682 / 0.714; over 10 mismatch samples at tt 0.670 to 0.699. Q over vdd at tt has not been run. Own row ``cascode_drain`` (at most 100 mV): 36 / 88 / 45 mV.
   * - R6
     - A trim search in one ngspice session keeps a stale f0 when a code's operating point fails or a measure misses.
     - medium
     - Trim sweeps all 32 codes, checks every code's lp dc level, fits f0 and Q with the tested package, checks that f0 rises with code and picks the nearest. The dc check sits at 250 mV, between mismatch offset and a wrong loop state. Codes that cannot be fitted are left out only where they are the lowest codes and lie below the untrimmed range.
     - ``trim`` at every corner, f0 1.009 / 0.992 / 1.006 MHz; pytest cases ``test_missing_crossing_fails``, ``test_trim_with_f0_falling_fails`` and the cases of ``usable_curve`` in ``tests/test_trimmed_runs.py`` pass.
   * - R7
     - A model f0 taken from gm/(2 pi sqrt(C1 C2)) of a lone integrator misses the gate loads and the loss, and a lone lossless integrator has no defined operating point.
     - medium
     - tau1 and tau2 from runs of the closed core (integrators with summer) at the same corner and code.
     - Model bench at every corner: model f0 within 0.89 / 0.69 / 0.77 % of the whole filter's over codes 8, 16 and 31 (row ``model_f0``, 3 %), model Q 0.700 / 0.688 / 0.723 against 0.693 / 0.682 / 0.714. The summer-ratio fault moves the model's gain below -1 dB at the three corners and fails ``model_gain``.
   * - R8
     - A 12 uA class-A copy through R_O = 100 kOhm puts lp at 2.6 V or more at ss_cold.
     - high
     - Zero-dc difference current into a transimpedance stage: OTA referenced to vcm, PMOS follower, R_O feedback.
     - ``ac`` lp dc level less vcm: 10.4 / 17.7 / 4.1 mV (own row, ±50 mV). ``ivloop`` lowest phase margin: 64.1 / 45.3 / 67.5 deg.
   * - R9
     - ss MOS at -40 C with low MIM capacitance: f0 at code 16 of 1.32 to 1.37 MHz, above 1.3 MHz, at a crossing that the sign-off corners do not pair.
     - medium
     - Code 16 centred below 1 MHz (0.944 MHz at tt on the extracted core), N0 = 2.
     - ``make crossings``: f0 at code 16 is 1.283 MHz with ss, -40 C and low passives, 1.176 MHz with typical passives.
   * - R10
     - The input stage's fixed I_T reaches the sum node and, with nothing stated about the node's dc balance, sets int2's bias; Q then follows the code (0.94 at the code that lowers f0 by 25 %).
     - high
     - Each sum node gets 2 I_B(code) from bias_dac and a fixed sink of I_T, so both integrators of a half carry I_B(code) at every code.
     - Own rows on ``trim``: Q over the codes with f0 in 0.7 to 1.3 MHz, lowest 0.689 / 0.674 / 0.711 and highest 0.695 / 0.684 / 0.719; over the eleven corners of ``make crossings`` 0.674 to 0.793.
   * - R11
     - THD checked at code 16 only; at the lowest code that trim picks, with cold MOS and low MIM capacitance, the signal-to-bias ratio reaches 0.51 and the sum of the three blocks is about -37 dBc.
     - medium
     - THD measured at each corner's trimmed code by the trim bench, to the same limit.
     - Own row ``thd_trimmed``: -51.0 / -48.1 / -52.4 dBc. At the crossings of ss, -40 C with low passives and of ff, -40 C, 3.0 V: -40.9 dBc at code 9 and -40.1 dBc at code 8 (``make crossings``).
   * - R12
     - The output stage's phase margin taken alone and at rest: the summer's drains at inn and a follower half-starved at lp = vcm + 0.5 V cost about 30 deg.
     - medium
     - ``ivloop`` carried 150 fF at inn as the estimate of the summer's drains and wiring, and now loads inn with the filter at rest around the stage (R33). It reports the lowest margin of out = vcm and vcm ± 0.5 V.
     - ``ivloop``: 64.1 / 45.3 / 67.5 deg, the lowest of both loops with 10 pF held (the pin driver, R29 and R33).
   * - R13
     - Code 16 centred at 0.97 MHz with the plan's spreads (+22 % gm, -11 % capacitance) gives 1.33 MHz at the crossing of cold MOS and low MIM.
     - medium
     - f0 at code 16 centred near 0.98 MHz at tt, because the opposite crossings (R14, R34) need the top code to reach 0.95 MHz.
     - ``make crossings``: 1.283 MHz at ss, -40 C with low passives, but 1.352 and 1.311 MHz at ff, -40 C with low passives at 3.6 and 3.0 V, which miss and are pending; ``ac`` at the sign-off corners: 0.985 / 1.079 / 0.961 MHz.
   * - R14
     - The plan takes f0 as I_B^0.6. The core's diodes (5.5/6 um) sit in strong inversion and give I_B^0.45, so code 31 lifts f0 by 1.31, not 1.44. With ff, 85 C, 3.6 V and high passives, f0 at code 16 was 0.696 MHz and trim reached only 0.911 MHz at code 31.
     - medium
     - I_B(16) raised to 10.2 uA with the MIM unit re-centred, which gives less THD at the low trimmed codes. The bias units that feed the core were made longer, which cuts their noise (three attempts in ``doc/design-notes.md``).
     - ``make crossings`` at this crossing: f0 0.802 MHz at code 16 and 0.994 MHz after trim (code 28); dynamic range at the trimmed code 50.17 dB against the own row's 50 dB.
   * - R15
     - Output offset over mismatch: lp -138 to +181 mV from vcm over 10 samples at tt. Every class-A dc current that meets at a sum node reaches lp 1:1.
     - high
     - An offset budget by device. The core's PMOS mirrors went from 20/2 to 8/8, and bias_dac's copies into the sum nodes were made longer (I_B sources 2.5/6, I_B sinks 2/8, I_T removal 2/12), which cut bias_dac's share from about 31 to 22 mV rms (``doc/design-notes.md``). The input tails, the largest share left in bias_dac at that point, were then widened to w/l 4 for headroom (R19), which also gives them four times the gate area. No budget by device has been run since.
     - Own row ``lp_offset_mismatch`` (10 samples at tt, ±100 mV): -59.6 to 79.0 mV, met. Stretch row (±50 mV): missed. The margin is thin: sigma is about 40 to 50 mV, and a different draw of 10 samples reached -128 mV.
   * - R16
     - THD over mismatch: -41.1 dBc at ss_cold over 10 samples (nominal -43.3), because mismatched halves cancel less even order.
     - medium
     - The matching of R15, and input tails at w/l 4 that stay saturated at the bottom of the input range (R19).
     - Own row ``thd_mismatch`` (10 samples at ss_cold, at most -40 dBc): -50.1 to -46.9 dBc.
   * - R17
     - Flicker noise sets the dynamic range: 538 of 925 uV at tt is 1/f, and the margin is 1.0 dB at ss_cold.
     - medium
     - Gate area where the breakdown points: the core's PMOS mirrors at 8/8, bias_dac's copies into the core longer.
     - Own row ``dynamic_range_trimmed``, at the code that trim picks: 52.6 / 52.7 / 53.1 dB. The stretch row at 53 dB is missed at tt and ss_cold.
   * - R18
     - Supply current measured at code 16, while trim picks code 19 at tt and mismatch moves the code up to about 21 (316 uA at code 21).
     - high
     - The supply bench trims first and measures at the code that trim picks. Margin was won back in the output stage, whose follower went from 18 to 10 uA (the stage from 27 to 20 uA).
     - Locked ``supply_active`` at the trimmed code: 260.7 uA. Own row ``supply_active_mismatch`` (10 samples at tt): 251.9 to 264.0 uA against 300 uA.
   * - R19
     - The output clips near 1.1 V at ss_cold: THD -14.3 dBc at vcm = 1.5 V, -39.6 at 1.7 V, while the benches hold vcm at 1.8 V.
     - high
     - The cause was mostly the input tails, not the output stage: 2/2 units left saturation at taila = 0.24 V. They are now w/l 4 units. The output follower went to 300 um at 10 uA, which lowers the stage's own floor to 1.17 V at ss_cold. ``make vcm-range`` records THD over vcm (``doc/vcm_range.md``), from which the stated range is 1.65 to 2.0 V.
     - Own rows at ss_cold: ``thd_vcm_low`` (vcm = 1.65 V) -41.5 dBc and ``thd_vcm_high`` (vcm = 2.0 V) -43.3 dBc, against -40 dBc. Block rows ``output_stage_floor``: 1.01 / 1.20 / 0.84 V (the pin driver, R29).
   * - R20
     - The input pair's bodies are tied to its sources, which needs isolated p-wells in a deep n-well, and their junctions were missing from the schematic. Added with the kit's subcircuits, they moved the whole filter's operating point at tt to lp = 1.076 V and the halves' Q to 0.900 and 0.868.
     - medium
     - The p-well junctions (250 um2, 64 um each) on taila and tailb and the deep n-well junction (1000 um2, 130 um) on vdd, from the kit's cards without their 900e-12 ohm series resistance, which the solver cannot balance. The halves bench drives in and vcm in antiphase, so that both halves see the same lead from the source nodes (``doc/design-notes.md``).
     - ``ac`` lp dc level less vcm 10.4 / 17.7 / 4.1 mV. Own rows ``half_a_q`` and ``half_b_q``: 0.666 / 0.656 / 0.686 and 0.688 / 0.676 / 0.708. The fault ``int2_cap_as_c1`` is caught by ``half_a_q``.
   * - R21
     - Supply rejection about 27 dB from vdd to lp, with no row.
     - medium
     - A bench from vdd (with en tied to it) to lp at 1 kHz, 100 kHz and 1 MHz, and an own row at 40 dB. Three attempts (longer PMOS output copies, bias decoupling, wider lp and bp copies) are in ``doc/design-notes.md``.
     - Own row ``psrr``: 33.3 / 29.6 / 37.9 dB against 40 dB, unmet and in ``signoff/pending``.
   * - R22
     - Wake measured from a forced 0 V start: from the real powered-down state (lp floating near 2.7 V) with the input at vcm - 0.5 V it took 3.57 us at ss_cold.
     - low
     - The wake bench starts from the powered-down operating point and runs both input extremes.
     - Locked ``wake_up`` (input at vcm + 0.5 V): 2.44 / 2.37 / 2.74 us; own row ``wake_up_low`` (vcm - 0.5 V): 2.46 / 2.40 / 2.38 us.
   * - R23
     - Band-pass centre from the phase-zero crossing reads 0.816 MHz at tt against a magnitude peak at 0.944 MHz, pulled down by 40 ns of excess delay.
     - low
     - The band-pass centre is its magnitude peak, refined by a parabola on a log axis.
     - pytest case ``test_bandpass_centre_is_not_pulled_by_excess_delay`` on a computed band-pass with delay.
   * - R26
     - The output stage winds up after the ADC's kick. A 2 pF capacitor at 0 V, switched onto lp at vcm + 0.5 V through 500 Ohm, drags lp to 0.23 V and inn through R_O. The second stage pins the follower's gate at vdd, lp recharges through the 10 uA source alone and overshoots to 3.06 V. lp is within 1 LSB of 12 bits only 1.54 to 1.76 us after the switch closes.
     - high
     - The loop closes through a replica follower whose current a flipped-follower loop holds at 0.5 uA, and the output follower drives lp outside the loop at the same current density. A comparator on the output follower's current switches a PMOS pull-up on while it starves. A one-stage ota with its dominant capacitance at the gate replaced the two-stage one. Two earlier attempts, a pull-up on demand with the follower in the loop and a hold on the ota during the kick, left windows near 230 to 340 ns (``doc/design-notes.md``). The stage draws 19.1 to 19.6 uA against 19.7 uA before.
     - On the pin driver at 5 uA (R29), own rows on ``adc`` (at most 250 ns): ``adc_window_high`` 106 / 147 / 193 ns, ``adc_window_low`` 184 / 83 / 428 ns, which misses at ff_hot and is pending. Stretch rows at 110 ns unmet. Own row ``adc_overshoot`` (at most 300 mV): 45 / 44 / 43 mV. Own rows ``output_loop_switched`` and ``output_loop_alone`` (at least 45 deg): 66.9 / 48.9 / 69.8 and 71.6 / 68.3 / 71.4 deg. Over 10 mismatch samples the supply at the trimmed code stays within 251.9 to 264.0 uA. Wake-up stretch (2 us): 2.44 / 2.37 / 2.74 us, set by the core's start-up. On the rebuilt stage itself the windows were 200 / 187 / 205 ns and 178 / 171 / 181 ns and the overshoot 255 / 236 / 258 mV at the bench's earlier 5 ns step. The costs are in the design notes: more lag at 1 MHz, a higher output floor and lower stage THD at ss_cold, and 8 to 14 mV more offset.
   * - R27
     - The model drives lp as a 50 Ohm source with no slew or current limit and no supply term: an ADC kick settles within a nanosecond on the model against 1.7 us on the transistors, its supply rejection is infinite, and powered down it holds lp at voff through 50 Ohm where the part is open.
     - medium
     - The model's output stage is the rebuilt stage's loop (a pole pair behind the follower's pole, slewing), the output follower between the switched pull-up's and the follower's own current limits, the kick's share on the loop, an open pin while powered down, and a third-order vdd term on lp, each fitted from block runs by the model bench (the output stage with bias_dac and the core's measured lp output on its input, the closed core's supply current), never from the adc or psrr runs they are compared with. Three recorded attempts at the supply term are in ``doc/design-notes.md``.
     - Own rows on ``model``: ``model_adc_window_high`` +20.3 / -1.5 / +3.6 % and ``model_adc_window_low`` +0.4 / -1.0 / -1.6 % against ±25 %, ``model_psrr_1mhz`` -0.01 / +0.18 / -0.03 dB against ±3 dB. Locked ``model_f0`` 0.89 / 0.69 / 0.77 % against 3 %. ``model_adc_window_high`` misses at ff, 85 C, 3.0 V (+26.8 %, ``make crossings``) and is pending. On the pin driver at 5 uA the model's output stage is the driver's own form (R29), fitted from block runs, and its pull-up limit has an output slope (``doc/design-notes.md``).
   * - R29
     - The pin's pull-up is on or off and fires on in-band signals. With 2 pF held, a 1 Vpp tone at 1 MHz fires bp's pull-up once a period (bp steps by 195 mV in 10 ns) and lp is at -26.3 dBc against -32.6 dBc at the replica. At 500 kHz the open-loop follower alone puts lp at -39.9 dBc, because its vsg follows its load current.
     - high
     - The pin follower's current is held by a local class-AB shunt loop. Its drain current, through a cascode with its gate at vss, meets a fixed sink at drive, which moves an NMOS shunt on the pin and, through a floating class-AB control, a PMOS pull-up, so both follow the load in either direction and no device is switched. The follower runs at 5 uA (100/0.5), ten times the replica, and 6 pF behind 20 kOhm at drive sets the shunt loop's dominant pole. A copy of the pull-up feeds drive while the pull-up carries more than about 20 uA, so that drive is not discharged while the kick cuts the follower off. Seven attempts at the 1 MHz rows (three on the driver, four on the transimpedance loop) are in ``doc/design-notes.md``. The replica's gate slews at 2.6 V/us where the tone needs 3.14 V/us, and the gate's capacitance is also what holds the shunt loop's margin with 10 pF held, so both 1 MHz rows stay open.
     - Own rows on ``output_stage`` (``signoff sim``, schematic stage, extracted core in its load): ``output_stage_thd_1mhz`` (at most -50 dBc) -23.1 / -20.5 / -26.3 dBc and ``output_stage_thd_1mhz_8p`` (at most -46 dBc) -15.2 / -17.4 / -13.6 dBc, both pending. The replica alone is at -23.1 dBc at tt (``thd_1mhz_replica_dbc``). ``output_stage_thd`` at 100 kHz -67.8 / -57.8 / -65.8 dBc. The stage draws 21.6 / 21.1 / 22.1 uA (``output_stage_supply``, at most 25 uA).
   * - R30
     - 100 kOhm from lp to vss makes lp oscillate between 1.34 and 2.48 V near 10 MHz, the switched pull-up and the follower forming a relaxation loop, and 1 MOhm shifts lp by -20.6 mV.
     - high
     - R29's driver. The cascode on the follower's drain keeps its vsg from following drive as the load moves it (drain-induced barrier lowering at L = 0.5).
     - Own rows on ``output_stage`` with 100 kOhm to vss and then to vdd, at out = vcm and vcm ± 0.5 V: ``output_load_ripple_mv`` (at most 1 mV) 0 / 0 / 0 mV and ``output_load_shift_mv`` (at most 5 mV) 0.85 / 0.54 / 1.42 mV. The pin stays within 5 mV of its unloaded level up to the bench's 100 uA sweep either way (``load_source_ua``, ``load_sink_ua``).
   * - R33
     - No bench exercised the path that drives the pin. ivloop's rows with the ADC and alone both measured the replica loop, the pull-up met only a kick at a dc level, and ivloop and tb_iv_output loaded inn with a 150 fF estimate.
     - medium
     - ivloop breaks the transimpedance loop between the replica follower and R_O's end (the ports ``replica`` and ``fb``) and the shunt loop between the pin follower's drain and drive (the ports ``sense`` and ``drive``), each tied in the filter, and measures both by Tian's injection with the pin's held load at 0.1 pF and 10 pF and with the ADC's 2 pF behind its switch, at out = vcm and vcm ± 0.5 V. ivloop and tb_iv_output load inn with the filter at rest around the stage in place of the estimate. tb_iv_output drives the pin with a 1 MHz tone into 2 pF and 8 pF and with 100 kOhm to either rail.
     - Own rows on ``ivloop`` (at least 45 deg, ``signoff sim``, schematic stage): ``output_loop_switched`` 66.9 / 48.9 / 69.8 deg, ``output_loop_alone`` 71.6 / 68.3 / 71.4 deg and ``output_loop_held`` (10 pF) 64.1 / 45.3 / 67.5 deg. Locked ``output_stability``, the lowest of them, 64.1 / 45.3 / 67.5 deg.
   * - R34
     - ss, 85 C, 3.0 V, high passives: the 8/8 PMOS diode needs 2.24 V at code 31; f0 stops at 0.915 MHz, Q falls to 0.557.
     - high
     - PMOS mirrors 16/6, NMOS 7.7/8.4.
     - ``make crossings``: code 31, 0.989 MHz, Q 0.674.
   * - R35
     - The model wakes in 5.7 to 7.5 us with the input at vcm + 0.5 V against 3.2 to 3.8 us on the transistors, because its pin starts from 0 V, its loop's gain rises with a first-order bias state, and tau_wake is set with the input at vcm. No row compares it.
     - medium
     - The pin starts at the output stage's own powered-down level. The bias and the output stage wake with tau_wake, set from the output stage's own wake-up at rest, and the loop turns on core_delay after the en edge, set so that the model's core current settles as late as the closed core's in its own runs at both input extremes. The model bench runs the wake bench on the transistors and on the model.
     - Own rows on ``model`` (±25 %): ``model_wake_high`` +3.2 / +3.9 / -11.3 % and ``model_wake_low`` +2.6 / +2.5 / +2.4 %. At the -40 C crossings with fast transistors or low passives the high side is 23.3 to 25.3 % short, because the whole filter's lp runs into vdd while its core's current overshoots; -25.3 % at ss, -40 C with low passives is pending (``doc/design-notes.md``).
   * - R36
     - ff, -40 C, 3.6 V, trimmed code 7: wake-up 6.62 us, nodes charging from vss at code-scaled currents.
     - high
     - Followers in bias_dac precharge each node below its operating level.
     - ``wake_up_trimmed``: 2.40 / 2.54 / 2.70 us, 3.62 us there (``make crossings``).
   * - R37
     - ff, -40 C, 3.6 V: f0 at code 16 is 1.352 MHz, as gm at a fixed reference rises when cold.
     - medium
     - Unrepaired: three references rising with temperature met it but lost dynamic range.
     - ``lp_f0_untrimmed`` pending (``make crossings``).
   * - R24
     - The datasheet's firmware trim takes lp to lag the 1 MHz tone by 90 deg when f0 is 1 MHz, but lp carries 48 ns of excess delay (17 deg at 1 MHz), so the procedure picks code 31 at tt (about 1.20 MHz and 387 uA) and never flips at the ff crossings.
     - high
     - Firmware reads lp's amplitude against in's at a 2 MHz tone, from four ADC conversions of each, divided by the passband gain taken with the tone held at a trough, and searches the codes by halving for the reading 0.2151. The amplitude carries no delay, and the phase corrected for the delay would have spread by ±2.4 deg (±2.9 % of f0) over the corners and crossings. The ``firmware_trim`` command bench plays the procedure through the ADC's switch and 2 pF, one fresh transient from power-down a code, reading only the sampled values. ``make firmware-constants`` derives the track time and the target.
     - Own rows on ``firmware_trim``: ``lp_f0_firmware_trim`` (0.95 to 1.05 MHz) 1.009 / 0.992 / 0.984 MHz, and 0.971 to 1.034 MHz at seven of the eight crossings, with 0.946 MHz at ff, -40 C, 3.6 V, pending (``make crossings``). ``supply_firmware_trim`` (at most 300 uA at tt) 260.7 uA. ``firmware_trim_step_change`` (at most 2 %, the reading's change at half the tone transient's 10 ns step) 0.06 / 0.01 / 0.36 %. pytest cases in ``tests/test_firmware_trim.py`` on the sampling, the amplitude fit, the search and the step change.
   * - R31
     - The adc bench ran at a 5 ns maximum step and stepped over the pull-up's few-nanosecond edge. At 0.5 ns the overshoot reads 310.4 mV at ff_hot (311.2 mV at 0.2 ns) against 258 mV reported and the 300 mV row.
     - medium
     - The bench runs at 0.5 ns, the largest step at which halving it moves neither side's overshoot by 2 % (1 ns to 0.5 ns moved the low side by 2.4 %), with two samples a side after 1.1 us enabled, to stay near 50 s at one corner. It repeats each side's first sample at 0.25 ns.
     - Own rows on ``adc`` (at most 2 %): ``adc_window_step_change`` 0.20 / 0.26 / 0.32 % and ``adc_overshoot_step_change`` 0.14 / 0.08 / 0.15 %. ``adc_overshoot`` 45 / 44 / 43 mV on the pin driver at 5 uA (286 / 244 / 310 mV on the third landing's stage). pytest cases in ``tests/test_post_adc.py``.
   * - R32
     - The window and the firmware trim were checked with 2 pF only. With 8 pF the window is 486 ns at tt, and the trim's 2 pF track time and target do not hold.
     - medium
     - The adc bench and the firmware_trim bench take the ADC's capacitance as the parameter ``cadc``. The firmware trim's track time and target are stated per capacitance in ``musbiquad/firmware_constants.csv``, which ``make firmware-constants`` derives for 2 and 8 pF. ``make adc-capacitance`` records the window from 1 to 8 pF. The pin driver of R29 brought the 8 pF window from 486 to 523 ns at tt, and the row stays open with the attempts in ``doc/design-notes.md``.
     - Own rows ``adc_window_8p`` (at most 250 ns) 526 / 520 / 538 ns on the pin driver at 5 uA, pending, ``adc_window_8p_step_change`` 0.03 / 0.13 / 0.12 %, and ``lp_f0_firmware_trim_8p`` (0.95 to 1.05 MHz, tt) 0.960 MHz. The constants are 0.5 us and 0.2244 for 2 pF and 0.75 us and 0.2445 for 8 pF. ``doc/adc_capacitance.md``. pytest cases in ``tests/test_firmware_trim.py``.
