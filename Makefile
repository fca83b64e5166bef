# temper-millivolt

SIGNOFF ?= signoff
CORES ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all check test signoff pending devices plot crossings layout flow clean

# Run the core at the typical corner: floating voltage, drift with and without the corrector
all:
	$(SIGNOFF) sim signoff/core.toml core drift --corner tt --samples 0 -j $(CORES) --out build/sim/typical

# Run what CI runs: the tcltest suite, then every configuration whole
check: test signoff pending

test:
	tclsh tests/all.tcl

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(CORES) || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

devices:
	tclsh meas/devices.tcl

plot crossings layout flow:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
