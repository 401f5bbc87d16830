# DESIGN RECORDS
# Longer sweeps, run by hand; their results are written up in doc/ with the command that made them.
RECORD_CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: sampling
sampling: netlists
	@mkdir -p build/records
	for corner in $(RECORD_CORNERS); do \
	  signoff sim signoff/sacora.toml sampling --corner $$corner -j 1 | tee build/records/sampling_$$corner.txt; \
	done
