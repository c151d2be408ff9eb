# blank-fill

blank-fill characterises sky130 standard cells from a device model instead of a full SPICE sweep. It fits the ACM (current-based) MOSFET model to a few ngspice device sweeps of each transistor geometry, predicts whole NLDM delay and slew tables of the hd and hdll cells from that fit, corrects each table with a handful of direct ngspice transients, and writes Liberty libraries on the kits' own grids. Every grid point that calibration did not use is then simulated directly, and a timing group whose table misses its tolerance, or whose arc parameters show that the device fit no longer explains it, is left out of the library and listed with its measured error. A trust map says which entries the prediction is expected to hold without a direct run, and production runs at other corners simulate only those it flags and an audit sample.

The current release characterises the six twin pairs of sky130_fd_sc_hd and sky130_fd_sc_hdll (a21oi_1, mux2_1, o22ai_2, xor2_1, nand3_1 and inv_8) at tt_025C_1v80. The cells, corners, timing groups and parts that are not built or not met yet are listed in signoff/pending with their measured figures.

## Setting up and running

You need Tcl 8.6 with tcllib, GNU make, ngspice 45, OpenVAF, Yosys, OpenSTA (`sta`), the sky130A PDK with the sky130_fd_sc_hdll library under `$PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off tool, and a configuration is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

These commands set up and run everything on a fresh machine, and `make` and `make test` are the two that a release needs:

| command | what it does |
|---|---|
| `make` | fits the devices, characterises the cells, plays them back on the ACM model, predicts and samples each cell's twin grid, writes build/lib/*.lib, build/misses.txt, build/models/, build/report/accuracy.md, build/report/production.md and one twin report with its charts per pair, build/report/PAIR.md |
| `make coverage` | the coverage run and the trust study, which write doc/trust.md and lib/blankfill/coverage.txt (outside CI, about 36 minutes on 8 cores) |
| `make paths` | after `make`, maps synth/blend.v onto each written library, times it, synth/mixed.v and synth/xorchain.v in OpenSTA, simulates the reported paths as chain decks, reads the SDF files back, and writes build/report/paths.md |
| `make production` | after `make`, a flagged run of the same cells in build/production, compared with the full run's production accounting (outside CI) |
| `make test` | runs the unit tests, `make` from an empty cache, the library check, the trust check, the twin check, `make paths`, `signoff run signoff/hd.toml` and `signoff run signoff/hdll.toml`, prints signoff/pending and the CPU and wall time of each step, and ends with `N passed, N failed` |

A timing group is written whole or not at all, so when one edge of a group misses, build/misses.txt names the other edge too, as left out with its group, with its own worst held-out error. The library check (`make check-library`) passes when build/misses.txt names exactly the arc rows of signoff/pending, the device fits that miss a bound are exactly its blank-fill:devices rows of fitted geometries, and the played-back group edges that miss the kit transistors are exactly its blank-fill:playback rows. `tclsh bin/blank-fill pending-rows --build B` writes those three sections of signoff/pending from the build B of a `--verify all` run, each under a header that names the run, and leaves the other rows as they are. `make unit` runs the unit tests alone, one test file a core at a time, and `make bench` the cost measurement described under Method. A project test that fails stays in: it stands in signoff/pending as blank-fill:test:NAME, its outcome is printed, and the run checks that it still misses, so the row must be removed once it passes. On a CI machine `.ci/run` installs the Debian packages that the run needs, checks that every tool is on the PATH, and calls `make test` with an empty HOME.

The steps can also be run one at a time. The devices step simulates the benches and then fits each geometry in its own process, which `fit GEOMETRY` repeats alone:

    tclsh bin/blank-fill devices --cells "sky130_fd_sc_hd__inv_8 sky130_fd_sc_hdll__inv_8"
    tclsh bin/blank-fill fit nfet_01v8_w0.65_l0.15
    tclsh bin/blank-fill cell sky130_fd_sc_hd__inv_8
    tclsh bin/blank-fill cell sky130_fd_sc_hd__o22ai_2/A1
    tclsh bin/blank-fill playback --cells "sky130_fd_sc_hd__inv_8 sky130_fd_sc_hdll__inv_8"
    tclsh bin/blank-fill liberty --cells "sky130_fd_sc_hd__inv_8 sky130_fd_sc_hdll__inv_8"
    tclsh bin/blank-fill report --cells "sky130_fd_sc_hd__inv_8 sky130_fd_sc_hdll__inv_8"

Each step takes `--corner` (default tt_025C_1v80) and `--build` (default build/). `cell CELL/PIN` characterises the group edges of one input into result.PIN.tcl, and `run` does so for every input of every cell, dearest first, in as many processes as the machine has cores (BLANK_FILL_PROCESSES changes the count), joins each cell's results as soon as its last input is done, and starts that cell's playback then, beside the processes that the cores allow, because a playback process mostly waits for the pool. Every process submits its decks to the pool of the build folder, whose slots are lock files held with flock while ngspice runs, so two ngspice runs go at a time over all the processes of a run, each in its own folder with one thread, and BLANK_FILL_JOBS changes the count. A verification deck holds at most 400 transients, so that a long verification passes the slots on to the calibration rounds of other cells between its decks. Results are cached under build/cache by the SHA-256 of the deck text, so a second run of the same decks simulates nothing. `run` and `cell` take `--verify all` (the default) or `--verify flagged`, described under Method. `rebuild --cells "..."` characterises the named cells again and writes the libraries of every cell in the build, which the planted faults use, and `--calibration fixed` holds the arc parameters, calibration points, axes, interval centres, standard errors, error estimates and trust of the results already in the build. Nothing is fitted then, so each entry is predicted once at the held parameters, with no dV or Cp shift, while the calibration points are simulated again (from the cache) to give the physics residual of the present predictor.

## Method

The device benches use the instance card as the cell netlist writes it, with nf = 1. The DC bench sweeps the drain current against gate voltage at eight drain-source voltages from 50 mV to VDD and at source-bulk voltages of 0, 0.3 and 0.6 V, and against drain voltage at six gate voltages. A drain voltage above VDD is capped at VDD, so at 0.6 V the 1.4 V step coincides with VDD and seven sweeps remain. The AC bench gives the gate capacitances against gate voltage. The gate-charge bench ramps the gate from rail to rail in 1 ns while the drain moves the other way, as in an inverter, and also with the drain held at either rail, and integrates the gate current at every eighth of the ramp. The project's own Levenberg–Marquardt routine, which holds a parameter that sits on a bound while the descent direction points outside it (a step cut by the clamp alone stalled the pfet_01v8_hvt 0.42/0.15 fit on the benches of the run of 646dd98 at a residual cost of 2.95, against 1.27 with the bound held; lm.test lm-bounds-4), fits the drain current at every bench point above 1 nA, each weighted by sqrt(I / (I + 20 nA W/L)). It fits the core parameters (Ish, VT0, zeta, sigma, lambda, Vclm) with the body effect first, then every parameter of the refined model. C'ox and the overlap capacitance per unit width are fitted to the AC and gate-charge points. The AC bench also measures the drain's capacitance to the bulk with the device off, at reverse biases from 0.05 V to 1.75 V in 0.1 V steps, and the junction of each drain and source, C(Vr) = Cj W nf (1 + Vr / pbj)^(-mj), is fitted to it. The kit's devices keep this junction along the gate edge of every finger although the plain netlists give no diffusion area or perimeter, and at the smallest loads it is a large part of a cell's own charge: without it the prediction of hd o22ai_2 A1 rise at 0.053 ns and 0.5 fF was 19 % fast at kappa 1. The points sit half a step off the 0.1 V grid because at exactly zero bias the kit's value falls 15 to 38 % below the trend of its neighbours. The errors per inversion region, over the switching range, of the gate charge and of the junction are written to build/CORNER/devices/*.json and build/report/accuracy.md, and a geometry that misses a bound of the device fit stands in signoff/pending as blank-fill:devices:GEOMETRY with its figures.

The ACM core of the chapter can't follow the 0.15 um kit devices alone, so the model carries five refinements, each evaluated on the oriented channel ends and each neutral at one value of its parameters:

| refinement | parameters | neutral at |
|---|---|---|
| slope factor from the body effect, with the pinch-off voltage from n0 Vp + gamma (sqrt(phi0 + Vp) - sqrt(phi0)) = VG - VT0 | gamma, phi0 | gamma = 0 |
| weak-inversion threshold offset, VT0 lowered by dVw qc / (q_f + qc) with q_f from a first evaluation without it | dVw, qc | dVw = 0 |
| DIBL blended from sigma_w in weak inversion to sigma in strong inversion with the same weight | sigma_w | sigma_w = sigma |
| mobility degradation, Is divided by 1 + theta qm + theta2 qm^2 with qm the mean level | theta, theta2 | theta = theta2 = 0 |
| smooth saturation, an effective VDS with one parameter in the velocity-saturation and CLM terms | delta | delta = 0 |

Every evaluation returns the derivatives of ID with respect to the four terminal voltages and the full, non-symmetric charge matrix of Appendix C in closed form. The gate row is the (C.6) pair of Cgs and Cgd, and the other rows follow the Table 2.1 charges through the levels, n and the pinch-off voltage.

Every deck is written from a template in decks/ (direct.sp for the cell transients, chain.sp for the timed paths, dc_bench.sp, ac_bench.sp and gate_charge.sp for the devices). A template is a complete SPICE deck with `${NAME}` fields, and its `${POINTS}` line takes the `.control` loop, which sets each point with `alter` so that the models load once per deck. Read a template to see what a deck of that kind simulates.

The ACM model is also written in Verilog-A (models/acm.va) with the same equations, parameters and terminal charges, so that cells can be simulated on it in ngspice. The playback part compiles it with OpenVAF into an OSDI file, for a generic CPU, and writes one `.model` card per fitted geometry and one instance line per device:

    .model nfet_acm acm type=1 Ish=6e-7 n=1.0 VT0=0.45 gamma=0.55 ... Coxp=0.0085 Cov=2e-10 Cj=2.39e-10 mj=0.79 pbj=0.94
    N1 d g s b nfet_acm W=6.5e-7 L=1.5e-7 nf=1.0

The card carries every key of the fitted parameter dict except W, L, nf and temp, with type as 1 (nfet) or -1 (pfet). The temperature comes from the deck's `.temp`. ngspice ignores an unknown model parameter with only a warning, so the card writer refuses a missing or unknown key by name. A deck loads the OSDI file with `pre_osdi` in a control block ahead of the circuit, and it names the file's SHA-256 in a comment line, so a rebuilt model is never answered from the cache.

The playback step (`tclsh bin/blank-fill playback --cells "..."`, run by `make`) makes three comparisons:

| comparison | points | limit | on a miss |
|---|---|---|---|
| ACM device in ngspice against the Tcl evaluation | every DC and gate-charge bench point | 0.5 %, or 1e-12 A below 1 nA | the step fails, because the exported model is not the predictor's |
| cell of ACM devices in ngspice against the predictor at kappa 1, dV 0 and Cp 0 | every kit grid point of every group edge and side state | 1 % or 0.4 ps, whichever is larger | the step fails, because the predictor integrates the model wrongly |
| cell of ACM devices against the kit transistors, each side state against the same state, since a cell model runs in one side state at a time, and, for a group of several side states, the table entry that they make (the slowest state's delay and the largest weighted slew) against verification's entry | every side state at every kit grid point, calibration points included (the exported model carries the device fit alone, with no kappa, dV or Cp, so the fit saw none of them), and at every written entry whose transition and load both lie between kit grid points (a table whose refinement fell short is left out of the library and played on the kit grid alone); the kit figures are verification's, which simulates every state at the kit grid points and, between them, the slowest predicted state with its ties; the playback runs the other states at those points on the kit transistors itself | 5 % or 2 ps, whichever is larger | the cell is left out of build/models/CORNER/acm_LIBRARY.spice and each group edge stands in signoff/pending as blank-fill:playback:CELL/CORNER/GROUP with its worst error and where it lies |

The exported file holds the fitted cards and a subcircuit of ACM devices for each cell that passes the third comparison, and it says which run made it. The Liberty tables are judged by their own held-out verification, so a playback miss leaves a cell out of the export but not out of the library. ngspice finds no operating point for a cell of these devices from its all-zero first guess, so the cell transients start from the predictor's DC solution (`.ic` and `uic`). The figures of all three comparisons are in build/report/accuracy.md beside the calibrated held-out errors.

The predictor integrates every net of the cell in time with the ACM currents, moving node charge through the charge matrix of each device plus its overlaps and the load, from a DC start, driven by the library's own input waveform. It takes variable second-order backward-difference steps (Gear 2, as the direct decks do), with Newton iterations on the closed-form Jacobian, taken as converged once an update is below 0.1 mV, which leaves an error near 1e-8 V because Newton converges quadratically. Newton starts from the parabola through the last three accepted points (the line through two after a restart), whose error is of the order of a step's truncation error, so most steps take one iteration; the convergence test is the same whatever the start. `make bench` prints the device evaluations per prediction. Each device is stamped into the node equations from a plan made once per circuit. A step is accepted when its local truncation error, from the third divided difference of the node voltages, is below the voltage that the node covers in 2 fs at its present slope, kept between 2 uV and 200 uV, and no node moves more than 0.1 V. A slow edge is thus held to the same timing error as a fast one. The formula restarts at the end of the input ramp. The DC start is Newton on the static equations, with gmin stepping and then source stepping when plain Newton fails. Every drain and source junction adds its capacitance at the present reverse bias to its net, and carries 1e-12 S to its bulk, ngspice's default gmin, so that a net between two devices that are both off (sndPSb of hdll mux2_1 with A1 and Sb high) settles where its well holds it. Unless the input charge is wanted, a prediction stops once the output has passed its last threshold.

A cell with side inputs has several side states per timing group. The predictor ranks them at every entry it predicts. The tie band b is the larger of 10 % of the magnitude of the slowest state's delay and the delay that 50 mV represents on the input ramp, and a state d faster than the slowest has the weight w = min(1, max(0, 2 - d/b)), so it counts fully within one band, in part between one and two, and not beyond. Each delay entry is the slowest state's delay and each slew entry the largest w S over the states, S being a state's own slew, by the same rule in the predicted table, the direct values of calibration and the reference of verification. The rule has no anchor state, so the slew table has no step where a state crosses a band's edge. Every state within two bands is predicted at the final parameters, simulated at each calibration point and verified at each held-out point. Note that the weighted slew still changes within one band, so where two states of very different slews part quickly the table bends sharply, and refinement may need more than 24 values there. build/CORNER/cells/CELL/arcs.json gives, beside the function, groups and stages, the state behind every written delay and slew.

Each timing group and output edge is calibrated with a drive factor kappa, a threshold shift dV and an output capacitance Cp. These are fitted to direct transients at the four corners and the centre of the kit's grid, and then at the grid points of largest estimated error, up to twelve. A round is one deck and one model load of about 4 s, so where the transients of one point per group edge cost less than the load (at 124 ms a transient, the dearest measured), a round takes two or three points per group edge, each at least a third of the grid from the others.

The fit does not predict again for each trial. The kit grid is predicted at a first origin of the three parameters (kappa 1, dV 0, Cp 0), with one more prediction per entry with dV raised by 2 mV and one with the grid's first load interval added to the load, and a third at two intervals for the two smallest loads, where Cp changes the load several times over. Scaling every current by kappa scales time, so a prediction at (kappa, T, C) is the one at (1, kappa T, C) divided by kappa. An entry at other parameters is therefore its raw value expanded along the transition axis to second order in ln(kappa), in dV to first order and in Cp along the parabola of those predictions, divided by kappa. The slopes along the transition axis come from a not-a-knot cubic spline of the raw table in ln(T), with one guard transition predicted a quarter beyond each end of the axis. The linear model holds kappa within a factor of exp(0.2), dV within 25 mV and Cp within two first load intervals of its origin. A fit that leaves that range predicts the table again there, and calibration predicts the kit grid once more at the final parameters before it stops. At that origin only the side states within two bands at the first are predicted again, and the dV and Cp slopes of the first origin are carried over, read from splines of the kit grid's slopes at added index values.

A thin-plate spline of the remaining residual, in tolerance units of max(5 %, 2 ps), corrects the table. The error estimate of an entry is the largest of one term scaled by the coverage factor of the calibration-point count and of terms that stand unscaled. lib/blankfill/coverage.txt names the estimator, which picks these terms, and gives its factors. Every term is in tolerance units:

| term | meaning |
|---|---|
| spatial | the power function of the calibration points (the kriging standard deviation of thin-plate interpolation, zero at a calibration point and growing with the distance from the others, in (ln T, ln C)), scaled so that the leave-one-out residuals of the calibration points, each divided by the power function of the other points at its place, have a root mean square of 1, the larger of the delay and slew scales being taken |
| spatial, largest | the same power function scaled by the largest of those standardized residuals |
| parameter | the entry's sensitivity to kappa, dV and Cp times the standard errors of the three parameters from the fit's covariance, summed in quadrature |
| bend | for each side state within two and a half tie bands of the slowest, its slew's distance from the slowest state's slew, weighted by its nearness to the points where the written table bends (zero, one and two bands behind the slowest): fully at those points, not at all half a band away |
| jackknife | the jackknife spread of the calibrated entry over the tables made with each calibration point left out in turn, the arc parameters moving by the least-squares step of the remaining residuals on the fit's Jacobian and the surface fitted again through them |

| estimator | scaled term | unscaled terms |
|---|---|---|
| present | spatial | parameter |
| largest-loo | spatial, largest | parameter |
| bend | spatial | parameter, bend |
| spatial-bend | spatial times one plus the bend term | parameter |
| largest-loo-bend | spatial, largest | parameter, bend |
| jackknife | jackknife | parameter |
| jackknife-bend | jackknife | parameter, bend |

Each estimator also has a floor variant (present-floor and so on) that never estimates less than 0.5, the stop threshold, so that entries whose errors lie within half a unit set no factor. An entry is flagged when its estimate exceeds 1. The committed estimator is bend-floor. In the run of commit 8a8d78b it flagged 2,431 of 12,465 written entries (19.5 %, against 65.1 % with the earlier estimator at 2ba67ef) with a median of 11 calibration points per group edge, short of the targets of 10 % and 8 points, and 4 held-out entries exceeded their estimates, so flagged runs of that version are refused. signoff/pending gives these figures.

Calibration stops when the largest estimate over the kit grid entries that have not been simulated is at most 0.5, or at twelve points, and the next point is the unsimulated entry of largest estimate. A group edge is a model miss when kappa lies outside 2/3 to 3/2, abs(dV) exceeds 50 mV or the largest residual after the fit exceeds 4 tolerance units. The device fit then no longer explains the arc, so the group is left out of the library whatever its verification shows. Otherwise the group edge is trusted when no kit grid entry is flagged at the stop, and partly trusted when some are. Trust decides what a flagged run simulates. Verification decides what is written.

The estimator and its coverage factors are chosen by a study on stored data, and doc/trust.md gives it with the run that made it. `make coverage` calibrates every group edge of the twelve cells to twelve points, one point a round, and verifies every kit grid in full. Every round from the fifth keeps each kit entry's terms, and the stored entry carries its measured error against that verification, in build/coverage/CORNER/coverage/, one file a cell. `tclsh bin/blank-fill coverage-store` writes these files again from the results of a build. `tclsh bin/blank-fill trust-study --build build/coverage` then compares the estimators and writes doc/trust.md and lib/blankfill/coverage.txt. For each estimator and count, an entry needs the ratio of its error to the scaled term unless the unscaled terms already cover its error, and a count's factor is the largest need over the rounds of that count, never less than 1. Calibration is taken to stop at the first kept round whose open entries all have estimates of at most 0.5. Factors set on one library's group edges are judged on the other's, in both directions, and each direction gives its transfer ratio, the judged library's largest ratio of error to estimate. A split that leaves out one cell pair at a time is reported beside it. Among the estimators with no silent miss in either direction, the one with the smallest flagged share over the twelve cells, with factors from all twelve cells multiplied by the larger of 1 and both transfer ratios, is chosen, and of two within 2 points of share the simpler. The committed factors are exactly those. The same table is used in calibration (next point and stop) and in both verification modes. CI uses it unchanged and never derives it from the run that it judges.

After calibration each axis gains the centre of every interval where bilinear interpolation of the calibrated table misses 1 % or 0.4 ps, repeatedly, up to 24 index values per axis. A candidate centre is read from a spline of the calibrated values along its axis, so only the grid lines that are added are predicted. A table still short at 24 values is a miss.

Verification has two modes, chosen with `--verify`:

| mode | simulated | use |
|---|---|---|
| `all` | every entry of the written table | the default, and what CI runs |
| `flagged` | every flagged entry, every entry of a model miss, the five first-round points with every side state, an audit sample and the interval centre of the interpolation check | production runs at a corner that CI does not verify |

In `all` mode every kit grid point of every group edge of a cell, for every side state, goes into one deck whose text depends only on the netlist, corner, arcs and grid, so a patched copy of the project finds it in the cache. The added index values of every group edge go into a second deck, with one point at each interval centre of largest remaining chord error, which checks the interpolation between grid points against the written table. Every entry that calibration did not use counts as held out. A calibration point simulated again must also agree with its slowest side state, because verification may simulate states there that calibration did not.

Every full verification also writes build/report/production.md, the cost of a flagged run of the same work. The full run knows which entries a flagged run would simulate (flagged, model-miss, first-round and audit entries and the interval centre, and every entry of a group edge whose audit entry exceeds its estimate), so for each group edge and in total the report gives the entries that a flagged run would write without a direct run, the largest measured error among them, and the transients on kit devices and model loads that it would spend per written entry, calibration included, against a target of at most 0.35 transients per entry. An entry over 1 unit among those written without a direct run is a silent miss. `make production`, run after `make` and outside CI, runs `--verify flagged` on the same cells in build/production with the coverage record of build/CORNER, and prints its counts beside the accounting of the full run, failing on any difference. On the inv_8 twins alone (the run of 2026-12-24 08:49 UTC at commit 58ba359) the flagged run spent exactly the 106 transients and 12 model loads that the accounting counted, left the same 1,061 entries without a direct run and wrote the same tables.

The audit sample of `flagged` mode takes, for each of the kit grid positions first, middle and last (0, 3 and 6 on a 7 by 7 grid) on both axes, the kit entry nearest to it that calibration did not use, with ties to the lower transition index and then the lower load index. An audit entry whose error exceeds its estimate sends its whole group edge to full verification in the same run, and the report says so. The report also gives the number of entries written without a direct run.

A full verification writes a coverage record, build/CORNER/coverage.json, with the commit, the version of the project (the SHA-256 of its sources, decks and model), the cells, the coverage table, the silent misses and the held-out entries above their estimate. `--verify flagged` refuses to run without a record of the same version, and with one whose newest record of that version shows any held-out entry above its estimate. A silent miss is a held-out entry over 1 tolerance unit whose estimate is at most 1. The trust check (`make check-trust`, run by `make test`) fails on every silent miss and names the entry.

For every model miss, the run takes the calibration point of its largest residual and compares the predicted and direct voltage of every internal net there at the input's 50 % point, which build/report/accuracy.md lists under Model misses, so that the physics the device fit lacks can be named.

Every group edge that is left out of the library for a reason of its own is also diagnosed at its worst held-out point, or at the calibration point of its largest residual when verification held none out. Each side state within two tie bands of the slowest there, as the predictor ranks them, is predicted at the fitted parameters with a trace of every net of the predictor's circuit, and simulated directly in one deck per group edge with 400 samples of the same nets, spread evenly from the start of the input ramp to the stop of the transient. Each net is timed where it first crosses 20, 50 and 80 % of its swing, by straight lines between samples. Both runs of a net are timed at the same voltages: the output's swing is rail to rail, and an internal net's runs from its first to its last value in the settled prediction, because a direct run stops before its nets have settled. A net whose swing is less than 5 % of VDD is reported as having no swing, and a level that the direct run never reaches as not crossed. build/report/accuracy.md gives these times from the input's 50 % point in a second table under Model misses, so that the net and the moment where the prediction leaves ngspice can be named. The direct output's 50 % crossing from the samples must agree with the delay that the deck measures within 1 ps, or the cell stops with both figures. A direct run or a prediction of the diagnosis that fails is kept as the diagnosis's message and does not stop the cell.

A group is written when it is no model miss, every point that verification simulated passes, the interpolation check passes and refinement was not short. Otherwise it is left out and written to build/misses.txt with its reasons and measured worst error. build/report/accuracy.md gives, for each group edge, its calibration points, arc parameters, scale and coverage factor, the share of entries flagged, the held-out errors, the coverage of the trust map (held-out entries above their estimate, largest and 99th percentile ratio of error to estimate), silent misses, trust and whether the group was written.

The twin report compares each hdll cell with its hd twin at equal physical conditions, because the two libraries write their transitions with different slew derates (1.0 for hd and 0.75 for hdll, both measured from 20 to 80 %), so equal index values are unequal ramps. The twin grid's ramps are hd's transition indices taken as 20 to 80 % times, up to 1.125 ns, the longest that hdll's last index reaches, and its loads are both kits' load indices up to the smaller max_capacitance, 6 by 12 points for every pair. hdll is driven at index T / 0.75 there, so none of its twin points lies on its kit grid. As soon as a cell is merged, `twin CELL` predicts every side state of every group edge at each twin point at the group edge's final arc parameters, combines the states within two tie bands of the slowest by the library's slew rule, adds the residual surfaces of calibration, and writes build/CORNER/twin/CELL.tcl. Every twin value thus comes from a prediction at its own point, and names the side states behind it. The same process simulates a 3 by 3 sample of the twin grid (first, middle and last ramp and load) directly, with the side states that the prediction tied there, in one deck for the cell.

`make check-twin`, which `make test` runs, fails on any sample entry of a written group edge whose delay or slew is more than 1 tolerance unit from its direct run, on a sample point that could not be simulated, and on twin values that are missing or were predicted at other arc parameters than the written tables. The hdll sample points are points that no fit saw. Of the hd sample points, those at hd kit loads lie on the hd kit grid, and the report marks the ones that are calibration points.

build/report/PAIR.md (for example build/report/inv_8.md) gives, for each arc, the hdll minus hd delay difference in ps and the hdll over hd ratio of the 20 to 80 % slews, as least, median and greatest over the twin grid, with delay ratios only where both delays exceed 20 ps. Each arc's section gives the sample beside the predicted values with the error of each cell, charts of both cells' delay and slew against load at the shortest, middle and longest twin ramp with the direct sample marked, and histograms of the arc's held-out errors of delay and slew in tolerance units and in percent. An arc that either library leaves out is marked as not written, with its worst held-out error. The charts are SVG files beside the report, written by the report step itself and linked from it, so the report reads as pictures in a browser or a Markdown viewer. `tclsh bin/blank-fill twin-report --cells "..."` writes the reports again from a build. doc/results/twin/inv_8.md is the report of the inv_8 pair from the CI run of commit 9cef713, with its charts.

`make bench` measures the cost of the method in one run on one core, from an empty cache in build/bench, on both inv_8 and on pin A1 of both o22ai_2 (BENCH_CELLS, where CELL/PIN names one pin's group edges). For each group edge it gives the predictions per entry, the CPU and device evaluations per prediction, and the point ratio (the predictor CPU that the group edge spent, over the ngspice CPU of simulating every entry of its written table directly) and for each cell its calibration decks (model loads) and transients and the cell ratio (the CPU of its share of the device benches and fits, its calibration transients, predictions and refinement, over the direct sweep of every entry of its written tables). A geometry's benches and fit are paid once and split over the cells of the bench that use it. It also gives the production ratio, which adds the CPU of a flagged verification (the flagged, model-miss, first-round and audit transients, and the full verification of any group edge whose audit entry exceeded its estimate) to the cell ratio's numerator, and beside it the CPU of the full verification that writes the coverage record, simulated in a cache of its own. It writes build/bench/report.md.

## Planted faults

signoff/hd.toml plants two faults, each as a patch that a copy of the project takes, with a build that remakes only the cells it should break and the library check as its command. The check must fail naming both cells of the pair as left out of the library and not listed.

| fault | patch | build | expected effect |
|---|---|---|---|
| Is scaled by the drawn width instead of nf times W | tests/faults/is_drawn_width.patch | `rebuild` of both inv_8 | both inv_8 groups leave the library as model misses, kappa at its bound |
| Cgs and Cgd exchange their forward and reverse levels | tests/faults/cgs_cgd_swap.patch | `rebuild --calibration fixed` of both mux2_1, holding the clean run's arc parameters, calibration points, axes, interval centres, standard errors, estimates and trust, so that no fit absorbs the change and the verification decks are found in the cache | the predicted pin capacitance of mux2_1 misses its direct transient by more than 10 % and its physics residual grows |

`rebuild` prints each rebuilt pin capacitance and arc parameter beside its clean value, which signoff keeps in the fault's log.

## CI time

The cost of a run grows with its group edges and their side states, not with its cells. The twelve cells have 76 group edges and 124 group-edge side states, 120 of them in the five stack and multi-stage pairs and 4 in the inv_8 twins. The projection below multiplies those counts by the costs per group-edge side state that `make bench` measured on one core at commit 7c42dab, characterisation without the device benches plus full verification:

| netlists | side states | characterisation (CPU s each) | full verification (CPU s each) | projected CPU (s) |
|---|---|---|---|---|
| hd stack and multi-stage cells, at hd o22ai_2 A1's cost | 60 | 61.5 | 10.6 | 4,326 |
| hdll stack and multi-stage cells, at hdll o22ai_2 A1's cost | 60 | 51.2 | 5.2 | 3,384 |
| hd inv_8 | 2 | 26.2 | 32.3 | 117 |
| hdll inv_8 | 2 | 29.4 | 11.6 | 82 |
| device benches and fits, 8 geometries | | | | 456 |
| drawn-width fault copy, both inv_8 again with their kit-grid decks cached | 4 | | | 120 |
| gate-capacitance fault copy, both mux2_1 again | 24 | 61.5 | | 1,476 |

That is about 10,000 CPU seconds. Cells run one input a process, as many processes as the machine has cores, so on 8 cores the projection gave about 21 minutes of wall time before the unit tests and sign-off, and on 2 cores about 84 minutes.

Three parts of the present version add work that the projection above leaves out. Every side state within two tie bands of the slowest is now simulated at each calibration point and predicted again at the final parameters, where one band counted before. Every junction adds a call of about 1.6 us to each assembly, against 26 to 41 us for one device evaluation, and o22ai_2's A1 circuit carries 12 junctions beside 8 devices, so a prediction costs up to about 9 % more. The diagnosis of a group edge left out of the library takes one deck of at most three transients and three traced predictions at its worst point, about 6 s of pool time each, so the 22 group edges left out at commit 3626682 would add about 2 minutes of ngspice work out of some 40. The latest measured run is given below, and every earlier one is in doc/results/ci-runs.md.

Before the twin step was built, its cost was projected as follows. Each cell's twin grid is 6 ramps by 12 loads, and every side state of every group edge is predicted there in a process of its own once the cell is merged, so the twelve cells take 72 times 124, or 8,928, predictions. At each cell's own CPU per prediction in the make of commit 8a8d78b (17 ms for hd inv_8 to 227 ms for hdll mux2_1) that is about 990 CPU seconds, 196 of them in the longest process (hdll mux2_1). The 3 by 3 samples take at most 9 times 124, or 1,116, transients in 12 decks, about 70 CPU seconds of ngspice at 20 to 124 ms a transient, the costs of these netlists measured at commit ac28ba7. Spread over the cores that the cell processes leave, this projects 2 to 4 minutes more for make and a CI run of about 37 to 39 minutes on 8 cores.

The CI run of commit 9cef713 measured the twin step at 8,928 predictions in 992 CPU seconds of the twin processes' own (the longest, hd mux2_1, 188 s) and 1,050 sample transients in 12 decks with 162 CPU seconds of ngspice. Its make took 8,987 CPU seconds and 1,805 s of wall time, against 8,258 and 1,718 in the run of f8c637c, so the step added about 1.5 minutes of wall time, less than projected because the twin processes of the cells merged early run beside the last cell processes. Its 684 sample points (76 group edges times 9) include 148 hd calibration points, and every hd sample point at an hd kit load lies on the hd kit grid, so each written hdll group edge gains nine points that no fit or verification saw and each written hd group edge three. The largest sample error of a written group edge was 0.53 tolerance units (hd o22ai_2 A1 fall), and 0.61 over all group edges (hd mux2_1 A0 fall, which is left out).

Before the timed paths were committed, the cost of their `make paths` step, which runs after the libraries, was projected as follows. It maps one design onto each library with Yosys, runs OpenSTA twice for each of three designs (Liberty timing and the SDF read back), and simulates one chain deck of up to seven stages for each reported path, 15 decks of one transient in all, on the pool of two. A trial of the step in a scratch build at commit 47733db, before it was committed, took 46 s of wall time and about 79 CPU seconds, most of it ngspice, so the step is projected at about 1 minute and a CI run at about 36 to 37 minutes on 8 cores. The unit tests gain three transients of the two-stage chain and a few Yosys runs.

The CI run of commit 7c61526 measured `make paths` at 35 s of wall time and 61 CPU seconds (15 chain decks on the pool), and the whole run at 32.8 minutes, inside the projection: its make took 7,959 CPU seconds against 8,922 in the run of c5bebd2 for the same work, which is the spread of about 12 % between runs that this machine shows.

The latest measured run is `.ci/run` on a clean clone of commit 785f689, on an 8-core machine: 36.7 minutes in all, green with 837 passed and 0 failed (829 unit tests and the 8 steps of `make test`), with the same playback misses, timed paths and sign-off results as the run of commit c3ac8e9 (39.6 minutes), the first run whose playback compares each side state of a timing group with the same state on the kit transistors, beside the table entry that the states make; for that it ran 135 kit transients of its own, at side states that verification did not simulate between kit grid points, and its twelve play steps took 417 s of ngspice CPU (452 s at c3ac8e9). It wrote 36 of the 38 timing groups, every twin sample entry of the written group edges lay within 1 tolerance unit of its direct run, the 19 timed paths lay within 5.99 % of either delay (the xor2_1 chain falling at +1.09 and +1.16 %, rising at -5.09 and -5.24 %, OpenSTA against the chain deck), SDF read back within 0.001 ps, and 36 played-back group edges missed the kit transistors (hdll a21oi_1 B1 fall at 1.24 units in the side state A1=0 A2=1 among them), so the hd model file holds no cell and the hdll file holds xor2_1 alone. `signoff run` passed 152 of 152 hd arcs and 168 of 168 hdll arcs and both planted faults, and ended SIGNOFF OPEN for both libraries, because the ss and ff corners are not built. Only SIGNOFF PASS is signed off.

| step | CPU (s) | wall (s) |
|---|---|---|
| unit tests | 136 | 54 |
| make of the twelve cells, with the twin step | 9,066 | 1,785 |
| timed paths | 104 | 61 |
| sign-off of hd with both fault copies | 1,526 | 298 |
| sign-off of hdll | 10 | 4 |
| make test | 10,842 | 2,203 |

The same work without the twin step took 7,392 to 8,258 CPU seconds of make across three runs, so one piece of work varies by about 12 % in CPU between runs here.

On 2 cores of the same speed the same work would take about 10,100 CPU seconds over two cores, some 84 minutes, so a 2-core machine still misses the budget of 60 minutes.

## Timed paths

`make paths`, which `make test` runs after the libraries are written, checks whole paths of small designs against transistor level. synth/blend.v (an adder, a select, an AOI and an OAI term) is mapped by Yosys and ABC onto each written library, and synth/mixed.v is a structural netlist whose two chains alternate hd and hdll cells of all six functions, with a branch of each chain and an hd mux2_1 driven through its data inputs alone. OpenSTA (sta/paths.tcl) reads the libraries and the netlist, drives every input with a transition of 0.1 ns, loads every output with 0.005 pF, and reports the worst path of each of the 6 worst endpoints. synth/xorchain.v is eight non-inverting xor2_1 stages that alternate hd (path on A, B tied low) and hdll (path on B, A tied low), each net also driving an o22ai_2 input tied so that its output switches; it is timed at input transitions of 0.6 and 0.05 ns, with 0.001 pF on each o22ai_2 output and 0.005 pF on the last, on the rising and the falling path from its input to its output. In a non-inverting chain the stages' errors share one sign and add up. Each reported path is then simulated as a chain deck (decks/chain.sp): the path's cells from the kit netlists in order, each net loaded by the input pins of its other fanout cells, whose other inputs sit at the netlist's ties or else low and whose outputs that are ports carry the port's load, and by the port's load where the net is a port, every side input tied to the side state of the table entry nearest the stage's slew and load (arcs.json), and the first input ramped over the slew at the first cell's pin times the derate of that cell's library. OpenSTA's path delay and the chain deck's may differ by at most 10 % of either, and a miss fails `make test`; the report gives OpenSTA's error against the chain deck, and the stages of the chain's paths. OpenSTA also writes an SDF file with `write_sdf -digits 6`, a fresh session reads it back with the same netlist, and every reported path must then equal the Liberty-timed one within 0.1 ps. Any warning or error that OpenSTA prints while reading a written library or SDF file fails the run.

OpenSTA 3.1.0 marks an arc whose `when` the netlist's ties make false as disabled and leaves it out of its paths, but its delay calculator still takes that arc's output slew into the pin's worst slew, so a stage after xor2_1 with a tied input was timed from the slew of the arc that cannot switch (136.8 ps where the path's own arc gives 56.8 ps). sta/paths.tcl therefore sets `set_disable_timing` on every edge that OpenSTA reports as disabled by a constant; a user who ties an input of xor2_1 or mux2_1 in a design timed with this OpenSTA should do the same.

An instance input with no arc in its library, such as hd mux2_1 A0 and A1 while they stand in signoff/pending, is not timed through. build/report/paths.md lists each such input beside its pending row, and each endpoint that has no timed path beside the missing arcs in its fan-in, so a left-out arc is never a silent gap. An input without a pending row, or an untimed endpoint with no missing arc in its fan-in, fails the run. The report also gives the cells of each mapping, every path with OpenSTA's and the chain deck's delay, and the largest SDF difference of each design. doc/results/paths.md is the report of the CI run of commit 19a63da.

ABC's Liberty mappers can't be used on the six cells, because they need a buffer and a two-input AND or NAND. ABC therefore maps onto the gates NAND, XOR, MUX, AOI3 and OAI4 (`abc -g`), and a techmap file written from the library's `function` attributes replaces each gate with a cell:

| Yosys gate | function | cell | connection |
|---|---|---|---|
| `$_NOT_` | Y = !A | inv_8 | |
| `$_NAND_` | Y = !(A&B) | nand3_1 | C tied to 1'b1 |
| `$_XOR_` | Y = A^B | xor2_1 | |
| `$_MUX_` | Y = S ? B : A | mux2_1 | A to A0, B to A1 |
| `$_AOI3_` | Y = !((A&B)\|C) | a21oi_1 | |
| `$_OAI4_` | Y = !((A\|B)&(C\|D)) | o22ai_2 | |

A cell is chosen by truth table, not by name. Every gate input drives one cell input, the cell's other inputs are tied to 0 or 1, and the cell's output function must then give the gate's truth table. Among the cells that match, the one with the fewest inputs is taken, then one whose base name starts with the gate's family (inv, nand, xor, mux, a21oi, o22ai), then the first by name. A gate that no cell matches stops the run with the gate and the library named, and a mapping that leaves one of the six cells unused fails with the cell named. OpenSTA takes a tied input as a constant. Each mapping's folder under build/paths/ receives map.v (the techmap), map.ys (synth/map.ys filled in), yosys.log, stat.txt and netlist.v, beside OpenSTA's scripts, reports and SDF files.

xor2_1 A and B and mux2_1 S have a positive and a negative timing group to the same output. OpenSTA's write_sdf gives both as an IOPATH of the same pin pair, and read_sdf keeps only the second, so the writer gives each such group the side condition of its sense as `when` and `sdf_cond` (xor2_1 A positive when !B), and write_sdf then writes a COND IOPATH for each.

## Deviations

The written hdll library declares a linear normalized_driver_waveform, built from its own thresholds and slew derate of 0.75, where the kit's header names a predriver (driver_model snps_predriver). The predictor and the direct transients both use that linear ramp, which is also what `signoff run` drives.

## Layout

| path | contents |
|---|---|
| bin/blank-fill | command line |
| decks/ | the SPICE deck templates, among them chain.sp of the timed paths |
| synth/ | blend.v, the Yosys script template map.ys, and the mixed hd and hdll netlist mixed.v |
| sta/ | paths.tcl, the OpenSTA script of the timed paths |
| models/acm.va | the ACM model in Verilog-A |
| lib/blankfill/ | the Tcl package, one file per part (util, pool, deck, netlist, acm, lm, devfit, logic, predict, calibrate, trust, study, verify, playback, liberty, report, svg, twin, synth, paths, flow) |
| doc/trust.md | the trust study that chose the estimator, written by `trust-study` |
| signoff/ | the sign-off configurations, the locked limits and signoff/pending |
| tests/ | unit tests (`*.test`), tests/cases/ for inputs the project writes (among them the device fits that tests/stack.test reads), tests/faults/ for the planted faults, tests/pipeline.tcl for `make test` |
| doc/design_review.rst | faults found in the design and the tests that cover them |
