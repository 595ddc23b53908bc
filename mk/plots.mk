# DATASHEET PLOTS

# Reads the last run of signoff/vco.toml and starts none, so run signoff first.
.PHONY: plots
plots:
	$(PYTHON) scripts/plots.py --runs build/signoff/vco/spec --out doc/plots
