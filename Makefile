# crestcolumn build

IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff
BUILD    ?= build
CORNER   ?= tt
JOBS     ?= 4
ifeq ($(wildcard $(PDK_ROOT)/sky130A),)
$(error PDK_ROOT ($(PDK_ROOT)) is unset or does not hold sky130A)
endif
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/crestcolumn.toml
UNIT     := signoff/comparator_unit.toml

COSIM_SOURCES := rtl/sar_logic_cosim.sv rtl/sar_logic.sv
UNIT_BENCHES := comparator_decision comparator_noise
BENCHES := trim_search converter_levels_cosim model sample_switch cdac_settle refgen_levels logic_bench logic_reset
LOGIC_BENCHES := converter_levels converter_power converter_frame
ROUTED := build/flow/sar_logic.spice
CROSSINGS := ss_high_supply_cold ff_low_supply_hot ss_fast_passives ff_slow_passives

.PHONY: all rtl cells layout flow test pytest signoff levels levels_cosim correction span crossings \
        logic_flow plots step_check transitions $(UNIT_BENCHES) $(BENCHES) $(LOGIC_BENCHES) clean

all: rtl cells layout

# Compile the co-simulated SAR logic
rtl: $(BUILD)/rtl/sar_logic.vvp

$(BUILD)/rtl/sar_logic.vvp: $(COSIM_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s sar_logic_cosim -o $@ $(COSIM_SOURCES)

# Regenerate the capacitor arrays and the converter benches' step grid
cells:
	$(PYTHON) cells/cdac.py
	$(PYTHON) cells/refgen.py
	$(PYTHON) tb/step_grid.py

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
# comparator unit's runs fill the cores that the converter's last runs leave idle. Both
# run in one shell, which waits for the comparator unit's run, so that its CPU time is
# counted with the rest. Each log is printed whole when its run ends.
signoff: rtl layout
	@mkdir -p $(BUILD)/logs
	@echo "signoff run $(UNIT) and, after make flow, $(CONFIG); logs in $(BUILD)/logs"
	@status=0; \
	$(SIGNOFF) run $(UNIT) > $(BUILD)/logs/comparator_unit.log 2>&1 & unit=$$!; \
	if $(MAKE) --no-print-directory flow > $(BUILD)/logs/flow.log 2>&1; then \
	    grep "^flow:\|^sar_logic:" $(BUILD)/logs/flow.log; \
	    $(SIGNOFF) run $(CONFIG) > $(BUILD)/logs/crestcolumn.log 2>&1 || status=1; \
	    echo "signoff run $(CONFIG) ended"; \
	else \
	    tail -n 40 $(BUILD)/logs/flow.log; echo "make flow failed"; status=1; \
	fi; \
	wait $$unit || status=1; \
	for name in comparator_unit crestcolumn; do \
	    echo "signoff run signoff/$$name.toml"; \
	    cat $(BUILD)/logs/$$name.log 2>/dev/null || status=1; \
	done; \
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

# The same for the benches that simulate the routed logic
$(LOGIC_BENCHES): rtl layout $(ROUTED)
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

# Fit the typical two-point correction again, finding the first decision's edge (code 128)
# in the same search
correction: rtl layout $(ROUTED)
	@mkdir -p $(BUILD)/correction
	$(PYTHON) -m crestcolumn.correction --codes 13,128,243 --jobs $(JOBS) $(SEARCH) \
	    | tee $(BUILD)/correction/search.log

# Measure the input span that the converter covers at one corner
span: rtl layout $(ROUTED)
	$(PYTHON) -m crestcolumn.correction --span $(CORNER) --jobs $(JOBS)

# Fine searches: 7 levels a code and a round, from 1.5 LSB either side, to 0.02 LSB
SEARCH := --steps 6 --window 1.5 --resolution 0.02

# Halve every step limit and compare the continuous figures: two frames at tt and
# ff_hot, and the edge of code 13 against the committed correction's (outside CI)
step_check: rtl layout $(ROUTED)
	@mkdir -p $(BUILD)/step_check
	$(SIGNOFF) sim $(CONFIG) converter_frame --corner tt,ff_hot --at step_halved=0,1 -j $(JOBS) \
	    --out $(BUILD)/step_check/frames
	$(PYTHON) -m crestcolumn.correction --codes 13 --step-halved --jobs $(JOBS) $(SEARCH) \
	    | tee $(BUILD)/step_check/transition_halved.log
	$(PYTHON) -m crestcolumn.stepcheck --frames $(BUILD)/step_check/frames \
	    --values $(BUILD)/signoff/crestcolumn/spec/values.csv --correction tb/correction_tt.txt --transition 13 \
	    $(BUILD)/step_check/transition_halved.log

# Edges of codes 13, 128 and 243 from the last correction search, against the model's
# from the last sign-off run
transitions:
	$(PYTHON) -m crestcolumn.transitions --search $(BUILD)/correction/search.log \
	    --model $(BUILD)/signoff/crestcolumn/spec/model/tt/command.log

clean:
	rm -rf $(BUILD)
