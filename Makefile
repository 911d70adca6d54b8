# ringclock build, main run and tests

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
COSIM := build/cosim/seq_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

DEPS := build/.python-deps

.PHONY: all main deps cosim test pytest signoff pending cases plots settle crossings clean

all: main

main: deps cosim extract
	$(PYTHON) -m ringclock.main --plot build/wakeup_tt.png

# Install the Python packages that the measurements, plots and tests import
deps: $(DEPS)

$(DEPS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-input -r requirements.txt
	touch $@

cosim: $(COSIM)

# The committed plot of the datasheet comes from the same run as the main job
plots: deps cosim extract
	$(PYTHON) -m ringclock.main --plot doc/wakeup_tt.png

# vlnggen names its library after a .v source, so the .sv build is renamed
$(COSIM): rtl/ringclock_seq.sv bench/seq_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -Wall ../../bench/seq_cosim.sv ../../rtl/ringclock_seq.sv
	mv build/cosim/.so $@
	test -s $@

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -v tests

signoff: deps cosim extract
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== whole-circuit transients of each ringclock bench, from the benches' own logs"; \
	$(PYTHON) -m ringclock.transients build/signoff/ringclock/spec || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

# Long wake-up runs at the corners and crossings, outside CI
settle: deps cosim extract
	$(PYTHON) -m ringclock.settle --table doc/settling.rst

# Block benches at the crossings of the ranges, outside CI
crossings: deps cosim extract
	signoff sim bench/crossings.toml vtoi_loop vtoi_start rail_loop qfg_tau --out build/crossings -j 1 | tee build/crossings.log
	$(PYTHON) -m ringclock.crossings build/crossings/spec/values.csv doc/crossings.rst

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build

# Drawn core blocks, written under build/layout with Magic's logs
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := trim_dac qfg_ring

.PHONY: layout extract layout-snapshots

layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUTS); do \
	  echo "== layout $$cell"; \
	  rm -f build/layout/$$cell.gds; \
	  $(MAGIC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
	  grep '^layout:' build/layout/$$cell.log; \
	  test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; exit 1; }; \
	done

# Extracted netlists of the drawn blocks, and the trim DAC's with its fingers merged, which
# signoff simulates
extract: layout
	@for cell in $(LAYOUTS); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	$(PYTHON) layout/merge_fingers.py build/extracted/trim_dac.spice build/merged/trim_dac.spice

# The snapshots in doc/ are committed, so they are remade only on request
layout-snapshots: layout
	$${PYTHON_EXE:-python3} layout/snapshot.py $(LAYOUTS)
