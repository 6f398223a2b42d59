# ---------------------------------------------------------------------------
# Makefile    build, simulate and sign off hake-rail
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
CONFIG  := signoff/hake_rail.toml
BUILD   := build
PYTHON  ?= python3

.PHONY: all build typical test unit signoff clean python-deps

# whole circuit at the typical corner
all: typical

include $(wildcard mk/*.mk)

build: python-deps controller-so layout extracted

# Python packages of the post scripts, the model and the tests
python-deps: $(BUILD)/python-deps.stamp

$(BUILD)/python-deps.stamp: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# signoff sim exits non-zero when a row misses; that is reported, not a
# build failure. The target fails only when no figure came back.
TYPICAL := $(BUILD)/signoff/$(basename $(notdir $(CONFIG))).sim.regulation/spec

typical: build
	@rm -rf $(dir $(TYPICAL))
	@signoff sim $(CONFIG) regulation --corner tt --at vin=3.3 --at iload=1e-3 --samples 0 \
	    || echo "typical: signoff sim exited with status $$?"
	@awk -F, 'NR > 1 && $$3 != "" { found = 1 } END { exit !found }' $(TYPICAL)/values.csv 2>/dev/null \
	    || { echo "typical: the simulation gave no figure"; exit 1; }
	@if grep -q 'not measured' $(TYPICAL)/table.md; then \
	    cat $(TYPICAL)/table.md; echo "typical: a row was not measured"; exit 1; fi
	@echo
	@cat $(TYPICAL)/table.md

# CI: unit tests of the project's own measurements, then the sign-off
test: build unit signoff

unit: python-deps
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ (the included limits file is none), each
# run whole; any that fails fails the target after all have run. The
# macro's runs are single-threaded, one a core: three a core made every
# full-circuit run take about 1.4 times its CPU time. The drawn cells'
# configurations run beside the macro's, so that they do not add to the
# end of the run.
SIDE_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml)))
JOBS         ?= $(shell nproc)

signoff: build
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@mkdir -p $(BUILD)/logs
	@for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    rm -f $(BUILD)/logs/$$name.status; \
	    ( signoff run -j 1 $$config > $(BUILD)/logs/$$name.log 2>&1; \
	      echo $$? > $(BUILD)/logs/$$name.status ) & \
	done; \
	failed=""; \
	echo "== signoff run $(CONFIG) with $(JOBS) jobs on $$(nproc) cores, from $$(date -u +%H:%M) UTC"; \
	signoff run -j $(JOBS) $(CONFIG) || failed="$(CONFIG)"; \
	wait; \
	for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat $(BUILD)/logs/$$name.log; \
	    [ "$$(cat $(BUILD)/logs/$$name.status 2>/dev/null)" = 0 ] || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

clean:
	rm -rf $(BUILD)
