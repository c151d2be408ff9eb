Design review
=============

The architecture was reviewed against the requirements and the plan alone, before any design work. Each fault below comes with a failing case, and the plan was changed as stated. No requirement was eased. A second review of the plan added cases R1 to R4. A row whose part is not built yet names the part that will carry its test, and its case stands in signoff/pending.

Faults of the first review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - hd inv_8 cell_fall is about -73 ps at 1.5 ns and 0.5 fF and crosses zero near 0.65 ns, so a log-ratio residual is undefined there and relative errors of a few ps dominate the fit.
     - high
     - Residuals are in tolerance units, r = (direct - predicted) / max(5 %, 2 ps), fitted, interpolated and added in time. Refinement needs 1 % or 0.4 ps.
     - calibrate.test tolerance-1 to -4, residual-1, surface-1 and surface-2 on a table of -73, -2.6, +0.2 and +3.0 ps; flow.test flow-corrected-1 to -4. The `make` run verifies every row of both inv_8 falls, including 0.65 ns and 1.5 ns (build/report/accuracy.md).
   * - 2
     - hdll's slew derate is 0.75, so a copy of hd's driver waveform would make the sign-off drive hdll inv_8 about 25 % slower at 1.5 ns than it was characterised.
     - high
     - Each library writes a linear normalized_driver_waveform from its own thresholds and derate.
     - liberty.test liberty-waveform-1 and -2, liberty-write-6; predict.test predict-ramp-1 and predict-slew-1; `signoff run signoff/hdll.toml`.
   * - 3
     - A twin report that divides hdll by hd values at equal index compares ramps that differ by the derate, so inv_8's rise_transition ratio reads 1.18 where 20 to 80 % times give 0.88.
     - high
     - Twin grid at equal physical ramps, hdll at T / 0.75, slews as 20 to 80 % times, a 3 by 3 direct sample.
     - twin.test twin-ramp-1 (the direct decks' input at hd index T and hdll index T / 0.75, and the predictor's, have the same 20 to 80 % time), twin-ramp-2 (equal index or the hd derate gives 0.75 of it), twin-slew-1 (a slew written at derate 0.75 converts to the direct run's 20 to 80 % time, a twin ratio of 1.00 for one waveform, and 1.33 with the hd derate), twin-ratio-1 (delay ratios only above 20 ps, at 19.9 and 20.1 ps in either cell) and twin-inv8-1 (an hdll inv_8 twin entry against its direct run within 0.5 tolerance units, where the other edge or the index off by 0.75 or by 2 are more than 2 units off). `make check-twin` in `make test` fails on every sample entry of a written group edge over 1 tolerance unit.
   * - 4
     - hd writes devices with the drain at the rail, and a clamp and CLM that act on the card's drain only give 490 Is reversed against 547 Is forward, so swapping source and drain changes the current.
     - high
     - The end with the larger charge is the source, CLM uses abs(VDS), and (C.6) uses the unclamped levels.
     - acm.test acm-swap-nfet-* and acm-swap-pfet-* at zeta 0.05, 0.027 and 0.1 up to VDS = VDD, and acm-refined-swap-1 with every refinement active at VDS = VDD, at 10 mV and in weak inversion; predict.test predict-order-1 (hd inv_8 merged from either card order gives the same delay, slew and charge).
   * - 5
     - hdll a21oi_1 B1 rising with A1=1, A2=0 is 74 ps against 49 ps for A1=0, A2=1 because sndA1 hangs on Y, so a predictor of the conducting stack alone ranks the states wrong.
     - high
     - Every net of the stages on the path is an unknown, the start is a DC solve, and side states within 10 % of the slowest are tied and all simulated.
     - calibrate.test tied-1 to -5 and next-1 to -4 cover the tie and order rules. stack.test stack-rank-1 predicts the output rise of hdll a21oi_1 B1 at 10 ps and 0.5 fF with A1=1, A2=0 more than 20 % slower than with A1=0, A2=1, and a direct run of both states confirms the order.
   * - 6
     - A Cgs/Cgd swap that acts only on the AC fit is cancelled in the pin capacitance of mux2_1, so the planted fault would not be caught.
     - high
     - Node capacitances come from (C.6), (C.10) and (C.16), with (C.6) checked against the derivative of the Table 2.1 charges, and the trust rule bounds the physics residual at 4.
     - acm.test acm-cap-4 to -8, acm-matrix-1 and -3, and calibrate.test trust-4; the [[fault]] cgs_cgd_swap of signoff/hd.toml, whose rebuild of both mux2_1 holds the clean run's arc parameters and prints the A0, A1 and S pin capacitance and the physics residual of every group edge beside the clean values; stack.test stack-pin-1 (the predicted S capacitance of hd mux2_1 within 10 % of a sum of the gate charges of the four devices on S).
   * - 7
     - hdll inv_8 carries its multiplicity as m=8, so an Is patch that drops nf would leave it unchanged.
     - high
     - The reader folds m into nf and merged devices sum nf.
     - netlist.test netlist-inv8-4, netlist-fold-1 and -2; the [[fault]] is_drawn_width of signoff/hd.toml, whose patch (tests/faults/is_drawn_width.patch) drops nf from Is and whose library check must name both inv_8 as left out.
   * - 8
     - Stop times taken from the prediction put the predictor into every deck's text, so each fault copy missed the whole cache and CI ran too long.
     - high
     - Stop times come from bench on-currents, and verification decks depend only on netlist, corner, state, edge and point.
     - `make test` logs CPU and wall time per step. The rebuild of each planted fault logs, for every input it characterises again, its ngspice runs and cache hits (runs N cached M), which signoff keeps in the fault's log.
   * - 9
     - A Tcl integration of o22ai_2 misses a bound of five transients per group, and a refit by full re-prediction costs about 1,600 predictions per group.
     - high
     - Sensitivities from one extra prediction per parameter and point, a variable second-order step, and the cost as a benchmark figure.
     - `make bench` on both inv_8 and on pin A1 of both o22ai_2 (prediction counts, point and cell ratios).
   * - 10
     - With three added values per axis hd inv_8 still has intervals with 1.2 to 1.8 % chord error.
     - high
     - Refinement repeats up to 24 values per axis, one direct run per table checks the worst interval centre, and a table still short is a miss.
     - calibrate.test refine-1 to -11 (10 and 17 values on the two axes, 25 reported short, both axes); flow.test flow-cell-7 and -8 (the interval-centre check); the between-point items of `signoff run signoff/hd.toml` and `signoff/hdll.toml`.
   * - 11
     - ``alterparam`` takes effect only after ``reset``, which reloads the model section, so a 49-point deck would load the models 49 times.
     - high
     - Decks set every swept quantity with ``alter``, and the generator refuses ``alterparam`` and ``reset`` in a point loop.
     - deck.test deck-control-2, deck-inv8-1 and -2.
   * - 12
     - The path check could not set side inputs inside a mapped netlist, and a path through a21oi_1 B1 with A1=A2=0 is 28 to 47 % faster than the table.
     - high
     - Each reported path is simulated as a chain deck with side inputs tied to the state of its table entry.
     - paths.test paths-state-1 (a21oi_1 B1 takes the state of the table entry nearest its slew and load, A1=1 A2=0 at one point and A1=A2=0 at another, and the sense from its edges), paths-chain-1 (the side inputs of nand3_1 tied high in the deck of inv_8 driving nand3_1, against a deck written for the same path) and paths-chain-2 (a side input tied in the netlist against the entry's state fails); `make paths` in `make test` simulates the worst paths of both mapped designs and of synth/mixed.v as chain decks and holds OpenSTA's path delay and each chain deck's within 10 % of either.
   * - 13
     - A load axis made of both kits' union gave hdll cells the hd max_capacitance and held duplicate values.
     - medium
     - Each library keeps its own kit grid and max_capacitance, and index values within 1e-5 relative are merged.
     - liberty.test liberty-grid-1 to -5 and liberty-merge-1 to -6.
   * - 14
     - A 20 mV error in an inverter's switching threshold moves the delay by 28 ps at hd's 1.5 ns index, and kappa can't correct it.
     - high
     - The arc parameters gain a threshold shift dV, bounded at 50 mV for trust.
     - calibrate.test fit-1 (20 mV recovered to within 2 mV), fit-2 (60 mV marked untrusted) and trust-3.

Faults of the review of the predictor core
------------------------------------------

A second round of review took the changes that followed the first measured slice: the device-model refinements, the gate-charge bench, the ACM playback, the predictor's solver, the linear sensitivity calibration, refinement to 24 index values and the cost ratios. It worked from the requirements, the whole plan and the slice's measured figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 15
     - At 130 ms a prediction and about 2,500 predictions per group edge, the 76 group edges of twelve cells need about 6.9 CPU hours, and patched copies miss the cache because the verification deck lists points that depend on the patched calibration.
     - high
     - The cost counts predictions. The kappa and Cp sensitivities come from exact identities, so only dV takes an extra prediction, and verification simulates every kit grid point in one deck per group edge whose text does not depend on calibration.
     - `make bench` (predictions per entry and both ratios); sensitivity.test sensitivity-kappa-1 (the identity against a full prediction at kappa 1.05 within 0.05 tolerance units at three grid points), sensitivity-model-1 and sensitivity-recompute-1; the kit grid's verification deck, whose text holds no calibration figure. The rebuild of each planted fault logs its ngspice runs and cache hits.
   * - 16
     - Two-terminal capacitances from (C.6) and (C.10) lose the drain charge's dependence on the gate, about 4/15 of Cox in saturation, a third of the switched charge of inv_8 at light loads.
     - high
     - The predictor moves charge through the full, non-symmetric matrix of Appendix C with the refinement terms. The gate row stays the (C.6) pair, so the Cgs and Cgd exchange still acts on pin capacitance and delays.
     - acm.test acm-matrix-1 (the matrix against the numerical derivative of the Table 2.1 charges within 1 % in every region, both types, refined and core), acm-matrix-2 (the drain-gate entry within 10 % of 4/15 Cox, a hand calculation) and acm-matrix-3 (the gate row is the (C.6) pair). The playback step of `make` holds cells of ACM devices within 1 % or 0.4 ps of the predictor at every kit grid point of every group edge and side state of the twelve cells.
   * - 17
     - The raw device model can't meet 2 ps on slow ramps near zero delay, where 2 ps is about 1.4 mV of switching threshold, and a played-back model kept with its miss on the pending list would put an accuracy figure there.
     - high
     - The exported device models are a model of their own: a cell is exported only when every played-back group edge passes, and each miss is listed by name with its error. The Liberty tables are judged by their own verification.
     - playback.test playback-export-1 (the export leaves out a cell with an edge just outside the kit bound and writes one just inside) and the playback step of `make`, which plays back both inv_8 against the kit transistors. All four group edges miss at first and stand in signoff/pending as blank-fill:playback rows.
   * - 18
     - A tie band of 10 % of the slowest delay is 0.3 ps at +3 ps, so on a slow ramp of o22ai_2 a state 2.5 ps slower is never simulated.
     - medium
     - Already handled: the band is the larger of 10 % of abs(delay) and the delay of 50 mV on the input ramp (case R1 below).
     - calibrate.test tied-1 (+2 and -3 ps on a 2.5 ns ramp are tied) to tied-5; stack.test stack-ties-1 (on o22ai_2 A1 at 1.5 ns every predicted state within the band is tied and simulated at the calibration point).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - case
     - outcome
     - test or run
   * - R1
     - A tie window of 10 % of the slowest delay collapses near zero delay, so on a slow ramp a state 8 ps slower than the one simulated can be missed.
     - Fixed. The window is the larger of 10 % of abs(delay) and the delay that 50 mV represents on the input ramp.
     - calibrate.test tied-1 (+2 and -3 ps on a 2.5 ns ramp are tied) and tied-2 to -4.
   * - R2
     - The error estimate is at most 0.5 d in a group that is kept, so ``--verify flagged`` can write a wrong entry as trusted.
     - Fixed by rows 20, 23 and 24 below. The spatial term is scaled from the leave-one-out residuals times a coverage factor set from a full verification, and ``--verify flagged`` runs only on a coverage record that shows no held-out entry above its estimate.
     - verify.test verify-gate-1 to -9.
   * - R3
     - A pin capacitance miss never reached build/misses.txt, so the Cgs/Cgd fault could pass the library check.
     - Fixed for the library. A pin outside 10 % of its direct transient is a miss in build/misses.txt and its cell is left out. The planted fault that exchanges Cgs and Cgd is judged with the clean run's arc parameters, calibration points and axes held fixed (`rebuild --calibration fixed`), so that no fit absorbs it.
     - flow.test flow-cell-2; the [[fault]] cgs_cgd_swap of signoff/hd.toml.
   * - R4
     - ACM playback compares the Verilog-A model with the Tcl evaluation of the same equations, not with the kit's transistors.
     - Fixed. The device benches played back on the compiled model are held to 0.5 % of the Tcl evaluation, cells of ACM devices to 1 % or 0.4 ps of the predictor, and the same cells to 5 % or 2 ps of the kit transistors at every kit grid point that calibration did not use. A cell that misses the kit is left out of the exported models and listed with its error.
     - playback.test playback-model-1 to -3, playback-charge-1, playback-devices-1, playback-cell-1 (a hand calculation of the output slope), playback-export-1 and -2; the playback step of `make`; signoff/pending rows blank-fill:playback:*.

Faults of the review of trust and verification
----------------------------------------------

The measured inv_8 slice wrote no timing group, although every grid point verified, so trust and verification were redesigned. The trust map now decides what is simulated, and verification decides what is written. Rows 19 and 20 are the measured cases behind the change, and rows 21 to 25 came from one reviewer who worked from the requirements, the whole plan, the changes and the slice's figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 19
     - Both inv_8 fall edges stop at twelve points with a largest leave-one-out error of 0.507 (hd) and 0.509 (hdll) against 0.5 and are left out, while every held-out point lies within 0.49 to 0.68 tolerance units. The largest leave-one-out errors sit on the grid's boundary and measure the surface as it was before that point was added.
     - high
     - Calibration stops when the largest error estimate over the kit grid entries not yet simulated is at most 0.5, or at twelve points. A flagged entry no longer removes a verified group.
     - calibrate.test stop-1 to -6 (0.501 goes on and 0.499 stops, with unequal estimates in both orders). The `make` run writes both inv_8 groups of both libraries (build/report/accuracy.md).
   * - 20
     - The old entry estimate is too low in places: over the four inv_8 group edges the held-out error reached 1.70 to 2.53 times its estimate, with 19 to 37 entries per group edge above it.
     - high
     - The spatial term is the power function of the thin-plate-spline residual surface, scaled so that the standardized leave-one-out residuals have a root mean square of 1, times a coverage factor. The report gives the coverage of every group edge.
     - calibrate.test power-1 to -7 (zero at the points, growing away from them, the one-dimensional two-point closed form within 1e-9) and scale-1 to -4. accuracy.md gives the share of held-out entries above their estimate and the largest and 99th percentile ratio for every group edge.
   * - 21
     - With verification deciding alone, the drawn-width fault is not caught: kappa absorbs the factor of 8 up to its bound of 5, every point verifies and the group is written.
     - high
     - kappa, dV or the physics residual out of range make a model miss, which is left out whatever verification shows.
     - calibrate.test fit-6 (a table built with kappa 8 is a model miss although the fit ran), trust-1 to -8 and miss-1 to -3; flow.test flow-cell-4 (a model miss with every held-out point passing is left out); the [[fault]] is_drawn_width in `signoff run signoff/hd.toml`.
   * - 22
     - The CI projection of 40 minutes scaled by cell count, while the twelve cells have 76 group edges and 124 group-edge side states against 4 for inv_8.
     - high
     - Predictions run in as many processes as there are cores, sharing one pool of two ngspice jobs, and the CI time is projected from group-edge side states.
     - pool.test pool-processes-1 (two processes that each submit four decks never run more than two ngspice jobs at once) and -2 (a process killed with its jobs running leaves the other with its results and no partial cache entry); the README's CI time, projected from group-edge side states; `make test` logs CPU and wall time per step.
   * - 23
     - No single coverage factor fits inv_8. The five-point rises need about 8 and the twelve-point falls about 4, and "no silent miss" holds at every factor, so it can't select one.
     - high
     - The coverage factor is a committed table with one value per calibration-point count, set by a coverage run and used unchanged in calibration and in both verification modes. A flagged run needs a coverage record with no held-out entry above its estimate.
     - calibrate.test factor-1 to -7 and needs-1 to -7; lib/blankfill/coverage.txt names the run that set it; verify.test verify-gate-2 and -3 (a record with one entry above its estimate is refused) and verify-record-1 and -2.
   * - 24
     - The audit sample of kit positions 0, 3 and 6 on both axes is made of calibration points once a group edge has nine or more, so it holds no held-out entry.
     - medium
     - Each audit position takes the nearest kit entry that calibration did not use, ties to the lower transition index and then the lower load index, and an audit entry above its estimate sends its group edge to full verification.
     - verify.test verify-audit-1 to -4, verify-selection-2 (a calibration that holds all nine positions) and verify-flagged-1 to -3 (the deck holds exactly the selected points, and an audit entry above its estimate brings in the whole group edge).
   * - 25
     - A flagged run that first needs a full verification of the same corner costs more than the sweep at every new corner, so the production ratio was not what a user pays.
     - medium
     - The coverage record belongs to the version of the project, written by the full verification of the CI corners, and a flagged run at any corner rests on it. `make bench` reports the production ratio and the cost of the full verification beside it.
     - `make bench` (production ratio with its numerator and denominator, and the full verification's CPU over the sweep).


Faults of the review of the prediction cost
-------------------------------------------

A plan to cut prediction cost by filling the added index values from a spline of the kit grid, ranking side states at kit points only, reusing Jacobians and bypassing devices went through one round of review against the stored results of the run at commit ac28ba7 and the project's own measured costs. The spline fill, the kit-point ranking, Jacobian reuse and bypass were dropped.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 26
     - A not-a-knot bicubic in (ln T, ln C) through the 7 by 7 kit entries misses 0.1 tolerance units at 181 to 356 of the 382 to 684 added values of each inv_8 group edge, by up to 1.18 units.
     - high
     - Every written entry is predicted. Refinement reads interval centres from splines through predicted values along one axis.
     - The held-out errors of the four inv_8 group edges before and after the cost changes, quoted with their runs in the closing note of the change. The dV and Cp slopes of added entries are read from splines of the kit grid's slopes, which act only in the parameter term of the estimate and never in a written value.
   * - 27
     - Tied side states differ by half in slew (hdll a21oi_1 B1 rising at 1.5 ns and 0.5 fF: 128 and 189 ps), so calibration that models the predicted state while keeping the slowest simulated one leaves a slew residual of 6.5 units.
     - high
     - Each delay entry is the slowest state's delay and each slew entry the largest weighted slew over the states within two bands of it (row 31), in the written table, the calibration residual and the verification reference alike.
     - calibrate.test combine-1 and -2 (three tied states give the largest slew in both orders, a state two bands behind gives none); verify.test verify-slowest-1; stack.test stack-slew-1 (hdll a21oi_1 B1 rising at 1.5 ns and 0.5 fF: the three states lie within one band, the written slew is the largest weighted slew, and its calibration residual against the direct runs is under 1 unit); logic.test logic-json-3 (arcs.json names the state of each written delay and of the largest weighted slew).
   * - 28
     - Kit-grid re-prediction dominates: 424 to 768 predictions remain per inv_8 group edge, from 4 to 7 origins, because Cp settles near 1.5 fF, past the re-prediction threshold, on every edge.
     - high
     - The kit grid is predicted at the first origin and once at the final parameters, the fit using the linear model between. Only the states tied at the first origin are predicted again, and the dV and Cp slopes of the first origin are carried. Cp enters through predictions with one and two first load intervals added, because a spline through the kit's loads gives the slope at the smallest loads 40 % wrong.
     - sensitivity.test sensitivity-final-1 (the linear model within 0.1 tolerance units of a full prediction at final parameters, nine grid points of each inv_8 edge) and -2 (a step past the model's range fails with its reason), sensitivity-ties-1 (two states in both orders), calibrate.test range-1 to -3; `make bench` (predictions per entry, CPU and device evaluations per prediction on both inv_8 and o22ai_2 A1). Newton now starts each step from the parabola through the last three points, so most steps take one evaluation of every device instead of two; predict.test predict-start-1 and -2 (a parabola at unequal steps in both orders, a line, a single point) and predict-lte-1 (the error-target test, unchanged) cover it.
   * - 29
     - The budget priced every transient at 40 ms, while the hd netlists cost 56 to 124 ms, and hdll inv_8's single-point calibration rounds load the models eight times.
     - medium
     - Each netlist is budgeted at its measured cost. A cell's kit-grid verification points share one deck, and a cell whose rounds cost more in model loads than in transients takes two or three points per round, at least a third of the grid apart.
     - calibrate.test round-1 and -2, spaced-1 and -2; verify.test verify-run-1 (both kit grids in one deck); `make bench` (calibration decks and transients per cell).
   * - 30
     - No hdll point of the twin grid lies on the hdll kit grid, so with predictions at kit points only, all 72 hdll twin values would be spline fills.
     - medium
     - Both calibrated predictors are run on the twin grid at their final parameters, and the twin grid enters the budget.
     - twin.test twin-entry-1 (every hdll twin value equals the prediction of its named side state at its own point, T / 0.75 lies on no hdll kit index, and the named state is the slowest of those tied) and twin-grid-3 (the inv_8 twin grid is 6 by 12 with no hdll ramp on the hdll kit grid). Every `make` predicts the twelve cells' twin grids, simulates the 3 by 3 sample of both cells of each pair, and writes build/report/PAIR.md with the sample beside the predicted values.


Faults of the review of the trust study, continuous slew and cost changes
-------------------------------------------------------------------------

The run at commit 3626682 wrote 27 of 38 timing groups and flagged 90.5 % of its entries, so the design gained a continuous slew rule, an estimator chosen by a study, production accounting, prediction shifts without predictions of their own, a mixed hd and hdll design with SDF, and a plan for the ss and ff corners. The review read the code and the stored results of that run and ran no simulation. Rows 34 and 36 belong to parts that are not built yet, and each names the part that will carry its test. Row 40 was added later.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 31
     - A slew rule that takes the largest slew inside the tie band steps where a state crosses the band's edge, and one that fades each state toward an anchor state still steps where two states swap while a third is partly counted. On constructed paths of three states the band rule jumps by up to 80 slew units.
     - high
     - Each state has the weight w = min(1, max(0, 2 - d/b)), d being how much faster it is than the slowest and b the tie band, and each slew entry is the largest w S over the states, with no anchor state. Every state within two bands is predicted at the final parameters, simulated at each calibration point and verified at each held-out point.
     - calibrate.test weight-1 to -4 (1 at one band, 0.5 at one and a half, 0 at two; just inside and past two bands; garbled input), combine-4 and -5 (either order, an exact tie, a state at 1.5 bands), combine-6 (three states along a path: the largest change between neighbouring points shrinks tenfold with the step, where the band rule keeps a jump of about 45 ps), tied-1 to -5 (two bands, both orders); stack.test stack-slew-1 and stack-ties-1. calibrate.test refine-14 and -15 (two states whose delays cross inside the grid, with slews ten times and one and a half times apart) show that the weighted slew still changes within one band, which refinement cannot resolve within 24 values on those tables, and both stand in signoff/pending as listed misses.
   * - 32
     - A coverage factor set by the largest need of the group edges that set it leaves the library with the larger worst need above the other's estimate, so a choice that wants no entry above its estimate in both directions can choose nothing.
     - high
     - Each direction gives its transfer ratio, and the factors from all twelve cells are multiplied by the larger of 1 and both ratios.
     - study.test split-1 (worst needs of 10 and 2: each direction is judged with the other library's factors and one gives a transfer ratio of 5, in both orders), split-2 (a cell pair left out is judged with the other pairs' factors), split-4 (worst needs of 12 and 17 in both orders give the same choice and factors, 17 times 17/12), choose-1 to -4; doc/trust.md from the coverage run with both directions for every estimator.
   * - 33
     - write_sdf's default three digits in a 1 ns unit round hd inv_8's 14.82 ps arc to 15 ps, 0.18 ps off after the round trip.
     - medium
     - write_sdf -digits 6.
     - paths.test paths-sdf-2 (the 14.82 ps arc written with three digits in ns misses 0.1 ps, with six it holds) and paths-sdf-1 (just past 0.1 ps fails on either side); `make paths` reads each design's SDF file back into a fresh OpenSTA session and compares every reported path with the Liberty-timed one.
   * - 34
     - The check of the load-axis Cp and the in-transient dV sensitivity covered abs(dV) up to 25 mV and Cp up to two first load intervals, while 18 of 76 group edges ended beyond that.
     - medium
     - The check covers abs(dV) up to 50 mV and Cp up to four first intervals, with guard loads beyond each end of the load axis.
     - Belongs to the one-prediction-per-entry change. Not written yet.
   * - 35
     - Before any flagged entry a flagged run spends about 0.29 transients per written entry, so a 25 % flagged share gives 0.55 to 0.67 against 0.35.
     - low
     - The flagged share target is 10 % with a median of 8 calibration points.
     - production.test production-edge-1 to -5 (a constructed group edge with flagged, audit, first-round and model-miss entries counted as a hand count does, an audit entry above its estimate sending the edge to full verification), production-total-1 to -3 (0.350 transients per entry meets the target, 0.351 misses it), production-run-1 to -4 (a flagged run's counts beside the accounting); build/report/production.md of every full verification; doc/trust.md with the flagged share and calibration points of every estimator.
   * - 36
     - Flagged twelve-cell runs at ss and ff add at least 25 minutes of CI on 8 cores.
     - high
     - CI builds ss and ff for the inv_8 twins, fully verified, and `make release` builds every cell at every corner outside CI.
     - Belongs to the corner sample, the inv_8 twins at ss and ff in CI, with its CI time projected before it is built and measured after. Not written yet.
   * - 37
     - `abc -liberty` crashes in `&nf` and `map` can't match both phases of an AIG node on the six cells, with the kit's cells as well.
     - high
     - ABC maps onto NAND, XOR, MUX, AOI3 and OAI4, and a techmap written from each library places the cells.
     - synth.test synth-techmap-1 and -2, synth-match-1 to -6 (cells chosen by their functions), synth-map-1 (Yosys maps synth/blend.v onto all six cells), synth-used-1 (a cell list without mux2_1 fails and names it, in two orders); `make paths` maps synth/blend.v onto both written libraries and lists the cells each mapping used.
   * - 40
     - Found while the SDF round trip was built, not by a reviewer. xor2_1 A and B and mux2_1 S have a positive and a negative timing group to the same output, and OpenSTA's write_sdf gives both as an IOPATH of the same pin pair with no condition. read_sdf keeps the second, so a path through xor2_1 A falling to X rising read 155.4 ps from SDF against 177.5 ps from Liberty, 22 ps off.
     - medium
     - The Liberty writer gives each timing group of a pin that is unate in neither sense the side condition under which its sense holds, as when and sdf_cond (xor2_1 A positive when !B, mux2_1 S positive when !A0&A1), so that write_sdf writes a COND IOPATH for each.
     - liberty.test liberty-condition-1 to -3 (both senses of xor2_1 and mux2_1, a sense the function never has, an xor written with its conditions that OpenSTA and Yosys read with no warning); `make paths`, whose SDF round trip holds within 0.1 ps on every reported path.
   * - 38
     - Found while the misses of the run at commit 3626682 were diagnosed, not by a reviewer. The kit's BSIM4 devices keep the junction along the gate edge of every diffusion (cjswgs times W, 155 aF per nfet_01v8 0.65 um diffusion and 247 aF per pfet_01v8_hvt 1 um diffusion at zero bias) although the plain netlists give no ad, as, pd or ps, so the claim behind row 17 that plain cells have no junction capacitance does not hold. Without it, hd o22ai_2 A1 rise at 0.053 ns and 0.5 fF was predicted 19 % fast at kappa 1 (81.7 against 101.2 ps), hd nand3_1 C fall at 0.86 ns and 0.5 fF 31 ps fast, and hdll mux2_1 A0 fall at 0.12 ns and 3.1 fF 16 to 21 ps fast. Swapping groups of kit devices for ACM devices in ngspice put 19.2 of the 19.3 ps of the o22ai_2 case on the missing junctions.
     - high
     - Each ACM device carries a junction on its drain and its source, C(Vr) = Cj W nf (1 + Vr / pbj)^(-mj), continued along its tangent past a forward bias of pbj / 2, with Cj, mj and pbj fitted to the drain-to-bulk capacitance of the AC bench with the device off, in the predictor, models/acm.va and the fit alike.
     - acm.test acm-junction-1 to -4 (a hand calculation at pbj and past the knee, the charge's derivative on both sides of the knee, limits, the capacitance alone as the assembly takes it); predict.test predict-junction-1 (the assembly adds the junctions of a21oi_1's nets as a sum taken device by device gives them); playback.test playback-junction-1 (ngspice against Tcl within 0.5 %, both types); devfit.test devfit-recover-1 and devfit-junction-1 and -2; bench.test bench-ac-1 and -3; stack.test stack-stage-1, which now passes (the select inverter of hd mux2_1 crosses 30.79 against 30.94 ps).
   * - 39
     - The junction fit first took each drain-to-bulk point as the junction plus the ACM's own intrinsic bulk-drain term of the off device (8.2e-18 F for nfet_01v8 0.65/0.15, 3.0e-17 to 4.2e-17 F for pfet_01v8_hvt 1/0.15). That term moves charge between gate and bulk and never loads the drain, and the kit's is 2e-20 F, so the fitted junction came out 13 % (nfet) and 22 % (pfet) below the kit's at 1.8 V and hd nand3_1 C fall at 0.86 ns and 0.5 fF stayed 1.64 tolerance units fast. The fit was also never judged: a junction median of 40 % gave no miss.
     - high
     - Each point is the junction alone. The fits then give Cj 2.39e-10 F/m, mj 0.79, pbj 0.94 V (nfet) and 2.48e-10, 0.69, 1.36 (pfet_01v8_hvt) against the kit's 2.38e-10, 0.80, 0.956 and 2.47e-10, 0.704, 1.39. A junction error above 2 %, a fit that does not converge or a junction parameter on its bound is a device miss.
     - bench.test bench-junction-1 (the committed fits against the kit device's own capbd from an operating point, within 0.05 % at 0.35, 0.95 and 1.75 V, a second simulation); devfit.test devfit-recover-1 (a synthetic bench of the junction alone), devfit-judge-1 (the 2 % bound just met and just missed), devfit-junction-2 (a grading past the bound is a miss); flow.test flow-miss-text-1; the device fits of the twelve cells, worst junction error 0.1 %.
   * - 41
     - OpenSTA 3.1.0 keeps the slew of an arc that a tied input disables, so a non-inverting xor2_1 chain timed 11.1 % slow.
     - high
     - sta/paths.tcl disables each edge that constants disable.
     - paths.test paths-sta-3; `make paths` on synth/xorchain.v.
   * - 42
     - The playback skipped calibration points, which the exported model never saw, and all points between kit grid points; hd a21oi_1 A1 fall misses 1.66 units at 1.5 ns, 0.5 fF.
     - high
     - Every kit grid point and every written entry between them.
     - playback.test playback-between-1, playback-kit-1.
   * - 43
     - Playback merged side states into the table entry, so hdll a21oi_1 B1 compared A1=1 A2=0 alone, hiding 1.24 units in A1=0 A2=1.
     - high
     - Each state against its own kit transient, beside the entry.
     - playback-state-1 to -4, -entry-1, -unsimulated-1, verify-states-1, -2.
