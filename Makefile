PYTHON ?= python3
CONFIG := signoff/pll.toml
RTL := rtl/pll_pkg.sv $(filter-out rtl/pll_pkg.sv,$(sort $(wildcard rtl/*.sv)))

.PHONY: all loop osc logic bias divider buffer rtl test unit signoff plots clean

all: loop

# Closed loop at typical, with its results table
loop:
	signoff sim $(CONFIG) loop --corner tt
	cat build/signoff/pll/spec/table.md

osc:
	signoff sim $(CONFIG) osc --corner tt

# One block bench at typical
logic bias divider buffer:
	signoff sim $(CONFIG) $@ --corner tt

# Synthesis check of the logic, failing on any error or latch
rtl:
	mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -p "read_slang $(RTL) --top pll_logic; synth -top pll_logic; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; tee -o build/rtl/stat.txt stat"

test: rtl unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Plots for the README, from the last runs of the loop and oscillator benches at typical
plots:
	$(PYTHON) -m pllbench.plots

clean:
	rm -rf build __pycache__ */__pycache__ .pytest_cache
