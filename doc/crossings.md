<!-- written by make crossings (python3 -m musbiquad.record crossings) from signoff run crossings/musbiquad.toml; do not edit -->

# Crossings

Every row of `signoff/musbiquad.toml` at the three sign-off corners and at the four pairings that they leave out, with the core simulated from its extraction and the other blocks from their schematics. A range is the spread over the mismatch samples or the swept settings of a row. A figure outside its row's limit is marked; stretch rows gate nothing.

| Row | Unit | Limit | tt | ss_cold | ff_hot | ss_cold_typical | ss_cold_passives_low | ff_hot_low_supply | ff_hot_passives_high |
|---|---|---|---|---|---|---|---|---|---|
| adc_overshoot | mV | max 300 | 45 | 44.15 | 43.02 | 47.56 | 52.35 | 46.79 | 37.43 |
| adc_overshoot_step_change | % | max 2 | 0.1727 | 0.08255 | 0.1357 | 0.06617 | 0.05245 | 0.1841 | 0.1543 |
| adc_window_8p | ns | max 250 | 522.8 (miss) | 518 (miss) | 536.3 (miss) | 481.1 (miss) | 435.5 (miss) | 580.8 (miss) | 519.3 (miss) |
| adc_window_8p_step_change | % | max 2 | 0.05491 | 0.07647 | 0.07342 | 0.1332 | 0.1448 | 0.08164 | 0.09887 |
| adc_window_high | ns | max 250 | 106.6 | 147.2 | 195.5 | 163.2 | 180.7 | 157.5 | 197 |
| adc_window_high_stretch | ns | max 110 (stretch) | 106.6 | 147.2 (miss) | 195.5 (miss) | 163.2 (miss) | 180.7 (miss) | 157.5 (miss) | 197 (miss) |
| adc_window_low | ns | max 250 | 183.8 | 83.75 | 426.2 (miss) | 87.25 | 94.75 | 304.2 (miss) | 437.2 (miss) |
| adc_window_low_stretch | ns | max 110 (stretch) | 183.8 (miss) | 83.75 | 426.2 (miss) | 87.25 | 94.75 | 304.2 (miss) | 437.2 (miss) |
| adc_window_step_change | % | max 2 | 0.2037 | 0.149 | 0.1906 | 0.1431 | 0.3958 | 0.5528 | 0.08399 |
| bias_dac_ib16 | uA | 9.7 to 10.7 | 10.16 | 10.08 | 10.22 | 10.08 | 10.08 | 10.21 | 10.22 |
| bias_dac_monotonic | nA | min 100 | 557.6 | 554.1 | 559.4 | 554.1 | 554.1 | 559.5 | 559.4 |
| bias_dac_monotonic_mismatch | nA | min 100 | 450.2 to 545.9 |  |  |  |  |  |  |
| cascode_drain | mV | max 100 | 72.55 | 292.6 (miss) | 51.47 | 292.6 (miss) | 292.6 (miss) | 143.8 (miss) | 51.47 |
| dynamic_range | dB | min 50 | 52.56 | 51.88 | 53.25 | 52.7 | 53.77 | 52.6 | 51.53 |
| dynamic_range_trimmed | dB | min 50 | 52.38 | 52.26 | 52.93 | 53.51 | 55.34 | 51.56 | 49.95 (miss) |
| dynamic_range_trimmed_stretch | dB | min 53 (stretch) | 52.38 (miss) | 52.26 (miss) | 52.93 (miss) | 53.51 | 55.34 | 51.56 (miss) | 49.95 (miss) |
| firmware_trim_step_change | % | max 2 | 0.2671 | 0.3401 | 0.3579 | 0.3427 | 0 | 0.5855 | 0 |
| function_corners | dB | -1 to 1 | 0.1274 | 0.117 | 0.03242 | 0.03794 | -0.06855 | -0.04824 | 0.2529 |
| function_typical | dB | -1 to 1 | 0.1274 |  |  |  |  |  |  |
| half_a_q |  | 0.6011 to 0.8131 | 0.6824 | 0.6636 | 0.7021 | 0.6769 | 0.6921 | 0.6783 | 0.675 |
| half_b_q |  | 0.6011 to 0.8131 | 0.7095 | 0.6852 | 0.7317 | 0.6992 | 0.7146 | 0.7021 | 0.7017 |
| loop_stability | % | max 10 | 3.926 | 3.06 | 4.871 | 3.523 | 4.043 | 3.695 | 3.743 |
| lp_dc_offset | mV | -50 to 50 | 12.68 | 19.23 | 7.769 | 18.51 | 17.75 | 11.77 | 7.56 |
| lp_f0_firmware_trim | MHz | 0.95 to 1.05 | 1.004 | 0.9937 | 0.9844 | 0.9807 | 0.9879 | 1.009 | 1.026 |
| lp_f0_firmware_trim_8p | MHz | 0.95 to 1.05 | 0.9797 |  |  |  |  |  |  |
| lp_f0_mismatch | MHz | 0.7 to 1.3 | 0.9374 to 0.9999 |  |  |  |  |  |  |
| lp_f0_trimmed | MHz | 0.95 to 1.05 | 1.004 | 0.9938 | 1.006 | 1.014 | 0.9879 | 0.9951 | 1 |
| lp_f0_untrimmed | MHz | 0.7 to 1.3 | 0.9802 | 1.047 | 0.9615 | 1.136 | 1.236 | 0.8463 | 0.8046 |
| lp_offset_mismatch | mV | -100 to 100 | -71.07 to 79.54 |  |  |  |  |  |  |
| lp_offset_mismatch_stretch | mV | -50 to 50 (stretch) | -71.07 to 79.54 (miss) |  |  |  |  |  |  |
| lp_q |  | 0.6011 to 0.8131 | 0.7115 | 0.6912 | 0.733 | 0.7025 | 0.7142 | 0.705 | 0.7091 |
| lp_q_mismatch |  | 0.6011 to 0.8131 | 0.6673 to 0.7227 |  |  |  |  |  |  |
| lp_q_over_codes_max |  | max 0.8131 | 0.7129 | 0.6967 | 0.7444 | 0.7085 | 0.7212 | 0.7089 | 0.7115 |
| lp_q_over_codes_min |  | min 0.6011 | 0.6975 | 0.6696 | 0.7232 | 0.6924 | 0.7112 | 0.6318 | 0.6955 |
| model_adc_window_high | % | -25 to 25 | 19.22 | 0.2056 | 4.562 | 0.1779 | 2.103 | -0.2919 | 6.139 |
| model_adc_window_low | % | -25 to 25 | 1.205 | -2.682 | -1.454 | -2.007 | -1.392 | -3.49 | 0.08101 |
| model_f0 | % | max 3 | 1.539 | 0.6398 | 0.4477 | 0.6244 | 0.4535 | 0.8089 | 0.5871 |
| model_gain | dB | -1 to 1 | -0.03154 | -0.07428 | -0.1206 | -0.1364 | -0.2254 | -0.2216 | 0.08768 |
| model_psrr_1mhz | dB | -3 to 3 | -0.0185 | 0.1356 | 0.2894 | -0.0169 | -0.1202 | -0.3394 | 0.3125 |
| model_q |  | 0.6011 to 0.8131 | 0.7193 | 0.6998 | 0.7437 | 0.7105 | 0.7219 | 0.7145 | 0.7165 |
| model_wake_high | % | -25 to 25 | -17.94 | -13.73 | -21.66 | -16.84 | -19.75 | -14.05 | -11.07 |
| model_wake_low | % | -25 to 25 | 1.996 | 1.967 | 1.508 | 1.887 | 2.069 | 0.655 | 5.433 |
| output_load_ripple_mv | mV | max 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| output_load_shift_mv | mV | max 5 | 0.845 | 0.541 | 1.42 | 0.542 | 0.544 | 2.225 | 1.424 |
| output_loop_alone | deg | min 45 | 72.56 | 68.23 | 72.21 | 69.81 | 67.53 | 74.18 | 75.9 |
| output_loop_held | deg | min 45 | 64.21 | 45.31 | 67.52 | 47.57 | 49.19 | 63.16 | 72.75 |
| output_loop_switched | deg | min 45 | 66.81 | 48.72 | 70.59 | 50.4 | 52.48 | 67.57 | 75.05 |
| output_stability | deg | min 45 | 64.21 | 45.31 | 67.52 | 47.57 | 49.19 | 63.16 | 72.75 |
| output_stage_floor | V | max 1.2 | 1.007 | 1.195 | 0.837 | 1.195 | 1.195 | 0.8368 | 0.837 |
| output_stage_supply | uA | max 25 | 21.57 | 21.06 | 22.11 | 21.06 | 21.06 | 21.75 | 22.11 |
| output_stage_thd | dBc | max -55 | -67.87 | -58.07 | -65.93 | -64.28 | -67.13 | -64.32 | -60.73 |
| output_stage_thd_1mhz | dBc | max -50 | -23.14 (miss) | -20.53 (miss) | -26.41 (miss) | -22.09 (miss) | -24.59 (miss) | -23.78 (miss) | -22.67 (miss) |
| output_stage_thd_1mhz_8p | dBc | max -46 | -15.2 (miss) | -17.43 (miss) | -13.61 (miss) | -17.3 (miss) | -17.89 (miss) | -13.24 (miss) | -14.57 (miss) |
| psrr | dB | min 40 | 36.66 (miss) | 32.19 (miss) | 33.83 (miss) | 32.83 (miss) | 32.9 (miss) | 37.66 (miss) | 31.46 (miss) |
| supply_active | uA | max 300 | 260.2 |  |  |  |  |  |  |
| supply_active_mismatch | uA | max 300 | 254 to 267 |  |  |  |  |  |  |
| supply_firmware_trim | uA | max 300 | 260.2 |  |  |  |  |  |  |
| supply_off | nA | max 100 | 2.63 |  |  |  |  |  |  |
| thd_100k | dBc | max -40 | -50.31 | -49.72 | -51.3 | -50.15 | -50.13 | -49.91 | -50.48 |
| thd_100k_stretch | dBc | max -50 (stretch) | -50.31 | -49.72 (miss) | -51.3 | -50.15 | -50.13 | -49.91 (miss) | -50.48 |
| thd_mismatch | dBc | max -40 |  | -51.97 to -45.85 |  |  |  |  |  |
| thd_trimmed | dBc | max -40 | -50.74 | -48.93 | -52.27 | -47.24 | -40.67 | -54.16 | -51.95 |
| thd_vcm_high | dBc | max -40 |  | -43.37 |  |  |  |  |  |
| thd_vcm_low | dBc | max -40 |  | -42.99 |  |  |  |  |  |
| vi_degeneration |  | min 10 | 24.18 | 33.32 | 18.34 | 29.28 | 24.99 | 21.47 | 24.46 |
| vi_headroom | V | min 0.15 | 0.5967 | 0.2721 | 0.9196 | 0.2704 | 0.268 | 0.3232 | 0.9233 |
| vi_thd | dBc | max -55 | -62.52 | -61.46 | -59.76 | -59.92 | -57.52 | -58.99 | -65.68 |
| vi_transconductance | % | -5 to 5 | -1.371 | -2.689 | -0.3273 | -2.687 | -2.685 | -1.881 | -0.333 |
| wake_up | us | max 5 | 3.658 | 3.937 | 3.403 | 3.892 | 3.902 | 3.422 | 3.538 |
| wake_up_low | us | max 5 | 2.952 | 3.336 | 2.632 | 3.181 | 3.073 | 2.927 | 2.994 |
| wake_up_stretch | us | max 2 (stretch) | 3.658 (miss) | 3.937 (miss) | 3.403 (miss) | 3.892 (miss) | 3.902 (miss) | 3.422 (miss) | 3.538 (miss) |

