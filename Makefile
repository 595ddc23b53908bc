PYTHON ?= python3
.DEFAULT_GOAL := all
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := tune startup mode match

include mk/logic.mk
include mk/xschem.mk
include mk/crossings.mk
include mk/layout.mk
include mk/plots.mk
include mk/ideal_switch.mk

.PHONY: all netlists test clean

# Main benches at typical, printed as they run
all: netlists
	@for bench in $(BENCHES); do signoff sim signoff/vco.toml $$bench --corner tt || exit 1; done

netlists: logic xschem layout extracted

test: netlists
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "pending rows:"; grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
