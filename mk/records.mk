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
