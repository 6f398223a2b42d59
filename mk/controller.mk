# ---------------------------------------------------------------------------
# controller.mk    controller co-simulation library and logic benches
# ---------------------------------------------------------------------------

CONTROLLER_BUILD := $(BUILD)/controller
CONTROLLER_RTL   := rtl/controller.sv rtl/controller_top.sv
CONTROLLER_COSIM := rtl/controller_cosim.sv
CONTROLLER_SO    := $(CONTROLLER_BUILD)/controller_cosim.so
IVERILOG_FLAGS   := -g2012 -Wall -Wno-timescale

.PHONY: controller-so logic-bench reset-bench
all: controller-so

# ---------------------------------------------------------------------------
# d_cosim library
# ---------------------------------------------------------------------------

# vlnggen names its output after the first argument that ends in .v, and
# refuses to run beside a stale inputs.h, so the sources are staged in a fresh
# folder with the wrapper under a .v name. The log check keeps host-specific
# code out of a library that other machines load.

controller-so: $(CONTROLLER_SO)

$(CONTROLLER_SO): $(CONTROLLER_RTL) $(CONTROLLER_COSIM)
	rm -rf $(CONTROLLER_BUILD)/vlnggen
	mkdir -p $(CONTROLLER_BUILD)/vlnggen
	cp $(CONTROLLER_COSIM) $(CONTROLLER_BUILD)/vlnggen/controller_cosim.v
	cp $(CONTROLLER_RTL) $(CONTROLLER_BUILD)/vlnggen/
	cd $(CONTROLLER_BUILD)/vlnggen && ngspice vlnggen -- -Wall \
	    --top-module controller_cosim controller_cosim.v $(notdir $(CONTROLLER_RTL)) \
	    > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@if grep -q -e '-march=native' $(CONTROLLER_BUILD)/vlnggen/vlnggen.log; then \
	    echo "controller-so: -march=native in the build"; exit 1; fi
	@test -f $(CONTROLLER_BUILD)/vlnggen/controller_cosim.so || \
	    { cat $(CONTROLLER_BUILD)/vlnggen/vlnggen.log; exit 1; }
	cp $(CONTROLLER_BUILD)/vlnggen/controller_cosim.so $@

# ---------------------------------------------------------------------------
# Logic benches (Icarus)
# ---------------------------------------------------------------------------

# Each bench prints its log; a failed compile or a missing figure line exits
# non-zero, a completed run with failed checks exits zero with its count.

logic-bench:
	@mkdir -p $(CONTROLLER_BUILD)/logic
	@iverilog $(IVERILOG_FLAGS) -s controller_tb -o $(CONTROLLER_BUILD)/logic/controller_tb.vvp \
	    tb/controller_tb.sv $(CONTROLLER_RTL)
	@set -o pipefail; vvp -n $(CONTROLLER_BUILD)/logic/controller_tb.vvp \
	    | tee $(CONTROLLER_BUILD)/logic/run.log
	@grep -q '^failures = [0-9][0-9]*$$' $(CONTROLLER_BUILD)/logic/run.log || \
	    { echo "logic-bench: no failures line"; exit 1; }

reset-bench:
	@mkdir -p $(CONTROLLER_BUILD)/reset
	@iverilog $(IVERILOG_FLAGS) -s controller_reset_tb -o $(CONTROLLER_BUILD)/reset/controller_reset_tb.vvp \
	    tb/controller_reset_tb.sv $(CONTROLLER_RTL)
	@set -o pipefail; vvp -n $(CONTROLLER_BUILD)/reset/controller_reset_tb.vvp \
	    | tee $(CONTROLLER_BUILD)/reset/run.log
	@grep -q '^unknown_outputs = [0-9][0-9]*$$' $(CONTROLLER_BUILD)/reset/run.log || \
	    { echo "reset-bench: no unknown_outputs line"; exit 1; }
