# Folis: common targets. The main job is `make` (build inv_1, fill_1,
# nand3_1 and nor3_1,
# then the tiny block); the tests are `make test`. `make help` lists them.
# The kit's default is the same as folis.tcl's: /opt/pdk/sky130A.
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
TCLSH ?= tclsh
export PDK_ROOT PDK
export TMPDIR := /tmp

CELLS := inv_1 fill_1 nand3_1 nor3_1

.PHONY: all help setup build block test unmet views spec benchmark lab1-sweep lab2-sweep inw-sweep kit-report clean

all: build block

help:
	@echo 'make            the main job: build inv_1, fill_1, nand3_1 and nor3_1 (every view), then the tiny block'
	@echo 'make help       this list'
	@echo 'make test       the tests (tests/run.tcl); ends with "N passed, N failed"'
	@echo 'make build      build every cell of CELLS ($(CELLS)) into the run folder (run/)'
	@echo 'make block      the tiny block through every check'
	@echo 'make unmet      print the unmet list'
	@echo 'make views      build, then copy the published small views into views/, reports/, labs/'
	@echo 'make lab1-sweep Lab 1 P/N sweep of inv_1 into reports/lab1_pn_sweep.md'
	@echo 'make lab2-sweep Lab 2 sizing sweep of nand3_1 and nor3_1 (LE and minimum stacks, P/N 2/1 and 5/1, tt and ss) into reports/lab2_le_sweep.md and .csv (about 3 min)'
	@echo 'make inw-sweep  Lab 1 inverse-narrow-width sweep (§9) into reports/inw_sweep.md and .csv, then the cost estimate reports/inw_cost.md (about 5 min)'
	@echo 'make kit-report each cell beside its sky130_fd_sc_hd twin (extracted, same FO4 bench, tt and ss) into reports/kit_comparison.md'
	@echo 'make benchmark  wall times of build inv_1 and nand3_1, grade lab1 (one, and 8 folders -j 4), grade lab2 and the block (not a test)'
	@echo 'make spec       copy the specification values (../shared/spec/values.tcl) into spec/'
	@echo 'make setup      install what is missing (.ci/setup.sh)'
	@echo 'make clean      remove the run folder run/'
	@echo 'Kit: PDK_ROOT=$(PDK_ROOT) PDK=$(PDK); tclsh folis.tcl help gives the command-line usage.'

setup:
	@bash .ci/setup.sh

build: setup
	@for c in $(CELLS); do $(TCLSH) folis.tcl build $$c || exit $$?; done

block: setup
	$(TCLSH) folis.tcl block

test: setup
	$(TCLSH) tests/run.tcl

unmet:
	@$(TCLSH) folis.tcl unmet

# Copies the views of the last build (run/) into the committed folders
# views/ and the lab references; commit the result.
views: build
	$(TCLSH) folis.tcl views

# values.tcl is copied unchanged from the specification's folder.
spec:
	cp ../shared/spec/values.tcl spec/values.tcl

# The speed benchmark (not a test): build inv_1 and nand3_1 (all views, both corners),
# grade lab1 on the reference, and the tiny block, each timed.
benchmark: setup
	@bash tests/benchmark.sh

lab1-sweep: setup
	$(TCLSH) labs/lab1/pn_sweep.tcl

lab2-sweep: setup
	$(TCLSH) labs/lab2/le_sweep.tcl

inw-sweep: setup
	$(TCLSH) labs/lab1/inw_sweep.tcl
	$(TCLSH) labs/lab1/inw_cost.tcl

kit-report: setup
	$(TCLSH) folis.tcl kit

clean:
	rm -rf run
