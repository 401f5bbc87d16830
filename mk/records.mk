# DESIGN RECORDS
# Longer sweeps, run by hand; their results are written up in doc/ with the command that made them.
RECORD_CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: sampling
sampling: netlists layout
	@mkdir -p build/records
	for corner in $(RECORD_CORNERS); do \
	  signoff sim signoff/sacora.toml sampling --corner $$corner -j 1 | tee build/records/sampling_$$corner.txt; \
	done
	signoff sim signoff/sacora.toml sampling --corner ss_cold --at vdd=1.26 -j 1 | tee build/records/sampling_ss_cold_1v26.txt
	signoff sim signoff/sacora.toml sampling --corner ff_hot --at vdd=1.14 -j 1 | tee build/records/sampling_ff_hot_1v14.txt
	signoff sim signoff/sacora.toml sampling --corner tt --at vdd=1.14 --at temp=105 -j 1 | tee build/records/sampling_tt_1v14_105c.txt

# The convert bench on a ramp moved to 0.3 of a step, away from the CI ramp's half-step points
.PHONY: convert-moved
convert-moved: netlists layout rtl
	@mkdir -p build/records
	set -o pipefail; SACORA_RAMP_OFFSET=0.3 signoff sim signoff/sacora.toml convert --corner tt \
	  --out build/work/convert-moved | tee build/records/convert_moved_tt.txt

# The convert bench at tt with the calibration also run under the sine at 0 and 90 degrees
.PHONY: convert-busy
convert-busy: netlists layout rtl
	@mkdir -p build/records
	set -o pipefail; signoff sim signoff/sacora.toml convert --corner tt -D "busy_phases=0 90" \
	  --out build/work/convert-busy | tee build/records/convert_busy_tt.txt

# MODEL RECORDS
# Each corner's model.params comes from the model bench's own block simulations at that corner. The
# records then run on the model alone, so make -j2 runs two corners at once.
MODEL_RECORDS ?= build/records/model
MODEL_INPUTS := $(NETLISTS) $(LAYOUT_DIR)/sacora_mdac1.extracted.spice $(LAYOUT_DIR)/sacora_ota1.spice \
                $(wildcard benches/*.sp spice/*.sp) signoff/sacora.toml \
                $(filter-out sacora/records.py sacora/linearity.py,$(wildcard sacora/*.py))
RECORD_TOOLS := build/icarus/sacora_model_tb.vvp sacora/records.py sacora/linearity.py sacora/realmodel.py \
                sacora/spectrum.py
LINEARITY_RECORDS := $(foreach corner,$(RECORD_CORNERS),$(foreach noise,on off,\
                       $(MODEL_RECORDS)/$(corner)/linearity_noise_$(noise).txt))
SPECTRUM_RECORDS := $(foreach corner,$(RECORD_CORNERS),$(foreach tone,nyquist low,\
                      $(MODEL_RECORDS)/$(corner)/spectrum_$(tone).txt))

.PHONY: model-params model-linearity model-spectra model-records
model-params: $(RECORD_CORNERS:%=$(MODEL_RECORDS)/%/model.params)
model-linearity: $(LINEARITY_RECORDS)
model-spectra: $(SPECTRUM_RECORDS)
model-records: model-linearity model-spectra

$(MODEL_RECORDS)/%/model.params: $(MODEL_INPUTS) | rtl
	@mkdir -p $(@D)
	set -o pipefail; signoff sim signoff/sacora.toml model --corner $* -j 1 --out $(@D)/bench | tee $(@D)/bench.txt
	cp $(@D)/bench/spec/model/$*/command.log $(@D)/model_bench.txt
	cp $(@D)/bench/spec/model/$*/model.params $@

$(MODEL_RECORDS)/%/linearity_noise_on.txt: $(MODEL_RECORDS)/%/model.params $(RECORD_TOOLS)
	set -o pipefail; $(PYTHON) -m sacora.records linearity $< $(@D)/linearity_noise_on --noise on | tee $@.part
	mv $@.part $@

$(MODEL_RECORDS)/%/linearity_noise_off.txt: $(MODEL_RECORDS)/%/model.params $(RECORD_TOOLS)
	set -o pipefail; $(PYTHON) -m sacora.records linearity $< $(@D)/linearity_noise_off --noise off | tee $@.part
	mv $@.part $@

$(MODEL_RECORDS)/%/spectrum_nyquist.txt: $(MODEL_RECORDS)/%/model.params $(RECORD_TOOLS)
	set -o pipefail; $(PYTHON) -m sacora.records spectrum $< $(@D)/spectrum_nyquist --tone nyquist | tee $@.part
	mv $@.part $@

$(MODEL_RECORDS)/%/spectrum_low.txt: $(MODEL_RECORDS)/%/model.params $(RECORD_TOOLS)
	set -o pipefail; $(PYTHON) -m sacora.records spectrum $< $(@D)/spectrum_low --tone low | tee $@.part
	mv $@.part $@
