SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists rtl layout layout-plot test convert clean

all: netlists rtl layout

# SET-UP
# Python packages for the measurements and tests; the EDA tools and the PDK come with the machine image.
setup:
	@mkdir -p $(HOME)/.xschem
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib
	@for tool in ngspice iverilog xschem magic signoff; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not on PATH"; exit 1; }; \
	done

# SCHEMATICS
netlists: $(NETLISTS)

$(NETLISTS): | setup

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# LAYOUT
# Magic runs in a folder of its own, because it reloads any .mag that it finds in the current one.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout

layout: $(LAYOUT_DIR)/sacora_mdac1.gds $(LAYOUT_DIR)/sacora_mdac1.spice $(LAYOUT_DIR)/sacora_mdac1.extracted.spice \
        $(LAYOUT_DIR)/sacora_ota1.spice

$(LAYOUT_DIR)/sacora_mdac1.gds: $(wildcard layout/*.tcl) | setup
	@rm -rf $(LAYOUT_DIR)/magic && mkdir -p $(LAYOUT_DIR)/magic
	cd $(LAYOUT_DIR)/magic && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/write_gds.tcl < /dev/null
	mv $(LAYOUT_DIR)/magic/sacora_mdac1.gds $@

# The picture in doc/ is generated from the GDS and committed with this rule.
layout-plot: $(LAYOUT_DIR)/sacora_mdac1.gds
	$(PYTHON) layout/plot.py $< sacora_mdac1 doc/sacora_mdac1.png

# The schematic that LVS compares holds the MDAC with OTA1 and CMFB1 as plain subcircuits.
$(LAYOUT_DIR)/sacora_mdac1.spice: spice/sacora_mdac1.sp $(LAYOUT_DIR)/sacora_ota1.spice
	cat $^ > $@

# OTA1 and CMFB1 alone as plain subcircuits, also for decks where no copy of the MDAC may appear
$(LAYOUT_DIR)/sacora_ota1.spice: build/xschem/sacora_ota1.spice build/xschem/sacora_cmfb1.spice
	@mkdir -p $(@D)
	for cell in sacora_ota1 sacora_cmfb1; do \
	  sed -n 's/^\*\*\.subckt /.subckt /p; s/^\*\*\.ends/.ends/p; /^[xX]/p' build/xschem/$$cell.spice; done > $@

# Magic extracts each finger as a transistor of its own. The benches simulate the extraction with the
# fingers joined again, as the kit's own LVS extraction gives them, which takes a quarter off convert's CPU
# time (doc/layout.rst).
$(LAYOUT_DIR)/sacora_mdac1.extracted.spice: $(LAYOUT_DIR)/sacora_mdac1.gds $(LAYOUT_DIR)/sacora_mdac1.spice sacora/merge.py
	signoff extract signoff/sacora_mdac1.toml sacora_mdac1
	$(PYTHON) -m sacora.merge build/extracted/sacora_mdac1.spice $@

# LOGIC
rtl: build/icarus/sacora_cosim.vvp build/icarus/sacora_model_tb.vvp

build/icarus/sacora_cosim.vvp: rtl/sacora_cal.sv benches/sacora_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/icarus/sacora_model_tb.vvp: rtl/sacora_cal.sv $(wildcard model/*.sv) benches/sacora_model_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The self-checking bench around the model and the reset test, by hand
.PHONY: logic
logic: setup
	signoff sim signoff/sacora.toml logic
	signoff sim signoff/sacora.toml reset

# TESTS
test: setup all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/sacora_mdac1.toml
	signoff run signoff/sacora.toml
	@echo "--- signoff/pending"; cat signoff/pending

# MAIN JOB
# signoff keeps the bench's own output in its log until the run ends, so the log is followed here to show
# the simulated cycle while ngspice runs.
CONVERT_OUT := build/convert
CONVERT_LOG := $(CONVERT_OUT)/spec/convert/tt/command.log

convert: setup all
	@rm -rf $(CONVERT_OUT)
	@signoff sim signoff/sacora.toml convert --corner tt --out $(CONVERT_OUT) > build/convert.txt 2>&1 & run=$$!; \
	  tail -n +1 -F --pid=$$run $(CONVERT_LOG) 2>/dev/null | grep --line-buffered '^convert: cycle' & \
	  wait $$run; status=$$?; sleep 1; cat build/convert.txt; exit $$status

clean:
	rm -rf build

-include mk/*.mk
