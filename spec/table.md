# Figures of the last sign-off run

Written by `python3 -m meas.table` from `build/signoff/outphase`, the output of `signoff run signoff/outphase.toml`, whose verdict was OPEN. The drawn core (drivers and stages) is simulated from its extracted layout, capacitance only, and the bias cell, detector and register from their schematics, with the combiner as its lumped model. `cpu_s` is ngspice's analysis time for one run on one thread.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak output into 50 ohm at phi 0, every corner, extracted | at least 4 | 5.6875 | dBm | ss_hot | 5.6875 | 7.9973 | met on the schematic |
| Drain efficiency of the class-D stages at phi 0, every corner, extracted | at least 25 | 49.627 | % | ss_hot | 49.627 | 50.789 | met on the schematic |
| AM-AM: normalised amplitude against cos(phi) at phi 0, 35, 50, 60, 70 deg, worst error, every corner, extracted | at most 1 | 0.73338 | dB | ss_cold | 0.23498 | 0.73338 | met on the schematic |
| AM-PM: output phase movement from phi 0 over phi 35, 50, 60, 70 deg, every corner, extracted | at most 8 | 2.8531 | deg | ss_cold | 0.12518 | 2.8531 | met on the schematic |
| Outphasing dynamic range: output at phi 90 below peak, worst of 30 fixed-seed mismatch samples, typical, schematic | at least 25 | 32.914 | dB | tt sample 11 | 32.914 | 57.016 | met on the schematic |
| DC power from every supply of the IP at peak output, typical, schematic | at most 28 | 21.025 | mW | tt | 21.025 | 21.025 | met on the schematic |
| Test-pin reading against output power in the three active modes over phi 0 to 60 deg, one fixed conversion constant, every corner, transistors | at most 2 | 0.65261 | dB | ff_cold | 0.11312 | 0.65261 | met on the schematic |
| Drain efficiency at typical, extracted (stretch) | at least 38 | 50.142 | % | tt | 50.142 | 50.142 | met on the schematic (stretch) |
| Average efficiency over a Rayleigh envelope with 8 dB peak-to-average ratio, model (stretch) | at least 15 |  | % |  |  |  | not measured (stretch) |
| Whole transmitter on transistors, register set to normal: output at phi 0, typical | at least 4 | 6.9158 | dBm | tt | 6.9158 | 6.9158 | met on the schematic |
| Whole transmitter on transistors, register set to normal: output at phi 0, every corner | at least 4 | 5.6928 | dBm | ss_hot | 5.6928 | 8.0002 | met on the schematic |
| Start-up: every self-biased node (each driver's gate and drain, the bias cell) settles after power-up, every corner | at most 1000 | 108.37 | ns | ss_cold | 47.818 | 108.37 | met on the schematic |
| Phase margin of each feedback loop (each driver's self-bias loop, any amplifier in bias or detector), worst, every corner | at least 45 | 74.616 | deg | ss_hot | 74.616 | 85.851 | met on the schematic |
| Model against transistors on peak output, parameters from block simulations at the same corner, every corner | at most 0.5 |  | dB |  |  |  | not measured |
| Test register: failures of the self-checking bench around its model | at most 0 |  |  |  |  |  | not measured |
| Test register: outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Test register through the kit's stock OpenROAD flow: routing and DRC violations | at most 0 |  |  |  |  |  | not measured |
| Test register, routed: worst setup or hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Test register, routed: worst setup or hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Test-pin reading against output power in normal mode at phi 50 and 60, one fixed conversion constant, every corner, transistors | at most 2 | 0.5236 | dB | ss_cold | 0.10754 | 0.5236 | met on the schematic |
| Test-pin reading against output power in normal mode at phi 0 and in each single-branch mode at phi 35, one fixed conversion constant, every corner, transistors | at most 2 | 0.65304 | dB | ff_cold | 0.16083 | 0.65304 | met on the schematic |

## Every figure

### amam

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| err_db | 0.382508 | 0.661804 | 0.733382 | 0.234982 |
| pm_deg | 0.756683 | 2.46188 | 2.85312 | 0.125185 |
| gate_edge_ps | 63.0133 | 80.6906 | 79.4929 | 51.5896 |
| am_35_db | -0.147165 | -0.258332 | -0.287401 | -0.0841516 |
| pm_35_deg | -0.173215 | -0.845713 | -0.919538 | 0.0569726 |
| am_50_db | -0.249327 | -0.428914 | -0.480611 | -0.142781 |
| pm_50_deg | -0.482373 | -1.64981 | -1.85684 | -0.0730146 |
| am_60_db | -0.325541 | -0.539133 | -0.60924 | -0.186225 |
| pm_60_deg | -0.661561 | -2.14832 | -2.44401 | -0.125185 |
| am_70_db | -0.382508 | -0.661804 | -0.733382 | -0.234982 |
| pm_70_deg | -0.756683 | -2.46188 | -2.85312 | -0.120644 |
| pa_0_mw | 9.79598 | 7.46491 | 7.3758 | 12.6396 |
| de_0_pct | 50.1372 | 49.6286 | 50.7876 | 49.8887 |
| h2_0_dbc | -33.2643 | -34.9186 | -24.5254 | -34.728 |
| h3_0_dbc | -17.8761 | -18.6569 | -18.8837 | -17.1117 |
| pa_35_mw | 7.34802 | 5.64353 | 5.56669 | 9.51268 |
| de_35_pct | 43.3561 | 41.5051 | 42.2629 | 43.6261 |
| h2_35_dbc | -40.5192 | -42.8697 | -33.1382 | -41.3755 |
| h3_35_dbc | -25.7155 | -25.1773 | -25.0012 | -25.778 |
| pa_50_mw | 5.62493 | 4.41069 | 4.33901 | 7.24206 |
| de_50_pct | 34.0638 | 31.4407 | 31.9338 | 34.8121 |
| h2_50_dbc | -41.4735 | -39.0742 | -33.0885 | -45.8391 |
| h3_50_dbc | -14.6859 | -15.0064 | -15.059 | -14.167 |
| pa_60_mw | 4.53973 | 3.65566 | 3.5871 | 5.80885 |
| de_60_pct | 25.0936 | 22.3778 | 22.6902 | 25.9994 |
| h2_60_dbc | -32.4759 | -31.5163 | -23.6428 | -35.3622 |
| h3_60_dbc | -11.5152 | -11.9885 | -12.0847 | -10.8962 |
| pa_70_mw | 3.64477 | 3.02677 | 2.96707 | 4.61326 |
| de_70_pct | 14.4341 | 12.2942 | 12.4739 | 15.1472 |
| h2_70_dbc | -25.5779 | -25.0833 | -16.7516 | -28.0514 |
| h3_70_dbc | -9.63566 | -10.1712 | -10.3001 | -8.94715 |
| edge_a_0_ps | -36.8199 | 93.7932 | 130.166 | -128.831 |
| edge_a_35_ps | -38.8208 | 90.8876 | 128.037 | -130.371 |
| edge_a_50_ps | -38.3353 | 92.058 | 129.177 | -130.124 |
| edge_a_60_ps | -37.8853 | 93.3875 | 130.17 | -129.851 |
| edge_a_70_ps | -37.2663 | 94.5718 | 131.333 | -129.63 |
| shift_a_ps | -0.446367 | 0.778619 | 1.16772 | -0.799004 |
| gate_a_rise_0_ps | 61.9196 | 78.8832 | 77.2911 | 51.093 |
| gate_a_fall_0_ps | 57.1681 | 74.2038 | 64.844 | 46.4714 |
| gate_a_rise_35_ps | 61.0232 | 77.8678 | 75.7849 | 50.5736 |
| gate_a_fall_35_ps | 57.4865 | 74.7111 | 66.1265 | 46.6722 |
| gate_a_rise_50_ps | 61.2463 | 78.3308 | 76.4657 | 50.6291 |
| gate_a_fall_50_ps | 57.547 | 74.8382 | 65.6419 | 46.7053 |
| gate_a_rise_60_ps | 61.3679 | 78.7377 | 76.9048 | 50.7796 |
| gate_a_fall_60_ps | 57.406 | 74.7466 | 65.288 | 46.7274 |
| gate_a_rise_70_ps | 61.4764 | 79.1199 | 77.4526 | 50.7967 |
| gate_a_fall_70_ps | 57.2503 | 74.5851 | 64.6768 | 46.6686 |
| edge_b_0_ps | -36.6348 | 94.0021 | 130.337 | -128.699 |
| edge_b_35_ps | -33.9482 | 99.3633 | 135.951 | -127.307 |
| edge_b_50_ps | -33.3908 | 100.386 | 137.221 | -127.078 |
| edge_b_60_ps | -33.4389 | 100.508 | 137.314 | -127.177 |
| edge_b_70_ps | -33.9352 | 100.04 | 136.857 | -127.482 |
| shift_b_ps | 2.69962 | 6.03745 | 6.51963 | 1.21634 |
| gate_b_rise_0_ps | 61.935 | 78.8829 | 77.3389 | 51.1055 |
| gate_b_fall_0_ps | 57.1731 | 74.1956 | 64.8381 | 46.4766 |
| gate_b_rise_35_ps | 62.7829 | 80.2115 | 79.0441 | 51.3724 |
| gate_b_fall_35_ps | 56.5124 | 73.0965 | 63.777 | 46.1657 |
| gate_b_rise_50_ps | 62.8497 | 80.2762 | 79.3978 | 51.5619 |
| gate_b_fall_50_ps | 56.457 | 72.7671 | 63.5575 | 46.2611 |
| gate_b_rise_60_ps | 63.0133 | 80.482 | 79.4481 | 51.5896 |
| gate_b_fall_60_ps | 56.6318 | 72.8848 | 63.614 | 46.1717 |
| gate_b_rise_70_ps | 62.9151 | 80.6906 | 79.4929 | 51.565 |
| gate_b_fall_70_ps | 56.7885 | 73.3205 | 63.75 | 46.3872 |
| cpu_s | 41.3434 | 34.4981 | 33.169 | 41.6991 |

### det

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| err_db | 0.310083 | 0.113116 | 0.25771 | 0.652613 |
| err_total_db | 0.382774 | 0.174098 | 0.237041 | 0.741179 |
| tau_ns | 12.8015 | 18.3096 | 14.7379 | 9.86971 |
| zero_v | 0.926208 | 0.877558 | 0.908727 | 0.967218 |
| dv_normal_0_mv | 53.8441 | 42.5143 | 45.294 | 63.8762 |
| err_normal_0_db | -0.310083 | -0.113116 | 0.115133 | -0.652613 |
| dv_normal_35_mv | 35.7743 | 27.5426 | 29.3436 | 43.1057 |
| err_normal_35_db | -0.20513 | -0.00232522 | 0.25771 | -0.54538 |
| cpu_s | 432.566 | 387.464 | 390.997 | 470.511 |

### det_backoff

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| err_db | 0.107542 | 0.248228 | 0.523598 | 0.35345 |
| err_total_db | 0.194243 | 0.0263171 | 0.262276 | 0.520979 |
| tau_ns | 13.7245 | 18.9173 | 15.3691 | 10.515 |
| zero_v | 0.926212 | 0.877537 | 0.908746 | 0.967213 |
| dv_normal_50_mv | 22.3741 | 16.8415 | 17.8761 | 27.3435 |
| err_normal_50_db | -0.0319805 | 0.138669 | 0.400769 | -0.35345 |
| dv_normal_60_mv | 13.7384 | 10.1892 | 10.8002 | 17.0652 |
| err_normal_60_db | 0.107542 | 0.248228 | 0.523598 | -0.176117 |
| cpu_s | 76.5992 | 69.474 | 62.0453 | 79.3123 |

### det_mode

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| err_db | 0.31 | 0.160827 | 0.452209 | 0.653043 |
| err_total_db | 0.382692 | 0.173698 | 0.37895 | 0.741597 |
| tau_ns | 12.8014 | 18.3127 | 14.7371 | 9.86852 |
| zero_v | 0.926208 | 0.877558 | 0.908727 | 0.967218 |
| dv_normal_0_mv | 53.8439 | 42.52 | 45.2921 | 63.8703 |
| err_normal_0_db | -0.31 | -0.112696 | 0.114717 | -0.653043 |
| dv_a_only_mv | 14.5254 | 11.4091 | 12.4351 | 17.282 |
| err_a_only_db | -0.00669819 | 0.157665 | 0.448225 | -0.335224 |
| dv_b_only_mv | 14.504 | 11.4143 | 12.4405 | 17.3203 |
| err_b_only_db | -0.0140313 | 0.160827 | 0.452209 | -0.32679 |
| a_only_level_db | -5.99337 | -5.98377 | -5.94722 | -5.99488 |
| a_only_phase_deg | 34.6791 | 33.8093 | 33.5911 | 34.9976 |
| a_only_gate_db | -67.7739 | -63.3558 | -64.9043 | -71.2969 |
| b_only_level_db | -5.99246 | -5.98494 | -5.94934 | -5.99369 |
| b_only_phase_deg | -35.4518 | -36.2695 | -36.5343 | -35.0835 |
| b_only_gate_db | -67.8685 | -63.3881 | -64.9108 | -71.3781 |
| cpu_s | 537.442 | 500.505 | 492.766 | 574.01 |

### dr

30 mismatch samples at tt.

| Figure | Least | Greatest |
|---|---|---|
| range_db | 32.9137 | 57.0158 |
| pa_0_mw | 9.76386 | 9.80623 |
| pa_90_mw | 2.8005 | 2.82731 |
| pa_ratio_pct | 28.6823 | 28.8317 |
| current_a_pct | 11.5662 | 14.3505 |
| current_b_pct | 11.4405 | 14.1832 |
| cpu_s | 19.5442 | 26.8753 |

### pout

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| peak_dbm | 6.91204 | 5.68751 | 5.73578 | 7.99734 |
| de_pct | 50.1419 | 49.627 | 50.7889 | 49.8878 |
| pdc_mw | 21.0247 | 16.1343 | 15.693 | 27.097 |
| pa_mw | 9.79499 | 7.46506 | 7.3758 | 12.6398 |
| drv_mw | 10.7583 | 8.39093 | 7.99451 | 13.7048 |
| analog_mw | 0.471386 | 0.278279 | 0.322638 | 0.752439 |
| za_re_ohm | 149.128 | 149.53 | 149.558 | 147.418 |
| za_im_ohm | 31.6886 | 32.2449 | 32.2348 | 28.9387 |
| zb_re_ohm | 149.198 | 149.581 | 149.609 | 147.483 |
| zb_im_ohm | 31.4489 | 31.9383 | 31.8856 | 28.7753 |
| comb_eff_pct | 67.3705 | 66.0202 | 66.0379 | 68.3975 |
| cpu_s | 9.68193 | 9.60862 | 8.9813 | 13.9547 |

### stab

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bias_a_pct | -3.79626 | -1.90057 | -7.26383 | -4.15993 |
| pm_a_deg | 78.3579 | 74.6157 | 76.757 | 85.8516 |
| unity_a_mhz | 211.791 | 150.808 | 106.429 | 250.773 |
| dc_gain_a | 11.4812 | 15.0655 | 15.1706 | 8.40203 |
| bias_b_pct | -3.79626 | -1.90057 | -7.26383 | -4.15993 |
| pm_b_deg | 78.3609 | 74.6181 | 76.7552 | 85.8511 |
| unity_b_mhz | 211.791 | 150.824 | 106.443 | 250.767 |
| dc_gain_b | 11.4812 | 15.0655 | 15.1706 | 8.40203 |
| pm_deg | 78.3579 | 74.6157 | 76.7552 | 85.8511 |
| cpu_s | 1.04368 | 0.938621 | 0.962998 | 0.946554 |

### start

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gate_a_ns | 3.73809 | 3.23957 | 2.38028 | 3.3684 |
| drain_a_ns | 4.59926 | 4.94973 | 4.03691 | 3.88481 |
| gate_b_ns | 3.7375 | 3.23846 | 2.37983 | 3.3681 |
| drain_b_ns | 4.59922 | 4.94915 | 4.03633 | 3.88481 |
| vb_det_ns | 72.9221 | 107.105 | 108.368 | 47.8175 |
| powerup_ns | 72.9221 | 107.105 | 108.368 | 47.8175 |
| normal_ns | 3.64523 | 4.37159 | 3.96665 | 3.74034 |
| swap_a_ns | 2.55684 | 2.92903 | 2.94248 | 1.51696 |
| swap_b_ns | 2.36272 | 3.02338 | 3.25762 | 1.7043 |
| settle_ns | 72.9221 | 107.105 | 108.368 | 47.8175 |
| gate_a_v | 0.866604 | 0.781242 | 0.735871 | 0.962828 |
| drain_a_v | 0.867146 | 0.781814 | 0.736481 | 0.963046 |
| gate_b_v | 0.8666 | 0.781239 | 0.735863 | 0.962825 |
| drain_b_v | 0.867142 | 0.781811 | 0.736473 | 0.963043 |
| vb_det_v | 0.889417 | 0.84938 | 0.891498 | 0.919258 |
| dv_normal_mv | 53.8441 | 42.9097 | 45.3555 | 63.8813 |
| err_normal_db | -0.309722 | -0.0729054 | 0.120462 | -0.653052 |
| cpu_s | 399.018 | 389.909 | 374.159 | 450.678 |

### tx

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| off_db | -156.848 | -146.413 | -151.345 | -164.703 |
| pout_dbm | 6.9158 | 5.69275 | 5.73939 | 8.00022 |
| pdc_mw | 21.3066 | 16.3503 | 15.8933 | 27.3916 |
| analog_mw | 0.734197 | 0.49177 | 0.517349 | 1.03125 |
| cpu_s | 79.1884 | 73.2037 | 70.8033 | 75.5725 |
