PYTHON ?= python3
CONFIG := signoff/pll.toml

.PHONY: all loop osc test unit signoff plots clean

all: loop

# Closed loop at typical, with its results table
loop:
	signoff sim $(CONFIG) loop --corner tt
	cat build/signoff/pll/spec/table.md

osc:
	signoff sim $(CONFIG) osc --corner tt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Plots for the README, from the last runs of the loop and oscillator benches at typical
plots:
	$(PYTHON) -m pllbench.plots

clean:
	rm -rf build __pycache__ */__pycache__ .pytest_cache
