<!-- written by make crossings (python3 -m musbiquad.record crossings) from signoff run crossings/musbiquad.toml; do not edit -->

# Crossings

Every row of `signoff/musbiquad.toml` at the three sign-off corners and at the four pairings that they leave out, with the core simulated from its extraction and the other blocks from their schematics. A range is the spread over the mismatch samples or the swept settings of a row. A figure outside its row's limit is marked; stretch rows gate nothing.

| Row | Unit | Limit | tt | ss_cold | ff_hot | ss_cold_typical | ss_cold_passives_low | ff_hot_low_supply | ff_hot_passives_high |
|---|---|---|---|---|---|---|---|---|---|
| bias_dac_ib16 | uA | 9.7 to 10.7 | 10.16 | 10.08 | 10.22 | 10.08 | 10.08 | 10.21 | 10.22 |
| bias_dac_monotonic | nA | min 100 | 557.6 | 554.1 | 559.4 | 554.1 | 554.1 | 559.5 | 559.4 |
| bias_dac_monotonic_mismatch | nA | min 100 | 450.2 to 545.9 |  |  |  |  |  |  |
| dynamic_range | dB | min 50 | 52.81 | 52.11 | 53.52 | 52.92 | 53.96 | 52.87 | 51.78 |
| dynamic_range_trimmed | dB | min 50 | 52.31 | 52.11 | 53.06 | 53.49 | 55.23 | 51.59 | 49.94 (miss) |
| dynamic_range_trimmed_stretch | dB | min 53 (stretch) | 52.31 (miss) | 52.11 (miss) | 53.06 | 53.49 | 55.23 | 51.59 (miss) | 49.94 (miss) |
| function_corners | dB | -1 to 1 | 0.08468 | 0.09156 | -0.02706 | 0.009281 | -0.1017 | -0.09978 | 0.2046 |
| function_typical | dB | -1 to 1 | 0.08468 |  |  |  |  |  |  |
| half_a_q |  | 0.6011 to 0.8131 | 0.6829 | 0.6643 | 0.7025 | 0.6775 | 0.6926 | 0.6787 | 0.6757 |
| half_b_q |  | 0.6011 to 0.8131 | 0.7089 | 0.685 | 0.7302 | 0.6991 | 0.7146 | 0.7017 | 0.7001 |
| loop_stability | % | max 10 | 3.392 | 2.587 | 4.234 | 3.079 | 3.633 | 3.232 | 3.179 |
| lp_dc_offset | mV | -50 to 50 | 1.434 | 5.892 | -1.958 | 5.176 | 4.415 | 3.226 | -2.168 |
| lp_f0_mismatch | MHz | 0.7 to 1.3 | 0.9068 to 0.9643 |  |  |  |  |  |  |
| lp_f0_trimmed | MHz | 0.95 to 1.05 | 1.008 | 0.9991 | 1.003 | 1.008 | 0.9985 | 0.9963 | 1.005 |
| lp_f0_untrimmed | MHz | 0.7 to 1.3 | 0.9438 | 0.9979 | 0.9394 | 1.09 | 1.19 | 0.8174 | 0.7821 |
| lp_offset_mismatch | mV | -100 to 100 | -82.95 to 70.8 |  |  |  |  |  |  |
| lp_offset_mismatch_stretch | mV | -50 to 50 (stretch) | -82.95 to 70.8 (miss) |  |  |  |  |  |  |
| lp_q |  | 0.6011 to 0.8131 | 0.7156 | 0.6971 | 0.7271 | 0.707 | 0.722 | 0.7082 | 0.7087 |
| lp_q_mismatch |  | 0.6011 to 0.8131 | 0.6727 to 0.7247 |  |  |  |  |  |  |
| lp_q_over_codes_max |  | max 0.8131 | 0.717 | 0.7054 | 0.7431 | 0.7166 | 0.7286 | 0.7121 | 0.7116 |
| lp_q_over_codes_min |  | min 0.6011 | 0.6966 | 0.662 | 0.7115 | 0.6925 | 0.7129 | 0.635 | 0.6885 |
| output_stability | deg | min 45 | 62.27 | 64.18 | 49.83 | 61.02 | 53.57 | 63.57 | 63.2 |
| output_stage_floor | V | max 1.2 | 0.9863 | 1.165 | 0.8279 | 1.167 | 1.17 | 0.8229 | 0.8199 |
| output_stage_supply | uA | max 25 | 19.67 | 19.23 | 20.58 | 19.23 | 19.23 | 19.55 | 20.58 |
| output_stage_thd | dBc | max -55 | -70.76 | -74.93 | -69.49 | -74.21 | -73.46 | -67.53 | -70.05 |
| psrr | dB | min 40 | 32.5 (miss) | 30.18 (miss) | 27.95 (miss) | 31.69 (miss) | 32.89 (miss) | 33.33 (miss) | 25.78 (miss) |
| supply_active | uA | max 300 | 273.6 |  |  |  |  |  |  |
| supply_active_mismatch | uA | max 300 | 266.5 to 279.5 |  |  |  |  |  |  |
| supply_off | nA | max 100 | 2.627 |  |  |  |  |  |  |
| thd_100k | dBc | max -40 | -50.64 | -48.66 | -51.12 | -49.02 | -48.7 | -50.43 | -52.22 |
| thd_100k_stretch | dBc | max -50 (stretch) | -50.64 | -48.66 (miss) | -51.12 | -49.02 (miss) | -48.7 (miss) | -50.43 | -52.22 |
| thd_mismatch | dBc | max -40 |  | -50.94 to -45.15 |  |  |  |  |  |
| thd_trimmed | dBc | max -40 | -51.91 | -48.66 | -52.63 | -47.5 | -42.42 | -56.05 | -54.69 |
| thd_vcm_high | dBc | max -40 |  | -43.24 |  |  |  |  |  |
| thd_vcm_low | dBc | max -40 |  | -42.56 |  |  |  |  |  |
| vi_degeneration |  | min 10 | 24.18 | 33.32 | 18.34 | 29.28 | 24.99 | 21.47 | 24.46 |
| vi_headroom | V | min 0.15 | 0.5967 | 0.2721 | 0.9196 | 0.2704 | 0.268 | 0.3232 | 0.9233 |
| vi_thd | dBc | max -55 | -62.52 | -61.46 | -59.76 | -59.92 | -57.52 | -58.99 | -65.68 |
| vi_transconductance | % | -5 to 5 | -1.371 | -2.689 | -0.3273 | -2.687 | -2.685 | -1.881 | -0.333 |
| wake_up | us | max 5 | 3.141 | 3.662 | 2.748 | 3.667 | 3.788 | 2.934 | 2.968 |
| wake_up_low | us | max 5 | 2.959 | 3.532 | 2.626 | 3.333 | 3.127 | 2.928 | 2.979 |
| wake_up_stretch | us | max 2 (stretch) | 3.141 (miss) | 3.662 (miss) | 2.748 (miss) | 3.667 (miss) | 3.788 (miss) | 2.934 (miss) | 2.968 (miss) |

Missed: dynamic_range_trimmed at ff_hot_passives_high, dynamic_range_trimmed_stretch at tt, dynamic_range_trimmed_stretch at ss_cold, dynamic_range_trimmed_stretch at ff_hot_low_supply, dynamic_range_trimmed_stretch at ff_hot_passives_high, lp_offset_mismatch_stretch at tt, psrr at tt, psrr at ss_cold, psrr at ff_hot, psrr at ss_cold_typical, psrr at ss_cold_passives_low, psrr at ff_hot_low_supply, psrr at ff_hot_passives_high, thd_100k_stretch at ss_cold, thd_100k_stretch at ss_cold_typical, thd_100k_stretch at ss_cold_passives_low, wake_up_stretch at tt, wake_up_stretch at ss_cold, wake_up_stretch at ff_hot, wake_up_stretch at ss_cold_typical, wake_up_stretch at ss_cold_passives_low, wake_up_stretch at ff_hot_low_supply, wake_up_stretch at ff_hot_passives_high.
