# crestcolumn build

IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff
BUILD    ?= build
CORNER   ?= tt
JOBS     ?= 4
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/crestcolumn.toml
UNIT     := signoff/comparator_unit.toml

COSIM_SOURCES := rtl/sar_logic_cosim.sv rtl/sar_logic.sv
UNIT_BENCHES := comparator_decision comparator_noise
BENCHES := trim_search converter_levels converter_levels_cosim converter_power model sample_switch cdac_settle \
           refgen_levels logic_bench logic_reset
CROSSINGS := ss_high_supply_cold ff_low_supply_hot ss_fast_passives ff_slow_passives

.PHONY: all rtl cells layout flow test pytest signoff levels levels_cosim correction span crossings \
        logic_flow plots $(UNIT_BENCHES) $(BENCHES) clean

all: rtl cells layout

# Compile the co-simulated SAR logic
rtl: $(BUILD)/rtl/sar_logic.vvp

$(BUILD)/rtl/sar_logic.vvp: $(COSIM_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s sar_logic_cosim -o $@ $(COSIM_SOURCES)

# Regenerate the capacitor arrays
cells:
	$(PYTHON) cells/cdac.py
	$(PYTHON) cells/refgen.py

# Draw the comparator unit, always from scratch, so a patched script is never skipped
layout:
	@mkdir -p $(BUILD)/layout
	@rm -f $(BUILD)/layout/comparator_unit.gds
	@cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/comparator_unit.tcl \
	    < /dev/null > magic.log 2>&1 || { tail -n 30 magic.log; exit 1; }
	@grep "^comparator_unit:" $(BUILD)/layout/magic.log
	@test -s $(BUILD)/layout/comparator_unit.gds

# Run the Python tests, then every sign-off configuration
test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run at once, with the flow ahead of the converter's, so that the
# comparator unit's runs fill the cores that the converter's last runs leave idle. Each
# log is printed whole when its run ends.
signoff: rtl layout
	@mkdir -p $(BUILD)/logs
	@rm -f $(BUILD)/logs/comparator_unit.status
	@echo "signoff run $(UNIT) and, after make flow, $(CONFIG); logs in $(BUILD)/logs"
	@( $(SIGNOFF) run $(UNIT) > $(BUILD)/logs/comparator_unit.log 2>&1; echo $$? > $(BUILD)/logs/comparator_unit.status ) &
	@status=0; \
	if $(MAKE) --no-print-directory flow > $(BUILD)/logs/flow.log 2>&1; then \
	    grep "^flow:\|^sar_logic:" $(BUILD)/logs/flow.log; \
	    $(SIGNOFF) run $(CONFIG) > $(BUILD)/logs/crestcolumn.log 2>&1 || status=1; \
	    echo "signoff run $(CONFIG) ended"; \
	else \
	    tail -n 40 $(BUILD)/logs/flow.log; echo "make flow failed"; status=1; \
	fi; \
	while [ ! -s $(BUILD)/logs/comparator_unit.status ]; do sleep 5; done; \
	for name in comparator_unit crestcolumn; do \
	    echo "signoff run signoff/$$name.toml"; \
	    cat $(BUILD)/logs/$$name.log 2>/dev/null || status=1; \
	done; \
	[ "$$(cat $(BUILD)/logs/comparator_unit.status)" = 0 ] || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# Run the SAR logic through the stock flow and write its netlist for ngspice
flow:
	flow/run.sh

# Route the logic again only when its sources or the flow's settings have changed
build/flow/sar_logic.spice: rtl/sar_logic.sv cells/sar_logic.py flow/run.sh flow/config.mk flow/constraint.sdc \
                            flow/post_cts.tcl
	flow/run.sh

# Convert the eight levels at one corner and list them, with the routed logic on transistors
levels: converter_levels
	@cat $(BUILD)/sim/converter_levels_$(CORNER)/spec/converter_levels/$(CORNER)/post.log

# The same with the SAR logic co-simulated as RTL through d_cosim
levels_cosim: converter_levels_cosim
	@cat $(BUILD)/sim/converter_levels_cosim_$(CORNER)/spec/converter_levels_cosim/$(CORNER)/post.log

# Run one bench at one corner (make comparator_decision CORNER=ss_cold)
$(BENCHES): rtl layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) -j $(JOBS) --out $(BUILD)/sim/$@_$(CORNER)

# Time the routed logic at the slow and fast Liberty corners
logic_flow: flow
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --out $(BUILD)/sim/$@

# Draw the datasheet's plots from the last sign-off run
plots:
	$(PYTHON) doc/plots.py --runs $(BUILD)/signoff --out doc

$(UNIT_BENCHES): layout
	$(SIGNOFF) sim $(UNIT) $@ --corner $(CORNER) -j $(JOBS) --out $(BUILD)/sim/$@_$(CORNER)

# Run each block's shortest bench at the crossings, outside CI
crossings: rtl layout
	@for corner in $(CROSSINGS); do \
	    $(SIGNOFF) sim tb/crossings.toml sample_switch cdac_settle refgen_levels comparator_decision \
	        --corner $$corner -j $(JOBS) --out $(BUILD)/crossings/$$corner || exit 1; \
	done

# Fit the typical two-point correction again
correction: rtl layout
	$(PYTHON) -m crestcolumn.correction --jobs $(JOBS)

# Measure the input span that the converter covers at one corner
span: rtl layout
	$(PYTHON) -m crestcolumn.correction --span $(CORNER) --jobs $(JOBS)

clean:
	rm -rf $(BUILD)
