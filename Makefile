# ==========================================================================================
# Makefile  build, tests and sign-off of jackdaw-edge
# ==========================================================================================

BUILD    := build
IVERILOG := iverilog -g2012
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL      := rtl/jd_search.sv

.PHONY: results all rtl layout pex wires wires-check layout-picture trigger sim curves threshold-curve energy-pileup block-tables test reset-test search-test logic-test model-params model-records model-test signoff clean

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

$(BUILD)/pex/jd_core.spice: $(BUILD)/gds/jd_core.gds spice/jd_core.spice spice/jd_pa.spice spice/jd_parep.spice spice/jd_gs.spice spice/jd_cmp.spice spice/jd_decap.spice spice/jd_decap_mim.spice scripts/merge_fingers.py
	@mkdir -p $(@D)
	signoff extract signoff/jd_core.toml jd_core --out $(BUILD)/signoff/extract --to $(BUILD)/extracted
	python3 scripts/merge_fingers.py $(BUILD)/extracted/jd_core.spice $@

# The block schematics' wire loads in spice/wires, committed with their generator, are
# rewritten here from the extraction, and checked against it as part of make test.
wires: $(BUILD)/pex/jd_core.spice
	python3 scripts/core_wires.py $<

wires-check: $(BUILD)/pex/jd_core.spice
	python3 scripts/core_wires.py --check $<

# The committed picture doc/jd_core_layout.png is generated here.
layout-picture: $(BUILD)/gds/jd_core.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/jd_core_layout.png

# ---- main job: the channel at typical, one pe ------------------------------------------------
trigger: rtl layout pex
	signoff sim signoff/jackdaw.toml trigger --corner tt

# ---- one bench at one corner ----------------------------------------------------------------
CORNER ?= tt

ifneq ($(filter sim,$(MAKECMDGOALS)),)
ifeq ($(strip $(BENCH)),)
$(error usage: make sim BENCH=name [CORNER=tt|ss_cold|ss_hot|ff_cold])
endif
endif

sim: rtl layout pex
	signoff sim signoff/jackdaw.toml $(BENCH) --corner $(CORNER)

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
	    signoff sim signoff/jackdaw.toml model --corner $$corner --out $(BUILD)/fit/$$corner || exit 1; \
	    cp $(BUILD)/fit/$$corner/spec/model/$$corner/params.svh model/params/$$corner.svh; \
	done

