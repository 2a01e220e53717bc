# Idle operating points

Written by `bin/metherm idle`. Run of 2026-12-22: `bin/metherm idle --conditions tt_0p70v_m40c ss_0p50v_m40c ss_0p70v_m40c tt_0p55v_m40c tt_0p70v_25c` with 4 workers, measurement code hash 555e46b74c4d.
The core-s before are those of an earlier report of this command, measurement code hash 328ffe416d94.

### DFFHQNx1_ASAP7_75t_R at tt_0p70v_m40c

8 states, 16 transients, 0 operating points, 9.1 ngspice core-s (before: 31.5 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !QN | held | QN 0.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 0.0, N_M11_g 100.0 | 45.98 | 46.98 | 32.88 |
| !CLK & !D & QN | held | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 60.45 | 60.46 | 42.32 |
| !CLK & D & !QN | held | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 41.67 | 41.32 | 28.93 |
| !CLK & D & QN | held | QN 100.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 100.0, N_M11_g 0.0 | 55.94 | 55.43 | 38.8 |
| CLK & !D & !QN | held | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 30.27 | 30.02 | 21.01 |
| CLK & !D & QN | held | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 63.9 | 63.8 | 44.66 |
| CLK & D & !QN | held | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 30.15 | 30.17 | 21.12 |
| CLK & D & QN | held | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 64.74 | 64.59 | 45.21 |

### DHLx1_ASAP7_75t_R at tt_0p70v_m40c

6 states, 12 transients, 0 operating points, 1.1 ngspice core-s (before: 0.5 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 38.78 | 38.98 | 27.28 |
| !CLK & !D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 41.28 | 40.9 | 28.63 |
| !CLK & D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 39.87 | 39.76 | 27.83 |
| !CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 41.39 | 41.07 | 28.75 |
| CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 35.14 | 35.54 | 24.88 |
| CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 42.43 | 41.88 | 29.32 |

### DLLx1_ASAP7_75t_R at tt_0p70v_m40c

6 states, 12 transients, 0 operating points, 1.2 ngspice core-s (before: 0.7 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 35.14 | 35.54 | 24.88 |
| !CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 42.63 | 41.89 | 29.32 |
| CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 39.23 | 38.97 | 27.28 |
| CLK & !D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 41.01 | 40.9 | 28.63 |
| CLK & D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 39.92 | 39.76 | 27.83 |
| CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 41.54 | 41.08 | 28.76 |

### SDFHx1_ASAP7_75t_R at tt_0p70v_m40c

32 states, 69 transients, 0 operating points, 70.2 ngspice core-s (before: 643.9 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 79.74 | 79.6 | 55.72 |
| !CLK & !D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 66 | 66.12 | 46.29 |
| !CLK & !D & !SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 78.78 | 78.96 | 55.27 |
| !CLK & !D & !SE & SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 64.55 | 65.51 | 45.86 |
| !CLK & !D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 73.43 | 73.69 | 51.58 |
| !CLK & !D & SE & !SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 59.88 | 60.19 | 42.14 |
| !CLK & !D & SE & SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 58.51 | 58.07 | 40.65 |
| !CLK & !D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 44.08 | 43.97 | 30.78 |
| !CLK & D & !SE & !SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 64.02 | 63.16 | 44.21 |
| !CLK & D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 49.9 | 49.09 | 34.37 |
| !CLK & D & !SE & SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 64.91 | 64.09 | 44.86 |
| !CLK & D & !SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 50.58 | 50 | 35 |
| !CLK & D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 73.15 | 73.03 | 51.12 |
| !CLK & D & SE & !SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 58.47 | 59.57 | 41.7 |
| !CLK & D & SE & SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 59.03 | 58.56 | 40.99 |
| !CLK & D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 44.74 | 44.48 | 31.13 |
| CLK & !D & !SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 71.31 | 71.96 | 50.37 |
| CLK & !D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 38.06 | 38.13 | 26.69 |
| CLK & !D & !SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 71.4 | 71.84 | 50.29 |
| CLK & !D & !SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 37.66 | 38.34 | 26.84 |
| CLK & !D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 65.54 | 66.03 | 46.22 |
| CLK & !D & SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 31.14 | 32.21 | 22.55 |
| CLK & !D & SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 66.78 | 66.79 | 46.75 |
| CLK & !D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 32 | 32.44 | 22.71 |
| CLK & D & !SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 72.4 | 72.74 | 50.91 |
| CLK & D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 37.74 | 37.96 | 26.57 |
| CLK & D & !SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 72.59 | 73.23 | 51.26 |
| CLK & D & !SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 38.67 | 38.83 | 27.18 |
| CLK & D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 65.33 | 65.92 | 46.14 |
| CLK & D & SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 31.66 | 32.42 | 22.7 |
| CLK & D & SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 66.67 | 67.29 | 47.1 |
| CLK & D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 32.36 | 32.92 | 23.04 |

### DFFHQNx1_ASAP7_75t_R at ss_0p50v_m40c

8 states, 16 transients, 0 operating points, 15.3 ngspice core-s (before: 192.4 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !QN | held | QN 0.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 0.0, N_M11_g 100.0 | 12.89 | 13.7 | 6.849 |
| !CLK & !D & QN | held | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 17.35 | 17.44 | 8.719 |
| !CLK & D & !QN | held | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 11.01 | 11.48 | 5.741 |
| !CLK & D & QN | held | QN 100.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 100.0, N_M11_g 0.0 | 14.92 | 15.51 | 7.757 |
| CLK & !D & !QN | held | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 8.887 | 9.39 | 4.695 |
| CLK & !D & QN | held | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 17.69 | 18.11 | 9.053 |
| CLK & D & !QN | held | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 8.173 | 8.781 | 4.39 |
| CLK & D & QN | held | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 17.25 | 17.77 | 8.884 |

### DHLx1_ASAP7_75t_R at ss_0p50v_m40c

6 states, 12 transients, 0 operating points, 1.4 ngspice core-s (before: 9.3 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 11.4 | 11.18 | 5.589 |
| !CLK & !D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 12.29 | 12.22 | 6.108 |
| !CLK & D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 11.33 | 10.84 | 5.421 |
| !CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 11.61 | 11.6 | 5.801 |
| CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 10.81 | 10.47 | 5.237 |
| CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 11.94 | 11.84 | 5.92 |

### DLLx1_ASAP7_75t_R at ss_0p50v_m40c

6 states, 12 transients, 0 operating points, 1.8 ngspice core-s (before: 1.2 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 10.4 | 10.47 | 5.236 |
| !CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 11.96 | 11.83 | 5.914 |
| CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 11.39 | 11.18 | 5.59 |
| CLK & !D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 12.33 | 12.22 | 6.109 |
| CLK & D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 11.08 | 10.84 | 5.421 |
| CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 11.67 | 11.61 | 5.803 |

### SDFHx1_ASAP7_75t_R at ss_0p50v_m40c

32 states, 67 transients, 0 operating points, 96.8 ngspice core-s (before: 1379.1 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 22.44 | 23 | 11.5 |
| !CLK & !D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 18.69 | 19.26 | 9.632 |
| !CLK & !D & !SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 21.52 | 22.31 | 11.15 |
| !CLK & !D & !SE & SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 17.74 | 18.56 | 9.281 |
| !CLK & !D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 20.51 | 21.35 | 10.68 |
| !CLK & !D & SE & !SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 16.8 | 17.62 | 8.809 |
| !CLK & !D & SE & SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 17 | 17.38 | 8.692 |
| !CLK & !D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 12.8 | 13.35 | 6.676 |
| !CLK & D & !SE & !SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 17.33 | 17.76 | 8.882 |
| !CLK & D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 13.27 | 13.72 | 6.859 |
| !CLK & D & !SE & SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 17.49 | 17.98 | 8.989 |
| !CLK & D & !SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 13.37 | 13.91 | 6.955 |
| !CLK & D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 20.07 | 20.66 | 10.33 |
| !CLK & D & SE & !SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 16.48 | 16.9 | 8.45 |
| !CLK & D & SE & SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 16.78 | 16.94 | 8.468 |
| !CLK & D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 12.8 | 12.92 | 6.462 |
| CLK & !D & !SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 20.49 | 21.41 | 10.71 |
| CLK & !D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 11.82 | 12.67 | 6.336 |
| CLK & !D & !SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 20.39 | 20.85 | 10.43 |
| CLK & !D & !SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 11.83 | 12.19 | 6.093 |
| CLK & !D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 18.81 | 19.76 | 9.881 |
| CLK & !D & SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 10.35 | 11.02 | 5.51 |
| CLK & !D & SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 19.06 | 19.4 | 9.702 |
| CLK & !D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 9.956 | 10.46 | 5.231 |
| CLK & D & !SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 19.61 | 20.32 | 10.16 |
| CLK & D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 10.57 | 11.08 | 5.538 |
| CLK & D & !SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 19.74 | 20.52 | 10.26 |
| CLK & D & !SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 10.83 | 11.28 | 5.638 |
| CLK & D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 18.78 | 19.21 | 9.605 |
| CLK & D & SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 9.947 | 10.54 | 5.268 |
| CLK & D & SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 18.53 | 18.94 | 9.468 |
| CLK & D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 9.527 | 9.999 | 4.999 |

### DFFHQNx1_ASAP7_75t_R at ss_0p70v_m40c

8 states, 16 transients, 0 operating points, 11.3 ngspice core-s (before: 35.7 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !QN | held | QN 0.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 0.0, N_M11_g 100.0 | 34.72 | 35.11 | 24.58 |
| !CLK & !D & QN | held | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 45.05 | 45.07 | 31.55 |
| !CLK & D & !QN | held | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 31.71 | 31.59 | 22.11 |
| !CLK & D & QN | held | QN 100.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 100.0, N_M11_g 0.0 | 42.01 | 41.93 | 29.35 |
| CLK & !D & !QN | held | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 23.08 | 22.95 | 16.06 |
| CLK & !D & QN | held | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 48 | 47.74 | 33.42 |
| CLK & D & !QN | held | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 22.92 | 23.25 | 16.28 |
| CLK & D & QN | held | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 48.13 | 48.37 | 33.86 |

### DHLx1_ASAP7_75t_R at ss_0p70v_m40c

6 states, 12 transients, 0 operating points, 1.4 ngspice core-s (before: 0.6 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 29.5 | 29.35 | 20.54 |
| !CLK & !D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 30.77 | 30.7 | 21.49 |
| !CLK & D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 30.25 | 30.01 | 21.01 |
| !CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 31.22 | 30.99 | 21.7 |
| CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 27.39 | 26.65 | 18.65 |
| CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 32.38 | 31.77 | 22.24 |

### DLLx1_ASAP7_75t_R at ss_0p70v_m40c

6 states, 12 transients, 0 operating points, 1.8 ngspice core-s (before: 0.6 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 26.72 | 26.64 | 18.65 |
| !CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 32.59 | 31.79 | 22.25 |
| CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 29.9 | 29.35 | 20.55 |
| CLK & !D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 31.07 | 30.7 | 21.49 |
| CLK & D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 30.16 | 30.01 | 21.01 |
| CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 31.65 | 31 | 21.7 |

### SDFHx1_ASAP7_75t_R at ss_0p70v_m40c

32 states, 69 transients, 0 operating points, 101.1 ngspice core-s (before: 519.8 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 59.71 | 59.41 | 41.58 |
| !CLK & !D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 49.69 | 49.44 | 34.61 |
| !CLK & !D & !SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 59.06 | 58.8 | 41.16 |
| !CLK & !D & !SE & SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 49.19 | 48.83 | 34.18 |
| !CLK & !D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 55.14 | 55.08 | 38.56 |
| !CLK & !D & SE & !SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 45.63 | 45.11 | 31.58 |
| !CLK & !D & SE & SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 44.52 | 44.32 | 31.02 |
| !CLK & !D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 33.16 | 33.98 | 23.79 |
| !CLK & D & !SE & !SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 48.65 | 47.85 | 33.5 |
| !CLK & D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 37.46 | 37.55 | 26.29 |
| !CLK & D & !SE & SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 49.74 | 48.75 | 34.12 |
| !CLK & D & !SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 38.32 | 38.46 | 26.92 |
| !CLK & D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 54.54 | 54.47 | 38.13 |
| !CLK & D & SE & !SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 44.89 | 44.51 | 31.16 |
| !CLK & D & SE & SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 45.15 | 44.79 | 31.35 |
| !CLK & D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 34.24 | 34.49 | 24.14 |
| CLK & !D & !SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 53.85 | 54.16 | 37.91 |
| CLK & !D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 28.96 | 29.35 | 20.55 |
| CLK & !D & !SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 53.69 | 54 | 37.8 |
| CLK & !D & !SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 28.74 | 29.4 | 20.58 |
| CLK & !D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 49.47 | 49.82 | 34.87 |
| CLK & !D & SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 24.25 | 25.03 | 17.52 |
| CLK & !D & SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 50.63 | 50.49 | 35.34 |
| CLK & !D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 24.98 | 25.38 | 17.76 |
| CLK & D & !SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 54.34 | 54.77 | 38.34 |
| CLK & D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 28.71 | 29.27 | 20.49 |
| CLK & D & !SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 54.84 | 55.3 | 38.71 |
| CLK & D & !SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 29.24 | 30.14 | 21.1 |
| CLK & D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 49.49 | 49.67 | 34.77 |
| CLK & D & SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 24.45 | 25.07 | 17.55 |
| CLK & D & SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 50.5 | 51 | 35.7 |
| CLK & D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 25.23 | 25.88 | 18.11 |

### DFFHQNx1_ASAP7_75t_R at tt_0p55v_m40c

8 states, 16 transients, 0 operating points, 14.3 ngspice core-s (before: 33.5 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !QN | held | QN 0.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 0.0, N_M11_g 100.0 | 22.55 | 23.67 | 13.02 |
| !CLK & !D & QN | held | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 29.57 | 30.41 | 16.73 |
| !CLK & D & !QN | held | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 19.12 | 20.14 | 11.07 |
| !CLK & D & QN | held | QN 100.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 100.0, N_M11_g 0.0 | 26.64 | 27.4 | 15.07 |
| CLK & !D & !QN | held | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 15.05 | 15.65 | 8.609 |
| CLK & !D & QN | held | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 31.01 | 31.86 | 17.52 |
| CLK & D & !QN | held | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 14.43 | 15.07 | 8.288 |
| CLK & D & QN | held | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 30.91 | 31.78 | 17.48 |

### DHLx1_ASAP7_75t_R at tt_0p55v_m40c

6 states, 12 transients, 0 operating points, 1.7 ngspice core-s (before: 0.7 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 18.89 | 19.49 | 10.72 |
| !CLK & !D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 20.87 | 21.01 | 11.55 |
| !CLK & D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 18.79 | 19.38 | 10.66 |
| !CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 20.09 | 20.41 | 11.22 |
| CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 17.71 | 17.98 | 9.887 |
| CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 20.58 | 20.76 | 11.42 |

### DLLx1_ASAP7_75t_R at tt_0p55v_m40c

6 states, 12 transients, 0 operating points, 1.6 ngspice core-s (before: 0.6 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 17.7 | 17.97 | 9.885 |
| !CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 20.7 | 20.78 | 11.43 |
| CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 18.77 | 19.49 | 10.72 |
| CLK & !D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 20.82 | 21.01 | 11.55 |
| CLK & D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 18.88 | 19.38 | 10.66 |
| CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 20.23 | 20.41 | 11.23 |

### SDFHx1_ASAP7_75t_R at tt_0p55v_m40c

32 states, 73 transients, 0 operating points, 92.4 ngspice core-s (before: 744.6 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 38.87 | 39.86 | 21.92 |
| !CLK & !D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 31.7 | 33.11 | 18.21 |
| !CLK & !D & !SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 38.32 | 39.13 | 21.52 |
| !CLK & !D & !SE & SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 30.19 | 32.42 | 17.83 |
| !CLK & !D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 35.79 | 36.88 | 20.29 |
| !CLK & !D & SE & !SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 28.73 | 30.14 | 16.58 |
| !CLK & !D & SE & SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 28.39 | 29.59 | 16.27 |
| !CLK & !D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 20.64 | 22.34 | 12.29 |
| !CLK & D & !SE & !SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 29.93 | 31.26 | 17.19 |
| !CLK & D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 22.52 | 24 | 13.2 |
| !CLK & D & !SE & SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 29.91 | 31.6 | 17.38 |
| !CLK & D & !SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 22.43 | 24.34 | 13.38 |
| !CLK & D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 35.32 | 36.15 | 19.89 |
| !CLK & D & SE & !SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 27.1 | 29.44 | 16.19 |
| !CLK & D & SE & SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 27.97 | 29.23 | 16.07 |
| !CLK & D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 20.72 | 21.97 | 12.08 |
| CLK & !D & !SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 35.3 | 36.69 | 20.18 |
| CLK & !D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 19.24 | 20.45 | 11.25 |
| CLK & !D & !SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 34.93 | 36.19 | 19.9 |
| CLK & !D & !SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 18.43 | 20.07 | 11.04 |
| CLK & !D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 32.18 | 33.69 | 18.53 |
| CLK & !D & SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 15.79 | 17.48 | 9.612 |
| CLK & !D & SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 32.35 | 33.6 | 18.48 |
| CLK & !D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 15.47 | 16.94 | 9.319 |
| CLK & D & !SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 34.42 | 35.97 | 19.78 |
| CLK & D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 17.27 | 18.91 | 10.4 |
| CLK & D & !SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 34.72 | 36.2 | 19.91 |
| CLK & D & !SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 17.6 | 19.22 | 10.57 |
| CLK & D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 31.85 | 33.23 | 18.28 |
| CLK & D & SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 15.67 | 17.1 | 9.405 |
| CLK & D & SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 31.95 | 33.24 | 18.28 |
| CLK & D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 15.22 | 16.58 | 9.12 |

### DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c

8 states, 16 transients, 0 operating points, 1.0 ngspice core-s (before: 1.2 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !QN | held | QN 0.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 0.0, N_M11_g 100.0 | 271.3 | 271.6 | 190.1 |
| !CLK & !D & QN | held | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 232 | 233.1 | 163.2 |
| !CLK & D & !QN | held | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 251.7 | 251.5 | 176 |
| !CLK & D & QN | held | QN 100.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 100.0, N_M11_g 0.0 | 269 | 269.3 | 188.5 |
| CLK & !D & !QN | held | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 244.6 | 244.8 | 171.4 |
| CLK & !D & QN | held | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 209.4 | 210.2 | 147.1 |
| CLK & D & !QN | held | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 208.6 | 209 | 146.3 |
| CLK & D & QN | held | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 230.6 | 230.9 | 161.6 |

### DHLx1_ASAP7_75t_R at tt_0p70v_25c

6 states, 12 transients, 0 operating points, 0.4 ngspice core-s (before: 0.6 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 191.5 | 191.4 | 134 |
| !CLK & !D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 210.4 | 211 | 147.7 |
| !CLK & D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 212.2 | 212 | 148.4 |
| !CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 174.4 | 175.2 | 122.6 |
| CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 202.7 | 202.7 | 141.9 |
| CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 199.8 | 199.5 | 139.7 |

### DLLx1_ASAP7_75t_R at tt_0p70v_25c

6 states, 12 transients, 0 operating points, 0.4 ngspice core-s (before: 0.5 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 203 | 202.7 | 141.9 |
| !CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 199.5 | 199.5 | 139.7 |
| CLK & !D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 191.3 | 191.4 | 134 |
| CLK & !D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 210.3 | 211 | 147.7 |
| CLK & D & !Q | held | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 212 | 212 | 148.4 |
| CLK & D & Q | held | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 174.4 | 175.2 | 122.6 |

### SDFHx1_ASAP7_75t_R at tt_0p70v_25c

32 states, 68 transients, 0 operating points, 7.5 ngspice core-s (before: 7.9 ngspice core-s)

| state | setting | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 278 | 278.8 | 195.2 |
| !CLK & !D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 316.6 | 317.4 | 222.2 |
| !CLK & !D & !SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 293.9 | 295.2 | 206.6 |
| !CLK & !D & !SE & SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 333.2 | 333.7 | 233.6 |
| !CLK & !D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 279.1 | 280.4 | 196.3 |
| !CLK & !D & SE & !SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 318.3 | 319 | 223.3 |
| !CLK & !D & SE & SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 339.5 | 341 | 238.7 |
| !CLK & !D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 322.6 | 323.1 | 226.2 |
| !CLK & D & !SE & !SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 336.3 | 336.9 | 235.9 |
| !CLK & D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 318.3 | 319.2 | 223.4 |
| !CLK & D & !SE & SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 336.4 | 337.9 | 236.5 |
| !CLK & D & !SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 319.8 | 320.1 | 224.1 |
| !CLK & D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 295.6 | 296.8 | 207.8 |
| !CLK & D & SE & !SI & !QN | held | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 334.5 | 335.3 | 234.7 |
| !CLK & D & SE & SI & QN | held | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 340.5 | 342 | 239.4 |
| !CLK & D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 323.9 | 324.2 | 226.9 |
| CLK & !D & !SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 231.5 | 233.1 | 163.2 |
| CLK & !D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 263.3 | 264.7 | 185.3 |
| CLK & !D & !SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 233.7 | 235.4 | 164.8 |
| CLK & !D & !SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 264.3 | 265.6 | 186 |
| CLK & !D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 233.9 | 234.7 | 164.3 |
| CLK & !D & SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 265.4 | 266.3 | 186.4 |
| CLK & !D & SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 251.2 | 252.4 | 176.7 |
| CLK & !D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 237.3 | 239.4 | 167.6 |
| CLK & D & !SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 249.8 | 250.8 | 175.6 |
| CLK & D & !SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 234.3 | 237.1 | 166 |
| CLK & D & !SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 250.1 | 251.7 | 176.2 |
| CLK & D & !SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 235.7 | 238.5 | 166.9 |
| CLK & D & SE & !SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 235.4 | 237 | 165.9 |
| CLK & D & SE & !SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 265.9 | 267.3 | 187.1 |
| CLK & D & SE & SI & QN | held | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 252.3 | 253.4 | 177.4 |
| CLK & D & SE & SI & !QN | held | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 238.8 | 240.3 | 168.2 |

