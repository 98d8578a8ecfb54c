# ==============================================================================
# Makefile  Build, run and check the Basrel stage
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORNER  ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: crossings all build tables stimulus rtl layout extracted layout-picture unit slips rtl-test signoff test pending clean

# ------------------------------------------------------------------------------
# Main job: the sine run at one corner
# ------------------------------------------------------------------------------
all: build
	$(SIGNOFF) sim signoff/basrel.toml sine --corner $(CORNER)

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------
build: tables stimulus rtl layout extracted

tables:
	$(PYTHON) sizing/gmid.py

stimulus:
	$(PYTHON) benches/stimulus.py

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/basrel_ctrl.vvp rtl/basrel_cosim.sv rtl/basrel_ctrl.sv

layout:
	mkdir -p build/gds
	$(KLAYOUT) -r layout/rdac.py

# the netlist of the drawn rdac that the stage benches simulate
extracted: layout
	$(SIGNOFF) extract signoff/rdac.toml rdac
	$(PYTHON) layout/merge_fingers.py build/extracted/rdac.spice build/extracted/rdac_merged.spice

layout-picture:
	mkdir -p build/gds
	$(KLAYOUT) -r layout/rdac.py -rd picture=doc/rdac_layout.png

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

# each slip of tests/cases/measure_slips.txt on a copy of the tree
slips:
	$(PYTHON) tests/slips.py

rtl-test:
	bash tests/rtl/basrel_ctrl_tb.sh

# The configurations run side by side, each into its own log, which is printed
# whole once it ends; any that fails fails the target.
signoff:
	@mkdir -p build/logs; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > build/logs/signoff_$$name.log 2>&1 & \
	  eval "pid_$$name=$$!"; \
	done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  eval "wait \$$pid_$$name" || status=1; \
	  echo "== $(SIGNOFF) run $$config"; \
	  cat build/logs/signoff_$$name.log; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# What CI runs: the build, then the unit tests, the slips, the controller test
# and the sign-off side by side, each target's output printed whole as it ends
# (the sign-off ends last), then the pending list. Any that fails fails the
# target, once all have ended.
test: build
	$(MAKE) --no-print-directory -j4 --output-sync=target unit slips rtl-test signoff
	@$(MAKE) --no-print-directory pending

# ------------------------------------------------------------------------------
# Crossed corners, outside CI
# ------------------------------------------------------------------------------
# Each block's shortest bench once at each crossed corner, at 20 MS/s where a
# bench also has 30 MS/s rows: one signoff sim a bench, which runs the five
# corners at once, and a failing bench does not stop the next. The figures land
# in build/crossings/BENCH.log.
CROSSINGS := ss_hot_low,ff_hot_low,ff_cold_high,ss_bcs,ff_wcs

crossings: build
	mkdir -p build/crossings
	-$(SIGNOFF) sim crossings/rdac.toml rdac --corner $(CROSSINGS) > build/crossings/rdac.log 2>&1
	-$(SIGNOFF) sim crossings/basrel.toml stability --corner $(CROSSINGS) > build/crossings/stability.log 2>&1
	-$(SIGNOFF) sim crossings/basrel.toml stress --corner $(CROSSINGS) > build/crossings/stress.log 2>&1
	-$(SIGNOFF) sim crossings/basrel.toml comparator --corner $(CROSSINGS) --at fs_msps=20 --samples 0 > build/crossings/comparator.log 2>&1
	-$(SIGNOFF) sim crossings/basrel.toml settle --corner $(CROSSINGS) --at fs_msps=20 > build/crossings/settle.log 2>&1
	@grep -H "^row" build/crossings/*.log

clean:
	rm -rf build
