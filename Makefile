# ---------------------------------------------------------------------------
# Makefile    build, simulate and sign off hake-rail
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
CONFIG  := signoff/hake_rail.toml
BUILD   := build
PYTHON  ?= python3

.PHONY: all build typical test unit signoff clean

# whole circuit at the typical corner
all: typical

include $(wildcard mk/*.mk)

build: controller-so layout

typical: build
	signoff sim $(CONFIG) regulation --corner tt --at vin=3.3 --at iload=1e-3 --samples 0

# CI: unit tests of the project's own measurements, then the sign-off
test: build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ (the included limits file is none), each
# run whole; any that fails fails the target after all have run
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml)))

signoff: build
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@failed=""; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

clean:
	rm -rf $(BUILD)
