# ------------------------------------------------------------------------------
# Makefile: builds, benches and tests of Hogback Quad Clock
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
# ngspice runs a bench may start at once (under signoff, the default: the
# cores); every ngspice run of every bench on the machine also waits for one
# of as many slots as there are cores (benches/spice.py)
WORKERS ?= $(shell nproc)
BUILD   := build
SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
RTL     := $(wildcard rtl/*.sv)

.PHONY: all build lock test unit rtl-test signoff pending osc modes inl model logic loop loop-step loop-full blocks plots clean

all: build

# ------------------------------------------------------------------------------
# builds from source
# ------------------------------------------------------------------------------
build: $(BUILD)/logic/quadclock_cosim.so

$(BUILD)/logic/quadclock_cosim.so: rtl/quadclock_cosim.v model/blocks/host.v $(RTL)
	rm -rf $(BUILD)/logic && mkdir -p $(BUILD)/logic
	cd $(BUILD)/logic && ngspice vlnggen -- --timing $(abspath rtl/quadclock_cosim.v) \
	    $(abspath model/blocks/host.v) $(abspath $(RTL)) > vlnggen.log 2>&1
	test -f $@

# ------------------------------------------------------------------------------
# the main job: the loop at the typical corner
# ------------------------------------------------------------------------------
lock: build
	QUADCLOCK_WORKERS=$(WORKERS) QUADCLOCK_CORNER=tt $(PYTHON) benches/bench.py loop
	$(PYTHON) benches/plots.py $(BUILD)/bench lock --out $(BUILD)/plots

# ------------------------------------------------------------------------------
# benches outside signoff, at one corner (CORNER=tt|ss|ff)
# ------------------------------------------------------------------------------
osc: build
	QUADCLOCK_WORKERS=$(WORKERS) QUADCLOCK_CORNER=$(CORNER) $(PYTHON) benches/bench.py osc

modes: build
	QUADCLOCK_WORKERS=$(WORKERS) QUADCLOCK_CORNER=$(CORNER) $(PYTHON) benches/bench.py modes

inl: build
	QUADCLOCK_WORKERS=$(WORKERS) QUADCLOCK_CORNER=$(CORNER) $(PYTHON) benches/bench.py inl | tee $(BUILD)/inl-$(CORNER).log

loop: build
	QUADCLOCK_WORKERS=$(WORKERS) QUADCLOCK_CORNER=$(CORNER) $(PYTHON) benches/bench.py loop

model: build
	QUADCLOCK_WORKERS=$(WORKERS) QUADCLOCK_CORNER=$(CORNER) $(PYTHON) benches/bench.py model

logic:
	$(PYTHON) benches/logic.py

# the plain frequency step, about 1 us on transistors and in the model
loop-step: build
	QUADCLOCK_CORNER=$(CORNER) $(PYTHON) benches/bench.py loop-step | tee $(BUILD)/loop-step-$(CORNER).log

loop-full: build
	QUADCLOCK_CORNER=tt $(PYTHON) benches/bench.py loop-full | tee $(BUILD)/loop-full.log

# every block bench (benches/*.sp) at one corner, two at a time
BLOCK_BENCHES := $(wildcard benches/*.sp)
blocks:
	mkdir -p $(BUILD)
	printf '%s\n' $(BLOCK_BENCHES) | xargs -P 2 -I{} sh -c \
	    '$(PYTHON) benches/spice.py run {} --corner $(CORNER) > $(BUILD)/$$(basename {} .sp)-$(CORNER).figures 2>&1 || echo "{} failed"'

# ------------------------------------------------------------------------------
# the documents' plots at tt from one run (RUN=build/signoff/quadclock/spec
# after signoff, RUN=build/bench after the make targets)
# ------------------------------------------------------------------------------
plots:
	@test -n "$(RUN)" || { echo "make plots RUN=FOLDER, the folder of one run's bench folders" >&2; exit 2; }
	$(PYTHON) benches/plots.py $(RUN)

# ------------------------------------------------------------------------------
# what CI runs
# ------------------------------------------------------------------------------
test: build unit rtl-test signoff pending

# pytest's cache goes under build/, to leave nothing untracked elsewhere
unit:
	$(PYTHON) -m pytest -q -o cache_dir=$(BUILD)/pytest-cache tests

rtl-test:
	bash tests/rtl/run.sh

signoff:
	env -u QUADCLOCK_WORKERS signoff run signoff/quadclock.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
