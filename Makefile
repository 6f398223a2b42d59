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

signoff: build
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
