# temper-millivolt

SIGNOFF ?= signoff
CORES ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Drawn tm_fvs, which every run of signoff/core.toml simulates extracted
GDS := build/layout/tm_fvs.gds

.PHONY: all check test signoff pending devices plot picture crossings mismatch layout flow clean model-params
.DELETE_ON_ERROR:

# Run the core at the typical corner: floating voltage, drift with and without the corrector
all: $(GDS)
	$(SIGNOFF) sim signoff/core.toml core drift --corner tt --samples 0 -j $(CORES) --out build/sim/typical

# Run what CI runs: the tcltest suite, the drawn tm_fvs, then every configuration whole
check: test signoff pending

test:
	tclsh tests/all.tcl

signoff: $(GDS)
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(CORES) || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

devices:
	tclsh meas/devices.tcl

# Draw tm_fvs in Magic
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# make layout always redraws, because the planted layout fault patches the
# script in a copy of the project whose GDS can look newer than the script.
layout:
	rm -f $(GDS)
	$(MAKE) --no-print-directory $(GDS)

$(GDS): layout/tm_fvs.tcl cir/tm_fvs.sp
	@command -v $(MAGIC) >/dev/null || { echo "make layout: $(MAGIC) is not installed" >&2; exit 1; }
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/tm_fvs.tcl </dev/null
	@test -s $@ || { echo "make layout: layout/tm_fvs.tcl wrote no GDS" >&2; exit 1; }

# Redraw the committed picture of the layout for the documents
# Only this target writes doc/tm_fvs_layout.png, because Magic's antialiasing
# moves a few pixels from run to run and would leave a fresh clone changed.
picture: $(GDS)
	@command -v pnmtopng >/dev/null || { apt-get update -qq && apt-get install -y -qq netpbm; } >/dev/null 2>&1 || true
	@command -v pnmtopng >/dev/null || { echo "make picture: pnmtopng is missing (Debian package netpbm)" >&2; exit 1; }
	rm -f build/layout/tm_fvs.pnm build/layout/tm_fvs.png
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/tm_fvs_png.tcl </dev/null
	@test -s build/layout/tm_fvs.pnm || { echo "make picture: layout/tm_fvs_png.tcl wrote no picture" >&2; exit 1; }
	pnmquant 64 build/layout/tm_fvs.pnm > build/layout/tm_fvs_64.pnm
	pnmtopng -compression 9 build/layout/tm_fvs_64.pnm > build/layout/tm_fvs.png
	cp build/layout/tm_fvs.png doc/tm_fvs_layout.png

# Run each block's shortest bench at the crossings of the ranges, outside CI
# (REUSE=--reuse writes the record again from the runs in build/)
crossings: $(GDS)
	CORES=$(CORES) tclsh meas/crossings.tcl $(REUSE)

# Run 300 mismatch samples and 100 drift samples at tt, outside CI
mismatch: $(GDS)
	CORES=$(CORES) tclsh meas/mismatch.tcl $(REUSE)

# Plot the datasheet's curves at every corner into doc/plots from fresh runs
# (REUSE=--reuse draws again from them), or from a whole sign-off run
# (FROM_RUN=build/signoff/core). PLOT_CORNERS=tt draws some corners into
# build/plot only.
FROM_RUN ?=
PLOT_CORNERS ?=

plot: $(GDS)
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; } >/dev/null 2>&1 || true
	@command -v gnuplot >/dev/null || { echo "make plot: gnuplot is missing (Debian package gnuplot-nox)" >&2; exit 1; }
	CORES=$(CORES) tclsh meas/plot.tcl $(REUSE) $(if $(FROM_RUN),--from-run $(FROM_RUN)) $(if $(PLOT_CORNERS),--corner $(PLOT_CORNERS))

# Run tm_seq through the kit's stock OpenROAD flow into build/flow
flow:
	tclsh flow/run_flow.tcl

clean:
	rm -rf build

# Copy each corner's model parameters from its last model run into model/params,
# and run the model bench first at a corner that has no run. Each corner has its
# own run folder, because signoff sim empties the folder that it writes.
# A run at a corner without committed parameters misses its model_params row,
# so a missed row does not stop the copy. The fit's own file decides.
MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot

model-params: $(GDS)
	@mkdir -p model/params
	@for corner in $(MODEL_CORNERS); do \
	  run=build/model/$$corner/spec/model/$$corner/params.txt; \
	  if [ ! -s $$run ]; then \
	    echo "== signoff sim signoff/core.toml model --corner $$corner"; \
	    $(SIGNOFF) sim signoff/core.toml model --corner $$corner --out build/model/$$corner \
	      || echo "make model-params: the model run at $$corner missed a row (build/model/$$corner)"; \
	  fi; \
	  test -s $$run || { echo "make model-params: the model run at $$corner wrote no parameters ($$run)" >&2; exit 1; }; \
	  cp $$run model/params/$$corner.txt; \
	  echo "model/params/$$corner.txt from $$run"; \
	done
