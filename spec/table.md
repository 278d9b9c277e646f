# Figures of the last sign-off run

Written by `python3 -m meas.table` from `build/signoff/outphase`, the output of `signoff run signoff/outphase.toml`, whose verdict was FAIL. Every figure comes from the schematic netlists, with no layout extracted. `cpu_s` is ngspice's analysis time for one run on one thread.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak output into 50 ohm at phi 0, every corner, extracted | at least 4 | 5.777 | dBm | ss_hot | 5.777 | 7.8421 | met on the schematic |
| Drain efficiency of the class-D stages at phi 0, every corner, extracted | at least 25 | 51.944 | % | ff_cold | 51.944 | 55.562 | met on the schematic |
| AM-AM: normalised amplitude against cos(phi) at phi 0, 35, 50, 60, 70 deg, worst error, every corner, extracted | at most 1 | 0.69416 | dB | ss_cold | 0.028306 | 0.69416 | met on the schematic |
| AM-PM: output phase movement from phi 0 over phi 35, 50, 60, 70 deg, every corner, extracted | at most 8 | 5.5885 | deg | ss_cold | 2.7244 | 5.5885 | met on the schematic |
| Outphasing dynamic range: output at phi 90 below peak, worst of 30 fixed-seed mismatch samples, typical, schematic | at least 25 |  | dB |  |  |  | not measured |
| DC power from every supply of the IP at peak output, typical, schematic | at most 28 | 19.011 | mW | tt | 19.011 | 19.011 | met on the schematic |
| Test-pin reading against output power in the three active modes over phi 0 to 60 deg, one fixed conversion constant, every corner, transistors | at most 2 | 0.70422 | dB | ss_cold | 0.31499 | 0.70422 | met on the schematic |
| Drain efficiency at typical, extracted (stretch) | at least 38 | 53.661 | % | tt | 53.661 | 53.661 | met on the schematic (stretch) |
| Average efficiency over a Rayleigh envelope with 8 dB peak-to-average ratio, model (stretch) | at least 15 |  | % |  |  |  | not measured (stretch) |
| Whole transmitter on transistors, register set to normal: output at phi 0, typical | at least 4 | 7.0427 | dBm | tt | 7.0427 | 7.0427 | met on the schematic |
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
| err_db | 0.258921 | 0.607861 | 0.694158 | 0.0283057 |
| pm_deg | 3.72742 | 4.91886 | 5.58846 | 2.72443 |
| am_35_db | -0.0773813 | -0.205243 | -0.237135 | 0.0202081 |
| pm_35_deg | 1.22793 | 1.58699 | 1.77721 | 0.916533 |
| am_50_db | -0.132795 | -0.353577 | -0.407783 | 0.0283057 |
| pm_50_deg | 2.41211 | 3.18522 | 3.59237 | 1.73726 |
| am_60_db | -0.178308 | -0.471808 | -0.536427 | 0.0241587 |
| pm_60_deg | 3.14456 | 4.17393 | 4.725 | 2.27167 |
| am_70_db | -0.258921 | -0.607861 | -0.694158 | 0.00948344 |
| pm_70_deg | 3.72742 | 4.91886 | 5.58846 | 2.72443 |
| edge_a_0_ps | -92.3879 | 14.2656 | 49.1711 | -164.242 |
| edge_a_35_ps | -95.3931 | 8.51395 | 43.2863 | -165.069 |
| edge_a_50_ps | -97.6107 | 4.90398 | 39.2616 | -166.728 |
| edge_a_60_ps | -99.0955 | 2.74166 | 36.4073 | -167.967 |
| edge_a_70_ps | -100.362 | 1.32126 | 34.5814 | -169.171 |
| shift_a_ps | -7.97359 | -12.9443 | -14.5898 | -4.92902 |
| edge_b_0_ps | -92.3879 | 14.2656 | 49.1711 | -164.242 |
| edge_b_35_ps | -94.1659 | 13.5778 | 48.3046 | -167.114 |
| edge_b_50_ps | -96.4138 | 10.5064 | 45.1633 | -168.75 |
| edge_b_60_ps | -97.861 | 8.36134 | 42.6867 | -169.609 |
| edge_b_70_ps | -98.9277 | 6.32389 | 40.4005 | -170.235 |
| shift_b_ps | -6.53974 | -7.94171 | -8.77058 | -5.99301 |
| cpu_s | 290.64 | 252.041 | 275.36 | 322.104 |

