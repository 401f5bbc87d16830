# LOGIC FLOW
# The flow bench by hand, in a folder of its own so that signoff's build folder is left alone
.PHONY: flow
flow: setup
	@rm -rf build/work/flow && mkdir -p build
	set -o pipefail; signoff sim signoff/sacora.toml flow --out build/work/flow | tee build/flow.txt
