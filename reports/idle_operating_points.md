# Idle operating points

Written by `bin/metherm idle`. Run of 2026-12-21: `bin/metherm idle --conditions tt_0p70v_m40c ss_0p50v_m40c ss_0p70v_m40c tt_0p55v_m40c tt_0p70v_25c` with 6 workers, measurement code hash 834efdd41d54.

### DHLx1_ASAP7_75t_R at tt_0p70v_m40c

6 transients, 12 operating points, 1.4 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 37.29 | 38.98 | 27.29 |
| !CLK & !D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 40.93 | 40.89 | 28.63 |
| !CLK & D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 39.1 | 39.78 | 27.84 |
| !CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 40.01 | 41.02 | 28.72 |
| CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 35.17 | 35.53 | 24.87 |
| CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 41.55 | 41.87 | 29.31 |

### DLLx1_ASAP7_75t_R at tt_0p70v_m40c

6 transients, 12 operating points, 1.5 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 35.47 | 35.53 | 24.87 |
| !CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 41.84 | 41.84 | 29.29 |
| CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 37.9 | 38.99 | 27.29 |
| CLK & !D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 40.63 | 40.89 | 28.62 |
| CLK & D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 38.8 | 39.76 | 27.83 |
| CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 40.62 | 40.97 | 28.68 |

### DLLx1_ASAP7_75t_R at ss_0p50v_m40c

6 transients, 12 operating points, 2.5 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 10.91 | 10.46 | 5.232 |
| !CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 11.56 | 11.89 | 5.947 |
| CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 11.5 | 11.18 | 5.592 |
| CLK & !D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 12.41 | 12.21 | 6.107 |
| CLK & D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 10.78 | 10.84 | 5.422 |
| CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 11.69 | 11.62 | 5.812 |

### DHLx1_ASAP7_75t_R at ss_0p50v_m40c

6 transients, 13 operating points, 18.0 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 11.37 | 11.19 | 5.593 |
| !CLK & !D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 12.28 | 12.21 | 6.106 |
| !CLK & D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 11.1 | 10.83 | 5.417 |
| !CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 12.01 | 11.59 | 5.794 |
| CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 10.59 | 10.47 | 5.236 |
| CLK & D & Q | tied, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 11.69 | 11.85 | 5.924 |

### DHLx1_ASAP7_75t_R at ss_0p70v_m40c

6 transients, 12 operating points, 1.4 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 29.1 | 29.35 | 20.55 |
| !CLK & !D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 30.01 | 30.7 | 21.49 |
| !CLK & D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 29.08 | 30.01 | 21 |
| !CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 29.99 | 31.02 | 21.71 |
| CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 26.98 | 26.63 | 18.64 |
| CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 30.61 | 31.67 | 22.17 |

### DLLx1_ASAP7_75t_R at ss_0p70v_m40c

6 transients, 12 operating points, 0.8 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 25.47 | 26.63 | 18.64 |
| !CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 30.92 | 31.68 | 22.17 |
| CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 27.89 | 29.35 | 20.55 |
| CLK & !D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 29.71 | 30.7 | 21.49 |
| CLK & D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 29.69 | 29.99 | 20.99 |
| CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 29.69 | 30.94 | 21.66 |

### DFFHQNx1_ASAP7_75t_R at tt_0p70v_m40c

8 transients, 20 operating points, 55.7 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !QN | free, 1 | QN 0.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 0.0, N_M11_g 100.0 | 47.29 | 46.97 | 32.88 |
| !CLK & !D & QN | free, 1 | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 60.94 | 60.45 | 42.32 |
| !CLK & D & !QN | free, 1 | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 41.84 | 41.32 | 28.92 |
| !CLK & D & QN | free, 1 | QN 100.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 100.0, N_M11_g 0.0 | 56.4 | 55.42 | 38.79 |
| CLK & !D & !QN | free, 1 | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 29.72 | 30.01 | 21.01 |
| CLK & !D & QN | free, 1 | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 63.37 | 63.61 | 44.53 |
| CLK & D & !QN | free, 5 | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 29.71 | 30.24 | 21.17 |
| CLK & D & QN | free, 1 | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 65.18 | 64.57 | 45.2 |

### DFFHQNx1_ASAP7_75t_R at ss_0p70v_m40c

