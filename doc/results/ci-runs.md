# CI runs

Every `.ci/run` whose figures the project quotes, on a clean clone with an empty HOME. The README gives the latest one and the projection of the CI time.

| run | unit tests (wall s) | make of the twelve cells (CPU s / wall s) | sign-off of hd with both fault copies (CPU s / wall s) | make test (wall s) | notes |
|---|---|---|---|---|---|
| commit dcf20b1 | 206 | 23,494 / 3,560 | not reached | 3,776 | other work shared the cores; the library check failed on a stale pending list, so the faults did not run |
| commit c2eb741 | 100 | 17,427 / 2,878 | 6,151 / 1,143 | 4,127 | Newton's parabolic start; green, 606 passed, 0 failed, but 68.8 minutes in all against 60 |
| commit c91df25 | 120 | 19,018 / 2,940 | 3,231 / 606 | 3,671 | fixed rebuilds without shifts, playback beside the cells; green, 609 passed, 0 failed, 61.3 minutes in all, with device-fit trials at nice 19 on the same cores in its last 25 minutes. The CI of the landing of c91df25 took 3,107 s in all |
| commit ed10619 | 57 | 8,177 / 1,411 | 1,449 / 269 | 1,742 | the run of c91df25 with the pin capacitance compared as written; green, 614 passed, 0 failed, 29.1 minutes in all (`/usr/bin/time` of `.ci/run`), on an 8-core machine whose cores took 0.43 of the CPU seconds of the earlier ones for the same work |
| commit a837818 (branch fit-bound) | 130 | 20,956 / 3,189 | 3,877 / 873 | 4,198 | a Levenberg–Marquardt step that holds a parameter on its bound; green, 616 passed, 0 failed, but 70.0 minutes in all on the machine of the earlier runs: hd mux2_1 A0 and A1 refine to more entries with the new pfet fits, and their fixed rebuild took 850 s against 590 s |
| commit a837818 again, on the machine of the run of ed10619 | 53 | 8,162 / 1,432 | 1,537 / 348 | 1,838 | green, 616 passed, 0 failed, 30.7 minutes in all; hd mux2_1 made 5,254 predictions against 3,940 at ed10619, and its fixed rebuild of A0 and A1 took 342 s against 240 s |
| commit 6752b17 | 54 | 9,137 / 1,620 | 1,567 / 365 | 2,043 | the bound-holding fit and the shared DC start on main; green, 618 passed, 0 failed, 34.1 minutes in all, on the machine of the run of ed10619 |
| commit b5918bf | 60 | 8,027 / 1,456 | 1,648 / 365 | 1,886 | the assembly procedures and the row-wise node solve; green, 620 passed, 0 failed, 31.5 minutes in all, the same two Liberty files byte for byte and the same 44,264 predictions as the run of 6752b17, in 5,250 CPU seconds of prediction against 6,217 |
| commit 51c224a | 65 | 7,812 / 1,426 | 1,354 / 322 | 1,816 | the DC start named by the circuit's assembly procedure; green, 620 passed, 0 failed, 30.3 minutes in all, 44,264 predictions in 5,080 CPU s, the same two Liberty files byte for byte as the run of b5918bf |
| commit 3626682 | | 7,361 / 1,349 | 333 (wall) | | one store and one return for the DC start; green, 620 passed, 0 failed, 29.0 minutes in all, the same two Liberty files byte for byte as the run of 51c224a |

