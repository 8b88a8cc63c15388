<!-- written by make crossings (python3 -m musbiquad.record crossings) from signoff run crossings/musbiquad.toml; do not edit -->

# Crossings

Every row of `signoff/musbiquad.toml` at the three sign-off corners and at the four pairings that they leave out, with the core simulated from its extraction and the other blocks from their schematics. A range is the spread over the mismatch samples or the swept settings of a row. A figure outside its row's limit is marked; stretch rows gate nothing.

| Row | Unit | Limit | tt | ss_cold | ff_hot | ss_cold_typical | ss_cold_passives_low | ff_hot_low_supply | ff_hot_passives_high |
|---|---|---|---|---|---|---|---|---|---|
| adc_overshoot | mV | max 300 | 254.8 | 235.8 | 258.1 | 243.5 | 271.5 | 238.1 | 237.3 |
| adc_window_high | ns | max 250 | 200.2 | 186.8 | 204.8 | 227.6 | 248 | 222.1 | 235.3 |
| adc_window_high_stretch | ns | max 110 (stretch) | 200.2 (miss) | 186.8 (miss) | 204.8 (miss) | 227.6 (miss) | 248 (miss) | 222.1 (miss) | 235.3 (miss) |
| adc_window_low | ns | max 250 | 178 | 171.3 | 180.6 | 159.6 | 197.9 | 199.1 | 209 |
| adc_window_low_stretch | ns | max 110 (stretch) | 178 (miss) | 171.3 (miss) | 180.6 (miss) | 159.6 (miss) | 197.9 (miss) | 199.1 (miss) | 209 (miss) |
| bias_dac_ib16 | uA | 9.7 to 10.7 | 10.16 | 10.08 | 10.22 | 10.08 | 10.08 | 10.21 | 10.22 |
| bias_dac_monotonic | nA | min 100 | 557.6 | 554.1 | 559.4 | 554.1 | 554.1 | 559.5 | 559.4 |
| bias_dac_monotonic_mismatch | nA | min 100 | 450.2 to 545.9 |  |  |  |  |  |  |
| cascode_drain | mV | max 100 | 72.55 | 292.6 (miss) | 51.47 | 292.6 (miss) | 292.6 (miss) | 143.8 (miss) | 51.47 |
| dynamic_range | dB | min 50 | 52.7 | 51.95 | 53.48 | 52.8 | 53.89 | 52.76 | 51.67 |
| dynamic_range_trimmed | dB | min 50 | 52.52 | 52.34 | 53.01 | 53.6 | 55.16 | 51.58 | 50.09 |
| dynamic_range_trimmed_stretch | dB | min 53 (stretch) | 52.52 (miss) | 52.34 (miss) | 53.01 | 53.6 | 55.16 | 51.58 (miss) | 50.09 (miss) |
| function_corners | dB | -1 to 1 | 0.09216 | 0.08957 | -0.007684 | 0.01049 | -0.096 | -0.09065 | 0.2128 |
| function_typical | dB | -1 to 1 | 0.09216 |  |  |  |  |  |  |
| half_a_q |  | 0.6011 to 0.8131 | 0.6824 | 0.6636 | 0.7021 | 0.677 | 0.6922 | 0.6784 | 0.675 |
| half_b_q |  | 0.6011 to 0.8131 | 0.7085 | 0.6841 | 0.7309 | 0.6982 | 0.7138 | 0.7012 | 0.7008 |
| loop_stability | % | max 10 | 3.539 | 2.843 | 4.253 | 3.265 | 3.744 | 3.344 | 3.315 |
| lp_dc_offset | mV | -50 to 50 | 9.85 | 13.75 | 8.034 | 13.04 | 12.28 | 11 | 7.826 |
| lp_f0_firmware_trim | MHz | 0.95 to 1.05 | 0.9921 | 0.9877 | 0.9867 | 0.9709 | 0.9745 | 1.03 | 1.036 |
| lp_f0_mismatch | MHz | 0.7 to 1.3 | 0.9243 to 0.99 |  |  |  |  |  |  |
| lp_f0_trimmed | MHz | 0.95 to 1.05 | 0.9921 | 0.9877 | 1.008 | 1.005 | 1.014 | 1.006 | 0.9947 |
| lp_f0_untrimmed | MHz | 0.7 to 1.3 | 0.9677 | 1.042 | 0.9423 | 1.126 | 1.216 | 0.8344 | 0.7998 |
| lp_offset_mismatch | mV | -100 to 100 | -69.31 to 70.64 |  |  |  |  |  |  |
| lp_offset_mismatch_stretch | mV | -50 to 50 (stretch) | -69.31 to 70.64 (miss) |  |  |  |  |  |  |
| lp_q |  | 0.6011 to 0.8131 | 0.7071 | 0.6865 | 0.7252 | 0.6976 | 0.713 | 0.701 | 0.6995 |
| lp_q_mismatch |  | 0.6011 to 0.8131 | 0.6656 to 0.7153 |  |  |  |  |  |  |
| lp_q_over_codes_max |  | max 0.8131 | 0.7087 | 0.6933 | 0.7404 | 0.7063 | 0.7204 | 0.7052 | 0.7055 |
| lp_q_over_codes_min |  | min 0.6011 | 0.6904 | 0.6632 | 0.7073 | 0.6894 | 0.7091 | 0.624 | 0.684 |
| model_adc_window_high | % | -25 to 25 | -6.211 | 13.3 | -8.322 | -8.706 | -4.133 | -2.441 | -3.202 |
| model_adc_window_low | % | -25 to 25 | 2.704 | -7.895 | -1.549 | -7.431 | 12.57 | 1.871 | 3.685 |
| model_f0 | % | max 3 | 2.807 | 2.602 | 1.609 | 2.546 | 3.451 (miss) | 2.995 | 1.549 |
| model_gain | dB | -1 to 1 | -0.03954 | -0.03132 | -0.156 | -0.1311 | -0.2182 | -0.2377 | 0.06558 |
| model_psrr_1mhz | dB | -3 to 3 | -0.0653 | -0.0394 | -0.0201 | -0.0255 | -0.0437 | -0.0356 | 0.0424 |
| model_q |  | 0.6011 to 0.8131 | 0.7072 | 0.6867 | 0.728 | 0.7013 | 0.7134 | 0.703 | 0.702 |
| output_loop_alone | deg | min 45 | 54.93 | 52.43 | 56.01 | 50.59 | 48.16 | 57.82 | 59.3 |
| output_loop_switched | deg | min 45 | 52.96 | 50.71 | 53.82 | 48.71 | 46.2 | 55.8 | 57.49 |
| output_stability | deg | min 45 | 52.96 | 50.71 | 53.82 | 48.71 | 46.2 | 55.8 | 57.49 |
| output_stage_floor | V | max 1.2 | 1.009 | 1.191 | 0.8578 | 1.191 | 1.191 | 0.8566 | 0.8576 |
| output_stage_supply | uA | max 25 | 19.32 | 19.05 | 19.58 | 19.05 | 19.05 | 19.23 | 19.58 |
| output_stage_thd | dBc | max -55 | -66.04 | -56.99 | -64.37 | -62.57 | -65.01 | -65.8 | -65.39 |
| psrr | dB | min 40 | 34.23 (miss) | 31.1 (miss) | 27.93 (miss) | 33.13 (miss) | 34.78 (miss) | 35.19 (miss) | 25.97 (miss) |
| supply_active | uA | max 300 | 255.4 |  |  |  |  |  |  |
| supply_active_mismatch | uA | max 300 | 253.2 to 262.7 |  |  |  |  |  |  |
| supply_firmware_trim | uA | max 300 | 255.4 |  |  |  |  |  |  |
| supply_off | nA | max 100 | 2.696 |  |  |  |  |  |  |
| thd_100k | dBc | max -40 | -51.87 | -50.25 | -53.21 | -50.65 | -50.53 | -51.48 | -53.31 |
| thd_100k_stretch | dBc | max -50 (stretch) | -51.87 | -50.25 | -53.21 | -50.65 | -50.53 | -51.48 | -53.31 |
| thd_mismatch | dBc | max -40 |  | -52.77 to -46.32 |  |  |  |  |  |
| thd_trimmed | dBc | max -40 | -52.46 | -49.4 | -55.3 | -47.56 | -42.91 | -57.82 | -55.81 |
| thd_vcm_high | dBc | max -40 |  | -43.62 |  |  |  |  |  |
| thd_vcm_low | dBc | max -40 |  | -44.35 |  |  |  |  |  |
| vi_degeneration |  | min 10 | 24.18 | 33.32 | 18.34 | 29.28 | 24.99 | 21.47 | 24.46 |
| vi_headroom | V | min 0.15 | 0.5967 | 0.2721 | 0.9196 | 0.2704 | 0.268 | 0.3232 | 0.9233 |
| vi_thd | dBc | max -55 | -62.52 | -61.46 | -59.76 | -59.92 | -57.52 | -58.99 | -65.68 |
| vi_transconductance | % | -5 to 5 | -1.371 | -2.689 | -0.3273 | -2.687 | -2.685 | -1.881 | -0.333 |
| wake_up | us | max 5 | 3.452 | 3.837 | 3.18 | 3.723 | 3.715 | 3.139 | 3.337 |
| wake_up_low | us | max 5 | 2.976 | 3.351 | 2.652 | 3.196 | 3.089 | 2.945 | 3.004 |
| wake_up_stretch | us | max 2 (stretch) | 3.452 (miss) | 3.837 (miss) | 3.18 (miss) | 3.723 (miss) | 3.715 (miss) | 3.139 (miss) | 3.337 (miss) |

