PDK_ROOT ?= /opt/pdk
BUILD := build
CONFIG := signoff/basetile.toml
export PDK_ROOT

.PHONY: all tile netlists model test signoff cost crossings mismatch code-step convergence model-linearity noise clean

all: tile

# MAIN JOB
# the whole tile at typical, both ranges
tile: netlists layout
	signoff sim $(CONFIG) system_high system_low system_low_rewake --corner tt -j 3 --out $(BUILD)/tile
	@tclsh scripts/tile_table.tcl $(BUILD)/tile/spec tt

netlists: sequencer-flow

# MODEL
model: $(BUILD)/model/gm_cell.osdi

$(BUILD)/model/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# TESTS
TCL_TESTS := $(wildcard tests/*.test)

test: sequencer-tb sequencer-tb-gates
	tclsh tests/run_all.tcl $(TCL_TESTS)

# SIGN-OFF
signoff: netlists layout model
	signoff run $(CONFIG)
	signoff run signoff/ota.toml

# COST OF THE LAST WHOLE SIGN-OFF
cost:
	tclsh scripts/cost_table.tcl $(shell nproc) basetile $(BUILD)/signoff/basetile ota $(BUILD)/signoff/ota > doc/cost.rst.new
	mv doc/cost.rst.new doc/cost.rst

# RECORDED SWEEPS
# Outside CI. Each writes its figures under build/sweeps and its tables into doc/,
# failures too, and then fails if signoff sim did.
JOBS ?= $(shell nproc)
CROSSING_BENCHES := ota_ac booster_loop cmfb_loop cap_array_ac bias_startup biquad_ac system_high
CROSSING_CORNERS := ss_cold_1v98,ff_hot_1v62,ss_rc_low,ff_rc_high
# the remaining crossings of supply and temperature for each process, Q only
Q_CROSSING_CORNERS := tt_cold_1v62,tt_cold_1v98,tt_hot_1v62,tt_hot_1v98,ss_hot_1v62,ss_hot_1v98,ff_cold_1v62,ff_cold_1v98
MISMATCH_BENCHES := ota_ac booster_loop system_high system_low system_low_rewake

crossings: netlists layout
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
		--out $(BUILD)/sweeps/crossings > $(BUILD)/sweeps_crossings.log 2>&1; status=$$?; \
	signoff sim sweeps/crossings.toml biquad_ac --corner $(Q_CROSSING_CORNERS) --samples 0 -j $(JOBS) \
		--out $(BUILD)/sweeps/crossings_q > $(BUILD)/sweeps_crossings_q.log 2>&1 || status=1; \
	tclsh scripts/sweep_table.tcl $(BUILD)/sweeps/crossings/spec "Crossing figures" > doc/crossing_figures.rst && \
	tclsh scripts/sweep_table.tcl $(BUILD)/sweeps/crossings_q/spec "Q at the crossings of supply and temperature" \
		> doc/crossing_q_figures.rst && \
	exit $$status

mismatch: netlists layout
	signoff sim sweeps/mismatch.toml $(MISMATCH_BENCHES) --corner tt --samples 8 -j $(JOBS) \
		--out $(BUILD)/sweeps/mismatch > $(BUILD)/sweeps_mismatch.log 2>&1; status=$$?; \
	tclsh scripts/sweep_table.tcl $(BUILD)/sweeps/mismatch/spec "Mismatch figures" > doc/mismatch_figures.rst && \
	exit $$status

# The low range's CODE step; its figure is each node's largest CM excursion.
code-step: netlists layout
	signoff sim sweeps/code_step.toml system_low_code --corner tt,slow_cold,fast_hot -j $(JOBS) \
		--out $(BUILD)/sweeps/code_step > $(BUILD)/sweeps_code_step.log 2>&1; status=$$?; \
	grep -H '^code_step_cm_mv' $(BUILD)/sweeps/code_step/spec/system_low_code/*/run.log; \
	exit $$status

# The model's two-tone IM3 against the transistor biquad's at tt, code 16, high range.
model-linearity: netlists layout model
	signoff sim sweeps/model_linearity.toml model twotone_tran --corner tt -j 2 \
		--out $(BUILD)/sweeps/model_linearity > $(BUILD)/sweeps_model_linearity.log 2>&1; status=$$?; \
	tclsh scripts/model_linearity.tcl $(BUILD)/sweeps/model_linearity/spec > $(BUILD)/model_linearity.csv && \
	mv $(BUILD)/model_linearity.csv doc/model_linearity.csv && cat doc/model_linearity.csv && \
	exit $$status

# Noise of the transistor biquad from .noise at the sign-off corners (doc/noise.rst).
noise: netlists layout
	signoff sim sweeps/noise.toml noise --corner tt,slow_cold,fast_hot -j $(JOBS) \
		--out $(BUILD)/sweeps/noise > $(BUILD)/sweeps_noise.log 2>&1; status=$$?; \
	grep -H -E '_(out|in)_nv_per_rthz|_out_uv_rms|dynamic_range_db' $(BUILD)/sweeps/noise/spec/noise/*/command.log; \
	exit $$status

# One tt sample of `make mismatch` rerun at reltol = 1e-4, compared figure by figure with its
# own run. signoff names a sample's folder CORNER_sample_N. The benches rerun side by side, the
# table goes to build/sweeps/convergence.txt, failures too, and then the target fails if a
# rerun or a figure did.
CONVERGENCE_SAMPLE ?= 5
CONVERGENCE_BENCHES ?= system_low system_low_rewake
CONVERGENCE := $(BUILD)/sweeps/convergence
CONVERGENCE_FROM := $(BUILD)/sweeps/mismatch/spec/%/tt_sample_$(CONVERGENCE_SAMPLE)

convergence:
	@rm -rf $(CONVERGENCE) $(CONVERGENCE).txt; mkdir -p $(CONVERGENCE); pids=; \
	for bench in $(CONVERGENCE_BENCHES); do \
		tclsh scripts/rerun.tcl $(CONFIG) $$bench $(subst %,$$bench,$(CONVERGENCE_FROM)) \
			$(CONVERGENCE)/$$bench ".option reltol=1e-4" > $(CONVERGENCE)/$$bench.rerun 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(CONVERGENCE_BENCHES); do \
		echo "$$bench, tt sample $(CONVERGENCE_SAMPLE), deck tolerances against reltol 1e-4"; \
		cat $(CONVERGENCE)/$$bench.rerun; \
		tclsh scripts/convergence.tcl $(subst %,$$bench,$(CONVERGENCE_FROM)) $(CONVERGENCE)/$$bench 2>&1 || status=1; \
		echo; \
	done > $(CONVERGENCE).txt; \
	cat $(CONVERGENCE).txt; \
	exit $$status

clean:
	rm -rf $(BUILD)

-include rtl/sequencer.mk
-include doc/datasheet.mk
-include layout/layout.mk
