# Plot test inputs

These folders are laid out like a run folder of `signoff run signoff/vco.toml`, with a model bench added, and hold made-up but plausible figures and waveforms for `tests/test_plots.py`. Every file here except this note is written by `make_cases.py`, so regenerate them with `python3 tests/cases/plots/make_cases.py` rather than editing them by hand.
