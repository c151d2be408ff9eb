# blank-fill

CORNER ?= tt_025C_1v80
CELLS ?= $(foreach name,a21oi_1 mux2_1 o22ai_2 xor2_1 nand3_1 inv_8,sky130_fd_sc_hd__$(name) sky130_fd_sc_hdll__$(name))
BENCH_CELLS ?= sky130_fd_sc_hd__inv_8 sky130_fd_sc_hdll__inv_8 sky130_fd_sc_hd__o22ai_2/A1 sky130_fd_sc_hdll__o22ai_2/A1
TCLSH ?= tclsh

.PHONY: all unit test check-library check-trust check-twin paths coverage production signoff bench clean

all:
	$(TCLSH) bin/blank-fill run --corner $(CORNER) --cells "$(CELLS)"

unit:
	$(TCLSH) tests/all.tcl

check-library:
	$(TCLSH) bin/blank-fill check-library

check-trust:
	$(TCLSH) bin/blank-fill check-trust --corner $(CORNER) --cells "$(CELLS)"

check-twin:
	$(TCLSH) bin/blank-fill check-twin --corner $(CORNER) --cells "$(CELLS)"

# reads the libraries that make wrote
paths:
	$(TCLSH) bin/blank-fill paths --corner $(CORNER)

coverage:
	$(TCLSH) bin/blank-fill coverage --build build/coverage --corner $(CORNER) --cells "$(CELLS)"
	$(TCLSH) bin/blank-fill trust-study --build build/coverage --corner $(CORNER)

# reads the build that make left, so run it after make
production:
	$(TCLSH) bin/blank-fill production --corner $(CORNER) --cells "$(CELLS)"

bench:
	BLANK_FILL_JOBS=1 $(TCLSH) bin/blank-fill bench --build build/bench --corner $(CORNER) --cells "$(BENCH_CELLS)"

signoff:
	signoff run signoff/hd.toml
	signoff run signoff/hdll.toml

test:
	$(TCLSH) tests/pipeline.tcl

clean:
	rm -rf build
