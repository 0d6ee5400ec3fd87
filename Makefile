SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
PYTHON ?= python3
JOBS ?= 1

.PHONY: all deps layout layout-plot ramp logic-bench test check crossings linearity flow gate-level driver-timing power-blocks rc-check clean

all: build/encoder.vvp layout

build/encoder.vvp: rtl/encoder.sv rtl/encoder_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# LAYOUT
# One Magic script a cell, run in build/layout so that the top cell finds its leaves there.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
LEAF_CELLS := $(filter-out ota,$(LAYOUT_CELLS))

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null >$*.log 2>&1 || { tail -n 20 $*.log; exit 1; }
	@test -s $@ || { echo "error: $< wrote no $@"; exit 1; }

build/layout/ota.gds: $(LEAF_CELLS:%=build/layout/%.gds)

layout-plot: build/layout/ota.gds
	$(PYTHON) layout/plot.py $< doc/ota_layout.png

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

deps: build/.deps

# MAIN JOB
# The ramp at the typical corner, then the residue against the input.
ramp: build/encoder.vvp layout build/.deps
	signoff sim signoff/arnstage.toml ramp --corner tt
	$(PYTHON) -m arnstage.plot build/signoff/arnstage.sim.ramp/spec/ramp/tt/ramp.dat doc/ramp_tt.png

# LOGIC
# The encoder's self-checking bench around the model, then its reset test. Both are compiled on every
# call, so that a patched encoder is never run from an older build.
LOGIC_DIR = $(or $(SIGNOFF_DIR),build/logic)

define run_logic
	vvp -n $(LOGIC_DIR)/$(1).vvp >$(LOGIC_DIR)/$(1).log 2>&1; status=$$?; cat $(LOGIC_DIR)/$(1).log; \
	  test $$status -eq 0 || { echo "error: $(1) exited with $$status" >&2; exit 1; }
	@test "$$(grep -cx '$(2) = [0-9][0-9]*' $(LOGIC_DIR)/$(1).log)" -eq 1 || \
	  { echo "error: $(1) printed no single $(2) figure" >&2; exit 1; }
endef

logic-bench:
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -s encoder_tb -o $(LOGIC_DIR)/encoder_tb.vvp \
	  rtl/encoder.sv model/arnstage_model.sv benches/logic/encoder_tb.sv
	iverilog -g2012 -Wall -s encoder_reset_tb -o $(LOGIC_DIR)/encoder_reset_tb.vvp \
	  rtl/encoder.sv benches/logic/encoder_reset_tb.sv
	$(call run_logic,encoder_tb,failures)
	$(call run_logic,encoder_reset_tb,unknowns)

# TESTS
test: build/.deps
	$(PYTHON) -m pytest -q tests

check: test build/encoder.vvp layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# CROSSINGS
# Outside CI: each block's shortest bench at the two crossed corners, one run at a time.
# RAMP=1 adds the ramp at ss_cold and ff_hot with the input common mode at 0.75 and 0.85 V,
# about an hour and a half more.
crossings: build/encoder.vvp layout
	$(PYTHON) -m arnstage.crossings --jobs $(JOBS) $(if $(filter 1,$(RAMP)),--ramp)

# LINEARITY
# Outside CI: the model bench at each corner (MODEL_CORNERS=tt,ss_hot for fewer), then long
# records on the model with the fitted parameters, written to doc/linearity.rst and two plots.
linearity: build/encoder.vvp layout build/.deps
	$(PYTHON) -m arnstage.linearity --jobs $(JOBS) $(if $(MODEL_CORNERS),--corners $(MODEL_CORNERS))

# FLOW
# The encoder through the stock OpenROAD flow, then the slack and violations of the routed block
flow:
	flow/run.sh

# Outside CI: the routed netlist of make flow in Icarus with SDF at each Liberty corner, and a decision
# edge swept across clk at every code step (FLOW_WORK names another flow folder)
FLOW_WORK ?= build/flow

gate-level:
	flow/gate_level.sh $(FLOW_WORK)

# Outside CI: the drivers' delays and loads that flow/encoder.sdc takes, from the whole stage at each
# slow corner (DRIVER_CORNERS=ss_cold for one). The SDC takes the worst of them.
# The deck is no sign-off bench, so it runs from a configuration that adds it to the stage's own.
DRIVER_TIMING := build/driver_timing
DRIVER_CORNERS ?= ss_hot ss_cold

driver-timing: build/encoder.vvp layout
	@mkdir -p $(DRIVER_TIMING)
	printf 'include = "signoff/arnstage.toml"\n\n[[bench]]\nname = "driver_timing"\ndeck = "flow/driver_timing.sp"\n' \
	  >$(DRIVER_TIMING)/arnstage.toml
	@for corner in $(DRIVER_CORNERS); do \
	  echo "== driver timing at $$corner"; \
	  signoff sim $(DRIVER_TIMING)/arnstage.toml driver_timing --corner $$corner \
	    --out $(DRIVER_TIMING)/$$corner -j 1 || exit 1; \
	done

# Outside CI: the power deck with each block on its own ammeter, at tt
power-blocks: build/encoder.vvp layout
	$(PYTHON) -m arnstage.power_blocks

# Outside CI: the drawn OTA's loop bench on the top cell extracted with wire resistance and with
# capacitance only, at tt and ff_hot, written to doc/rc_check.rst. Rerun it after every change to a
# layout script, because CI extracts capacitance only.
rc-check: layout
	$(PYTHON) -m arnstage.rc_check

clean:
	rm -rf build