8 transients, 20 operating points, 65.9 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !QN | free, 1 | QN 0.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 0.0, N_M11_g 100.0 | 34.56 | 35.12 | 24.58 |
| !CLK & !D & QN | free, 1 | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 44.57 | 45.06 | 31.55 |
| !CLK & D & !QN | free, 1 | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 31.83 | 31.51 | 22.05 |
| !CLK & D & QN | free, 1 | QN 100.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 100.0, N_M11_g 0.0 | 42.74 | 41.85 | 29.29 |
| CLK & !D & !QN | free, 1 | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 23.34 | 22.95 | 16.06 |
| CLK & !D & QN | free, 1 | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 46.99 | 47.66 | 33.36 |
| CLK & D & !QN | free, 5 | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 23.32 | 23.21 | 16.25 |
| CLK & D & QN | free, 1 | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 49.7 | 48.32 | 33.83 |

### DHLx1_ASAP7_75t_R at tt_0p55v_m40c

6 transients, 12 operating points, 1.9 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 19.1 | 19.49 | 10.72 |
| !CLK & !D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 21.37 | 21 | 11.55 |
| !CLK & D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 19.85 | 19.37 | 10.65 |
| !CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 21.67 | 20.38 | 11.21 |
| CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 17.94 | 17.98 | 9.89 |
| CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 20.98 | 20.67 | 11.37 |

### DLLx1_ASAP7_75t_R at tt_0p55v_m40c

6 transients, 12 operating points, 1.8 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 17.74 | 17.98 | 9.89 |
| !CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 21.23 | 20.72 | 11.4 |
| CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 19.76 | 19.48 | 10.71 |
| CLK & !D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 21.13 | 21.01 | 11.55 |
| CLK & D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 20.06 | 19.38 | 10.66 |
| CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 20.52 | 20.42 | 11.23 |

### DFFHQNx1_ASAP7_75t_R at tt_0p55v_m40c

8 transients, 19 operating points, 63.3 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !QN | free, 1 | QN 0.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 0.0, N_M11_g 100.0 | 23.65 | 23.69 | 13.03 |
| !CLK & !D & QN | free, 1 | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 29.1 | 30.43 | 16.73 |
| !CLK & D & !QN | free, 2 | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 19.41 | 20.13 | 11.07 |
| !CLK & D & QN | free, 1 | QN 100.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 100.0, N_M11_g 0.0 | 26.69 | 27.36 | 15.05 |
| CLK & !D & !QN | free, 1 | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 14.76 | 15.65 | 8.608 |
| CLK & !D & QN | free, 1 | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 31.13 | 31.79 | 17.48 |
| CLK & D & !QN | free, 1 | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 14.15 | 15.08 | 8.292 |
| CLK & D & QN | tied, 1 | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 32.15 | 31.77 | 17.47 |

### DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c

8 transients, 16 operating points, 2.8 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !QN | free, 1 | QN 0.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 0.0, N_M11_g 100.0 | 271.9 | 271.6 | 190.1 |
| !CLK & !D & QN | free, 1 | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 234.7 | 233.1 | 163.2 |
| !CLK & D & !QN | free, 1 | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 251.8 | 251.4 | 176 |
| !CLK & D & QN | free, 1 | QN 100.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 100.0, N_M11_g 0.0 | 270 | 269.2 | 188.4 |
| CLK & !D & !QN | free, 1 | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 245.8 | 244.8 | 171.4 |
| CLK & !D & QN | free, 1 | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 210.3 | 210.2 | 147.2 |
| CLK & D & !QN | free, 1 | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 209.2 | 208.9 | 146.2 |
| CLK & D & QN | free, 1 | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 231.1 | 230.8 | 161.5 |

### DHLx1_ASAP7_75t_R at tt_0p70v_25c

6 transients, 12 operating points, 1.0 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 191.9 | 191.4 | 133.9 |
| !CLK & !D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 211 | 211 | 147.7 |
| !CLK & D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 211.7 | 212 | 148.4 |
| !CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 174.5 | 175.1 | 122.6 |
| CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 203 | 202.6 | 141.9 |
| CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 199.3 | 199.5 | 139.7 |

### DLLx1_ASAP7_75t_R at tt_0p70v_25c

6 transients, 12 operating points, 1.0 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 202.8 | 202.6 | 141.9 |
| !CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 200 | 199.5 | 139.6 |
| CLK & !D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 191.2 | 191.4 | 133.9 |
| CLK & !D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 210.3 | 211 | 147.7 |
| CLK & D & !Q | free, 1 | Q 0.0, N_M6_d 0.0, N_M7_g 100.0 | 212 | 212 | 148.4 |
| CLK & D & Q | free, 1 | Q 100.0, N_M6_d 100.0, N_M7_g 0.0 | 174.7 | 175.2 | 122.6 |

