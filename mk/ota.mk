# OPAMP RECORDS
OTA_CORNERS := tt ss_cold ss_hot ff_hot
# Slow process at the high supply, fast and typical process at the low supply, both hot
OTA_CROSSED := ss_cold:vdd=1.26 ff_hot:vdd=1.14 tt:vdd=1.14:temp=105

.PHONY: ota-gain ota-settle ota-startup ota-offset ota-crossed

ota-gain: netlists layout
	@mkdir -p build/records
	set -o pipefail; for corner in $(OTA_CORNERS); do \
	  signoff sim signoff/sacora.toml ota_gain --corner $$corner --schematic -j 1 | tee build/records/ota_gain_$$corner.txt || exit 1; \
	done

# Every corner runs even when one misses, and the target fails at the end.
ota-settle ota-startup: ota-%: netlists layout
	@mkdir -p build/records
	set -o pipefail; status=0; for corner in $(OTA_CORNERS); do \
	  signoff sim signoff/sacora.toml $* --corner $$corner --out build/work/ota-$*-$$corner \
	    | tee build/records/$*_$$corner.txt || status=1; \
	done; exit $$status

ota-offset: netlists layout
	@mkdir -p build/records
	set -o pipefail; signoff sim signoff/sacora.toml offset --corner tt --samples 30 -j 2 \
	  --out build/work/ota-offset | tee build/records/offset_tt.txt

ota-crossed: netlists layout
	@mkdir -p build/records
	set -o pipefail; status=0; for point in $(OTA_CROSSED); do \
	  corner=$${point%%:*}; at=$$(echo $${point#*:} | sed 's/^/--at /; s/:/ --at /g'); \
	  name=$$(echo $$point | tr ':=' '--'); \
	  for bench in settle startup; do \
	    signoff sim signoff/sacora.toml $$bench --corner $$corner $$at --out build/work/ota-$$bench-$$name \
	      | tee build/records/$${bench}_$$name.txt || status=1; \
	  done; \
	done; exit $$status
