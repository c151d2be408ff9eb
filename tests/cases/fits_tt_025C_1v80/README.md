# Device fits at tt_025C_1v80

These are the fitted ACM parameters of the eight geometries of the twelve cells, written by the devices step (`tclsh bin/blank-fill devices`). All eight come from the run of the twelve cells (`make all`) at commit b54634e, the first with the bound-holding Levenberg–Marquardt step. tests/stack.test reads them, so that its predictor cases run without fitting the devices again.