### SDFHx1_ASAP7_75t_R at tt_0p70v_25c

36 transients, 64 operating points, 16.3 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !SE & !SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 280.1 | 278.8 | 195.2 |
| !CLK & !D & !SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 317.4 | 317.4 | 222.2 |
| !CLK & !D & !SE & SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 296.5 | 295.2 | 206.6 |
| !CLK & !D & !SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 333.8 | 333.7 | 233.6 |
| !CLK & !D & SE & !SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 281.4 | 280.4 | 196.3 |
| !CLK & !D & SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 318.7 | 319 | 223.3 |
| !CLK & !D & SE & SI & QN | free, 1 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 342.3 | 340.9 | 238.6 |
| !CLK & !D & SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 323.2 | 323.1 | 226.1 |
| !CLK & D & !SE & !SI & QN | free, 1 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 337.3 | 336.9 | 235.8 |
| !CLK & D & !SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 319.1 | 319 | 223.3 |
| !CLK & D & !SE & SI & QN | free, 1 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 338.1 | 337.8 | 236.5 |
| !CLK & D & !SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 319.9 | 319.8 | 223.9 |
| !CLK & D & SE & !SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 297.8 | 296.8 | 207.8 |
| !CLK & D & SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 336 | 335.3 | 234.7 |
| !CLK & D & SE & SI & QN | free, 1 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 343 | 341.9 | 239.3 |
| !CLK & D & SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 324.8 | 324.1 | 226.8 |
| CLK & !D & !SE & !SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 234 | 233 | 163.1 |
| CLK & !D & !SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 265.8 | 264.7 | 185.3 |
| CLK & !D & !SE & SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 235.4 | 235.2 | 164.7 |
| CLK & !D & !SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 263.8 | 265.7 | 186 |
| CLK & !D & SE & !SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 235.3 | 234.6 | 164.2 |
| CLK & !D & SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 265.3 | 266.3 | 186.4 |
| CLK & !D & SE & SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 252.4 | 252.3 | 176.6 |
| CLK & !D & SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 238.7 | 239.3 | 167.5 |
| CLK & D & !SE & !SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 251.1 | 250.7 | 175.5 |
| CLK & D & !SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 237.4 | 236.7 | 165.7 |
| CLK & D & !SE & SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 252.7 | 251.6 | 176.1 |
| CLK & D & !SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 239.1 | 238 | 166.6 |
| CLK & D & SE & !SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 236.7 | 236.9 | 165.8 |
| CLK & D & SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 266.9 | 267.3 | 187.1 |
| CLK & D & SE & SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 253.1 | 253.3 | 177.3 |
| CLK & D & SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 240.4 | 240.3 | 168.2 |

### DFFHQNx1_ASAP7_75t_R at ss_0p50v_m40c

8 transients, 40 operating points, 346.5 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !QN | free, 2 | QN 0.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 0.0, N_M11_g 100.0 | 13.19 | 13.71 | 6.857 |
| !CLK & !D & QN | free, 5 | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 17.74 | 17.43 | 8.714 |
| !CLK & D & !QN | free, 4 | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 11.11 | 11.43 | 5.717 |
| !CLK & D & QN | free, 5 | QN 100.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 100.0, N_M11_g 0.0 | 16.11 | 15.5 | 7.749 |
| CLK & !D & !QN | free, 1 | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 9.624 | 9.386 | 4.693 |
| CLK & !D & QN | tied, 3 | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 18.55 | 18.09 | 9.045 |
| CLK & D & !QN | free, 7 | QN 0.0, N_M6_d 100.0, N_M6_g 0.0, N_M9_g 0.0, N_M11_g 100.0 | 9.412 | 8.772 | 4.386 |
| CLK & D & QN | free, 3 | QN 100.0, N_M6_d 0.0, N_M6_g 100.0, N_M9_g 100.0, N_M11_g 0.0 | 18.05 | 17.76 | 8.88 |

### SDFHx1_ASAP7_75t_R at ss_0p70v_m40c

