PYTHON ?= python3
SIGNOFF ?= signoff
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
PREAMP_CORNERS := tt ss_cold ss_hot
CLKGATE_CORNERS := tt ss_hot

.PHONY: all encoder test typical signoff check preamp clkgate clean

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
	$(SIGNOFF) sim signoff/lapseflash.toml ramp --corner tt

signoff: all
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

check: all
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# BLOCK SWEEPS OUTSIDE SIGN-OFF
preamp:
	@for corner in $(PREAMP_CORNERS); do \
	  mkdir -p build/preamp/$$corner && cp $(SPICEINIT) build/preamp/$$corner/ && \
	  $(PYTHON) scripts/corner.py $$corner > build/preamp/$$corner/corner.inc && \
	  (cd build/preamp/$$corner && ngspice -b $(CURDIR)/benches/preamp.sp > preamp.log 2>&1) || exit 1; \
	  echo "build/preamp/$$corner/preamp.log"; \
	done

clkgate:
	@for corner in $(CLKGATE_CORNERS); do \
	  mkdir -p build/clkgate/$$corner && cp $(SPICEINIT) build/clkgate/$$corner/ && \
	  $(PYTHON) scripts/corner.py $$corner > build/clkgate/$$corner/corner.inc && \
	  (cd build/clkgate/$$corner && ngspice -b $(CURDIR)/benches/clkgate.sp > clkgate.log 2>&1) || exit 1; \
	  echo "build/clkgate/$$corner/clkgate.log"; \
	done

clean:
	rm -rf build
