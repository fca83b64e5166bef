# temper-millivolt

SIGNOFF ?= signoff
CORES ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all check test signoff pending devices plot crossings mismatch layout flow clean

# Run the core at the typical corner: floating voltage, drift with and without the corrector
all:
	$(SIGNOFF) sim signoff/core.toml core drift --corner tt --samples 0 -j $(CORES) --out build/sim/typical

# Run what CI runs: the tcltest suite, the drawn tm_fvs, then every configuration whole
check: test signoff pending

test:
	tclsh tests/all.tcl

signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(CORES) || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

devices:
	tclsh meas/devices.tcl

# Draw tm_fvs in Magic, and picture it for the documents when a script changes
# Magic's antialiasing moves a few pixels from run to run, so the committed
# picture is only redrawn from a newer script.
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	@command -v $(MAGIC) >/dev/null || { echo "make layout: $(MAGIC) is not installed" >&2; exit 1; }
	rm -f build/layout/tm_fvs.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/tm_fvs.tcl </dev/null
	@test -s build/layout/tm_fvs.gds || { echo "make layout: layout/tm_fvs.tcl wrote no GDS" >&2; exit 1; }
	$(MAKE) doc/tm_fvs_layout.png

doc/tm_fvs_layout.png: layout/tm_fvs.tcl layout/tm_fvs_png.tcl
	@command -v pnmtopng >/dev/null || { apt-get update -qq && apt-get install -y -qq netpbm; } >/dev/null 2>&1 || true
	@command -v pnmtopng >/dev/null || { echo "make layout: pnmtopng is missing (Debian package netpbm)" >&2; exit 1; }
	@test -s build/layout/tm_fvs.gds || { echo "make $@: run make layout first" >&2; exit 1; }
	rm -f build/layout/tm_fvs.pnm
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/tm_fvs_png.tcl </dev/null
	@test -s build/layout/tm_fvs.pnm || { echo "make layout: layout/tm_fvs_png.tcl wrote no picture" >&2; exit 1; }
	pnmquant 64 build/layout/tm_fvs.pnm | pnmtopng -compression 9 > $@

# Run each block's shortest bench at the crossings of the ranges, outside CI
# (REUSE=--reuse writes the record again from the runs in build/)
crossings:
	CORES=$(CORES) tclsh meas/crossings.tcl $(REUSE)

# Run 300 mismatch samples and 100 drift samples at tt, outside CI
mismatch:
	CORES=$(CORES) tclsh meas/mismatch.tcl $(REUSE)

# Plot the datasheet's curves into doc/plots from fresh runs (REUSE=--reuse
# draws again from them), or from a whole sign-off run (FROM_RUN=build/signoff/core)
FROM_RUN ?=

plot:
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; } >/dev/null 2>&1 || true
	@command -v gnuplot >/dev/null || { echo "make plot: gnuplot is missing (Debian package gnuplot-nox)" >&2; exit 1; }
	CORES=$(CORES) tclsh meas/plot.tcl $(REUSE) $(if $(FROM_RUN),--from-run $(FROM_RUN))

# Run tm_seq through the kit's stock OpenROAD flow into build/flow
flow:
	tclsh flow/run_flow.tcl

clean:
	rm -rf build

# Copy each corner's model parameters from its last model run into model/params,
# and run the model bench first at a corner that has no run. Each corner has its
# own run folder, because signoff sim empties the folder that it writes.
MODEL_CORNERS := tt ss_cold ff_hot

.PHONY: model-params

model-params:
	@mkdir -p model/params
	@for corner in $(MODEL_CORNERS); do \
	  run=build/model/$$corner/spec/model/$$corner/params.txt; \
	  if [ ! -s $$run ]; then \
	    echo "== signoff sim signoff/core.toml model --corner $$corner"; \
	    $(SIGNOFF) sim signoff/core.toml model --corner $$corner --out build/model/$$corner || exit 1; \
	  fi; \
	  test -s $$run || { echo "make model-params: the model run at $$corner wrote no parameters ($$run)" >&2; exit 1; }; \
	  cp $$run model/params/$$corner.txt; \
	  echo "model/params/$$corner.txt from $$run"; \
	done
