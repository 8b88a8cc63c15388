<!-- written by make crossings (python3 -m musbiquad.record crossings) from signoff run crossings/musbiquad.toml; do not edit -->

# Crossings

Every row of `signoff/musbiquad.toml` at the three sign-off corners and at the pairings of process, supply, temperature and passives that they leave out, with the core simulated from its extraction and the other blocks from their schematics. A range is the spread over the mismatch samples or the swept settings of a row. A figure outside its row's limit is marked; stretch rows gate nothing.

| Row | Unit | Limit | tt | ss_cold | ff_hot | ss_cold_typical | ss_cold_passives_low | ff_hot_low_supply | ff_hot_passives_high | ss_hot_low_supply | ff_cold_high_supply | ff_cold_low_supply | tt_cold_low_supply |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| adc_overshoot | mV | max 300 | 44.7 | 43.86 | 42.96 | 47.23 | 51.92 | 46.59 | 37.18 | 35.01 | 45.73 | 47.49 | 45.97 |
| adc_overshoot_step_change | % | max 2 | 0.1386 | 0.07765 | 0.1504 | 0.06909 | 0.04786 | 0.18 | 0.1426 | 0.1022 | 0.05872 | 0.06774 | 0.05457 |
| adc_window_8p | ns | max 250 | 525.6 (miss) | 520 (miss) | 537.8 (miss) | 483.6 (miss) | 438 (miss) | 583.8 (miss) | 523.8 (miss) | 646.6 (miss) | 382.7 (miss) | 402.7 (miss) | 463.5 (miss) |
| adc_window_8p_step_change | % | max 2 | 0.02529 | 0.1263 | 0.1215 | 0.09414 | 0.08676 | 0.06717 | 0.09854 | 0.04266 | 0.1442 | 0.07646 | 0.138 |
| adc_window_high | ns | max 250 | 106.1 | 146.8 | 193.5 | 162.2 | 179.7 | 123.5 | 196 | 233.5 | 156.4 | 160 | 156.5 |
| adc_window_high_stretch | ns | max 110 (stretch) | 106.1 | 146.8 (miss) | 193.5 (miss) | 162.2 (miss) | 179.7 (miss) | 123.5 (miss) | 196 (miss) | 233.5 (miss) | 156.4 (miss) | 160 (miss) | 156.5 (miss) |
| adc_window_low | ns | max 250 | 184.2 | 82.75 | 427.8 (miss) | 86.75 | 95.25 | 306.2 (miss) | 439.8 (miss) | 538.2 (miss) | 89.75 | 152.2 | 87.75 |
| adc_window_low_stretch | ns | max 110 (stretch) | 184.2 (miss) | 82.75 | 427.8 (miss) | 86.75 | 95.25 | 306.2 (miss) | 439.8 (miss) | 538.2 (miss) | 89.75 | 152.2 (miss) | 87.75 |
| adc_window_step_change | % | max 2 | 0.2031 | 0.2555 | 0.3215 | 0.2311 | 0.3937 | 0.1223 | 0.0857 | 0.04574 | 0.1914 | 0.06071 | 0.1424 |
| bias_dac_ib16 | uA | 9.7 to 10.7 | 10.16 | 10.08 | 10.22 | 10.08 | 10.08 | 10.21 | 10.22 | 10.2 | 10.08 | 10.07 | 10.09 |
| bias_dac_monotonic | nA | min 100 | 557.6 | 554.1 | 559.4 | 554.1 | 554.1 | 559.5 | 559.4 | 561.4 | 550.2 | 550.6 | 552.9 |
| bias_dac_monotonic_mismatch | nA | min 100 | 450.2 to 545.9 |  |  |  |  |  |  |  |  |  |  |
| cascode_drain | mV | max 100 | 35.9 | 87.6 | 45.41 | 87.6 | 87.6 | 53.37 | 45.41 | 48.49 | 26 | 49.69 | 61.54 |
| dynamic_range | dB | min 50 | 52.76 | 52.05 | 53.36 | 52.86 | 53.91 | 52.66 | 51.67 | 52.35 | 53.05 | 53.49 | 52.65 |
| dynamic_range_trimmed | dB | min 50 | 52.59 | 52.66 | 53.06 | 53.91 | 55.48 | 51.66 | 50.17 | 50.52 | 54.93 | 55.33 | 53.95 |
| dynamic_range_trimmed_stretch | dB | min 53 (stretch) | 52.59 (miss) | 52.66 (miss) | 53.06 | 53.91 | 55.48 | 51.66 (miss) | 50.17 (miss) | 50.52 (miss) | 54.93 | 55.33 | 53.95 |
| firmware_trim_step_change | % | max 2 | 0.06232 | 0.01162 | 0.3608 | 0.3269 | 0.3477 | 0 | 0.6231 | 0 | 0 | 0.2625 | 0 |
| function_corners | dB | -1 to 1 | 0.1571 | 0.2152 | 0.07515 | 0.1361 | 0.02968 | 0.01499 | 0.2956 | 0.05866 | 0.315 | 0.08939 | 0.1645 |
| function_typical | dB | -1 to 1 | 0.1571 |  |  |  |  |  |  |  |  |  |  |
| half_a_q |  | 0.6011 to 0.8131 | 0.666 | 0.6557 | 0.6855 | 0.6676 | 0.6812 | 0.6613 | 0.6619 | 0.6463 | 0.708 | 0.687 | 0.6703 |
| half_b_q |  | 0.6011 to 0.8131 | 0.6878 | 0.676 | 0.7082 | 0.6891 | 0.7037 | 0.6814 | 0.6817 | 0.6646 | 0.7347 | 0.711 | 0.6925 |
| loop_stability | % | max 10 | 3.377 | 2.909 | 4.255 | 3.343 | 3.841 | 3.166 | 3.256 | 2.721 | 4.922 | 3.98 | 3.404 |
| lp_dc_offset | mV | -50 to 50 | 10.35 | 17.72 | 4.091 | 17.18 | 16.62 | 9.906 | 2.661 | 6.774 | 15.91 | 22.28 | 19.93 |
| lp_f0_firmware_trim | MHz | 0.95 to 1.05 | 1.009 | 0.9918 | 0.9838 | 1.01 | 0.9714 | 1.012 | 1.034 | 0.9892 | 0.9463 (miss) | 0.9924 | 0.9828 |
| lp_f0_firmware_trim_8p | MHz | 0.95 to 1.05 | 0.96 |  |  |  |  |  |  |  |  |  |  |
| lp_f0_mismatch | MHz | 0.7 to 1.3 | 0.9429 to 1.002 |  |  |  |  |  |  |  |  |  |  |
| lp_f0_trimmed | MHz | 0.95 to 1.05 | 1.009 | 0.9919 | 1.006 | 1.01 | 1.017 | 0.9951 | 0.9941 | 0.9892 | 0.9963 | 0.9925 | 0.9828 |
| lp_f0_untrimmed | MHz | 0.7 to 1.3 | 0.9849 | 1.079 | 0.9612 | 1.175 | 1.283 | 0.8615 | 0.8014 | 0.7699 | 1.352 (miss) | 1.311 (miss) | 1.188 |
| lp_offset_mismatch | mV | -100 to 100 | -59.63 to 79.04 |  |  |  |  |  |  |  |  |  |  |
| lp_offset_mismatch_stretch | mV | -50 to 50 (stretch) | -59.63 to 79.04 (miss) |  |  |  |  |  |  |  |  |  |  |
| lp_q |  | 0.6011 to 0.8131 | 0.6933 | 0.6821 | 0.7142 | 0.6923 | 0.7052 | 0.6887 | 0.6905 | 0.6761 | 0.7341 | 0.7096 | 0.6956 |
| lp_q_mismatch |  | 0.6011 to 0.8131 | 0.6696 to 0.6991 |  |  |  |  |  |  |  |  |  |  |
| lp_q_over_codes_max |  | max 0.8131 | 0.6954 | 0.6842 | 0.7188 | 0.6942 | 0.7047 | 0.6897 | 0.6929 | 0.678 | 0.7933 | 0.7099 | 0.6962 |
| lp_q_over_codes_min |  | min 0.6011 | 0.6886 | 0.6739 | 0.7106 | 0.6833 | 0.6927 | 0.6843 | 0.685 | 0.6735 | 0.735 | 0.7043 | 0.6866 |
| lp_q_trimmed |  | 0.6011 to 0.8131 | 0.694 | 0.6804 | 0.7141 | 0.6893 | 0.7004 | 0.6886 | 0.6867 | 0.6738 | 0.751 | 0.7068 | 0.6923 |
| model_adc_window_high | % | -25 to 25 | 20.26 | -1.498 | 3.576 | -2.595 | 3.506 | 26.75 (miss) | 5.661 | 7.33 | 13.09 | 20.28 | 2.218 |
| model_adc_window_low | % | -25 to 25 | 0.3886 | -0.9744 | -1.566 | -0.9358 | 6.203 | -3.956 | -0.2604 | -2.975 | 3.225 | -0.7396 | -1.896 |
| model_f0 | % | max 3 | 0.8864 | 0.6945 | 0.7698 | 0.6716 | 0.5768 | 0.5652 | 0.7971 | 1.042 | 1.034 | 0.5964 | 0.6625 |
| model_gain | dB | -1 to 1 | 0.03813 | 0.08257 | -0.04352 | 0.01273 | -0.09593 | -0.1096 | 0.1621 | -0.05822 | 0.1764 | -0.03841 | 0.01882 |
| model_psrr_1mhz | dB | -3 to 3 | -0.0119 | 0.1767 | -0.0276 | 0.1257 | -0.0338 | -0.0971 | 0.1097 | 0.0023 | 0.1677 | -0.0726 | 0.07 |
| model_q |  | 0.6011 to 0.8131 | 0.6991 | 0.6879 | 0.7228 | 0.6985 | 0.7118 | 0.6938 | 0.6988 | 0.6819 | 0.7409 | 0.715 | 0.7022 |
| model_wake_high | % | -25 to 25 | 3.201 | 3.93 | -11.35 | -14.73 | -25.29 (miss) | 3.473 | 2.982 | 4.175 | -24.53 | -23.34 | -13.12 |
| model_wake_low | % | -25 to 25 | 2.631 | 2.482 | 2.431 | 2.667 | 2.788 | 2.444 | -0.02828 | 2.707 | 2.986 | 2.213 | 2.243 |
| output_load_ripple_mv | mV | max 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| output_load_shift_mv | mV | max 5 | 0.849 | 0.542 | 1.421 | 0.543 | 0.545 | 2.216 | 1.422 | 1.056 | 3.115 | 4.033 | 0.572 |
| output_loop_alone | deg | min 45 | 71.64 | 68.25 | 71.39 | 68.82 | 66.55 | 73.35 | 75.05 | 74.75 | 67.32 | 62.62 | 65.13 |
| output_loop_held | deg | min 45 | 64.13 | 45.26 | 67.49 | 47.49 | 49.09 | 63.09 | 71.92 | 71.83 | 42.88 (miss) | 27.59 (miss) | 36.53 (miss) |
| output_loop_switched | deg | min 45 | 66.88 | 48.89 | 69.78 | 50.58 | 52.63 | 67.61 | 74.22 | 73.86 | 46.11 | 36.05 (miss) | 42.77 (miss) |
| output_stability | deg | min 45 | 64.13 | 45.26 | 67.49 | 47.49 | 49.09 | 63.09 | 71.92 | 71.83 | 42.88 (miss) | 27.59 (miss) | 36.53 (miss) |
| output_stage_floor | V | max 1.2 | 1.007 | 1.195 | 0.8371 | 1.195 | 1.195 | 0.8368 | 0.837 | 0.9425 | 1.09 | 1.09 | 1.143 |
| output_stage_supply | uA | max 25 | 21.57 | 21.06 | 22.11 | 21.06 | 21.06 | 21.76 | 22.11 | 21.65 | 21.54 | 21.33 | 21.18 |
| output_stage_thd | dBc | max -55 | -67.81 | -57.82 | -65.82 | -64.15 | -67.1 | -64.26 | -60.57 | -61.08 | -71.58 | -70.74 | -68.86 |
| output_stage_thd_1mhz | dBc | max -50 | -23.07 (miss) | -20.47 (miss) | -26.34 (miss) | -22.01 (miss) | -24.51 (miss) | -23.71 (miss) | -22.61 (miss) | -22.68 (miss) | -24.64 (miss) | -24.22 (miss) | -21.92 (miss) |
| output_stage_thd_1mhz_8p | dBc | max -46 | -15.17 (miss) | -17.39 (miss) | -13.58 (miss) | -17.26 (miss) | -17.86 (miss) | -13.21 (miss) | -14.53 (miss) | -12.7 (miss) | -19.52 (miss) | -18.75 (miss) | -17.68 (miss) |
| psrr | dB | min 40 | 33.29 (miss) | 29.62 (miss) | 37.88 (miss) | 30.67 (miss) | 31.88 (miss) | 32.04 (miss) | 32.17 (miss) | 31.24 (miss) | 37.04 (miss) | 32.6 (miss) | 30.47 (miss) |
| supply_active | uA | max 300 | 260.7 |  |  |  |  |  |  |  |  |  |  |
| supply_active_mismatch | uA | max 300 | 251.9 to 264 |  |  |  |  |  |  |  |  |  |  |
| supply_firmware_trim | uA | max 300 | 260.7 |  |  |  |  |  |  |  |  |  |  |
| supply_off | nA | max 100 | 2.686 |  |  |  |  |  |  |  |  |  |  |
| thd_100k | dBc | max -40 | -50.55 | -49.46 | -51.45 | -49.86 | -49.93 | -49.71 | -50.69 | -48.36 | -52.47 | -50.83 | -50.03 |
| thd_100k_stretch | dBc | max -50 (stretch) | -50.55 | -49.46 (miss) | -51.45 | -49.86 (miss) | -49.93 (miss) | -49.71 (miss) | -50.69 | -48.36 (miss) | -52.47 | -50.83 | -50.03 |
| thd_mismatch | dBc | max -40 |  | -50.11 to -46.89 |  |  |  |  |  |  |  |  |  |
| thd_trimmed | dBc | max -40 | -50.96 | -48.12 | -52.43 | -45.92 | -40.89 | -51.33 | -51.97 | -50.11 | -42.45 | -40.1 | -45.13 |
| thd_vcm_high | dBc | max -40 |  | -43.25 |  |  |  |  |  |  |  |  |  |
| thd_vcm_low | dBc | max -40 |  | -41.48 |  |  |  |  |  |  |  |  |  |
| vi_degeneration |  | min 10 | 24.18 | 33.32 | 18.34 | 29.28 | 24.99 | 21.47 | 24.46 | 23.6 | 25.88 | 25.86 | 29.79 |
| vi_headroom | V | min 0.15 | 0.5967 | 0.2721 | 0.9196 | 0.2704 | 0.268 | 0.3232 | 0.9233 | 0.2892 | 0.9025 | 0.3036 | 0.2881 |
| vi_thd | dBc | max -55 | -62.52 | -61.46 | -59.76 | -59.92 | -57.52 | -58.99 | -65.68 | -58.88 | -61.14 | -58.73 | -60.62 |
| vi_transconductance | % | -5 to 5 | -1.371 | -2.689 | -0.3273 | -2.687 | -2.685 | -1.881 | -0.333 | -2.207 | -0.7819 | -2.382 | -2.538 |
| wake_up | us | max 5 | 2.438 | 2.373 | 2.743 | 2.758 | 3.007 | 2.543 | 2.628 | 2.814 | 2.672 | 2.748 | 2.632 |
| wake_up_low | us | max 5 | 2.462 | 2.402 | 2.378 | 2.285 | 2.181 | 2.574 | 2.702 | 2.859 | 1.948 | 2.061 | 2.231 |
| wake_up_low_trimmed | us | max 5 | 2.427 | 2.538 | 2.319 | 2.556 | 2.89 | 2.343 | 2.403 | 2.454 | 2.906 | 2.92 | 2.621 |
| wake_up_stretch | us | max 2 (stretch) | 2.438 (miss) | 2.373 (miss) | 2.743 (miss) | 2.758 (miss) | 3.007 (miss) | 2.543 (miss) | 2.628 (miss) | 2.814 (miss) | 2.672 (miss) | 2.748 (miss) | 2.632 (miss) |
| wake_up_trimmed | us | max 5 | 2.398 | 2.543 | 2.702 | 3.073 | 3.538 | 2.293 | 2.229 | 2.354 | 3.616 | 3.258 | 2.992 |

