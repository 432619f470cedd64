PYTHON ?= python3
BUILD := build
SOURCES := $(wildcard timpa/*.py timpa/*/*.py)
CI_CONFIGURATIONS := signoff/primitives.toml signoff/linamp.toml

all: $(BUILD)/primitives/.built $(BUILD)/linamp/linamp.spice

$(BUILD)/primitives/.built: designs/primitives/instances.py $(SOURCES)
	rm -rf $(BUILD)/primitives
	$(PYTHON) designs/primitives/instances.py $(BUILD)/primitives
	touch $@

$(BUILD)/linamp/linamp.spice: designs/linamp/netlist.py $(SOURCES)
	$(PYTHON) designs/linamp/netlist.py $(BUILD)/linamp

test:
	$(PYTHON) -m pytest -q

guard: all
	$(PYTHON) -m timpa.checks.guard designs/guarded.toml

signoff: all
	@status=0; \
	for configuration in $(CI_CONFIGURATIONS); do \
		signoff run $$configuration || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# the power arrays' wiring, from the networks that signoff extracted
wiring: signoff
	$(PYTHON) designs/primitives/wiring.py $(BUILD)/signoff/primitives/netlists

# the pairs' offsets over the mismatch samples of the sign-off, against A_VT by hand
mismatch: signoff
	$(PYTHON) -m timpa.checks.mismatch benches/primitives/pair.sp $(BUILD)/signoff/primitives/spec/pair $(BUILD)/primitives

# one rppd and one cap_cmim array's sections at tt and 27 C, against the sheet and area figures by hand
passives: signoff
	$(PYTHON) -m timpa.checks.passives benches/primitives/rppd.sp $(BUILD)/signoff/primitives/spec/rppd $(BUILD)/primitives rppd_1to4
	$(PYTHON) -m timpa.checks.passives benches/primitives/cmim.sp $(BUILD)/signoff/primitives/spec/cmim $(BUILD)/primitives cmim_1to2

# the device and output-stage characterisation, and the loop model over rows 1 and 2; each writes a document
# under doc/ that is committed
characterise:
	$(PYTHON) benches/devices/characterise.py
	$(PYTHON) benches/devices/stack.py

grid:
	$(PYTHON) -m timpa.analysis.grid designs/linamp/loop.toml doc/output_stage.csv doc/loop_grid.rst

# the hand analysis against ngspice at every condition of rows 1 and 2 on the linamp schematic, about 40
# core-minutes
hand: $(BUILD)/linamp/linamp.spice
	$(PYTHON) -m timpa.analysis.schematic $(BUILD)/linamp/linamp.spice $(BUILD)/hand doc/loop_schematic.rst

# the crossover current's error budget by matched group, 30 samples each at tt, 27 C, about 90 core-minutes
budget: $(BUILD)/linamp/linamp.spice
	$(PYTHON) -m timpa.analysis.budget $(BUILD)/linamp/linamp.spice $(BUILD)/budget doc/linamp_budget.rst

# the datasheet's plots: the loop at tt and the offset samples of the last full-form sign-off
plots: $(BUILD)/linamp/linamp.spice
	$(PYTHON) benches/linamp/plots.py loop $(BUILD)/linamp/linamp.spice doc/linamp_loop_tt.png
	$(PYTHON) benches/linamp/plots.py offset $(BUILD)/signoff/linamp_full/spec doc/linamp_offset.png

# the device sizes of the linamp datasheet
sizes:
	$(PYTHON) designs/linamp/netlist.py $(BUILD)/linamp --sizes doc/linamp_sizes.rst

check: test guard signoff wiring mismatch passives

clean:
	rm -rf $(BUILD)

.PHONY: all test guard signoff wiring mismatch passives characterise grid hand budget plots sizes check clean