# The search logic around the committed parameters, a quick check while editing the RTL;
# the sign-off's logic bench fits its own at each corner.
logic-test: $(MODEL) model/tb_logic.sv $(RTL) $(wildcard model/params/*.svh)
	@for corner in $(CORNERS); do \
	    mkdir -p $(BUILD)/tests/logic/$$corner && cp model/params/$$corner.svh $(BUILD)/tests/logic/$$corner/params.svh; \
	    $(IVERILOG) -I $(BUILD)/tests/logic/$$corner -o $(BUILD)/tests/logic/$$corner/sim model/tb_logic.sv $(RTL) $(MODEL) || exit 1; \
	    vvp -n $(BUILD)/tests/logic/$$corner/sim +corner=$$corner > $(BUILD)/tests/logic/$$corner.log || exit 1; \
	    grep -v 'finish called' $(BUILD)/tests/logic/$$corner.log; \
	    grep -q '^failures = 0$$' $(BUILD)/tests/logic/$$corner.log || exit 1; \
	done

# S-curve, pulse-height sweep, jitter histogram, recovery and energy spectrum of the model at
# every corner, too long for CI. Each corner is fitted afresh from its block runs; the records
# land in build/records. Run with -j4 to take the corners side by side. MODEL_CONFIG names
# the configuration whose model bench fits them.
RECORDS      := $(CORNERS:%=$(BUILD)/records/%.txt)
MODEL_CONFIG ?= signoff/jackdaw.toml

model-records: $(RECORDS)
	@for corner in $(CORNERS); do \
	    echo "$$corner: $$(grep -E '^(mean_delay_ns|jitter_ps|photopeak_etot_ns)' $(BUILD)/records/$$corner.txt | tr '\n' ' ')"; \
	done

$(BUILD)/records/%.txt: $(MODEL) model/tb_records.sv model/fit.py $(wildcard benches/model_*.sp) | rtl layout pex
	@mkdir -p $(BUILD)/records/$*
	signoff sim $(MODEL_CONFIG) model --corner $* --out $(BUILD)/records/fit_$* > $(BUILD)/records/fit_$*.log
	cp $(BUILD)/records/fit_$*/spec/model/$*/params.svh $(BUILD)/records/$*/params.svh
	$(IVERILOG) -I $(BUILD)/records/$* -o $(BUILD)/records/$*/sim model/tb_records.sv $(MODEL)
	vvp -n $(BUILD)/records/$*/sim > $@.part && mv $@.part $@

model-test:
	python3 -m unittest discover -s tests/scripts -t . -v

test: rtl search-test reset-test model-test wires-check
	@grep -q '^unknown_outputs = 0$$' $(BUILD)/tests/reset.log
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

# ---- sign-off ------------------------------------------------------------------------------
signoff: rtl layout pex
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Rewrites the results tables of the README and the datasheet from the last sign-off run.
results:
	python3 scripts/results_table.py build/signoff/jackdaw --into README.md --into doc/datasheet.md

# ---- datasheet curves and block tables ------------------------------------------------------
# The PNGs in doc/curves are generated here from the last sign-off run, the model records and
# the threshold curve runs, and need matplotlib.
SIGNOFF_CURVES := pa_pulse zin loop_preamp delay recovery etot records

curves:
	python3 scripts/curves.py $(BUILD)/signoff/jackdaw --records $(BUILD)/records --out doc/curves \
	    $(foreach curve,$(SIGNOFF_CURVES),--only $(curve))
	python3 scripts/curves.py $(BUILD)/threshold_curve --only threshold --out doc/curves

# The threshold against OFS at offsets 2 to 30 for the datasheet, too long for CI. signoff sim
# exits non-zero here when a row misses (step_typical, a tt row, is held at every corner, and
# pulse_threshold_20 misses at ss_hot), so each corner must have written its curve instead.
threshold-curve: rtl layout pex
	-signoff sim signoff/jackdaw.toml threshold --corner $$(echo $(CORNERS) | tr ' ' ,) --at curve=1 -j 4 \
	    --out $(BUILD)/threshold_curve
	@for corner in $(CORNERS); do \
	    test -s $(BUILD)/threshold_curve/spec/threshold/$${corner}_curve_1.0/threshold_curve.txt || \
	        { echo "threshold-curve: no curve at $$corner" >&2; exit 1; }; \
	done

# A second 1000 pe event 400 ns after the first, during its ETOT, once at tt. signoff's exit
# status is ignored because the run prints none of the rows' figures; the edges are checked.
energy-pileup: rtl layout pex
	-signoff sim signoff/jackdaw.toml energy --corner tt --at pileup=4e-7 --out $(BUILD)/energy_pileup
	@log=$$(ls $(BUILD)/energy_pileup/spec/energy/*/run.log | head -1); \
	    grep -E '^pileup_' $$log || { echo "energy-pileup: no ETOT edges" >&2; exit 1; }

BLOCK_BENCHES := blk_pa blk_gs blk_cmp blk_dac blk_zin blk_bias

# Each block bench at every corner, three runs at a time, then the tables of the datasheet.
block-tables:
	@for bench in $(BLOCK_BENCHES); do \
	    signoff sim signoff/jackdaw.toml $$bench --corner $$(echo $(CORNERS) | tr ' ' ,) -j 3 \
	        --out $(BUILD)/blocks/$$bench || exit 1; \
	done
	python3 scripts/block_tables.py $(BUILD)/blocks --into doc/datasheet.md \
	    --commit "$$(git describe --always --dirty)"

clean:
	rm -rf $(BUILD)
