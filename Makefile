# ringclock build, main run and tests

PYTHON ?= python3
COSIM := build/cosim/seq_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all main cosim test pytest signoff pending cases plots clean

all: main

main: cosim
	$(PYTHON) -m ringclock.main --plot build/wakeup_tt.png

cosim: $(COSIM)

# The committed plot of the datasheet comes from the same run as the main job
plots: cosim
	$(PYTHON) -m ringclock.main --plot doc/wakeup_tt.png

# vlnggen names its library after a .v source, so the .sv build is renamed
$(COSIM): rtl/ringclock_seq.sv bench/seq_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -Wall ../../bench/seq_cosim.sv ../../rtl/ringclock_seq.sv
	mv build/cosim/.so $@
	test -s $@

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: cosim
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