37 transients, 108 operating points, 1084.2 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !SE & !SI & QN | free, 5 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 59.12 | 59.41 | 41.59 |
| !CLK & !D & !SE & !SI & !QN | free, 2 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 49.11 | 49.44 | 34.61 |
| !CLK & !D & !SE & SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 58.22 | 58.82 | 41.17 |
| !CLK & !D & !SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 48.22 | 48.85 | 34.2 |
| !CLK & !D & SE & !SI & QN | free, 5 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 54.85 | 55.11 | 38.57 |
| !CLK & !D & SE & !SI & !QN | free, 5 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 44.85 | 45.12 | 31.58 |
| !CLK & !D & SE & SI & QN | free, 1 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 43.04 | 44.26 | 30.98 |
| !CLK & !D & SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 32.12 | 33.9 | 23.73 |
| !CLK & D & !SE & !SI & QN | free, 2 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 46.38 | 47.79 | 33.46 |
| !CLK & D & !SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 36.37 | 37.46 | 26.22 |
| !CLK & D & !SE & SI & QN | free, 1 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 49.12 | 48.7 | 34.09 |
| !CLK & D & !SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 37.29 | 38.36 | 26.85 |
| !CLK & D & SE & !SI & QN | free, 2 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 54.87 | 54.48 | 38.13 |
| !CLK & D & SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 43.95 | 44.49 | 31.14 |
| !CLK & D & SE & SI & QN | free, 1 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 44.84 | 44.74 | 31.32 |
| !CLK & D & SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 33.92 | 34.41 | 24.09 |
| CLK & !D & !SE & !SI & QN | tied, 2 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 54.26 | 54.08 | 37.86 |
| CLK & !D & !SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 29.71 | 29.35 | 20.55 |
| CLK & !D & !SE & SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 53.72 | 53.93 | 37.75 |
| CLK & !D & !SE & SI & !QN | free, 5 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 29.48 | 29.39 | 20.58 |
| CLK & !D & SE & !SI & QN | free, 5 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 50 | 49.76 | 34.83 |
| CLK & !D & SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 25.44 | 25.02 | 17.52 |
| CLK & !D & SE & SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 50.89 | 50.4 | 35.28 |
| CLK & !D & SE & SI & !QN | tied, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 24.68 | 25.38 | 17.76 |
| CLK & D & !SE & !SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 55.16 | 54.67 | 38.27 |
| CLK & D & !SE & !SI & !QN | free, 5 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 28.79 | 29.19 | 20.44 |
| CLK & D & !SE & SI & QN | free, 2 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 55.16 | 55.27 | 38.69 |
| CLK & D & !SE & SI & !QN | tied, 4 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 29.77 | 30.03 | 21.02 |
| CLK & D & SE & !SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 50.37 | 49.6 | 34.72 |
| CLK & D & SE & !SI & !QN | free, 5 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 25 | 25.06 | 17.54 |
| CLK & D & SE & SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 50.87 | 50.91 | 35.63 |
| CLK & D & SE & SI & !QN | free, 3 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 26.09 | 25.79 | 18.05 |

### SDFHx1_ASAP7_75t_R at tt_0p70v_m40c

37 transients, 117 operating points, 1315.8 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !SE & !SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 80.04 | 79.63 | 55.74 |
| !CLK & !D & !SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 65.48 | 66.14 | 46.3 |
| !CLK & !D & !SE & SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 78.23 | 78.96 | 55.27 |
| !CLK & !D & !SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 65.5 | 65.51 | 45.86 |
| !CLK & !D & SE & !SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 73.06 | 73.71 | 51.6 |
| !CLK & !D & SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 60.32 | 60.21 | 42.14 |
| !CLK & !D & SE & SI & QN | free, 2 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 58.53 | 58.02 | 40.62 |
| !CLK & !D & SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 43.98 | 43.99 | 30.79 |
| !CLK & D & !SE & !SI & QN | free, 5 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 63.67 | 63.14 | 44.2 |
| !CLK & D & !SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 50.03 | 49.09 | 34.37 |
| !CLK & D & !SE & SI & QN | free, 2 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 64.6 | 64.06 | 44.84 |
| !CLK & D & !SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 50.05 | 50.04 | 35.03 |
| !CLK & D & SE & !SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 72.16 | 73.04 | 51.12 |
| !CLK & D & SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 60.34 | 59.56 | 41.69 |
| !CLK & D & SE & SI & QN | free, 1 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 58.52 | 58.55 | 40.99 |
| !CLK & D & SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 44.88 | 44.54 | 31.18 |
| CLK & !D & !SE & !SI & QN | tied, 3 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 70.7 | 71.9 | 50.33 |
| CLK & !D & !SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 38.81 | 38.13 | 26.69 |
| CLK & !D & !SE & SI & QN | tied, 2 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 71.04 | 71.82 | 50.27 |
| CLK & !D & !SE & SI & !QN | free, 5 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 38.54 | 38.34 | 26.84 |
| CLK & !D & SE & !SI & QN | tied, 2 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 65.36 | 66.03 | 46.22 |
| CLK & !D & SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 31.83 | 32.2 | 22.54 |
| CLK & !D & SE & SI & QN | free, 2 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 65.48 | 66.79 | 46.76 |
| CLK & !D & SE & SI & !QN | free, 5 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 30.92 | 32.46 | 22.72 |
| CLK & D & !SE & !SI & QN | tied, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 71.64 | 72.66 | 50.86 |
| CLK & D & !SE & !SI & !QN | free, 5 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 36.99 | 37.92 | 26.55 |
| CLK & D & !SE & SI & QN | free, 8 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 72.47 | 73.29 | 51.31 |
| CLK & D & !SE & SI & !QN | free, 7 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 37.91 | 38.71 | 27.1 |
| CLK & D & SE & !SI & QN | free, 3 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 65.08 | 65.9 | 46.13 |
| CLK & D & SE & !SI & !QN | free, 5 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 31.56 | 32.41 | 22.69 |
| CLK & D & SE & SI & QN | tied, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 65.94 | 67.31 | 47.12 |
| CLK & D & SE & SI & !QN | tied, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 31.78 | 32.94 | 23.06 |

