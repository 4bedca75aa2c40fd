PYTHON ?= python3
CONFIG := signoff/pll.toml
RTL := rtl/pll_pkg.sv $(filter-out rtl/pll_pkg.sv,$(sort $(wildcard rtl/*.sv)))

.PHONY: all model loop osc logic bias divider buffer pump wake flow rtl test unit signoff crossings cases temperature-ramp noise reference-noise plots clean gds extracted lvs-klayout core compare supply noise-transient cost antenna

all: model

# The loop's configuration simulates the extracted core, so every bench that holds the core builds it first
CORE := build/combined/vco_core.spice

$(CORE): layout/vco_core.py layout/combine_fingers.py analog/vco_core.spice signoff/vco_core.toml signoff/vco_core.limits.toml
	$(MAKE) extracted

# Loop model and closed loop on transistors at typical. The table is printed even when a row misses, and the
# target then exits with the run's status.
model loop: $(CORE)
	status=0; signoff sim $(CONFIG) $@ --corner tt --out build/signoff/$@ || status=$$?; \
	cat build/signoff/$@/spec/table.md && exit $$status

# One block bench at typical
osc divider pump supply wake: $(CORE)
	signoff sim $(CONFIG) $@ --corner tt

bias buffer logic flow:
	signoff sim $(CONFIG) $@ --corner tt

# Synthesis check of the logic, failing on any error or latch
rtl:
	mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -p "read_slang $(RTL) --top pll_logic; synth -top pll_logic; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; tee -o build/rtl/stat.txt stat"

test: rtl unit signoff compare cost

unit:
	$(PYTHON) -m pytest -q tests

# The drawn core first, since the loop's configuration simulates its extraction
signoff: extracted
	signoff run signoff/vco_core.toml
	signoff run $(CONFIG)

# The plain ring at the three corners, then its figures beside the compensated ring's from the last sign-off run. No
# row judges the plain ring, so signoff run leaves its bench out and signoff sim runs it here.
compare:
	signoff sim $(CONFIG) plain --corner tt,slow,fast -j 3 --out build/signoff/plain
	$(PYTHON) -m pllbench.compare --plain build/signoff/plain

# ngspice CPU time of the last sign-off and comparison runs, bench by bench, in units of a fixed deck timed after
# them, failing over the budget
cost:
	$(PYTHON) -m pllbench.cost build/signoff/pll --compare build/signoff/plain --unit-folder build/cost

# Parameter sets of the logic bench, measured by the model bench at each corner
cases: extracted
	for corner in tt slow fast; do SIGNOFF_CORNER=$$corner PLLBENCH_EXTRACTED=build/combined $(PYTHON) -m pllbench.model --folder build/cases/$$corner \
	    --parameters-only tests/cases/model_$$corner.json || exit 1; done

# Locked model run while the temperature ramps from -40 to 125 C, outside CI
temperature-ramp:
	$(PYTHON) -m pllbench.temperature_ramp --parameters tests/cases/model_tt.json --folder build/temperature_ramp

# Phase noise by source at typical, for the plot
noise: extracted
	SIGNOFF_CORNER=tt PLLBENCH_EXTRACTED=build/combined SIGNOFF_DIR=$(CURDIR)/build/noise $(PYTHON) -m pllbench.noise tests/cases/model_tt.json --plot

# White frequency noise of the bias and reference path at each corner's worst setting, with device shares, outside CI
reference-noise: extracted
	for corner in tt slow fast; do SIGNOFF_CORNER=$$corner PLLBENCH_EXTRACTED=build/combined \
	    SIGNOFF_DIR=$(CURDIR)/build/reference_noise/$$corner $(PYTHON) -m pllbench.reference_noise tests/cases/model_$$corner.json \
	    || exit 1; done

# The ISF estimate's white part against free-running rings with seeded noise currents at typical, outside CI
noise-transient: extracted
	SIGNOFF_CORNER=tt PLLBENCH_EXTRACTED=build/combined SIGNOFF_DIR=$(CURDIR)/build/noise_transient $(PYTHON) -m pllbench.noise_transient tests/cases/model_tt.json

# Each block's shortest bench at the crossings on the extracted core, outside CI; every result is kept, failures too
CROSSINGS := slow_cold fast_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := bias divider buffer pump osc supply

crossings: extracted
	mkdir -p build/crossings && rm -f build/crossings/failed.txt
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	xargs -P 4 -n 2 sh -c 'SIGNOFF_CORNER=$$1 PLLBENCH_EXTRACTED=$(CURDIR)/build/combined SIGNOFF_DIR=$(CURDIR)/build/crossings/$$0/$$1 $(PYTHON) -m pllbench.$$0 \
	    > build/crossings/$$0.$$1.txt 2> build/crossings/$$0.$$1.log || echo "$$0 at $$1 failed" >> build/crossings/failed.txt'
	grep -H . build/crossings/*.txt

# Plots for the README, from the last runs of the loop and oscillator benches at typical
plots:
	$(PYTHON) -m pllbench.plots

# Drawn oscillator core and its picture
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

gds:
	mkdir -p build/gds doc/plots
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/vco_core.py -rd gds=build/gds/vco_core.gds
	klayout -zz -r layout/vco_core_png.py -rd gds=build/gds/vco_core.gds -rd png=doc/plots/vco_core_layout.png

# Extracted core, and the same netlist with each set of parallel fingers as one instance for the loop's configuration
extracted: gds
	signoff extract signoff/vco_core.toml vco_core
	$(PYTHON) layout/combine_fingers.py build/extracted/vco_core.spice build/combined/vco_core.spice

# Drawn core alone at typical
core: gds
	signoff sim signoff/vco_core.toml core --corner tt

# The kit's own KLayout LVS of the core against its schematic. Its reader takes devices as M, R and C lines only,
# so the schematic's X lines are renamed in a copy.
lvs-klayout: gds
	rm -rf build/lvs_klayout && mkdir -p build/lvs_klayout
	sed -E -e 's/^X(\S+ (\S+ ){4}sg13_lv_[np]mos )/M\1/' -e 's/^X(\S+ (\S+ ){3}rppd )/R\1/' \
	    -e 's/^X(\S+ (\S+ ){2}cap_cmim )/C\1/' analog/vco_core.spice > build/lvs_klayout/vco_core.cdl
	$(PYTHON_EXE) $(KLAYOUT_TECH)/tech/lvs/run_lvs.py --layout=build/gds/vco_core.gds --netlist=build/lvs_klayout/vco_core.cdl \
	    --topcell=vco_core --run_dir=build/lvs_klayout --combine_devices --purge

# The kit's KLayout antenna deck on the core, which signoff does not run. The kit's script names the violated rules
# but not their number, so the items of its report are counted before the target exits with the script's status.
antenna: gds
	rm -rf build/antenna && mkdir -p build/antenna
	status=0; $(PYTHON_EXE) $(KLAYOUT_TECH)/tech/drc/run_drc.py --path=build/gds/vco_core.gds --topcell=vco_core \
	    --run_dir=build/antenna --antenna_only || status=$$?; \
	echo "antenna violations: $$(grep -o '<item>' build/antenna/vco_core_vco_core_antenna.lyrdb | wc -l)" && exit $$status

clean:
	rm -rf build __pycache__ */__pycache__ .pytest_cache
