<!-- written by make crossings (python3 -m musbiquad.record crossings) from signoff run crossings/musbiquad.toml; do not edit -->

# Crossings

Every row of `signoff/musbiquad.toml` at the three sign-off corners and at the five pairings that they leave out, with the core simulated from its extraction and the other blocks from their schematics. A range is the spread over the mismatch samples or the swept settings of a row. A figure outside its row's limit is marked; stretch rows gate nothing.

| Row | Unit | Limit | tt | ss_cold | ff_hot | ss_cold_typical | ss_cold_passives_low | ff_hot_low_supply | ff_hot_passives_high | ss_hot_low_supply |
|---|---|---|---|---|---|---|---|---|---|---|
| adc_overshoot | mV | max 300 | 44.7 | 43.86 | 42.96 | 47.23 | 51.92 | 46.59 | 37.18 | 35.01 |
| adc_overshoot_step_change | % | max 2 | 0.1386 | 0.07771 | 0.1504 | 0.06916 | 0.04789 | 0.18 | 0.1426 | 0.1021 |
| adc_window_8p | ns | max 250 | 525.6 (miss) | 520 (miss) | 537.8 (miss) | 483.6 (miss) | 438 (miss) | 583.8 (miss) | 523.8 (miss) | 646.6 (miss) |
| adc_window_8p_step_change | % | max 2 | 0.02529 | 0.1263 | 0.1215 | 0.09414 | 0.08676 | 0.06717 | 0.09854 | 0.04271 |
| adc_window_high | ns | max 250 | 106.1 | 146.8 | 193.5 | 162.2 | 180.2 | 123.5 | 196 | 233.5 |
| adc_window_high_stretch | ns | max 110 (stretch) | 106.1 | 146.8 (miss) | 193.5 (miss) | 162.2 (miss) | 180.2 (miss) | 123.5 (miss) | 196 (miss) | 233.5 (miss) |
| adc_window_low | ns | max 250 | 184.2 | 82.75 | 427.8 (miss) | 86.75 | 95.25 | 306.2 (miss) | 439.8 (miss) | 538.2 (miss) |
| adc_window_low_stretch | ns | max 110 (stretch) | 184.2 (miss) | 82.75 | 427.8 (miss) | 86.75 | 95.25 | 306.2 (miss) | 439.8 (miss) | 538.2 (miss) |
| adc_window_step_change | % | max 2 | 0.2031 | 0.2555 | 0.3215 | 0.2311 | 0.3937 | 0.1223 | 0.08569 | 0.04575 |
| bias_dac_ib16 | uA | 9.7 to 10.7 | 10.16 | 10.08 | 10.22 | 10.08 | 10.08 | 10.21 | 10.22 | 10.2 |
| bias_dac_monotonic | nA | min 100 | 557.6 | 554.1 | 559.4 | 554.1 | 554.1 | 559.5 | 559.4 | 561.4 |
| bias_dac_monotonic_mismatch | nA | min 100 | 450.2 to 545.9 |  |  |  |  |  |  |  |
| cascode_drain | mV | max 100 | 35.91 | 87.6 | 45.41 | 87.6 | 87.6 | 53.37 | 45.41 | 48.49 |
| dynamic_range | dB | min 50 | 52.76 | 52.05 | 53.36 | 52.86 | 53.91 | 52.66 | 51.67 | 52.35 |
| dynamic_range_trimmed | dB | min 50 | 52.59 | 52.65 | 53.05 | 53.91 | 55.47 | 51.66 | 50.17 | 50.52 |
| dynamic_range_trimmed_stretch | dB | min 53 (stretch) | 52.59 (miss) | 52.65 (miss) | 53.05 | 53.91 | 55.47 | 51.66 (miss) | 50.17 (miss) | 50.52 (miss) |
| firmware_trim_step_change | % | max 2 | 0 | 0.1539 | 0.3608 | 0 | 0.3475 | 0 | 0 | 0.2607 |
| function_corners | dB | -1 to 1 | 0.1574 | 0.2154 | 0.07543 | 0.1364 | 0.02995 | 0.01535 | 0.2959 | 0.05902 |
| function_typical | dB | -1 to 1 | 0.1574 |  |  |  |  |  |  |  |
| half_a_q |  | 0.6011 to 0.8131 | 0.666 | 0.6557 | 0.6855 | 0.6676 | 0.6812 | 0.6613 | 0.6618 | 0.6463 |
| half_b_q |  | 0.6011 to 0.8131 | 0.6878 | 0.676 | 0.7082 | 0.6891 | 0.7037 | 0.6814 | 0.6817 | 0.6646 |
| loop_stability | % | max 10 | 3.377 | 2.909 | 4.255 | 3.343 | 3.84 | 3.165 | 3.256 | 2.72 |
| lp_dc_offset | mV | -50 to 50 | 10.35 | 17.72 | 4.091 | 17.18 | 16.62 | 9.906 | 2.661 | 6.774 |
| lp_f0_firmware_trim | MHz | 0.95 to 1.05 | 0.9854 | 0.992 | 0.984 | 0.9721 | 0.9714 | 1.012 | 1.022 | 0.9893 |
| lp_f0_firmware_trim_8p | MHz | 0.95 to 1.05 | 0.9602 |  |  |  |  |  |  |  |
| lp_f0_mismatch | MHz | 0.7 to 1.3 | 0.9542 to 1.004 |  |  |  |  |  |  |  |
| lp_f0_trimmed | MHz | 0.95 to 1.05 | 1.009 | 0.992 | 1.006 | 1.01 | 1.017 | 0.9953 | 0.9942 | 0.9893 |
| lp_f0_untrimmed | MHz | 0.7 to 1.3 | 0.9851 | 1.079 | 0.9614 | 1.176 | 1.283 | 0.8616 | 0.8015 | 0.77 |
| lp_offset_mismatch | mV | -100 to 100 | -41.28 to 52.6 |  |  |  |  |  |  |  |
| lp_offset_mismatch_stretch | mV | -50 to 50 (stretch) | -41.28 to 52.6 (miss) |  |  |  |  |  |  |  |
| lp_q |  | 0.6011 to 0.8131 | 0.6933 | 0.682 | 0.7142 | 0.6923 | 0.7052 | 0.6887 | 0.6905 | 0.6761 |
| lp_q_mismatch |  | 0.6011 to 0.8131 | 0.6665 to 0.7081 |  |  |  |  |  |  |  |
| lp_q_over_codes_max |  | max 0.8131 | 0.6954 | 0.6842 | 0.7189 | 0.6942 | 0.7046 | 0.6897 | 0.6929 | 0.678 |
| lp_q_over_codes_min |  | min 0.6011 | 0.6886 | 0.6739 | 0.7106 | 0.6833 | 0.6928 | 0.6843 | 0.685 | 0.6735 |
| lp_q_trimmed |  | 0.6011 to 0.8131 | 0.694 | 0.6804 | 0.7141 | 0.6892 | 0.7004 | 0.6886 | 0.6867 | 0.6738 |
| model_adc_window_high | % | -25 to 25 | 20.26 | -1.498 | 3.576 | -2.595 | 3.218 | 26.75 (miss) | 5.661 | 7.33 |
| model_adc_window_low | % | -25 to 25 | 0.3886 | -0.9744 | -1.566 | -0.9358 | 6.203 | -3.956 | -0.2604 | -2.975 |
| model_f0 | % | max 3 | 0.8868 | 0.6947 | 0.7701 | 0.7078 | 0.5963 | 0.5993 | 0.7973 | 1.078 |
| model_gain | dB | -1 to 1 | 0.03269 | 0.08289 | -0.04321 | 0.01306 | -0.0956 | -0.1092 | 0.1624 | -0.05783 |
| model_psrr_1mhz | dB | -3 to 3 | -0.0135 | 0.1803 | -0.0267 | 0.1299 | -0.0673 | -0.0981 | 0.1103 | 0.0023 |
| model_q |  | 0.6011 to 0.8131 | 0.6997 | 0.6879 | 0.7228 | 0.6985 | 0.7118 | 0.6938 | 0.6988 | 0.6819 |
| model_wake_high | % | -25 to 25 | -17.13 | -14.2 | -21.82 | -16.56 | -19.82 | -13.59 | -15.25 | -11.67 |
| model_wake_low | % | -25 to 25 | 1.897 | 1.774 | 0.7163 | 1.846 | 1.694 | 0.2729 | 0.5648 | 0.6308 |
| output_load_ripple_mv | mV | max 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| output_load_shift_mv | mV | max 5 | 0.849 | 0.542 | 1.421 | 0.543 | 0.545 | 2.216 | 1.422 | 1.056 |
| output_loop_alone | deg | min 45 | 71.64 | 68.25 | 71.39 | 68.82 | 66.55 | 73.35 | 75.05 | 74.75 |
| output_loop_held | deg | min 45 | 64.13 | 45.26 | 67.49 | 47.49 | 49.09 | 63.09 | 71.92 | 71.83 |
| output_loop_switched | deg | min 45 | 66.88 | 48.89 | 69.78 | 50.58 | 52.63 | 67.61 | 74.22 | 73.86 |
| output_stability | deg | min 45 | 64.13 | 45.26 | 67.49 | 47.49 | 49.09 | 63.09 | 71.92 | 71.83 |
| output_stage_floor | V | max 1.2 | 1.007 | 1.195 | 0.837 | 1.195 | 1.195 | 0.8368 | 0.837 | 0.9425 |
| output_stage_supply | uA | max 25 | 21.57 | 21.06 | 22.11 | 21.06 | 21.06 | 21.76 | 22.11 | 21.65 |
| output_stage_thd | dBc | max -55 | -67.81 | -57.82 | -65.82 | -64.15 | -67.1 | -64.26 | -60.57 | -61.08 |
| output_stage_thd_1mhz | dBc | max -50 | -23.07 (miss) | -20.47 (miss) | -26.34 (miss) | -22.01 (miss) | -24.51 (miss) | -23.71 (miss) | -22.61 (miss) | -22.68 (miss) |
| output_stage_thd_1mhz_8p | dBc | max -46 | -15.17 (miss) | -17.39 (miss) | -13.58 (miss) | -17.26 (miss) | -17.86 (miss) | -13.21 (miss) | -14.53 (miss) | -12.7 (miss) |
| psrr | dB | min 40 | 33.28 (miss) | 29.6 (miss) | 37.87 (miss) | 30.65 (miss) | 31.86 (miss) | 32.03 (miss) | 32.17 (miss) | 31.23 (miss) |
| supply_active | uA | max 300 | 260.5 |  |  |  |  |  |  |  |
| supply_active_mismatch | uA | max 300 | 254.5 to 262.3 |  |  |  |  |  |  |  |
| supply_firmware_trim | uA | max 300 | 251.7 |  |  |  |  |  |  |  |
| supply_off | nA | max 100 | 2.64 |  |  |  |  |  |  |  |
| thd_100k | dBc | max -40 | -50.55 | -49.45 | -51.46 | -49.86 | -49.93 | -49.71 | -50.68 | -48.36 |
| thd_100k_stretch | dBc | max -50 (stretch) | -50.55 | -49.45 (miss) | -51.46 | -49.86 (miss) | -49.93 (miss) | -49.71 (miss) | -50.68 | -48.36 (miss) |
| thd_mismatch | dBc | max -40 |  | -52.07 to -47.51 |  |  |  |  |  |  |
| thd_trimmed | dBc | max -40 | -50.96 | -48.12 | -52.43 | -45.91 | -40.81 | -51.33 | -51.97 | -50.11 |
| thd_vcm_high | dBc | max -40 |  | -43.25 |  |  |  |  |  |  |
| thd_vcm_low | dBc | max -40 |  | -41.48 |  |  |  |  |  |  |
| vi_degeneration |  | min 10 | 24.18 | 33.32 | 18.34 | 29.28 | 24.99 | 21.47 | 24.46 | 23.6 |
| vi_headroom | V | min 0.15 | 0.5967 | 0.2721 | 0.9196 | 0.2704 | 0.268 | 0.3232 | 0.9233 | 0.2892 |
| vi_thd | dBc | max -55 | -62.52 | -61.46 | -59.76 | -59.92 | -57.52 | -58.99 | -65.68 | -58.88 |
| vi_transconductance | % | -5 to 5 | -1.371 | -2.689 | -0.3273 | -2.687 | -2.685 | -1.881 | -0.333 | -2.207 |
| wake_up | us | max 5 | 3.803 | 4.052 | 3.538 | 3.987 | 4.012 | 3.485 | 3.683 | 3.851 |
| wake_up_low | us | max 5 | 3.102 | 3.426 | 2.747 | 3.271 | 3.163 | 3.008 | 3.114 | 3.39 |
| wake_up_stretch | us | max 2 (stretch) | 3.803 (miss) | 4.052 (miss) | 3.538 (miss) | 3.987 (miss) | 4.012 (miss) | 3.485 (miss) | 3.683 (miss) | 3.851 (miss) |

