SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
PYTHON ?= python3

.PHONY: all deps ramp test check clean

all: build/encoder.vvp

build/encoder.vvp: rtl/encoder.sv rtl/encoder_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

deps: build/.deps

# MAIN JOB
# The ramp at the typical corner, then the residue against the input.
ramp: build/encoder.vvp build/.deps
	signoff sim signoff/arnstage.toml ramp --corner tt
	$(PYTHON) -m arnstage.plot build/signoff/arnstage.sim.ramp/spec/ramp/tt/ramp.dat doc/ramp_tt.png

# TESTS
test: build/.deps
	$(PYTHON) -m pytest -q tests

check: test build/encoder.vvp
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
