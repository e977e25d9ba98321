# Folis: common targets. The main job is `make` (build inv_1 and fill_1,
# then the tiny block); the tests are `make test`.
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
TCLSH ?= tclsh
export PDK_ROOT PDK
export TMPDIR := /tmp

CELLS := inv_1 fill_1

.PHONY: all setup build block test unmet views spec benchmark lab1-sweep clean

all: build block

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

# The speed benchmark (not a test): build inv_1 (all views, both corners),
# grade lab1 on the reference, and the tiny block, each timed.
benchmark: setup
	@bash tests/benchmark.sh

lab1-sweep: setup
	$(TCLSH) labs/lab1/pn_sweep.tcl

clean:
	rm -rf run
