# DATOR build, tests and benches

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ring bias pfd cp lpf mux pulser
CORNERS := tt ss_cold ff_hot
BUILD := build
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists logic model model-widths logic-bench stimulus test sweep kvco crossings review-runs signoff check clean

all: netlists logic model

netlists: $(NETLISTS)

# xschem needs its folder in HOME, memory undo when several runs start at once, and
# to run beside the project's symbols so that sub-schematics are found
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/*.sch xschem/*.sym
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
		--tcl 'set undo_type memory' -o $(abspath $(BUILD)/xschem) $*.sch >$(abspath $(BUILD)/xschem/$*.log) 2>&1
	@grep -Eq '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* misses a symbol"; exit 1; }

logic: $(BUILD)/lapctl.vvp

$(BUILD)/lapctl.vvp: rtl/lapctl.sv netlist/lapctl_cosim.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s lapctl_cosim -o $@ $^

# real-number model around the lap controller, and its transfer sweep
MODEL_SOURCES := rtl/lapctl.sv model/dator.sv
MODEL_DIR ?= $(BUILD)/model

model: $(BUILD)/model/sweep.vvp

$(BUILD)/model/sweep.vvp: $(MODEL_SOURCES) model/sweep.sv
	@mkdir -p $(BUILD)/model
	iverilog -g2012 -Wall -s dator_sweep -o $@ $^

# width against code from a parameter file, for the datasheet's curves
model-widths:
	@test -n "$(PARAMS)" || { echo "model-widths needs PARAMS=parameter file"; exit 1; }
	$(PYTHON) tools/model.py $(PARAMS) --out $(MODEL_DIR)

# self-checking lap controller bench around the model, figures failures and unknown_outputs
LOGIC_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/logic)
LOGIC_PARAMS ?= tests/cases/model_unequal.txt

logic-bench:
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -s lapctl_tb -o $(LOGIC_DIR)/lapctl_tb.vvp $(MODEL_SOURCES) tests/logic/lapctl_tb.sv
	vvp -n $(LOGIC_DIR)/lapctl_tb.vvp +params=$(LOGIC_PARAMS)

stimulus:
	$(PYTHON) benches/stimulus.py

# lap controller through the stock ORFS flow on one core, and its figures
# setup_slack_ns, hold_slack_ns and route_violations
.PHONY: flow flow-bench

FLOW_OUT ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/flow)

flow:
	flow/run.sh $(BUILD)/flow

flow-bench:
	@flow/run.sh $(FLOW_OUT) >&2
	@$(PYTHON) tools/flowreport.py $(FLOW_OUT)

test: all
	$(PYTHON) -m pytest -q tests

# typical transfer sweep, width against code
sweep: all layout
	signoff sim signoff/dator.toml sweep --corner tt

# vctrl sweep of ring and bias at each corner
kvco: all layout
	for corner in $(CORNERS); do signoff sim signoff/dator.toml kvco --corner $$corner || exit 1; done

# drawn core: LVS netlists without the wire estimates that the layout replaces,
# the Magic script that draws ring and bias, and the picture of the result
.PHONY: layout lvs-netlists core-png schematic-png

LVS_CELLS := ring bias
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

lvs-netlists: $(LVS_CELLS:%=$(BUILD)/lvs/%.spice)

$(BUILD)/lvs/%.spice: xschem/%.sch xschem/*.sch xschem/*.sym
	@mkdir -p $(BUILD)/lvs $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
		--tcl 'set undo_type memory; set lvs_ignore 1' -o $(abspath $(BUILD)/lvs) $*.sch >$(abspath $(BUILD)/lvs/$*.log) 2>&1
	@grep -Eq '^\.subckt $* ' $@ || { echo "LVS netlist of $* has no .subckt $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "LVS netlist of $* misses a symbol"; exit 1; }

layout: lvs-netlists $(BUILD)/layout/ring.gds $(BUILD)/layout/bias.gds

# Magic exits with 0 after a Tcl error, so the log must show the script's last step
$(BUILD)/layout/ring.gds $(BUILD)/layout/bias.gds &: layout/core.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/ring.gds $(BUILD)/layout/bias.gds
	LAYOUT_DIR=$(abspath $(BUILD)/layout) magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl \
		</dev/null >$(BUILD)/layout/magic.log 2>&1
	@grep -q '^core: done' $(BUILD)/layout/magic.log || { grep -i error $(BUILD)/layout/magic.log; exit 1; }

core-png: layout
	klayout -zz -r layout/png.py -rd gds_dir=$(BUILD)/layout -rd png=doc/img/core.png

# pictures of the ring stage and bias schematics, drawn by xschem under xvfb-run
schematic-png:
	PDK_ROOT=$(PDK_ROOT) tools/schematic_png.sh

# ring and bias sweep and the loop bench at the crossed corners, outside CI
CROSSINGS := ss_hot_low ss_cold_high ff_cold_low ff_hot_low tt_passive_wcs tt_passive_bcs
CROSSINGS_OUT ?= $(BUILD)/crossings

crossings: all layout
	for corner in $(CROSSINGS); do \
		for bench in kvco loop; do \
			signoff sim benches/crossings.toml $$bench --corner $$corner --out $(CROSSINGS_OUT)/$$bench-$$corner || exit 1; \
		done; \
	done

# every configuration in signoff/, whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# transistor runs of the design review at tt: en falling mid-pulse, a 2 ns en pulse while locked
review-runs: all layout
	signoff sim signoff/dator.toml endrop --corner tt
	signoff sim signoff/dator.toml enpulse --corner tt

SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

# Run the configurations side by side, because the drawn core's short run then hides in the long one
signoff: all layout
	@$(MAKE) --no-print-directory -j$(words $(CONFIGS)) --output-sync=target $(SIGNOFF_RUNS)

# Two runs a core, so that all sixteen long runs of the rows start together, and the
# mismatch samples of the dnl bench, the longest chains, do not wait for a free core
SIGNOFF_JOBS ?= $(shell echo $$(( 2 * $$(nproc) )))

signoff-%:
	signoff run -j $(SIGNOFF_JOBS) signoff/$*.toml

# build, unit tests, sign-off, then what is still open
check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
