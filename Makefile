# motif-bank flow (architecture, sections 7 and 10): build every view, check, test, sign off.
#   make          build, the own layout checks, then signoff run on each configuration, whole
#   make test     build, the own layout checks, then pytest (tests/); BUILT=1 skips the build
CONFIGS := signoff/rf16x16.toml signoff/primitives.toml

# The Python packages live in .venv, made from requirements.txt when it is missing (or older than the
# list); its bin comes first on PATH, so that signoff's post scripts (python3 benches/...) use it too.
VENV := .venv
VENV_STAMP := $(VENV)/requirements.stamp
PYTHON ?= $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

# signoff workers: one ngspice run of the whole macro peaks near 2.9 GB (architecture, section 8),
# so JOBS = min(cores, available memory / 3.5 GiB), at least 1.
ifndef JOBS
JOBS := $(shell awk -v cores="$$(nproc)" '/^MemAvailable:/ { w = int($$2 / (3.5 * 1048576)); \
	if (w > cores) w = cores; if (w < 1) w = 1; print w }' /proc/meminfo)
endif

# The co-simulation (architecture, section 6): the default pattern as a Verilog include, then the
# workload harness with rf_ctrl and rf_model as a d_cosim library (ngspice vlnggen runs Verilator and g++).
COSIM := build/cosim
PATTERN := tests/cases/default_pattern.hex
HARNESS_V := benches/workload.v rtl/rf_ctrl.v rtl/rf_model.v

.PHONY: all build check test signoff clean venv cosim

all: signoff

build: $(VENV_STAMP) cosim
	$(PYTHON) -m motif_bank build

cosim: $(COSIM)/workload.so

$(COSIM)/default_pattern.vh: $(PATTERN) rtl/pattern_vh.py | $(VENV_STAMP)
	$(PYTHON) rtl/pattern_vh.py $(PATTERN) $@

# vlnggen exits 0 even when Verilator or g++ fails: the library must be there afterwards
$(COSIM)/workload.so: $(HARNESS_V) $(COSIM)/default_pattern.vh
	rm -rf $(COSIM)/workload_obj_dir $@
	cd $(COSIM) && ngspice vlnggen -- --top-module workload -I. $(addprefix ../../,$(HARNESS_V)) > vlnggen.log 2>&1
	@test -f $@ || { cat $(COSIM)/vlnggen.log; echo "make: ngspice vlnggen made no $@" >&2; exit 1; }

# The own layout checks (motif_bank/checks): guard rings closed, tap straps present and contacted,
# on every cell that declares them.
check: build
	$(PYTHON) -m motif_bank.checks build

# pytest's exit 5 (no test collected) is a failure, not a pass. With BUILT=1 it runs on what is
# built already: CI builds once, then runs pytest beside signoff.
test: $(if $(BUILT),,check)
	@$(PYTHON) -m pytest tests/; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "make test: pytest collected no tests" >&2; fi; exit $$rc

# The whole run of each configuration: only a last line SIGNOFF PASS is signed off. Both run even
# when the first fails; make fails when either does.
signoff: check
	@rc=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || rc=1; done; exit $$rc

venv: $(VENV_STAMP)

# a stamp, not bin/python: that is a link to the interpreter, whose date is not the venv's
$(VENV_STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -r requirements.txt
	touch $@

clean:
	rm -rf build .pytest_cache
	find motif_bank tests benches -type d -name __pycache__ -prune -exec rm -rf {} +
