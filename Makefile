PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test signoff clean

all:
	@echo "no bench is built yet; see signoff/pending"

test:
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "pending rows:"; grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
