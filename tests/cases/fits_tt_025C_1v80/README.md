# Device fits at tt_025C_1v80

These are the fitted ACM parameters of the eight geometries of the twelve cells, written by the devices step (`tclsh bin/blank-fill devices`). The four geometries of inv_8 and the stack cells come from the `make test` run at commit 3c269d6, and the four 0.42 um geometries of mux2_1 from a run of the twelve cells on the same device-fit code. tests/stack.test reads them, so that its predictor cases run without fitting the devices again.
