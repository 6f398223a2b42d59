# ---------------------------------------------------------------------------
# layout.mk    drawn core cells from the Magic script
# ---------------------------------------------------------------------------

LAYOUT_BUILD  := $(BUILD)/layout
LAYOUT_SCRIPT := layout/hake_core.tcl
LAYOUT_CELLS  := seg_switch gate_driver seg_stage comparator
LAYOUT_GDS    := $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)
MAGIC_RC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY    ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout extracted
layout: $(LAYOUT_GDS)

# Magic stays at its prompt after a script error, so stdin is closed and
# every cell's GDS is checked for. Magic writes rppd without EXTBlock (111/0),
# which extblock.py adds.

$(LAYOUT_GDS) &: $(LAYOUT_SCRIPT) layout/extblock.py
	@mkdir -p $(BUILD)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $(LAYOUT_SCRIPT) \
	    < /dev/null > $(BUILD)/layout.log 2>&1
	@for gds in $(LAYOUT_GDS); do \
	    test -s $$gds || { tail -20 $(BUILD)/layout.log; echo "layout: $$gds not written"; exit 1; }; \
	done
	$(KLAYOUT_PY) layout/extblock.py $(LAYOUT_GDS)

# ---------------------------------------------------------------------------
# Merged extraction for the full circuit
# ---------------------------------------------------------------------------
# signoff extract writes Magic's flat extraction, one device per finger, to
# build/extracted; merge_extracted.py joins the parallel fingers into one
# device each with their diffusion areas and keeps every wiring capacitance.
# Each merged device takes its drain and source from the cell's schematic,
# with the standard cells in it expanded from the kit's netlist.
# The full-circuit configuration simulates these netlists.

EXTRACTED := $(LAYOUT_CELLS:%=build/extracted/%.merged.spice)
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# Capacitance-only extraction leaves the switch's straps at zero ohm, so the
# strap resistance computed from the GDS goes in series into the merged
# netlist, where every bench sees it.
STRAPS_seg_switch := BOT VOUT
STRAPS_seg_stage  := BOT VOUT

# schematics of the cells that a drawn cell places
LIBRARIES_seg_stage := spice/gate_driver.spice spice/seg_switch.spice

extracted: $(EXTRACTED)

.SECONDEXPANSION:
build/extracted/%.merged.spice: $(LAYOUT_BUILD)/%.gds layout/merge_extracted.py layout/strap_resistance.py \
        signoff/%_layout.toml spice/%.spice $$(LIBRARIES_$$*)
	@mkdir -p build/extracted
	signoff extract $(if $(STRAPS_$*),-D merged=) signoff/$*_layout.toml $* > build/extracted/$*.log 2>&1 || \
	    { cat build/extracted/$*.log; exit 1; }
	$(if $(STRAPS_$*),$(KLAYOUT_PY) layout/strap_resistance.py $< $(STRAPS_$*) > build/extracted/$*.straps)
	$(PYTHON) layout/merge_extracted.py --library $(STDCELL_SPICE) \
	    $(foreach library,$(LIBRARIES_$*),--library $(library)) \
	    $(if $(STRAPS_$*),--straps build/extracted/$*.straps) \
	    build/extracted/$*.spice spice/$*.spice $@
