# ringclock build, main run and tests

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
COSIM := build/cosim/seq_cosim.so
SEQ_BENCH := build/seq_bench/seq_bench.so
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

DEPS := build/.python-deps

.PHONY: all main build deps cosim test pytest signoff pending cases plots curves seq-macro settle crossings clean

all: main

main: deps cosim extract
	$(PYTHON) -m ringclock.main --plot build/wakeup_tt.png

# Everything that the tests and the sign-off read
build: deps cosim extract model flow seq-netlist

# Install the Python packages that the measurements, plots and tests import
deps: $(DEPS)

$(DEPS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-input -r requirements.txt
	touch $@

cosim: $(COSIM) $(SEQ_BENCH)

# The committed plots of the datasheet: the wake-up of the main job, the frequency curves and the model
plots: deps cosim extract model
	$(PYTHON) -m ringclock.main --plot doc/wakeup_tt.png
	$(PYTHON) -m ringclock.curves --doc doc
	$(PYTHON) -m ringclock.model_plots --out build/model/plots --plot doc/model_temperature.png

# vlnggen names its library after a .v source, so the .sv build is renamed
$(COSIM): rtl/ringclock_seq.sv bench/seq_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -Wall ../../bench/seq_cosim.sv ../../rtl/ringclock_seq.sv
	mv build/cosim/.so $@
	test -s $@

# The sequencer bench's library holds the sequencer's wrapper and the bench's pd stimulus
$(SEQ_BENCH): bench/seq_bench.sv bench/seq_cosim.sv bench/seq_stimulus.sv rtl/ringclock_seq.sv bench/seq_logic.spice
	rm -rf build/seq_bench && mkdir -p build/seq_bench
	cd build/seq_bench && ngspice vlnggen -- -Wall --top-module seq_bench $(addprefix ../../,$(filter %.sv,$^))
	mv build/seq_bench/.so $@
	test -s $@
	sed 's|\$$ROOT|$(CURDIR)|' bench/seq_logic.spice > build/seq_bench/seq_logic.spice

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -v tests

signoff: build
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== whole-circuit transients of each ringclock bench, from the benches' own logs"; \
	$(PYTHON) -m ringclock.transients build/signoff/ringclock/spec || status=1; \
	echo "== sequencer timing at the slow and fast Liberty corners, from the flow bench's own log"; \
	grep -h "^flow: \(slow\|fast\) " build/signoff/ringclock/spec/flow/*/command.log || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

# Frequency against supply, temperature and code at each corner, for the datasheet
curves: deps cosim extract
	$(PYTHON) -m ringclock.curves --doc doc

# The sequencer bench's cases on the whole macro at each corner, outside CI
seq-macro: deps cosim extract
	$(PYTHON) -m ringclock.seq_macro | tee build/seq_macro.log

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

# Sequencer flow
# The routed netlist and its SPEF land in build/flow for the transistor-level sequencer
.PHONY: flow
flow: build/flow/ringclock_seq.v

build/flow/ringclock_seq.v: rtl/ringclock_seq.sv $(wildcard flow/*)
	bash flow/run.sh build/flow

build/flow/ringclock_seq.spef: build/flow/ringclock_seq.v

# Sequencer on transistors
# The routed netlist and its wiring capacitance become a SPICE subcircuit of kit cells, which the
# current and pd_current benches simulate in place of the sequencer's RTL
.PHONY: seq-netlist
seq-netlist: build/gates/ringclock_seq.spice

build/gates/ringclock_seq.spice: build/flow/ringclock_seq.v build/flow/ringclock_seq.spef ringclock/gate_netlist.py
	$(PYTHON) -m ringclock.gate_netlist build/flow/ringclock_seq.v build/flow/ringclock_seq.spef $@

# Verilog-A model
MODEL_OSDI := build/model/ringclock.osdi

.PHONY: model model-plots

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/ringclock.va
	mkdir -p build/model
	openvaf model/ringclock.va -o $@
	test -s $@

# The plot in doc/ is committed, so it is remade only on request. It reads the extracted core
# that make extract wrote and fails where it is missing.
model-plots: deps cosim model
	$(PYTHON) -m ringclock.model_plots --out build/model/plots --plot doc/model_temperature.png
