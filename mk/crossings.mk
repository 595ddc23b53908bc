# CORNER CROSSINGS AND FINE TUNING SWEEP

CROSSINGS_CONFIG := crossings/vco_crossings.toml
CROSSINGS_CORNERS := sf_hot fs_hot ss_hot ff_cold ss_cold_rclow ff_hot_rchigh
CROSSINGS_BENCHES := tune startup loop_gain
KVCO_FINE_CORNERS := tt ss_cold

CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BENCHES),\
	$(foreach corner,$(CROSSINGS_CORNERS),build/crossings/$(bench).$(corner).log))
KVCO_FINE_RUNS := $(KVCO_FINE_CORNERS:%=build/crossings/kvco_fine.%.log)

# bench and corner of a log named BENCH.CORNER.log, read in the recipe
run_bench = $(basename $*)
run_corner = $(patsubst .%,%,$(suffix $*))

.PHONY: crossings kvco-fine

crossings: $(CROSSINGS_RUNS)
	$(PYTHON) scripts/crossings_table.py --check crossings -o doc/crossings.md

kvco-fine: $(KVCO_FINE_RUNS)
	$(PYTHON) scripts/crossings_table.py --check kvco_fine -o doc/crossings.md

# Each log is remade on every call, because netlists is phony. Every run has its own --out
# folder, so make -j3 runs three at once without sharing one. The log keeps the commit and the
# local changes beside signoff's output, and a failed run is recorded, not stopped on, so that
# the table shows it.
build/crossings/%.log: netlists
	@mkdir -p build/crossings
	@echo "signoff sim $(CROSSINGS_CONFIG) $(run_bench) --corner $(run_corner)"
	@{ echo "commit $$(git rev-parse --short HEAD)"; \
	  git --no-optional-locks status --porcelain -- xschem benches edevo rtl synth \
		| sed 's/^/changed /'; \
	  signoff sim $(CROSSINGS_CONFIG) $(run_bench) --corner $(run_corner) \
		--out build/signoff/vco_crossings.$* 2>&1; \
	  echo "exit $$?"; } > $@
	@tail -n 3 $@
