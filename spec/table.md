# Figures of the last sign-off run

Written by `python3 -m meas.table` from `build/signoff/outphase`, the output of `signoff run signoff/outphase.toml`, whose verdict was OPEN. Every figure comes from the schematic netlists, with no layout extracted. `cpu_s` is ngspice's analysis time for one run on one thread.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak output into 50 ohm at phi 0, every corner, extracted | at least 4 | 5.777 | dBm | ss_hot | 5.777 | 7.8421 | met on the schematic |
| Drain efficiency of the class-D stages at phi 0, every corner, extracted | at least 25 | 51.941 | % | ff_cold | 51.941 | 55.559 | met on the schematic |
| AM-AM: normalised amplitude against cos(phi) at phi 0, 35, 50, 60, 70 deg, worst error, every corner, extracted | at most 1 | 0.69546 | dB | ss_cold | 0.02831 | 0.69546 | met on the schematic |
| AM-PM: output phase movement from phi 0 over phi 35, 50, 60, 70 deg, every corner, extracted | at most 8 | 5.5793 | deg | ss_cold | 2.7234 | 5.5793 | met on the schematic |
| Outphasing dynamic range: output at phi 90 below peak, worst of 30 fixed-seed mismatch samples, typical, schematic | at least 25 | 35.694 | dB | tt sample 1 | 35.694 | 66.798 | met on the schematic |
| DC power from every supply of the IP at peak output, typical, schematic | at most 28 | 19.217 | mW | tt | 19.217 | 19.217 | met on the schematic |
| Test-pin reading against output power in the three active modes over phi 0 to 60 deg, one fixed conversion constant, every corner, transistors | at most 2 | 0.70429 | dB | ss_cold | 0.31497 | 0.70429 | met on the schematic |
| Drain efficiency at typical, extracted (stretch) | at least 38 | 53.665 | % | tt | 53.665 | 53.665 | met on the schematic (stretch) |
| Average efficiency over a Rayleigh envelope with 8 dB peak-to-average ratio, model (stretch) | at least 15 |  | % |  |  |  | not measured (stretch) |
| Whole transmitter on transistors, register set to normal: output at phi 0, typical | at least 4 | 7.0428 | dBm | tt | 7.0428 | 7.0428 | met on the schematic |
| Whole transmitter on transistors, register set to normal: output at phi 0, every corner | at least 4 | 5.777 | dBm | ss_hot | 5.777 | 7.8421 | met on the schematic |
| Start-up: every self-biased node (each driver's gate and drain, the bias cell) settles after power-up, every corner | at most 1000 | 108.38 | ns | ss_cold | 47.817 | 108.38 | met on the schematic |
| Phase margin of each feedback loop (each driver's self-bias loop, any amplifier in bias or detector), worst, every corner | at least 45 | 77.419 | deg | ss_hot | 77.419 | 90.064 | met on the schematic |
| Model against transistors on peak output, parameters from block simulations at the same corner, every corner | at most 0.5 |  | dB |  |  |  | not measured |
| Test register: failures of the self-checking bench around its model | at most 0 |  |  |  |  |  | not measured |
| Test register: outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Test register through the kit's stock OpenROAD flow: routing and DRC violations | at most 0 |  |  |  |  |  | not measured |
| Test register, routed: worst setup or hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Test register, routed: worst setup or hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |

## Every figure

### amam

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| err_db | 0.259939 | 0.607643 | 0.69546 | 0.0283101 |
| pm_deg | 3.7276 | 4.91934 | 5.57925 | 2.72343 |
| am_35_db | -0.0776326 | -0.205179 | -0.236734 | 0.0201325 |
| pm_35_deg | 1.22763 | 1.5892 | 1.76979 | 0.912987 |
| am_50_db | -0.133301 | -0.353689 | -0.407699 | 0.0283101 |
| pm_50_deg | 2.4119 | 3.18815 | 3.57836 | 1.735 |
| am_60_db | -0.178236 | -0.47172 | -0.537053 | 0.0244227 |
| pm_60_deg | 3.14428 | 4.17651 | 4.71648 | 2.27009 |
| am_70_db | -0.259939 | -0.607643 | -0.69546 | 0.00988725 |
| pm_70_deg | 3.7276 | 4.91934 | 5.57925 | 2.72343 |
| edge_a_0_ps | -92.3906 | 14.2585 | 49.1739 | -164.239 |
| edge_a_35_ps | -95.3987 | 8.51943 | 43.281 | -165.075 |
| edge_a_50_ps | -97.618 | 4.89754 | 39.2705 | -166.729 |
| edge_a_60_ps | -99.0935 | 2.72853 | 36.4037 | -167.963 |
| edge_a_70_ps | -100.364 | 1.33137 | 34.5828 | -169.171 |
| shift_a_ps | -7.97318 | -12.9271 | -14.5911 | -4.9318 |
| edge_b_0_ps | -92.3906 | 14.2585 | 49.1739 | -164.239 |
| edge_b_35_ps | -94.1655 | 13.5785 | 48.3122 | -167.113 |
| edge_b_50_ps | -96.4092 | 10.506 | 45.1496 | -168.751 |
| edge_b_60_ps | -97.8582 | 8.36462 | 42.6661 | -169.613 |
| edge_b_70_ps | -98.9196 | 6.31656 | 40.4124 | -170.24 |
| shift_b_ps | -6.52906 | -7.94192 | -8.76157 | -6.00131 |
| cpu_s | 316.88 | 283 | 283.703 | 351.293 |

### det

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| err_db | 0.314969 | 0.424956 | 0.704293 | 0.619937 |
| err_total_db | 0.516999 | 0.301598 | 0.279001 | 0.832393 |
| zero_v | 0.926212 | 0.877537 | 0.908746 | 0.967213 |
| dv_normal_0_mv | 55.381 | 43.4472 | 46.2656 | 62.0573 |
| err_normal_0_db | -0.314969 | -0.103143 | 0.105807 | -0.619937 |
| dv_normal_35_mv | 37.5585 | 28.5189 | 30.3886 | 42.7922 |
| err_normal_35_db | -0.191444 | 0.00654988 | 0.249828 | -0.5219 |
| dv_normal_50_mv | 24.1122 | 17.8248 | 18.9908 | 28.0308 |
| err_normal_50_db | 0.0459989 | 0.219722 | 0.485014 | -0.261299 |
| dv_normal_60_mv | 15.273 | 11.0035 | 11.7313 | 18.139 |
| err_normal_60_db | 0.289531 | 0.424956 | 0.704293 | 0.0339137 |
| dv_a_only_mv | 14.9853 | 11.6329 | 12.5865 | 16.6853 |
| err_a_only_db | 0.0330854 | 0.198019 | 0.466989 | -0.279445 |
| dv_b_only_mv | 14.9854 | 11.6323 | 12.5865 | 16.6855 |
| err_b_only_db | 0.0331014 | 0.197855 | 0.466978 | -0.279427 |
| cpu_s | 1182.68 | 991.282 | 963.194 | 1342.33 |

### dr

30 mismatch samples at tt.

| Figure | Least | Greatest |
|---|---|---|
| range_db | 35.6941 | 66.7979 |
| cpu_s | 163.206 | 250.75 |

### pout

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| peak_dbm | 7.0427 | 5.77695 | 5.84097 | 7.84207 |
| de_pct | 53.6648 | 54.2637 | 55.5595 | 51.9412 |
| pdc_mw | 19.2173 | 14.5523 | 14.2156 | 24.3517 |
| pa_mw | 9.43149 | 6.96925 | 6.90778 | 11.7137 |
| drv_mw | 9.04843 | 7.09001 | 6.78879 | 11.6121 |
| analog_mw | 0.737365 | 0.492996 | 0.519022 | 1.02594 |
| za_re_ohm | 157.529 | 158.104 | 158.135 | 156.877 |
| za_im_ohm | 0.775495 | 29.7281 | 29.7667 | -34.4252 |
| zb_re_ohm | 157.529 | 158.104 | 158.135 | 156.877 |
| zb_im_ohm | 0.775495 | 29.7281 | 29.7667 | -34.4252 |
| comb_eff_pct | 71.5057 | 71.1126 | 71.1419 | 71.8173 |
| cpu_s | 76.8796 | 69.4429 | 71.5597 | 91.7433 |

### stab

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bias_a_pct | -3.80852 | -1.90609 | -7.26646 | -4.19602 |
| pm_a_deg | 83.604 | 77.4187 | 78.5377 | 90.0641 |
| unity_a_mhz | 270.718 | 204.208 | 140.455 | 299.74 |
| dc_gain_a | 11.491 | 15.076 | 15.2067 | 8.42114 |
| bias_b_pct | -3.80852 | -1.90609 | -7.26646 | -4.19602 |
| pm_b_deg | 83.604 | 77.4187 | 78.5377 | 90.0641 |
| unity_b_mhz | 270.718 | 204.208 | 140.455 | 299.74 |
| dc_gain_b | 11.491 | 15.076 | 15.2067 | 8.42114 |
| pm_deg | 83.604 | 77.4187 | 78.5377 | 90.0641 |
| cpu_s | 0.810457 | 0.846729 | 0.917487 | 0.690259 |

### start

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| xcore_xdrva_g_ns | 4.15922 | 4.14902 | 3.14173 | 3.46623 |
| xcore_xdrva_d_ns | 4.50999 | 5.08229 | 4.61922 | 3.77846 |
| xcore_xdrvb_g_ns | 4.15922 | 4.14902 | 3.14173 | 3.46623 |
| xcore_xdrvb_d_ns | 4.50999 | 5.08229 | 4.61922 | 3.77846 |
| vb_det_ns | 72.93 | 107.131 | 108.38 | 47.8169 |
| powerup_ns | 72.93 | 107.131 | 108.38 | 47.8169 |
| normal_ns | 3.11954 | 4.06801 | 4.06028 | 2.78454 |
| swap_ns | 0 | 3.84725 | 3.39583 | 2.04607 |
| settle_ns | 72.93 | 107.131 | 108.38 | 47.8169 |
| cpu_s | 470.77 | 395.415 | 435.997 | 506.389 |

### tx

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| off_db | -153.42 | -146.159 | -150.418 | -158.198 |
| pout_dbm | 7.04276 | 5.77695 | 5.84097 | 7.84208 |
| cpu_s | 98.3202 | 98.5334 | 87.1764 | 108.185 |