### SDFHx1_ASAP7_75t_R at tt_0p55v_m40c

41 transients, 129 operating points, 1459.3 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !SE & !SI & QN | free, 3 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 39.11 | 39.86 | 21.92 |
| !CLK & !D & !SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 32.74 | 33.12 | 18.22 |
| !CLK & !D & !SE & SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 38.21 | 39.13 | 21.52 |
| !CLK & !D & !SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 31.85 | 32.41 | 17.82 |
| !CLK & !D & SE & !SI & QN | free, 3 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 35.87 | 36.89 | 20.29 |
| !CLK & !D & SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 30.41 | 30.14 | 16.57 |
| !CLK & !D & SE & SI & QN | free, 3 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 29.83 | 29.52 | 16.24 |
| !CLK & !D & SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 22.55 | 22.31 | 12.27 |
| !CLK & D & !SE & !SI & QN | free, 5 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 32.14 | 31.15 | 17.13 |
| !CLK & D & !SE & !SI & !QN | free, 5 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 23.96 | 24 | 13.2 |
| !CLK & D & !SE & SI & QN | tied, 4 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 30.69 | 31.56 | 17.36 |
| !CLK & D & !SE & SI & !QN | free, 2 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 22.46 | 24.37 | 13.4 |
| !CLK & D & SE & !SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 34.98 | 36.17 | 19.89 |
| !CLK & D & SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 28.61 | 29.43 | 16.19 |
| !CLK & D & SE & SI & QN | free, 1 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 29.22 | 29.31 | 16.12 |
| !CLK & D & SE & SI & !QN | free, 2 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 21.03 | 22 | 12.1 |
| CLK & !D & !SE & !SI & QN | free, 5 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 36.59 | 36.68 | 20.18 |
| CLK & !D & !SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 19.31 | 20.44 | 11.24 |
| CLK & !D & !SE & SI & QN | tied, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 36.58 | 36.16 | 19.89 |
| CLK & !D & !SE & SI & !QN | free, 2 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 18.67 | 20.07 | 11.04 |
| CLK & !D & SE & !SI & QN | free, 6 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 33.35 | 33.59 | 18.47 |
| CLK & !D & SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 16.98 | 17.47 | 9.61 |
| CLK & !D & SE & SI & QN | free, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 33.65 | 33.55 | 18.45 |
| CLK & !D & SE & SI & !QN | tied, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 17.87 | 16.97 | 9.334 |
| CLK & D & !SE & !SI & QN | free, 7 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 35.07 | 35.83 | 19.71 |
| CLK & D & !SE & !SI & !QN | tied, 3 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 17.81 | 18.78 | 10.33 |
| CLK & D & !SE & SI & QN | free, 7 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 35.38 | 35.97 | 19.78 |
| CLK & D & !SE & SI & !QN | tied, 2 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 19.06 | 18.99 | 10.45 |
| CLK & D & SE & !SI & QN | free, 4 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 31.77 | 33.21 | 18.27 |
| CLK & D & SE & !SI & !QN | free, 3 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 17.25 | 17.1 | 9.408 |
| CLK & D & SE & SI & QN | free, 2 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 32.13 | 33.27 | 18.3 |
| CLK & D & SE & SI & !QN | free, 5 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 16.67 | 16.65 | 9.156 |