Missed: adc_window_8p at tt, adc_window_8p at ss_cold, adc_window_8p at ff_hot, adc_window_8p at ss_cold_typical, adc_window_8p at ss_cold_passives_low, adc_window_8p at ff_hot_low_supply, adc_window_8p at ff_hot_passives_high, adc_window_8p at ss_hot_low_supply, adc_window_high_stretch at ss_cold, adc_window_high_stretch at ff_hot, adc_window_high_stretch at ss_cold_typical, adc_window_high_stretch at ss_cold_passives_low, adc_window_high_stretch at ff_hot_low_supply, adc_window_high_stretch at ff_hot_passives_high, adc_window_high_stretch at ss_hot_low_supply, adc_window_low at ff_hot, adc_window_low at ff_hot_low_supply, adc_window_low at ff_hot_passives_high, adc_window_low at ss_hot_low_supply, adc_window_low_stretch at tt, adc_window_low_stretch at ff_hot, adc_window_low_stretch at ff_hot_low_supply, adc_window_low_stretch at ff_hot_passives_high, adc_window_low_stretch at ss_hot_low_supply, dynamic_range_trimmed_stretch at tt, dynamic_range_trimmed_stretch at ss_cold, dynamic_range_trimmed_stretch at ff_hot_low_supply, dynamic_range_trimmed_stretch at ff_hot_passives_high, dynamic_range_trimmed_stretch at ss_hot_low_supply, lp_offset_mismatch_stretch at tt, model_adc_window_high at ff_hot_low_supply, output_stage_thd_1mhz at tt, output_stage_thd_1mhz at ss_cold, output_stage_thd_1mhz at ff_hot, output_stage_thd_1mhz at ss_cold_typical, output_stage_thd_1mhz at ss_cold_passives_low, output_stage_thd_1mhz at ff_hot_low_supply, output_stage_thd_1mhz at ff_hot_passives_high, output_stage_thd_1mhz at ss_hot_low_supply, output_stage_thd_1mhz_8p at tt, output_stage_thd_1mhz_8p at ss_cold, output_stage_thd_1mhz_8p at ff_hot, output_stage_thd_1mhz_8p at ss_cold_typical, output_stage_thd_1mhz_8p at ss_cold_passives_low, output_stage_thd_1mhz_8p at ff_hot_low_supply, output_stage_thd_1mhz_8p at ff_hot_passives_high, output_stage_thd_1mhz_8p at ss_hot_low_supply, psrr at tt, psrr at ss_cold, psrr at ff_hot, psrr at ss_cold_typical, psrr at ss_cold_passives_low, psrr at ff_hot_low_supply, psrr at ff_hot_passives_high, psrr at ss_hot_low_supply, thd_100k_stretch at ss_cold, thd_100k_stretch at ss_cold_typical, thd_100k_stretch at ss_cold_passives_low, thd_100k_stretch at ff_hot_low_supply, thd_100k_stretch at ss_hot_low_supply, wake_up_stretch at tt, wake_up_stretch at ss_cold, wake_up_stretch at ff_hot, wake_up_stretch at ss_cold_typical, wake_up_stretch at ss_cold_passives_low, wake_up_stretch at ff_hot_low_supply, wake_up_stretch at ff_hot_passives_high, wake_up_stretch at ss_hot_low_supply.
