# Trust study

The trust map flags an entry when its error estimate exceeds 1 tolerance unit. The estimate is the largest of a term scaled by a coverage factor, one factor per calibration-point count, and terms that stand unscaled. This document compares the candidate estimators on the coverage data of the run of 2026-12-24 07:32 UTC at commit 1e4f5f8 and gives the choice that lib/blankfill/coverage.txt carries. It was written by `tclsh bin/blank-fill trust-study --build build/coverage --corner tt_025C_1v80`.

## Data

The coverage run calibrated every group edge of 12 cells (76 group edges) to twelve points, one point a round, with the points chosen by the estimator committed at the time, and verified each kit grid in full. Every round from the fifth kept each entry's terms, and the entry's measured error is that of the round's calibrated value against the full verification. The flagged share and the silent misses below count kit grid entries at the round where calibration would have stopped under each estimator, the first round whose open entries all have estimates of at most 0.5, or the twelfth. Added index values are not in the coverage data, so a production run's share is measured by its own verification.

## Candidates

| estimator | scaled term | unscaled terms |
|---|---|---|
| present | power function of the residual surface, scaled by the root mean square of the standardized leave-one-out residuals | sensitivity to kappa, dV and Cp times their standard errors, in quadrature |
| largest-loo | the same power function, scaled by the largest standardized leave-one-out residual | sensitivity to kappa, dV and Cp times their standard errors, in quadrature |
| bend | power function of the residual surface, scaled by the root mean square of the standardized leave-one-out residuals | sensitivity to kappa, dV and Cp times their standard errors, in quadrature; slew difference of a side state near one or two tie bands, or near a change of the slowest state, in tolerance units |
| spatial-bend | the spatial root-mean-square term times one plus the bend term | sensitivity to kappa, dV and Cp times their standard errors, in quadrature |
| largest-loo-bend | the same power function, scaled by the largest standardized leave-one-out residual | sensitivity to kappa, dV and Cp times their standard errors, in quadrature; slew difference of a side state near one or two tie bands, or near a change of the slowest state, in tolerance units |
| jackknife | spread of the calibrated tables with each calibration point left out in turn, refitted through the linear model | sensitivity to kappa, dV and Cp times their standard errors, in quadrature |
| jackknife-bend | spread of the calibrated tables with each calibration point left out in turn, refitted through the linear model | sensitivity to kappa, dV and Cp times their standard errors, in quadrature; slew difference of a side state near one or two tie bands, or near a change of the slowest state, in tolerance units |
| present-floor | power function of the residual surface, scaled by the root mean square of the standardized leave-one-out residuals | sensitivity to kappa, dV and Cp times their standard errors, in quadrature; 0.5 units, the stop threshold |
| largest-loo-floor | the same power function, scaled by the largest standardized leave-one-out residual | sensitivity to kappa, dV and Cp times their standard errors, in quadrature; 0.5 units, the stop threshold |
| bend-floor | power function of the residual surface, scaled by the root mean square of the standardized leave-one-out residuals | sensitivity to kappa, dV and Cp times their standard errors, in quadrature; slew difference of a side state near one or two tie bands, or near a change of the slowest state, in tolerance units; 0.5 units, the stop threshold |
| spatial-bend-floor | the spatial root-mean-square term times one plus the bend term | sensitivity to kappa, dV and Cp times their standard errors, in quadrature; 0.5 units, the stop threshold |
| largest-loo-bend-floor | the same power function, scaled by the largest standardized leave-one-out residual | sensitivity to kappa, dV and Cp times their standard errors, in quadrature; slew difference of a side state near one or two tie bands, or near a change of the slowest state, in tolerance units; 0.5 units, the stop threshold |
| jackknife-floor | spread of the calibrated tables with each calibration point left out in turn, refitted through the linear model | sensitivity to kappa, dV and Cp times their standard errors, in quadrature; 0.5 units, the stop threshold |
| jackknife-bend-floor | spread of the calibrated tables with each calibration point left out in turn, refitted through the linear model | sensitivity to kappa, dV and Cp times their standard errors, in quadrature; slew difference of a side state near one or two tie bands, or near a change of the slowest state, in tolerance units; 0.5 units, the stop threshold |

The estimators are listed from the simplest, and each floor variant never estimates less than the stop threshold, so that entries whose errors lie within half a unit set no factor. Each factor is the largest need over the rounds of its count, never less than 1, where an entry needs the ratio of its error to the scaled term unless the unscaled terms already cover the error.

## Library split

Factors set on one library's group edges are judged on the other's. The transfer ratio is the judged library's largest ratio of error to estimate over every kept round.

