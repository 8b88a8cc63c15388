Design review
=============

The plan was reviewed by reading, before any circuit was drawn, and each fault that could be shown with a worked case is kept here with its fix and the run that covers it. R1 to R9 come from the first round; R10 to R13 from a second reading of the plan and the specification; R14 from the first crossing run; R20 from the review of the first landing. Results are from ``signoff run signoff/musbiquad.toml``, run whole by ``.ci/run``, on the schematic (every block on transistors, estimated wire loads), at tt / ss_cold / ff_hot, unless a row says otherwise. Crossing results are from ``make crossings`` (``doc/crossings.txt``), also on the schematic.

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
     - ``thd`` at every corner: -47.8 / -43.3 / -50.7 dBc (tt / ss_cold / ff_hot). ``trim`` THD at the trimmed code: -47.9 / -43.3 / -51.2 dBc. Own rows ``half_a_q`` and ``half_b_q`` (``halves``) hold each half's Q at 0.676 to 0.699; the planted fault ``int2_cap_as_c1`` is caught by ``half_a_q``.
   * - R2
     - A single-ended degenerated NMOS with its body at vss: HD2 about -34 dBc at ss_cold and a gain error of -1.3 to -2 dB from the body factor.
     - high
     - Source-coupled pair with R_S between the sources, tails from bias_dac, bodies tied to sources.
     - ``thd`` and ``ac`` gain at every corner; passband gain 0.10 to 0.21 dB. Bench ``vi`` (``tb_vi_stage``, the stage alone), own rows: THD -62.5 / -61.5 / -59.8 dBc against -55 dBc; gm R_S 24.2 / 33.3 / 18.3 against 10; current per volt within -1.4 / -2.7 / -0.3 % of 1/(R_S + 2/gm) against ±5 %.
   * - R3
     - The input pair's drain taken straight to the sum node leaves saturation at in = vcm + 0.5 V and clips the positive half-wave.
     - high
     - Drains folded into PMOS diodes; PMOS copies (cascoded) deliver I_T ± i.
     - ``wake`` at every corner with the input at vcm + 0.5 V: 2.70 / 3.06 / 2.41 us. Own row ``vi_headroom`` (bench ``vi``): lowest Vds of the pair, copies and cascodes over the input range 0.60 / 0.27 / 0.92 V against 0.15 V.
   * - R4
     - The vcm-side NMOS keeps (1.8 V - Vgs)/R_S, 7 to 10 uA, flowing in power-down.
     - high
     - Tails come from bias_dac and open in power-down; in and vcm drive gates only.
     - ``supply`` off current at tt and 85 C: 2.1 nA against 100 nA.
   * - R5
     - Uncascoded feedback copies at ff_hot see 1.71 V more Vds than their diodes, so the integrators are over-compensated and Q reaches 0.80 to 0.85.
     - high
     - Every feedback copy and its PMOS mirror is cascoded from replica biases so that its Vds equals its diode's (measured within 35 mV at every corner).
     - ``ac`` Q at every corner: 0.703 / 0.692 / 0.704; 10 mismatch samples at tt: 0.666 to 0.745. Q over vdd at tt: not yet run.
   * - R6
     - A trim search in one ngspice session keeps a stale f0 when a code's operating point fails or a measure misses.
     - medium
     - Trim sweeps all 32 codes, checks every code's lp dc level (within 50 mV of vcm), fits f0 and Q with the tested package, which fails on a missing -90 deg crossing, checks that f0 rises with code and picks the nearest.
     - ``trim`` at every corner (codes 19 / 16 / 19); pytest cases ``test_missing_crossing_fails`` and ``test_trim_with_f0_falling_fails`` pass.
   * - R7
     - A model f0 taken from gm/(2 pi sqrt(C1 C2)) of a lone integrator misses the gate loads and the loss, and a lone lossless integrator has no defined operating point.
     - medium
     - tau1 and tau2 from runs of the closed core (integrators with summer) at the same corner and code.
     - Model not built yet (pending).
   * - R8
     - A 12 uA class-A copy through R_O = 100 kOhm puts lp at 2.6 V or more at ss_cold.
     - high
     - Zero-dc difference current into a transimpedance stage: OTA referenced to vcm, PMOS follower, R_O feedback.
     - ``ac`` lp dc level less vcm: -12.1 / 12.5 / -27.6 mV (own row, ±50 mV). ``ivloop`` lowest phase margin: 70.1 / 71.4 / 58.4 deg.
   * - R9
     - ss MOS at -40 C with low MIM capacitance: f0 at code 16 of 1.32 to 1.37 MHz, above 1.3 MHz, at a crossing that the sign-off corners do not pair.
     - medium
     - Code 16 centred below 1 MHz (0.940 MHz at tt), N0 = 2.
     - ``make crossings``: f0 at code 16 is 1.283 MHz with ss, -40 C and low passives, 1.132 MHz with typical passives; every row is met at all four crossings.
   * - R10
     - The input stage's fixed I_T reaches the sum node and, with nothing stated about the node's dc balance, sets int2's bias; Q then follows the code (0.94 at the code that lowers f0 by 25 %).
     - high
     - Each sum node gets 2 I_B(code) from bias_dac and a fixed sink of I_T, so both integrators of a half carry I_B(code) at every code.
     - Own rows on ``trim``: Q over the codes with f0 in 0.7 to 1.3 MHz spans 0.690 to 0.712 at tt and 0.679 to 0.721 over the corners; 0.682 to 0.718 over the crossings.
   * - R11
     - THD checked at code 16 only; at the lowest code that trim picks, with cold MOS and low MIM capacitance, the signal-to-bias ratio reaches 0.51 and the sum of the three blocks is about -37 dBc.
     - medium
     - THD measured at each corner's trimmed code by the trim bench, to the same limit.
     - Own row ``thd_trimmed``: -47.9 / -43.3 / -51.2 dBc. At the crossing of ss, -40 C and low passives: -42.8 dBc (``make crossings``).
   * - R12
     - The output stage's phase margin taken alone and at rest: the summer's drains at inn and a follower half-starved at lp = vcm + 0.5 V cost about 30 deg.
     - medium
     - ``ivloop`` carries 150 fF at inn as the estimate of the summer's drains and wiring, and reports the lowest margin of out = vcm and vcm ± 0.5 V.
     - ``ivloop``: 70.1 / 71.4 / 58.4 deg, lowest at out = vcm + 0.5 V.
   * - R13
     - Code 16 centred at 0.97 MHz with the plan's spreads (+22 % gm, -11 % capacitance) gives 1.33 MHz at the crossing of cold MOS and low MIM.
     - medium
     - f0 at code 16 is 0.940 MHz at tt. It sits above the 0.92 MHz that the case suggests, because the opposite crossing (R14) needs the top code to reach 0.95 MHz.
     - ``make crossings``: 1.283 MHz at this crossing; ``ac`` at the sign-off corners: 0.940 / 1.006 / 0.938 MHz.
   * - R14
     - The plan takes f0 as I_B^0.6. The core's diodes (5.5/6 um) sit in strong inversion and give I_B^0.45, so code 31 lifts f0 by 1.31, not 1.44. With ff, 85 C, 3.6 V and high passives, f0 at code 16 was 0.696 MHz and trim reached only 0.911 MHz at code 31.
     - medium
     - I_B(16) raised to 10.2 uA and the MIM unit to 1.08 pF, which re-centres f0 with less THD at the low trimmed codes. The bias units that feed the core were made longer, which cuts their noise and keeps the dynamic range above 50 dB (three attempts in ``doc/design-notes.md``).
     - ``make crossings``: 0.738 MHz at code 16 and 0.960 MHz at code 31 at this crossing; dynamic range 50.6 dB.
   * - R20
     - The input pair's bodies are tied to its sources, which needs isolated p-wells in a deep n-well, and their junctions were missing from the schematic. Added with the kit's subcircuits, they moved the whole filter's operating point at tt to lp = 1.076 V and the halves' Q to 0.900 and 0.868.
     - medium
     - The p-well junctions (250 um2, 64 um each) on taila and tailb and the deep n-well junction (1000 um2, 130 um) on vdd, from the kit's cards without their 900e-12 ohm series resistance, which the solver cannot balance (``doc/design-notes.md``).
     - ``ac`` lp dc level less vcm 1.4 / 5.9 / -2.0 mV; own rows ``half_a_q`` and ``half_b_q`` 0.671 / 0.651 / 0.688 and 0.705 / 0.683 / 0.722; the fault ``int2_cap_as_c1`` is still caught by ``half_a_q``.
