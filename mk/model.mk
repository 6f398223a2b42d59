# ---------------------------------------------------------------------------
# model.mk    model sweep over load, supply and temperature
# ---------------------------------------------------------------------------

SWEEP_BUILD  := $(BUILD)/sweep
SWEEP_BLOCKS := $(SWEEP_BUILD)/blocks/spec/model_blocks
SWEEP_RUNS   := $(SWEEP_BUILD)/regulation/spec/regulation
SWEEP_JOBS   ?= 2

.PHONY: sweep sweep-blocks sweep-runs sweep-table

# Block runs at the corner that stands for each temperature and at each
# supply, then two full-circuit runs to compare with. A regulation run that
# stops is recorded in the table as stopped, so the status of signoff sim is
# not checked here; a block run that fails leaves no parameters, and the
# script then fails.

sweep: sweep-blocks sweep-runs
	$(MAKE) -s sweep-table

sweep-blocks:
	-signoff sim $(CONFIG) model_blocks --corner ss_cold,tt,ss_hot --at vin=2.7,3.3,3.6 \
	    -j $(SWEEP_JOBS) --out $(SWEEP_BUILD)/blocks

sweep-runs: controller-so
	-signoff sim $(CONFIG) regulation --corner tt --at vin=3.3 --at iload=1e-4,2e-3 \
	    --samples 0 -j $(SWEEP_JOBS) --out $(SWEEP_BUILD)/regulation

sweep-table:
	$(PYTHON) -m model.sweep $(SWEEP_BLOCKS) $(SWEEP_RUNS)/*/