| estimator | factors from | judged on | flagged share | silent misses | entries above estimate | transfer ratio | median calibration points |
|---|---|---|---|---|---|---|---|
| present | hd | hdll | 31.8 % | 0 | 6 | 1.78 | 12.0 |
| present | hdll | hd | 36.1 % | 0 | 4 | 2.32 | 12.0 |
| largest-loo | hd | hdll | 38.2 % | 0 | 4 | 1.74 | 12.0 |
| largest-loo | hdll | hd | 49.4 % | 0 | 4 | 2.39 | 12.0 |
| bend | hd | hdll | 14.2 % | 0 | 3 | 1.28 | 12.0 |
| bend | hdll | hd | 10.4 % | 0 | 15 | 3.18 | 12.0 |
| spatial-bend | hd | hdll | 21.8 % | 0 | 3 | 1.28 | 12.0 |
| spatial-bend | hdll | hd | 11.7 % | 0 | 10 | 3.18 | 12.0 |
| largest-loo-bend | hd | hdll | 13.5 % | 0 | 6 | 1.81 | 12.0 |
| largest-loo-bend | hdll | hd | 10.3 % | 0 | 14 | 3.01 | 12.0 |
| jackknife | hd | hdll | 15.1 % | 0 | 8 | 3.72 | 12.0 |
| jackknife | hdll | hd | 22.8 % | 0 | 0 | 0.97 | 12.0 |
| jackknife-bend | hd | hdll | 23.4 % | 0 | 4 | 1.18 | 12.0 |
| jackknife-bend | hdll | hd | 14.0 % | 0 | 4 | 1.85 | 12.0 |
| present-floor | hd | hdll | 31.8 % | 0 | 2 | 1.21 | 12.0 |
| present-floor | hdll | hd | 36.1 % | 0 | 2 | 1.24 | 12.0 |
| largest-loo-floor | hd | hdll | 38.2 % | 0 | 2 | 1.21 | 12.0 |
| largest-loo-floor | hdll | hd | 49.4 % | 0 | 2 | 1.21 | 12.0 |
| bend-floor | hd | hdll | 11.3 % | 0 | 0 | 0.85 | 10.5 |
| bend-floor | hdll | hd | 9.9 % | 0 | 3 | 1.35 | 8.0 |
| spatial-bend-floor | hd | hdll | 21.8 % | 0 | 0 | 0.88 | 12.0 |
| spatial-bend-floor | hdll | hd | 11.7 % | 0 | 4 | 1.31 | 12.0 |
| largest-loo-bend-floor | hd | hdll | 11.3 % | 0 | 0 | 0.79 | 10.5 |
| largest-loo-bend-floor | hdll | hd | 9.9 % | 0 | 3 | 1.35 | 9.0 |
| jackknife-floor | hd | hdll | 12.1 % | 0 | 3 | 1.49 | 12.0 |
| jackknife-floor | hdll | hd | 22.8 % | 0 | 0 | 0.92 | 12.0 |
| jackknife-bend-floor | hd | hdll | 11.3 % | 0 | 0 | 0.98 | 10.5 |
| jackknife-bend-floor | hdll | hd | 10.0 % | 0 | 1 | 1.13 | 12.0 |

## One cell pair left out

Each pair is judged with factors set on the other five pairs. The table gives the largest ratio of error to estimate and the silent misses over the six pairs, and the pair that reached the ratio.

| estimator | largest ratio | pair | silent misses |
|---|---|---|---|
| present | 2.61 | o22ai_2 | 0 |
| largest-loo | 3.22 | o22ai_2 | 0 |
| bend | 2.34 | nand3_1 | 0 |
| spatial-bend | 2.34 | nand3_1 | 0 |
| largest-loo-bend | 2.37 | nand3_1 | 0 |
| jackknife | 2.67 | o22ai_2 | 0 |
| jackknife-bend | 1.85 | nand3_1 | 0 |
| present-floor | 1.68 | o22ai_2 | 0 |
| largest-loo-floor | 1.68 | o22ai_2 | 0 |
| bend-floor | 1.33 | mux2_1 | 0 |
| spatial-bend-floor | 1.68 | o22ai_2 | 0 |
| largest-loo-bend-floor | 1.33 | mux2_1 | 0 |
| jackknife-floor | 1.61 | o22ai_2 | 0 |
| jackknife-bend-floor | 1.14 | xor2_1 | 0 |

## All twelve cells

Factors are set from every group edge and multiplied by the larger of 1 and both transfer ratios, and the estimator is judged on every group edge.

| estimator | multiplier | flagged share | silent misses | entries above estimate | median calibration points |
|---|---|---|---|---|---|
| present | 2.320 | 72.1 % | 0 | 0 | 12.0 |
| largest-loo | 2.387 | 74.5 % | 0 | 0 | 12.0 |
| bend | 3.177 | 54.5 % | 0 | 0 | 12.0 |
| spatial-bend | 3.177 | 66.2 % | 0 | 0 | 12.0 |
| largest-loo-bend | 3.014 | 49.2 % | 0 | 0 | 12.0 |
| jackknife | 3.718 | 65.1 % | 0 | 0 | 12.0 |
| jackknife-bend | 1.849 | 45.4 % | 0 | 0 | 12.0 |
| present-floor | 1.236 | 52.8 % | 0 | 0 | 12.0 |
| largest-loo-floor | 1.213 | 57.7 % | 0 | 0 | 12.0 |
| bend-floor | 1.352 | 10.6 % | 0 | 0 | 11.0 |
| spatial-bend-floor | 1.307 | 31.6 % | 0 | 0 | 12.0 |
| largest-loo-bend-floor | 1.352 | 10.6 % | 0 | 0 | 12.0 |
| jackknife-floor | 1.488 | 34.3 % | 0 | 0 | 12.0 |
| jackknife-bend-floor | 1.134 | 10.7 % | 0 | 0 | 12.0 |

## Choice

An estimator with a silent miss in either direction of the library split is not taken. Of the others the one with the smallest flagged share over the twelve cells is chosen, and the simpler of two within 2 points of share.

The choice is bend-floor, because it has the smallest flagged share of the estimators with no silent miss. Over the twelve cells it flags 10.6 % of the kit grid entries at the stop, with a median of 11.0 calibration points per group edge, against targets of 10 % and 8 points.

| points | factor |
|---|---|
| 5 | 41.366 |
| 6 | 23.019 |
| 7 | 26.265 |
| 8 | 8.309 |
| 9 | 7.800 |
| 10 | 3.016 |
| 11 | 1.352 |
| 12 | 1.352 |
