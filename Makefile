PYTHON ?= python3
BUILD := build
SOURCES := $(wildcard timpa/*.py timpa/*/*.py)
CI_CONFIGURATIONS := signoff/primitives.toml

all: $(BUILD)/primitives/.built

$(BUILD)/primitives/.built: designs/primitives/instances.py $(SOURCES)
	rm -rf $(BUILD)/primitives
	$(PYTHON) designs/primitives/instances.py $(BUILD)/primitives
	touch $@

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

check: test guard signoff wiring mismatch

clean:
	rm -rf $(BUILD)

.PHONY: all test guard signoff wiring mismatch check clean
