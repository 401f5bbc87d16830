# OPAMP GAIN RECORD
OTA_CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: ota-gain
ota-gain: netlists
	@mkdir -p build/records
	set -o pipefail; for corner in $(OTA_CORNERS); do \
	  signoff sim signoff/sacora.toml ota_gain --corner $$corner -j 1 | tee build/records/ota_gain_$$corner.txt || exit 1; \
	done