Missed: adc_window_high_stretch at tt, adc_window_high_stretch at ss_cold, adc_window_high_stretch at ff_hot, adc_window_high_stretch at ss_cold_typical, adc_window_high_stretch at ss_cold_passives_low, adc_window_high_stretch at ff_hot_low_supply, adc_window_high_stretch at ff_hot_passives_high, adc_window_low_stretch at tt, adc_window_low_stretch at ss_cold, adc_window_low_stretch at ff_hot, adc_window_low_stretch at ss_cold_typical, adc_window_low_stretch at ss_cold_passives_low, adc_window_low_stretch at ff_hot_low_supply, adc_window_low_stretch at ff_hot_passives_high, cascode_drain at ss_cold, cascode_drain at ss_cold_typical, cascode_drain at ss_cold_passives_low, cascode_drain at ff_hot_low_supply, dynamic_range_trimmed_stretch at tt, dynamic_range_trimmed_stretch at ss_cold, dynamic_range_trimmed_stretch at ff_hot_low_supply, dynamic_range_trimmed_stretch at ff_hot_passives_high, lp_offset_mismatch_stretch at tt, model_f0 at ss_cold_passives_low, psrr at tt, psrr at ss_cold, psrr at ff_hot, psrr at ss_cold_typical, psrr at ss_cold_passives_low, psrr at ff_hot_low_supply, psrr at ff_hot_passives_high, wake_up_stretch at tt, wake_up_stretch at ss_cold, wake_up_stretch at ff_hot, wake_up_stretch at ss_cold_typical, wake_up_stretch at ss_cold_passives_low, wake_up_stretch at ff_hot_low_supply, wake_up_stretch at ff_hot_passives_high.
