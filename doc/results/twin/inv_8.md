# inv_8: sky130_fd_sc_hdll__inv_8 against sky130_fd_sc_hd__inv_8 at tt_025C_1v80

This copy of build/report/inv_8.md and its charts was written by the twin report step of `make` in the CI run of commit 9cef713, and only this line was added to it.

Made by the run of 2026-12-24 11:34 UTC at commit 9cef713.

Both cells are compared at equal physical conditions on the twin grid. Its input ramps are the hd transition indices taken as 20 to 80 % times, up to the longest that the hdll index reaches, so hdll is driven at index T / 0.75. Its loads are both kits' load indices up to the smaller max_capacitance. Every value is predicted at the group edge's final arc parameters, with every side state within two tie bands of the slowest and the residual surfaces of calibration, and both cells' slews are given as 20 to 80 % times. Delay differences are hdll minus hd, and delay ratios are taken only where both delays exceed 20 ps. The sample is simulated directly for both cells at the first, middle and last ramp and load, and its errors are in tolerance units (tol = max(5 %, 2 ps)) of the written value against the direct one. A sample point that is one of a cell's calibration points is marked, because the fit saw it. Of the nine sample points, 6 lie on the hd kit grid and 0 on the hdll kit grid. The histograms count each arc's held-out errors of delay and slew against its own direct runs of the written table.

| twin axis | values |
|---|---|
| 20 to 80 % ramp (ps) | 10, 23.05, 53.13, 122.5, 282.3, 650.7 |
| load (fF) | 0.5, 1.677, 1.785, 5.624, 6.373, 18.86, 22.75, 63.25, 81.24, 212.1, 290, 711.4 |

## Arcs

| arc | hd | hdll | delay difference (ps) least / median / greatest | 20 to 80 % slew ratio least / median / greatest | delay ratio least / median / greatest | largest sample error hd (tol) | largest sample error hdll (tol) |
|---|---|---|---|---|---|---|---|
| A-Y/negative/rise | written | written | -46.25 / -3.36 / +0.23 | 0.926 / 0.962 / 0.985 | 0.892 / 0.968 / 1.008 (66 of 72 points) | 0.22 | 0.17 |
| A-Y/negative/fall | written | written | +0.78 / +6.05 / +28.97 | 0.956 / 1.003 / 1.068 | 1.054 / 1.072 / 1.475 (45 of 72 points) | 0.47 | 0.30 |

## A-Y/negative/rise

The hd arc is written.
The hdll arc is written.

![delay of A-Y/negative/rise against load](inv_8-A-Y_negative_rise-delay.svg)

![20 to 80 % slew of A-Y/negative/rise against load](inv_8-A-Y_negative_rise-slew.svg)

| ramp (ps) | load (fF) | calibration point of | hd delay written / direct (ps) | error (tol) | hdll delay written / direct (ps) | error (tol) | hd slew written / direct (ps) | error (tol) | hdll slew written / direct (ps) | error (tol) |
|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 0.5 | hd | 13.29 / 13.29 | +0.00 | 13.34 / 13.37 | +0.01 | 6.69 / 6.69 | +0.00 | 6.60 / 6.69 | +0.06 |
| 10 | 22.75 | hd | 36.23 / 36.23 | +0.00 | 34.82 / 34.91 | +0.04 | 35.91 / 35.91 | +0.00 | 33.74 / 33.74 | -0.00 |
| 10 | 711.4 | neither | 671.69 / 671.31 | -0.01 | 625.44 / 625.46 | +0.00 | 938.76 / 938.73 | -0.00 | 869.05 / 869.32 | +0.01 |
| 122.5 | 0.5 | hd | 44.38 / 44.38 | +0.00 | 43.83 / 43.95 | +0.05 | 22.50 / 22.50 | +0.00 | 22.05 / 21.97 | -0.06 |
| 122.5 | 22.75 | hd | 84.88 / 84.88 | +0.00 | 84.37 / 84.25 | -0.03 | 49.27 / 49.27 | +0.00 | 47.55 / 47.55 | -0.00 |
| 122.5 | 711.4 | neither | 722.31 / 723.20 | +0.02 | 678.08 / 678.74 | +0.02 | 939.19 / 938.75 | -0.01 | 870.32 / 869.37 | -0.02 |
| 650.7 | 0.5 | neither | 117.07 / 117.61 | +0.09 | 104.40 / 104.90 | +0.10 | 63.49 / 63.45 | -0.01 | 61.44 / 61.43 | -0.00 |
| 650.7 | 22.75 | neither | 217.97 / 217.16 | -0.07 | 210.56 / 209.76 | -0.08 | 132.46 / 130.99 | -0.22 | 130.15 / 129.06 | -0.17 |
| 650.7 | 711.4 | neither | 966.74 / 969.77 | +0.06 | 928.54 / 931.15 | +0.06 | 943.80 / 939.91 | -0.08 | 874.69 / 870.58 | -0.09 |

![held-out errors of A-Y/negative/rise](inv_8-A-Y_negative_rise-errors.svg)

## A-Y/negative/fall

The hd arc is written.
The hdll arc is written.

![delay of A-Y/negative/fall against load](inv_8-A-Y_negative_fall-delay.svg)

![20 to 80 % slew of A-Y/negative/fall against load](inv_8-A-Y_negative_fall-slew.svg)

| ramp (ps) | load (fF) | calibration point of | hd delay written / direct (ps) | error (tol) | hdll delay written / direct (ps) | error (tol) | hd slew written / direct (ps) | error (tol) | hdll slew written / direct (ps) | error (tol) |
|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 0.5 | hd | 8.51 / 8.51 | +0.00 | 9.29 / 9.22 | -0.03 | 2.94 / 2.94 | +0.00 | 2.98 / 2.86 | -0.08 |
| 10 | 22.75 | hd | 18.47 / 18.47 | +0.00 | 20.02 / 20.00 | -0.01 | 14.39 / 14.39 | +0.00 | 15.32 / 15.26 | -0.04 |
| 10 | 711.4 | neither | 295.21 / 295.27 | +0.00 | 314.55 / 314.48 | -0.00 | 377.97 / 377.97 | +0.00 | 401.03 / 401.44 | +0.02 |
| 122.5 | 0.5 | hd | 14.35 / 14.35 | +0.00 | 19.46 / 19.55 | +0.05 | 15.63 / 15.63 | +0.00 | 15.26 / 15.15 | -0.07 |
| 122.5 | 22.75 | hd | 44.61 / 44.61 | +0.00 | 49.81 / 49.74 | -0.03 | 34.26 / 34.26 | +0.00 | 34.04 / 34.10 | +0.04 |
| 122.5 | 711.4 | neither | 337.94 / 337.92 | -0.00 | 358.83 / 358.71 | -0.01 | 379.35 / 378.12 | -0.07 | 403.01 / 401.56 | -0.07 |
| 650.7 | 0.5 | neither | -17.83 / -16.90 | +0.47 | 6.42 / 7.03 | +0.30 | 53.52 / 52.98 | -0.20 | 51.14 / 50.66 | -0.19 |
| 650.7 | 22.75 | neither | 59.69 / 59.72 | +0.01 | 83.41 / 83.53 | +0.03 | 99.97 / 99.33 | -0.13 | 99.20 / 98.68 | -0.11 |
| 650.7 | 711.4 | neither | 541.25 / 541.22 | -0.00 | 570.22 / 569.49 | -0.03 | 431.02 / 424.69 | -0.30 | 446.53 / 440.32 | -0.28 |

![held-out errors of A-Y/negative/fall](inv_8-A-Y_negative_fall-errors.svg)

