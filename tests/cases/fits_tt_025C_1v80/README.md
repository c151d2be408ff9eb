# Device fits at tt_025C_1v80

These are the fitted ACM parameters of the eight geometries of the twelve cells, written by the devices step (`tclsh bin/blank-fill devices`). All eight were written by `tclsh bin/blank-fill devices` for the twelve cells, with the drain and source junctions (Cj, mj, pbj) fitted to the drain-to-bulk points of the AC bench. Their DC and gate-capacitance parameters are those of the run of the twelve cells at commit b54634e, the first with the bound-holding Levenberg–Marquardt step, because the fit of those parameters has not changed since. tests/stack.test reads them, so that its predictor cases run without fitting the devices again.