The measured make is 1.7 to 2.3 times the projection, because the stack and multi-stage tables refine to more entries than o22ai_2 A1's (12,786 written entries over 76 group edges at commit dcf20b1), a prediction of mux2_1, with three stages and twelve devices, costs 2.5 times one of o22ai_2, and the pool of two ngspice jobs is saturated for the last quarter of the run, while the cores wait. The fault copy of mux2_1 predicted the kit grid with its dV and Cp shifts although nothing is fitted there; commit 646dd98 holds the earlier estimates in a fixed rebuild and predicts each entry once, plays each cell back as soon as its inputs are done, and starts every fourth unit from the cheapest end, so that small units feed the pool early. The run of c91df25 took 61.3 minutes on the machine of the earlier runs and the landing CI of the same commit 51.8; the run of ed10619, which does the same work, took 29.1 minutes on the 8-core machine of that run, so the budget of 60 minutes is met there and at landing. On 2 cores of the same speed the run of ed10619 would take about 9,800 CPU seconds over two cores, about 81 minutes, and miss the budget. The bound-holding device fit of a837818 came onto main once its run on that machine took 30.7 minutes, 1.05 times the run of ed10619. With it came a DC start solved once for every point that shares a circuit, kappa, dV, input and guess, since the solved voltages depend on neither the load nor Cp. Predicting 21 grid points of each edge (seven transitions by the three smallest loads) at kappa 1, it cut the device evaluations by 4 % on hd mux2_1 A0, 2 to 4 % on hd o22ai_2 A1 and 1 % on hd nand3_1 A, with the same delays to 1e-6 ps; the run of 6752b17, which has both, wrote the same two Liberty files byte for byte as the run of a837818 and made the same 44,264 predictions, but took 34.1 minutes, its make 9,137 CPU seconds against 8,162 for that run, so the CPU seconds of one piece of work on this machine varied by about 12 % between runs of the same evening. Each circuit then got an assembly procedure of its own, straight-line Tcl written from its plans with one variable per matrix entry, and the node solve eliminates whole rows: both keep every sum in the same order, so the same 21 points of hd mux2_1 A0 and S, hdll o22ai_2 B1, hd a21oi_1 B1 and hdll inv_8 A gave the same delays, slews and charges to all 17 digits, and the 84 predictions of hd mux2_1 A0 and hd o22ai_2 A1 took 10.11 s against 11.89 s, the least of three runs of each taken in turn on the idle machine. The projection above was measured on the cores of the earlier machine; the make of the runs of this machine took 8,027 to 9,137 CPU seconds, 0.8 to 0.9 of the projected 10,000 for the whole run, on cores that did the same work in 0.43 of the CPU seconds. By work, main now makes 5 % more predictions than ed10619 (44,264 against 42,118) at 15 % less CPU each in the comparison above, so its landing should take no longer than the 51.8 minutes of the landing CI of c91df25; the four runs here of the same evening, 29.1 to 34.1 minutes, show that the time of one piece of work can vary by 12 % between runs on one machine.
| commit 4bf359e | 63 | 8,513 / 1,734 | 1,682 / 310 | 2,112 | the weighted slew rule, the diagnosis of left-out group edges and the drain and source junctions; green, 662 passed, 0 failed, 35.3 minutes in all (`/usr/bin/time` of `.ci/run`), 36 of 38 timing groups written |
| commit b40261d | 75 | 8,709 / 1,850 | 1,750 / 330 | 2,260 | the run of 4bf359e with calibrate::tied counting from the weights, reworded text and one more test; green, 663 passed, 0 failed, 37.7 minutes in all, the same two Liberty files byte for byte as the run of 3a5f574 |
| commit 9f1ef52 | 66 | 8,934 / 1,836 | 1,649 / 311 | 2,218 | the run of b40261d with reworded comments and README lines; green, 663 passed, 0 failed, 37.0 minutes in all, the same two Liberty files byte for byte |
| commit 2ba67ef | 84 | 9,602 / 2,024 | 1,859 / 346 | 2,459 | the junction's charge left out where only its capacitance is used, and the junction bounds written once; green, 664 passed, 0 failed, 41.0 minutes in all |
| commit bbee659 | 55 | 7,392 / 1,575 | 1,551 / 294 | 1,929 | the trust study's estimator bend-floor, its factors from the coverage run at 1e4f5f8, and the production accounting; green, 726 passed, 0 failed, 32.2 minutes in all, the same two Liberty files byte for byte as the make of 8a8d78b; 112 calibration decks against 128, median 11 calibration points against 12 |
| commit 1948f4d | 68 | 7,600 / 1,611 | 1,715 / 325 | 2,010 | the run of bbee659 with README, doc/results and pending text; green, 726 passed, 0 failed, 33.6 minutes in all, the same two Liberty files byte for byte |
| commit f8c637c | 76 | 8,258 / 1,718 | 1,590 / 299 | 2,099 | one stop threshold for calibration, the floor variants and the trust study, and one reader of the results in the production report; green, 726 passed, 0 failed, 35.0 minutes in all, the same two Liberty files byte for byte |
| commit 9cef713 | 71 | 8,987 / 1,805 | 1,498 / 285 | 2,165 | the twin step (8,928 predictions in 992 CPU s, 1,050 sample transients) and the twin check; green, 770 passed, 0 failed, 36.1 minutes in all, the same two Liberty files byte for byte |
| commit c5bebd2 | 66 | 8,922 / 1,783 | 1,406 / 271 | 2,124 | the run of 9cef713 with the reason of a left-out arc in the twin report; green, 770 passed, 0 failed, 35.4 minutes in all, the same two Liberty files byte for byte, 8,928 twin predictions in 1,033 CPU s |
| commit 7c61526 | 56 | 7,959 / 1,602 | 1,388 / 267 | 1,965 | the timed paths (`make paths` 61 CPU s / 35 s wall, 15 chain decks) and the conditions of non-unate timing groups; green, 815 passed, 0 failed, 32.8 minutes in all |
| commit 78270c4 | 53 | 7,356 / 1,470 | 1,270 / 259 | 1,821 | the run of 7c61526 with the pending rows beside untimed endpoints and one more paths test; green, 816 passed, 0 failed, 30.4 minutes in all, the same timed paths and Liberty files as the run of 7c61526 |
| commit 87a278b | 55 | 7,371 / 1,439 | 1,464 / 274 | 1,809 | the run of 78270c4 with a chain-deck stage that drives no net refused; green, 817 passed, 0 failed, 30.2 minutes in all, the same timed paths as the run of 7c61526 |
| commit f33f7ae | 68 | 11,028 / 2,213 | 1,963 / 373 | 2,710 | the run of 87a278b with the largest SDF difference taken from the comparison and the synthesis truth tables from logic::vectors; green, 817 passed, 0 failed, 45.2 minutes in all, the same timed paths; every step took about 1.45 times the CPU seconds of the run of 87a278b, so the cores gave less in this run |
| commit 19a63da | 73 | 9,993 / 1,963 | 1,675 / 321 | 2,418 | the xor2_1 chain on the timed paths with the edges that constants disable disabled in OpenSTA, the playback at every kit grid point and between them, and the edges left out with their group named; green, 827 passed, 0 failed, 40.4 minutes in all, 19 timed paths (`make paths` 96 CPU s / 56 s wall), 25 played-back group edges short of the kit |
| commit 6b3949e | 75 | 9,565 / 1,887 | 1,630 / 310 | 2,339 | the run of 19a63da with each fanout copy's port output on a node of its own; green, 828 passed, 0 failed, 39.0 minutes in all, the same timed paths, playback misses and sign-off results |
| commit 5bc3c8f | 72 | 9,731 / 1,923 | 1,637 / 306 | 2,384 | the run of 6b3949e with one loop for a fanout cell's other inputs and the playback's worst taken once; green, 828 passed, 0 failed, 39.8 minutes in all, the same timed paths, playback misses and sign-off results |
| commit c3ac8e9 | 85 | 9,729 / 2,016 | 1,172 / 222 | 2,372 | the playback of each side state against the same state on the kit transistors, beside the table entry; green, 837 passed, 0 failed, 39.6 minutes in all; 36 played-back group edges miss the kit (25 before), the playback ran 135 kit transients of its own (452 s of ngspice CPU in its twelve play steps), the hdll model file holds xor2_1 alone and the hd file no cell; the same timed paths and sign-off results as the run of 5bc3c8f |
| commit 785f689 | 54 | 9,066 / 1,785 | 1,526 / 298 | 2,203 | the run of c3ac8e9 with each side state's figures taken in verify::slowest_of's one loop; green, 837 passed, 0 failed, 36.7 minutes in all; the same 36 playback misses, 135 playback kit transients (417 s of ngspice CPU in the twelve play steps), model files, timed paths and sign-off results |