### det

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| err_db | 0.31499 | 0.425325 | 0.704217 | 0.620105 |
| err_total_db | 0.517019 | 0.302065 | 0.279007 | 0.832559 |
| zero_v | 0.926212 | 0.877537 | 0.908746 | 0.967213 |
| dv_normal_0_mv | 55.3805 | 43.4428 | 46.2656 | 62.0557 |
| err_normal_0_db | -0.31499 | -0.1036 | 0.105795 | -0.620105 |
| dv_normal_35_mv | 37.5585 | 28.5206 | 30.3888 | 42.7914 |
| err_normal_35_db | -0.191072 | 0.00678304 | 0.249745 | -0.521865 |
| dv_normal_50_mv | 24.1137 | 17.8262 | 18.9918 | 28.0305 |
| err_normal_50_db | 0.0459189 | 0.220307 | 0.485049 | -0.261204 |
| dv_normal_60_mv | 15.2733 | 11.0049 | 11.7316 | 18.1389 |
| err_normal_60_db | 0.289472 | 0.425325 | 0.704217 | 0.0340298 |
| dv_a_only_mv | 14.9853 | 11.633 | 12.5866 | 16.6853 |
| err_a_only_db | 0.0330623 | 0.198074 | 0.466995 | -0.279446 |
| dv_b_only_mv | 14.9853 | 11.6323 | 12.5864 | 16.6853 |
| err_b_only_db | 0.0330759 | 0.197822 | 0.466978 | -0.279446 |
| cpu_s | 1023.31 | 877.544 | 813.437 | 1125.59 |

### dr

28 mismatch samples at tt.

| Figure | Least | Greatest |
|---|---|---|
| range_db | 35.7087 | 60.867 |
| cpu_s | 119.225 | 164.747 |

### pout

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| peak_dbm | 7.04273 | 5.77698 | 5.84103 | 7.84208 |
| de_pct | 53.6607 | 54.263 | 55.5624 | 51.9439 |
| pdc_mw | 19.0105 | 14.3839 | 14.0619 | 24.1323 |
| pa_mw | 9.43229 | 6.96937 | 6.90751 | 11.7131 |
| drv_mw | 9.04814 | 7.08986 | 6.78873 | 11.6113 |
| analog_mw | 0.530046 | 0.324693 | 0.365607 | 0.807863 |
| za_re_ohm | 157.529 | 158.104 | 158.134 | 156.877 |
| za_im_ohm | 0.776541 | 29.7248 | 29.7688 | -34.4261 |
| zb_re_ohm | 157.529 | 158.104 | 158.134 | 156.877 |
| zb_im_ohm | 0.776541 | 29.7248 | 29.7688 | -34.4261 |
| comb_eff_pct | 71.5064 | 71.1123 | 71.1421 | 71.8174 |
| cpu_s | 81.1001 | 71.5044 | 69.6916 | 104.751 |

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
| cpu_s | 0.721889 | 0.68984 | 0.703559 | 0.664362 |

### start

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| xcore_xdrva_g_ns | 4.16082 | 4.14711 | 3.14098 | 3.46623 |
| xcore_xdrva_d_ns | 4.50715 | 5.06142 | 4.61854 | 3.77879 |
| xcore_xdrvb_g_ns | 4.16082 | 4.14711 | 3.14098 | 3.46623 |
| xcore_xdrvb_d_ns | 4.50715 | 5.06142 | 4.61854 | 3.77879 |
| vb_det_ns | 72.93 | 107.131 | 108.38 | 47.8169 |
| powerup_ns | 72.93 | 107.131 | 108.38 | 47.8169 |
| normal_ns | 3.11933 | 4.06769 | 4.05973 | 2.78459 |
| swap_ns | 0 | 3.84551 | 3.3961 | 2.04606 |
| settle_ns | 72.93 | 107.131 | 108.38 | 47.8169 |
| cpu_s | 468.742 | 445.142 | 408.948 | 461.827 |

### tx

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| off_db | -153.426 | -146.16 | -150.419 | -158.198 |
| pout_dbm | 7.04271 | 5.77697 | 5.84099 | 7.84206 |
| cpu_s | 85.3116 | 82.8557 | 93.9834 | 97.0858 |
