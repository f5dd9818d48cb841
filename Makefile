PYTHON ?= python3
SIGNOFF ?= signoff
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

all: encoder circuits/core.sp

# LOGIC
encoder: build/encoder.sp

build/encoder.sp: rtl/encoder.sv scripts/encoder.ys scripts/netlist_spice.py
	mkdir -p build
	yosys -q -l build/encoder.log -s scripts/encoder.ys

# CORE NETLIST
circuits/core.sp: circuits/core.py
	$(PYTHON) circuits/core.py

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

typical: all
	$(SIGNOFF) sim signoff/lapseflash.toml ramp --corner tt --at narrow=1 --at fclk_mhz=250

signoff: all
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

check: test signoff

# LAYOUT RULES
rules:
	$(PYTHON) scripts/layout_rules.py build/layout/core.gds

# BLOCK SWEEPS OUTSIDE SIGN-OFF
# Each runs one block bench at its corners and leaves the log in build/BENCH/CORNER.
preamp_CORNERS := tt ss_cold ss_hot
regeneration_CORNERS := ss_hot tt
bias_CORNERS := tt ss_cold ss_hot ff_hot
clkgate_CORNERS := tt ss_hot
ladder_CORNERS := tt ss_cold ss_hot ff_hot
SWEEPS := preamp regeneration bias clkgate ladder
.PHONY: all encoder test typical signoff check rules clean $(SWEEPS)

$(SWEEPS):
	@for corner in $($@_CORNERS); do \
	  mkdir -p build/$@/$$corner && cp $(SPICEINIT) build/$@/$$corner/ && \
	  $(PYTHON) scripts/corner.py $$corner > build/$@/$$corner/corner.inc && \
	  (cd build/$@/$$corner && ngspice -b $(CURDIR)/benches/$@.sp > $@.log 2>&1) || exit 1; \
	  echo "build/$@/$$corner/$@.log"; \
	done

clean:
	rm -rf build