Missed: adc_window_8p at tt, adc_window_8p at ss_cold, adc_window_8p at ff_hot, adc_window_8p at ss_cold_typical, adc_window_8p at ss_cold_passives_low, adc_window_8p at ff_hot_low_supply, adc_window_8p at ff_hot_passives_high, adc_window_8p at ss_hot_low_supply, adc_window_8p at ff_cold_high_supply, adc_window_8p at ff_cold_low_supply, adc_window_8p at tt_cold_low_supply, adc_window_high_stretch at ss_cold, adc_window_high_stretch at ff_hot, adc_window_high_stretch at ss_cold_typical, adc_window_high_stretch at ss_cold_passives_low, adc_window_high_stretch at ff_hot_low_supply, adc_window_high_stretch at ff_hot_passives_high, adc_window_high_stretch at ss_hot_low_supply, adc_window_high_stretch at ff_cold_high_supply, adc_window_high_stretch at ff_cold_low_supply, adc_window_high_stretch at tt_cold_low_supply, adc_window_low at ff_hot, adc_window_low at ff_hot_low_supply, adc_window_low at ff_hot_passives_high, adc_window_low at ss_hot_low_supply, adc_window_low_stretch at tt, adc_window_low_stretch at ff_hot, adc_window_low_stretch at ff_hot_low_supply, adc_window_low_stretch at ff_hot_passives_high, adc_window_low_stretch at ss_hot_low_supply, adc_window_low_stretch at ff_cold_low_supply, dynamic_range_trimmed_stretch at tt, dynamic_range_trimmed_stretch at ss_cold, dynamic_range_trimmed_stretch at ff_hot_low_supply, dynamic_range_trimmed_stretch at ff_hot_passives_high, dynamic_range_trimmed_stretch at ss_hot_low_supply, lp_f0_firmware_trim at ff_cold_high_supply, lp_f0_untrimmed at ff_cold_high_supply, lp_f0_untrimmed at ff_cold_low_supply, lp_offset_mismatch_stretch at tt, model_adc_window_high at ff_hot_low_supply, model_wake_high at ss_cold_passives_low, output_loop_held at ff_cold_high_supply, output_loop_held at ff_cold_low_supply, output_loop_held at tt_cold_low_supply, output_loop_switched at ff_cold_low_supply, output_loop_switched at tt_cold_low_supply, output_stability at ff_cold_high_supply, output_stability at ff_cold_low_supply, output_stability at tt_cold_low_supply, output_stage_thd_1mhz at tt, output_stage_thd_1mhz at ss_cold, output_stage_thd_1mhz at ff_hot, output_stage_thd_1mhz at ss_cold_typical, output_stage_thd_1mhz at ss_cold_passives_low, output_stage_thd_1mhz at ff_hot_low_supply, output_stage_thd_1mhz at ff_hot_passives_high, output_stage_thd_1mhz at ss_hot_low_supply, output_stage_thd_1mhz at ff_cold_high_supply, output_stage_thd_1mhz at ff_cold_low_supply, output_stage_thd_1mhz at tt_cold_low_supply, output_stage_thd_1mhz_8p at tt, output_stage_thd_1mhz_8p at ss_cold, output_stage_thd_1mhz_8p at ff_hot, output_stage_thd_1mhz_8p at ss_cold_typical, output_stage_thd_1mhz_8p at ss_cold_passives_low, output_stage_thd_1mhz_8p at ff_hot_low_supply, output_stage_thd_1mhz_8p at ff_hot_passives_high, output_stage_thd_1mhz_8p at ss_hot_low_supply, output_stage_thd_1mhz_8p at ff_cold_high_supply, output_stage_thd_1mhz_8p at ff_cold_low_supply, output_stage_thd_1mhz_8p at tt_cold_low_supply, psrr at tt, psrr at ss_cold, psrr at ff_hot, psrr at ss_cold_typical, psrr at ss_cold_passives_low, psrr at ff_hot_low_supply, psrr at ff_hot_passives_high, psrr at ss_hot_low_supply, psrr at ff_cold_high_supply, psrr at ff_cold_low_supply, psrr at tt_cold_low_supply, thd_100k_stretch at ss_cold, thd_100k_stretch at ss_cold_typical, thd_100k_stretch at ss_cold_passives_low, thd_100k_stretch at ff_hot_low_supply, thd_100k_stretch at ss_hot_low_supply, wake_up_stretch at tt, wake_up_stretch at ss_cold, wake_up_stretch at ff_hot, wake_up_stretch at ss_cold_typical, wake_up_stretch at ss_cold_passives_low, wake_up_stretch at ff_hot_low_supply, wake_up_stretch at ff_hot_passives_high, wake_up_stretch at ss_hot_low_supply, wake_up_stretch at ff_cold_high_supply, wake_up_stretch at ff_cold_low_supply, wake_up_stretch at tt_cold_low_supply.
