# ---------------------------------------------------------------------------
# flow.mk    controller place and route and its timing bench
# ---------------------------------------------------------------------------

FLOW_HOME     ?= /opt/orfs/flow
FLOW_BUILD    := $(BUILD)/flow
FLOW_WORK     := $(abspath $(FLOW_BUILD)/orfs)
FLOW_RESULTS  := $(FLOW_WORK)/results/ihp-sg13g2/controller/base
FLOW_REPORTS  := $(FLOW_WORK)/reports/ihp-sg13g2/controller/base
FLOW_LOGS     := $(FLOW_WORK)/logs/ihp-sg13g2/controller/base
FLOW_LIB      := $(FLOW_HOME)/platforms/ihp-sg13g2/lib
FLOW_STA      := $(FLOW_BUILD)/sta
FLOW_ORFS     := $(MAKE) --no-print-directory -C $(FLOW_HOME) \
                     DESIGN_CONFIG=$(abspath flow/config.mk) \
                     WORK_HOME=$(FLOW_WORK) NUM_CORES=2

.PHONY: flow flow-bench

# ---------------------------------------------------------------------------
# Place and route
# ---------------------------------------------------------------------------

# Every run starts from an empty work folder, so a stale stage never stands
# in for one that failed. Yosys's abc can hang under a long TMPDIR.

flow:
	@rm -rf $(FLOW_BUILD)
	@mkdir -p $(FLOW_WORK)
	@TMPDIR=/tmp /usr/bin/time -f "flow time: %e s wall, %U s user, %S s system" \
	    -o $(FLOW_BUILD)/time.log $(FLOW_ORFS) finish drc > $(FLOW_BUILD)/orfs.log 2>&1 || \
	    { tail -n 40 $(FLOW_BUILD)/orfs.log; echo "flow: ORFS failed"; exit 1; }
	@cat $(FLOW_BUILD)/time.log

# ---------------------------------------------------------------------------
# Timing, power and violations of the routed design
# ---------------------------------------------------------------------------

# Setup is timed at the slow corner and hold at the fast one, each in a
# session of its own; power, antennas and cells at the typical corner.

FLOW_CORNER_REPORT = FLOW_RESULTS=$(FLOW_RESULTS) CONTROLLER_SDC=flow/constraint.sdc \
                     openroad -no_init -exit -threads 1 flow/corner_report.tcl

flow-bench: flow
	@mkdir -p $(FLOW_STA)
	@FLOW_CORNER=slow FLOW_CHECK=setup FLOW_LIBERTY=$(FLOW_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib \
	    $(FLOW_CORNER_REPORT) > $(FLOW_STA)/setup_slow.rpt 2>&1 || \
	    { cat $(FLOW_STA)/setup_slow.rpt; exit 1; }
	@FLOW_CORNER=fast FLOW_CHECK=hold FLOW_LIBERTY=$(FLOW_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib \
	    $(FLOW_CORNER_REPORT) > $(FLOW_STA)/hold_fast.rpt 2>&1 || \
	    { cat $(FLOW_STA)/hold_fast.rpt; exit 1; }
	@FLOW_CORNER=typ FLOW_CHECK=power FLOW_LIBERTY=$(FLOW_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib \
	    $(FLOW_CORNER_REPORT) > $(FLOW_STA)/power_typ.rpt 2>&1 || \
	    { cat $(FLOW_STA)/power_typ.rpt; exit 1; }
	@$(PYTHON) flow/flow_report.py \
	    --setup $(FLOW_STA)/setup_slow.rpt \
	    --hold $(FLOW_STA)/hold_fast.rpt \
	    --power $(FLOW_STA)/power_typ.rpt \
	    --route-log $(FLOW_LOGS)/5_2_route.log \
	    --drc $(FLOW_REPORTS)/6_drc.lyrdb
