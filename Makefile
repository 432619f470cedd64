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

signoff: all
	@status=0; \
	for configuration in $(CI_CONFIGURATIONS); do \
		signoff run $$configuration || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

check: test signoff

clean:
	rm -rf $(BUILD)

.PHONY: all test signoff check clean