### SDFHx1_ASAP7_75t_R at ss_0p50v_m40c

35 transients, 185 operating points, 2508.3 ngspice core-s

| state | solution, try | output and storage nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |
|---|---|---|---|---|---|
| !CLK & !D & !SE & !SI & QN | tied, 3 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 22.18 | 23.03 | 11.52 |
| !CLK & !D & !SE & !SI & !QN | free, 5 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 18.19 | 19.29 | 9.646 |
| !CLK & !D & !SE & SI & QN | tied, 1 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 22.75 | 22.31 | 11.15 |
| !CLK & !D & !SE & SI & !QN | free, 1 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 18.2 | 18.57 | 9.287 |
| !CLK & !D & SE & !SI & QN | free, 6 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 21.17 | 21.37 | 10.68 |
| !CLK & !D & SE & !SI & !QN | free, 5 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 16.62 | 17.63 | 8.817 |
| !CLK & !D & SE & SI & QN | free, 2 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 16.83 | 17.4 | 8.701 |
| !CLK & !D & SE & SI & !QN | free, 2 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 12.28 | 13.36 | 6.679 |
| !CLK & D & !SE & !SI & QN | free, 7 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 17.48 | 17.7 | 8.852 |
| !CLK & D & !SE & !SI & !QN | free, 6 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 13.84 | 13.68 | 6.841 |
| !CLK & D & !SE & SI & QN | free, 5 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 17.68 | 17.88 | 8.942 |
| !CLK & D & !SE & SI & !QN | free, 5 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 14.04 | 13.89 | 6.946 |
| !CLK & D & SE & !SI & QN | free, 3 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 21.18 | 20.66 | 10.33 |
| !CLK & D & SE & !SI & !QN | free, 1 | QN 0.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 100.0, N_M12_g 0.0 | 16.63 | 16.94 | 8.47 |
| !CLK & D & SE & SI & QN | tied, 4 | QN 100.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 0.0, N_M12_g 100.0 | 17.69 | 16.88 | 8.439 |
| !CLK & D & SE & SI & !QN | tied, 1 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 13.23 | 12.83 | 6.414 |
| CLK & !D & !SE & !SI & QN | tied, 5 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 21.31 | 21.25 | 10.63 |
| CLK & !D & !SE & !SI & !QN | free, 3 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 12.86 | 12.66 | 6.332 |
| CLK & !D & !SE & SI & QN | tied, 5 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 20.96 | 20.78 | 10.39 |
| CLK & !D & !SE & SI & !QN | free, 5 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 12.52 | 12.18 | 6.092 |
| CLK & !D & SE & !SI & QN | free, 5 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 19.48 | 19.71 | 9.856 |
| CLK & !D & SE & !SI & !QN | free, 5 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 10.39 | 11.01 | 5.507 |
| CLK & !D & SE & SI & QN | free, 7 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 19.67 | 19.39 | 9.696 |
| CLK & !D & SE & SI & !QN | tied, 5 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 11.08 | 10.43 | 5.217 |
| CLK & D & !SE & !SI & QN | free, 5 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 20.33 | 20.11 | 10.06 |
| CLK & D & !SE & !SI & !QN | free, 7 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 11.24 | 10.96 | 5.482 |
| CLK & D & !SE & SI & QN | free, 7 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 21.43 | 20.33 | 10.16 |
| CLK & D & !SE & SI & !QN | free, 7 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 10.52 | 11.13 | 5.564 |
| CLK & D & SE & !SI & QN | tied, 2 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 18.94 | 19.2 | 9.602 |
| CLK & D & SE & !SI & !QN | free, 5 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 11.46 | 10.53 | 5.267 |
| CLK & D & SE & SI & QN | tied, 2 | QN 100.0, N_M8_g 0.0, N_M9_g 100.0, N_M13_g 0.0, N_M12_g 100.0 | 19.25 | 18.87 | 9.435 |
| CLK & D & SE & SI & !QN | free, 6 | QN 0.0, N_M8_g 100.0, N_M9_g 0.0, N_M13_g 100.0, N_M12_g 0.0 | 9.849 | 9.94 | 4.97 |

