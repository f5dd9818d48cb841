PYTHON ?= python3
SIGNOFF ?= signoff
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

all: encoder flow circuits/core.sp layout

# LOGIC
encoder: build/encoder.sp

build/encoder.sp: rtl/encoder.sv scripts/encoder.ys scripts/netlist_spice.py
	mkdir -p build
	yosys -q -l build/encoder.log -s scripts/encoder.ys

# ENCODER LAYOUT
# The stock flow runs in build/flow. It is started afresh on every change, because its rules
# do not rerun a stage whose settings alone have changed.
FLOW_RESULTS := build/flow/results/ihp-sg13g2/encoder/base
flow: $(FLOW_RESULTS)/6_final.v

$(FLOW_RESULTS)/6_final.v: rtl/encoder.sv $(wildcard flow/*)
	rm -rf build/flow
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/build/flow finish > build/flow.log 2>&1 || \
	  { echo "flow failed; see build/flow.log" >&2; exit 1; }

# CORE NETLIST
circuits/core.sp: circuits/core.py
	$(PYTHON) circuits/core.py

# LAYOUT
# Magic draws the core from the kit's generators, and EXTBlock is added to its GDS afterwards,
# because Magic leaves it out. The script failed if its log lacks the core's size or names a
# device of the schematic that it did not place.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/core.gds

build/layout/core.gds: $(wildcard layout/*.tcl) circuits/comparator.sp scripts/extblock.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1
	@if grep -q '^NOT PLACED' build/layout/magic.log || ! grep -q '^CORE ' build/layout/magic.log; then \
	  echo "layout/core.tcl failed; see build/layout/magic.log" >&2; rm -f $@; exit 1; fi
	$(PYTHON) scripts/extblock.py $@ $@

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

typical: all
	$(SIGNOFF) sim signoff/lapseflash.toml ramp --corner tt --at narrow=1 --at fclk_mhz=250

signoff: all
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

check: test rules signoff

# LAYOUT RULES
# LU.b and the wide-metal spacing rules, which the kit's deck does not check.
rules: build/layout/core.gds
	$(PYTHON) scripts/layout_rules.py build/layout/core.gds

# DATASHEET PLOTS
# From the records of the last signoff run of lapseflash.toml; RUN names that run on each plot.
plots:
	$(PYTHON) scripts/plots.py build/signoff/lapseflash doc --run "$(RUN)"

# BLOCK SWEEPS OUTSIDE SIGN-OFF
# Each runs one block bench at its corners and leaves the log in build/BENCH/CORNER.
preamp_CORNERS := tt ss_cold ss_hot ff_hot
regeneration_CORNERS := ss_hot tt ss_cold ff_hot
bias_CORNERS := tt ss_cold ss_hot ff_hot
clkgate_CORNERS := tt ss_hot
ladder_CORNERS := tt ss_cold ss_hot ff_hot
SWEEPS := preamp regeneration bias clkgate ladder
.PHONY: all encoder flow layout test typical signoff check rules plots clean crossings $(SWEEPS)
ladder crossings: circuits/core.sp

$(SWEEPS):
	@for corner in $($@_CORNERS); do \
	  mkdir -p build/$@/$$corner && cp $(SPICEINIT) build/$@/$$corner/ && \
	  $(PYTHON) scripts/corner.py $$corner > build/$@/$$corner/corner.inc && \
	  (cd build/$@/$$corner && ngspice -b $(CURDIR)/benches/$@.sp > $@.log 2>&1) || exit 1; \
	  echo "build/$@/$$corner/$@.log"; \
	done

# CROSSINGS OUTSIDE CI
# The shortest bench of every block at every crossing that scripts/corner.py lists, two runs at
# a time, longest first. Logs go to build/crossings/BENCH/CROSSING, one folder a run, because
# the comparator's two benches would otherwise share theirs.
CROSSING_BENCHES := ladder clkgate regeneration bias preamp

crossings:
	@set -e; rm -rf build/crossings; \
	crossings=$$($(PYTHON) scripts/corner.py --crossings); \
	for bench in $(CROSSING_BENCHES); do \
	  for crossing in $$crossings; do \
	    mkdir -p build/crossings/$$bench/$$crossing; \
	    cp $(SPICEINIT) build/crossings/$$bench/$$crossing/; \
	    $(PYTHON) scripts/corner.py $$crossing > build/crossings/$$bench/$$crossing/corner.inc; \
	  done; \
	done; \
	for bench in $(CROSSING_BENCHES); do \
	  for crossing in $$crossings; do echo $$bench $$crossing; done; \
	done | xargs -n 2 -P 2 sh -c 'folder=build/crossings/$$0/$$1; \
	  (cd $$folder && ngspice -b $(CURDIR)/benches/$$0.sp > $$0.log 2>&1) || \
	  { echo "$$folder/$$0.log: ngspice failed" >&2; exit 1; }; \
	  echo $$folder/$$0.log'

clean:
	rm -rf build
