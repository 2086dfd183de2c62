# ==========================================================================================
# Makefile  build, tests and sign-off of jackdaw-edge
# ==========================================================================================

BUILD    := build
IVERILOG := iverilog -g2012
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL      := rtl/jd_search.sv

.PHONY: results all rtl layout pex layout-picture trigger test reset-test search-test logic-test model-params model-records model-test signoff clean

all: rtl

# ---- search logic for d_cosim --------------------------------------------------------------
rtl: $(BUILD)/rtl/jd_search_cosim

$(BUILD)/rtl/jd_search_cosim: rtl/jd_search_cosim.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

# ---- drawn core -----------------------------------------------------------------------------
PYTHON_EXE ?= python3

layout: $(BUILD)/gds/jd_core.gds

$(BUILD)/gds/jd_core.gds: $(wildcard layout/*.py)
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/jd_core.py $@

# Magic's extraction with each device's parallel fingers merged, which the channel's benches
# simulate about five times faster
pex: $(BUILD)/pex/jd_core.spice

$(BUILD)/pex/jd_core.spice: $(BUILD)/gds/jd_core.gds spice/jd_core.spice scripts/merge_fingers.py
	@mkdir -p $(@D)
	signoff extract signoff/jd_core.toml jd_core --out $(BUILD)/signoff/extract --to $(BUILD)/extracted
	python3 scripts/merge_fingers.py $(BUILD)/extracted/jd_core.spice $@

# The committed picture doc/jd_core_layout.png is generated here.
layout-picture: $(BUILD)/gds/jd_core.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/jd_core_layout.png

# ---- main job: the channel at typical, one pe ------------------------------------------------
trigger: rtl layout pex
	signoff sim signoff/jackdaw.toml trigger --corner tt

# ---- tests ---------------------------------------------------------------------------------
$(BUILD)/tests/tb_reset: tests/rtl/tb_reset.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

$(BUILD)/tests/tb_search: tests/rtl/tb_search.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

# The reset bench of the sign-off configuration runs this target and reads its last line.
reset-test: $(BUILD)/tests/tb_reset
	@vvp -n $< | tee $(BUILD)/tests/reset.log | grep -E '^(unknown_outputs|checked_cycles) = '
	@grep -q '^unknown_outputs = ' $(BUILD)/tests/reset.log

search-test: $(BUILD)/tests/tb_search
	@vvp -n $< | tee $(BUILD)/tests/search.log | grep -v 'finish called'
	@grep -q '^[0-9]* passed, 0 failed$$' $(BUILD)/tests/search.log

# ---- channel model ---------------------------------------------------------------------------
CORNERS := tt ss_cold ss_hot ff_cold
MODEL   := model/jd_channel_model.sv

# Refits every corner from block runs and writes model/params, whose files are committed
# with this generator.
model-params:
	@for corner in $(CORNERS); do \
	    signoff sim signoff/jackdaw.toml model --corner $$corner || exit 1; \
	    cp build/signoff/jackdaw.sim.model/spec/model/$$corner/params.svh model/params/$$corner.svh; \
	done

$(BUILD)/tests/tb_logic: model/tb_logic.sv $(RTL) $(MODEL) $(wildcard model/params/*.svh)
	@mkdir -p $(@D)
	$(IVERILOG) -I model/params -o $@ model/tb_logic.sv $(RTL) $(MODEL)

# The logic bench of the sign-off configuration runs this target and reads failures.
logic-test: $(BUILD)/tests/tb_logic
	@vvp -n $< | tee $(BUILD)/tests/logic.log | grep -v 'finish called'
	@grep -q '^failures = ' $(BUILD)/tests/logic.log

# S-curve, pulse-height sweep and jitter histogram of the model at every corner, too long for
# CI; the records land in build/records.
model-records: $(MODEL) model/tb_records.sv
	@mkdir -p $(BUILD)/records
	@for corner in $(CORNERS); do \
	    mkdir -p $(BUILD)/records/$$corner && cp model/params/$$corner.svh $(BUILD)/records/$$corner/params.svh; \
	    $(IVERILOG) -I $(BUILD)/records/$$corner -o $(BUILD)/records/$$corner/sim model/tb_records.sv $(MODEL) || exit 1; \
	    vvp -n $(BUILD)/records/$$corner/sim > $(BUILD)/records/$$corner.txt || exit 1; \
	    echo "$$corner: $$(grep -E '^(mean_delay_ns|jitter_ps)' $(BUILD)/records/$$corner.txt | tr '\n' ' ')"; \
	done

model-test:
	python3 -m unittest discover -s tests/scripts -t . -v

test: rtl search-test reset-test model-test
	@grep -q '^unknown_outputs = 0$$' $(BUILD)/tests/reset.log
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

# ---- sign-off ------------------------------------------------------------------------------
signoff: rtl layout pex
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Rewrites the results tables of the README and the datasheet from the last sign-off run.
results:
	python3 scripts/results_table.py build/signoff/jackdaw --into README.md --into doc/datasheet.md

clean:
	rm -rf $(BUILD)