Missed: adc_window_8p at tt, adc_window_8p at ss_cold, adc_window_8p at ff_hot, adc_window_8p at ss_cold_typical, adc_window_8p at ss_cold_passives_low, adc_window_8p at ff_hot_low_supply, adc_window_8p at ff_hot_passives_high, adc_window_high_stretch at ss_cold, adc_window_high_stretch at ff_hot, adc_window_high_stretch at ss_cold_typical, adc_window_high_stretch at ss_cold_passives_low, adc_window_high_stretch at ff_hot_low_supply, adc_window_high_stretch at ff_hot_passives_high, adc_window_low at ff_hot, adc_window_low at ff_hot_low_supply, adc_window_low at ff_hot_passives_high, adc_window_low_stretch at tt, adc_window_low_stretch at ff_hot, adc_window_low_stretch at ff_hot_low_supply, adc_window_low_stretch at ff_hot_passives_high, cascode_drain at ss_cold, cascode_drain at ss_cold_typical, cascode_drain at ss_cold_passives_low, cascode_drain at ff_hot_low_supply, dynamic_range_trimmed at ff_hot_passives_high, dynamic_range_trimmed_stretch at tt, dynamic_range_trimmed_stretch at ss_cold, dynamic_range_trimmed_stretch at ff_hot, dynamic_range_trimmed_stretch at ff_hot_low_supply, dynamic_range_trimmed_stretch at ff_hot_passives_high, lp_offset_mismatch_stretch at tt, output_stage_thd_1mhz at tt, output_stage_thd_1mhz at ss_cold, output_stage_thd_1mhz at ff_hot, output_stage_thd_1mhz at ss_cold_typical, output_stage_thd_1mhz at ss_cold_passives_low, output_stage_thd_1mhz at ff_hot_low_supply, output_stage_thd_1mhz at ff_hot_passives_high, output_stage_thd_1mhz_8p at tt, output_stage_thd_1mhz_8p at ss_cold, output_stage_thd_1mhz_8p at ff_hot, output_stage_thd_1mhz_8p at ss_cold_typical, output_stage_thd_1mhz_8p at ss_cold_passives_low, output_stage_thd_1mhz_8p at ff_hot_low_supply, output_stage_thd_1mhz_8p at ff_hot_passives_high, psrr at tt, psrr at ss_cold, psrr at ff_hot, psrr at ss_cold_typical, psrr at ss_cold_passives_low, psrr at ff_hot_low_supply, psrr at ff_hot_passives_high, thd_100k_stretch at ss_cold, thd_100k_stretch at ff_hot_low_supply, wake_up_stretch at tt, wake_up_stretch at ss_cold, wake_up_stretch at ff_hot, wake_up_stretch at ss_cold_typical, wake_up_stretch at ss_cold_passives_low, wake_up_stretch at ff_hot_low_supply, wake_up_stretch at ff_hot_passives_high.
